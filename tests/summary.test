# Results table tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts summary.tcl]
set known [file join $root tests cases summary_run]
set cases [file join $root build tests summary]
cd $root
file delete -force $cases
file mkdir $cases

# Read a run folder against the sign-off configuration
proc read_case {folder} {
    global root
    summary::read_run $folder $summary::config $summary::schematic
}

# Copy the known run and change one of its files
proc damaged {name file text} {
    global known cases
    set folder [file join $cases $name]
    file delete -force $folder
    file copy $known $folder
    set channel [open [file join $folder $file] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# Pick the lines of a block that start with a row's name
proc lines_of {lines name} {
    lsearch -all -inline -glob $lines "| $name |*"
}

test results-main {known values give one figure a cell in each of the three tables, the worst over every corner in the last column} -body {
    set lines [summary::results [read_case $known]]
    list [lindex $lines 0] [lines_of $lines settling] [lines_of $lines psrr_1k] [lines_of $lines supply_current]
} -result [list \
    "| row | unit | limit | target | tt | slow_cold | fast_hot | worst |" \
    [list "| settling | us | at most 200 | 140 | 126.5 | 127.5 | 125.5 | 127.5 |" \
        "| settling | us | at most 200 | 126.5 | 125.5 |" \
        "| settling | us | 127.5 | slow_cold | 127.5 | slow_cold |"] \
    [list "| psrr_1k | dB | at least 45 | 50 | 79.81 | 74.86 | 91.1 | 66.49 |" \
        "| psrr_1k | dB | at least 45 | 66.49 | 74.92 |" \
        "| psrr_1k | dB | 66.73 | slow_cold_low_rc | 66.49 | slow_cold_low_rc |"] \
    [list "| supply_current | uA | at most 60 | 30 | 30.14 | - | - | 30.14 |" \
        "| supply_current | uA | 30.14 | tt | 30.14 | tt |"]]

test results-sampled {a sampled row gives the worst draw of each corner} -body {
    set lines [summary::results [read_case $known]]
    lrange [lines_of $lines offset_after_cal_crossings] 0 1
} -result [list \
    "| offset_after_cal_crossings | mV | at most 0.4 | 0.3 | - | - | - | 0.2505 |" \
    "| offset_after_cal_crossings | mV | at most 0.4 | 0.1551 | 0.2505 |"]

test results-missing-values {a void row and an unbuilt row say so} -body {
    set lines [summary::results [read_case $known]]
    list [lindex [lines_of $lines offset_after_cal] 0] [lindex [lines_of $lines model_agreement] 0]
} -result [list \
    "| offset_after_cal | mV | at most 0.4 | 0.3 | no value | no value | no value | no value |" \
    "| model_agreement | mV | at most 1.5 | - | not run | not run | not run | not run |"]

test results-schematic {the schematic comparison gives each worst beside its corner} -body {
    set lines [summary::results [read_case $known]]
    list [lindex [lines_of $lines comp_offset] end] [lines_of $lines function]
} -result [list "| comp_offset | mV | 2.384 | tt | 2.429 | slow_cold_low_rc |" [list \
    "| function | 1 when met | at least 1 | - | 1 | 1 | 1 | 1 |" "| function | 1 when met | at least 1 | 1 | 1 |"]]

test results-netlists {the netlists are one sentence} -body {
    set lines [summary::results [read_case $known]]
    set found [lsearch -all -inline -glob $lines "In this run*"]
    list [llength $found] \
        [string match "In this run amp_pair, core_pnp and core_res are simulated from their extracted layouts*and every other block from its schematic, except in unbalanced_drift, unbalanced_psrr_1k and unbalanced_noise, which simulate the pair's offset copies in place of amp_pair.*" [lindex $found 0]] \
        [string match "* The rows seq_bench_failures, seq_ends_converged and seq_reset_unknowns come from benches that hold no cell of the library." [lindex $found 0]]
} -result {1 1 1}

test margins-row {a margins row gives the worst and its corner in cells of their own} -body {
    set lines [summary::margins [read_case $known]]
    set index [lsearch -exact $lines "   * - phase_margin"]
    lrange $lines $index [expr {$index + 7}]
} -result [list "   * - phase_margin" "     - deg" "     - at least 55" "     - 60" "     - 61.59" "     - slow_cold_low_rc" "     - 63.1" "     - slow_cold_low_rc"]

test margins-empty {a row without a schematic figure gets empty cells} -body {
    set lines [summary::margins [read_case $known]]
    set index [lsearch -exact $lines "   * - model_agreement"]
    lrange $lines [expr {$index + 4}] [expr {$index + 7}]
} -result [list "     - not run" "     -" "     -" "     -"]

test values-missing {a run without values fails} -body {
    set folder [damaged novalues report.json "{}"]
    file delete [file join $folder spec values.csv]
    read_case $folder
} -returnCodes error -match glob -result {*no values*}

test values-garbled {a values line with a field too few fails} -body {
    read_case [damaged short spec/values.csv "row,where,value,unit,netlist\nsettling,tt,126.5,us\n"]
} -returnCodes error -match glob -result {*unparsed line*}

test values-number {a value that is no number fails} -body {
    read_case [damaged nan spec/values.csv "row,where,value,unit,netlist\nsettling,tt,nan,us,schematic\n"]
} -returnCodes error -match glob -result {*unparsed line*}

test values-corner {a value at an unknown corner fails} -body {
    read_case [damaged corner spec/values.csv "row,where,value,unit,netlist\nsettling,hot,126.5,us,schematic\n"]
} -returnCodes error -match glob -result {*unparsed place*}

test values-header {a values file with another header fails} -body {
    read_case [damaged header spec/values.csv "name,value\nsettling,126.5\n"]
} -returnCodes error -match glob -result {*unexpected header*}

test report-missing {a run without its report fails} -body {
    set folder [damaged noreport report.json "{}"]
    file delete [file join $folder report.json]
    read_case $folder
} -returnCodes error -match glob -result {*no report*}

test report-garbled {a garbled report fails} -body {
    read_case [damaged garbled report.json "\{\"checks\": "]
} -returnCodes error -match glob -result {*unreadable report*}

test schematic-garbled {a garbled schematic figure fails} -body {
    set path [file join $cases results_schematic.csv]
    set channel [open $path w]
    puts $channel "row,worst,corner\nsettling,fast,slow_cold"
    close $channel
    summary::read_schematic $path
} -returnCodes error -match glob -result {*unparsed line*}

test replace-markers {a file without one pair of markers fails, and one with them is rewritten} -body {
    set path [file join $cases readme.md]
    set channel [open $path w]
    puts -nonewline $channel "# Title\n<!-- a -->\nold\n<!-- b -->\nafter\n"
    close $channel
    summary::replace_between $path "<!-- a -->" "<!-- b -->" "new"
    set channel [open $path]
    set text [read $channel]
    close $channel
    list $text [catch {summary::replace_between $path "<!-- c -->" "<!-- b -->" "new"} message] $message
} -result [list "# Title\n<!-- a -->\nnew\n<!-- b -->\nafter\n" 1 "summary: readme.md lacks one pair of the markers '<!-- c -->' and '<!-- b -->'"]

cleanupTests

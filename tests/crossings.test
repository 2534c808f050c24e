# Crossings table tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings.tcl]
set cases [file join $root build tests crossings]
file delete -force $cases
file mkdir $cases

# Write a file under the cases folder
proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write a run folder with its values and report
proc run_folder {name values {verdict OPEN}} {
    global cases
    set folder [file join $cases $name]
    write [file join $folder spec values.csv] "row,where,value,unit,netlist\n[join $values \n]\n"
    write [file join $folder report.json] "{\"verdict\": \"$verdict\", \"inputs\": {}}\n"
    return $folder
}

# Limits, a sign-off configuration with one added corner and a crossing configuration with another
set limits [write [file join $cases limits.toml] {
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "slow_cold"
process = "ss"
res = "high"
cap = "high"

[[spec]]
name = "settling"
figure = "powerup.t_settle_us"
max = 200
unit = "us"

[[spec]]
name = "current"
figure = "powerup.idd_ua"
max = 60
unit = "uA"
corners = ["tt"]

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "offset"
figure = "cal.offset_mv"
max = 0.4
unit = "mV"
samples = 3
}]
set signoff_config [write [file join $cases signoff.toml] "include = \"$limits\"\n[string trimleft {
[[corner]]
name = "low"
process = "ss"
res = "low"
cap = "low"

[[cell]]
name = "pair"
layout = "build/layout/{cell}.gds"

[[bench]]
name = "powerup"

[[bench]]
name = "loop"

[[bench]]
name = "cal"

[[spec]]
name = "spread"
figure = "loop.spread_mv"
max = 3
unit = "mV"
samples = 3
corners = ["tt", "low"]
}]"]
set crossing_config [write [file join $cases crossing.toml] "include = \[\"$limits\"\]\n[string trimleft {
[[corner]]
name = "high"
process = "ff"
res = "high"
cap = "high"

[[cell]]
name = "pair"
layout = "build/layout/{cell}.gds"

[[bench]]
name = "powerup"

[[bench]]
name = "loop"

[[bench]]
name = "dac"

[[spec]]
name = "residual"
figure = "dac.residual_mv"
max = 0.4
unit = "mV"
corners = ["high"]
}]"]

set signoff_values {
    settling,tt,125.5,us,schematic settling,slow_cold,127.5,us,schematic settling,low,126.5,us,schematic
    current,tt,30.14,uA,schematic
    margin,tt,71.92,deg,schematic margin,slow_cold,68.08,deg,schematic margin,low,61.59,deg,schematic
    "offset,tt sample 1,0.1,mV,schematic" "offset,tt sample 2,0.2,mV,schematic" "offset,tt sample 3,0.15,mV,schematic"
    "spread,\"tt, sigma of 3 samples\",2.384,mV,schematic"
    "spread,low sample 1,2.1,mV,schematic" "spread,low sample 2,2.429,mV,schematic" "spread,low sample 3,1.9,mV,schematic"
}
set crossing_values {
    settling,tt,125.5,us,schematic settling,slow_cold,127.5,us,schematic settling,high,125,us,schematic
    current,tt,30.14,uA,schematic
    margin,tt,71.92,deg,schematic margin,slow_cold,68.08,deg,schematic margin,high,72.85,deg,schematic
    residual,high,0.2092,mV,schematic
}
set header [list "| row | unit | limit | low | high |" "|---|---|---|---|---|"]

proc configs {} {
    global signoff_config crossing_config
    list [signoff_files::configuration $crossing_config test] [signoff_files::configuration $signoff_config test]
}

# Read a run's values by row and corner
proc values_of {path corners} {
    lindex [signoff_files::run_values $path $corners test] 0
}

test config-read {a configuration reads back with its limits' rows and its own corners} -body {
    lassign [configs] crossing signoff
    list [dict keys [dict get $signoff rows]] [dict get $signoff own] [dict get $crossing benches] [dict get $crossing drawn]
} -result {{settling current margin offset spread} low {powerup loop dac} pair}

test values-good {values read back by row and corner} -body {
    set folder [run_folder values $signoff_values]
    set values [values_of [file join $folder spec values.csv] {tt slow_cold low}]
    list [dict get $values settling,low] [dict get $values offset,tt] [dict get $values spread,tt] [dict get $values spread,low]
} -result {126.5 {0.1 0.2 0.15} 2.384 {2.1 2.429 1.9}}

test values-missing {a missing values file fails} -body {
    values_of [file join $cases nowhere values.csv] {tt}
} -returnCodes error -match glob -result {*no values*}

test values-garbled {a line with a field too few fails} -body {
    set folder [run_folder short {settling,tt,125.5,us}]
    values_of [file join $folder spec values.csv] {tt}
} -returnCodes error -match glob -result {*unparsed line*}

test values-number {a value that is no number fails} -body {
    set folder [run_folder word {settling,tt,nan,us,schematic}]
    values_of [file join $folder spec values.csv] {tt}
} -returnCodes error -match glob -result {*unparsed line*}

test values-corner {a value at an unknown corner fails} -body {
    set folder [run_folder corner {settling,hot,125.5,us,schematic}]
    values_of [file join $folder spec values.csv] {tt}
} -returnCodes error -match glob -result {*unparsed place 'hot'*}

test worst-order {the worst of unequal values is the same in both orders} -body {
    set high [dict create name a max 1]
    set low [dict create name b min 1]
    list [signoff_files::worst $high {0.1 0.2}] [signoff_files::worst $high {0.2 0.1}] \
        [signoff_files::worst $low {50 100}] [signoff_files::worst $low {100 50}]
} -result {0.2 0.2 50 50}

test table-good {known values give known cells, the worst draw of a sampled row and each crossing in its own column} -body {
    lassign [configs] crossing signoff
    set signoff_run [run_folder signoff $signoff_values]
    set crossing_run [run_folder crossing $crossing_values]
    set sources [list $signoff [values_of [file join $signoff_run spec values.csv] {tt slow_cold low}] \
        $crossing [values_of [file join $crossing_run spec values.csv] {tt slow_cold high}]]
    crossings::table $crossing $sources
} -result [concat $header [list \
    "| settling | us | at most 200 | 126.5 | 125 |" \
    "| margin | deg | at least 55 | 61.59 | 72.85 |" \
    "| spread | mV | at most 3 | 2.429 | - |" \
    "| residual | mV | at most 0.4 | - | 0.2092 |"]]

test table-swapped {the sign-off run's and the crossing run's figures stay in their own columns} -body {
    lassign [configs] crossing signoff
    set signoff_run [run_folder signoff_swapped {settling,low,150,us,schematic margin,low,60,deg,schematic "spread,\"low, sigma of 3 samples\",1,mV,schematic"}]
    set crossing_run [run_folder crossing_swapped {settling,high,75,us,schematic margin,high,80,deg,schematic residual,high,0.3,mV,schematic}]
    set sources [list $signoff [values_of [file join $signoff_run spec values.csv] {tt slow_cold low}] \
        $crossing [values_of [file join $crossing_run spec values.csv] {tt slow_cold high}]]
    lrange [crossings::table $crossing $sources] 2 3
} -result {{| settling | us | at most 200 | 150 | 75 |} {| margin | deg | at least 55 | 60 | 80 |}}

test table-no-value {a row without a value where it binds fails} -body {
    lassign [configs] crossing signoff
    set crossing_run [run_folder crossing_short {settling,high,125,us,schematic residual,high,0.2092,mV,schematic}]
    set sources [list $crossing [values_of [file join $crossing_run spec values.csv] {high}]]
    crossings::table $crossing $sources
} -returnCodes error -match glob -result {*no value of margin at high*}

test report-good {the report replaces the block between the markers and names both runs} -body {
    set notes [write [file join $cases notes.md] "# Notes\n$crossings::begin\nold\n$crossings::end\nafter\n"]
    crossings::report $crossing_config [run_folder crossing $crossing_values FAIL] \
        $signoff_config [run_folder signoff $signoff_values OPEN] $notes abc1234
    set channel [open $notes]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] [lindex $lines 1] [regexp {^This table is written by `make crossings`\. The figures at high come from `signoff run .*crossing.toml`, which ended at .* UTC with SIGNOFF FAIL, and those at low from .* with SIGNOFF OPEN\. Every file that the two runs read is unchanged in the checkout of commit abc1234\. Both runs simulate pair from their extracted layouts} [lindex $lines 2]] \
        [lrange $lines 4 6] [lrange $lines end-2 end]
} -result [list "# Notes" $crossings::begin 1 [concat $header [list "| settling | us | at most 200 | 126.5 | 125 |"]] [list $crossings::end after ""]]

test report-no-report {a run without its report fails} -body {
    set folder [run_folder noreport $crossing_values]
    file delete [file join $folder report.json]
    crossings::report $crossing_config $folder $signoff_config [run_folder signoff $signoff_values] [file join $cases notes.md] abc1234
} -returnCodes error -match glob -result {*no report*}

test report-garbled {a garbled report fails} -body {
    set folder [run_folder garbled $crossing_values]
    write [file join $folder report.json] "\{\"verdict\": "
    crossings::report $crossing_config $folder $signoff_config [run_folder signoff $signoff_values] [file join $cases notes.md] abc1234
} -returnCodes error -match glob -result {*unreadable report*}

test report-no-values {a run without values fails} -body {
    set folder [run_folder novalues $crossing_values]
    file delete [file join $folder spec values.csv]
    crossings::report $crossing_config $folder $signoff_config [run_folder signoff $signoff_values] [file join $cases notes.md] abc1234
} -returnCodes error -match glob -result {*no values*}

test report-config {a missing configuration fails} -body {
    crossings::report [file join $cases nowhere.toml] [run_folder crossing $crossing_values] \
        $signoff_config [run_folder signoff $signoff_values] [file join $cases notes.md] abc1234
} -returnCodes error -match glob -result {*cannot read*nowhere.toml*}

test block-replace {the text between the markers is replaced} -body {
    set text "# Notes\n$crossings::begin\nold\n$crossings::end\nafter\n"
    crossings::replace_block $text "new"
} -result "# Notes\n$crossings::begin\nnew\n$crossings::end\nafter\n"

test block-missing {notes without the markers fail} -body {
    crossings::replace_block "# Notes\n" "new"
} -returnCodes error -match glob -result {*markers*}

test block-twice {notes with two opening markers fail} -body {
    crossings::replace_block "$crossings::begin\n$crossings::begin\nold\n$crossings::end\n" "new"
} -returnCodes error -match glob -result {*markers*}

cleanupTests

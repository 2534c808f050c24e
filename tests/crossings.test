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

# Configuration rows as read_rows gives them
set rows [list \
    [dict create name settling about "enable to settled" max 200 unit us] \
    [dict create name supply_current about "supply current" max 60 unit uA corners {["tt"]}] \
    [dict create name drift about "box drift" max 60 unit ppm/C] \
    [dict create name drift_stretch about "stretch drift" max 30 unit ppm/C stretch true corners {["tt"]}]]

set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

# Write one run folder: table lines, values lines and the measurement log
proc run_folder {name table values figures} {
    global cases header
    set folder [file join $cases $name]
    write [file join $folder spec table.md] "$header[join $table \n]\n"
    write [file join $folder spec values.csv] "row,where,value,unit,netlist\n[join $values \n]\n"
    write [file join $folder spec powerup xc post.log] "calibrated: code 31\n[join $figures \n]\n"
    write [file join $cases $name.log] "powerup xc: code=31, settling=125.5\n"
    return $folder
}

set good_table {
    "| enable to settled | at most 200 | 125.5 | us | xc | 125.5 | 125.5 | met on the schematic |"
    "| supply current | at most 60 | 44.177 | uA | xc | 44.177 | 44.177 | met on the schematic |"
}
set good_values {settling,xc,125.5,us,schematic supply_current,xc,44.177,uA,schematic}
set good_figures {{code = 31} {offset_mv = 0.1001} {t_settle_us = 125.50}}
set wanted {code {} offset_mv mV}

test table-good {a table reads back, one dict a row} -body {
    set folder [run_folder good $good_table $good_values $good_figures]
    lmap entry [crossings::read_table [file join $folder spec table.md]] {
        list [dict get $entry row] [dict get $entry worst] [dict get $entry status]
    }
} -result {{{enable to settled} 125.5 {met on the schematic}} {{supply current} 44.177 {met on the schematic}}}

test table-missing {a missing table fails} -body {
    crossings::read_table [file join $cases nowhere table.md]
} -returnCodes error -match glob -result {*no table*}

test table-garbled {a line with a cell too few fails} -body {
    set folder [run_folder short {"| enable to settled | at most 200 | 125.5 | us | xc | 125.5 | met on the schematic |"} $good_values $good_figures]
    crossings::read_table [file join $folder spec table.md]
} -returnCodes error -match glob -result {*unparsed line*}

test table-header {a table with another header fails} -body {
    set path [write [file join $cases header table.md] "| Row | Status |\n|---|---|\n| a | met |\n"]
    crossings::read_table $path
} -returnCodes error -match glob -result {*unexpected header*}

test table-value {a worst value that is no number fails} -body {
    set folder [run_folder word {"| enable to settled | at most 200 | fast | us | xc | 125.5 | 125.5 | met on the schematic |"} $good_values $good_figures]
    crossings::read_table [file join $folder spec table.md]
} -returnCodes error -match glob -result {*unparsed line*}

test values-garbled {a value that is no number fails} -body {
    set path [write [file join $cases values bad.csv] "row,where,value,unit,netlist\nsettling,xc,n/a,us,schematic\n"]
    crossings::read_values $path
} -returnCodes error -match glob -result {*unparsed line*}

test values-missing {missing values fail} -body {
    crossings::read_values [file join $cases nowhere values.csv]
} -returnCodes error -match glob -result {*no values*}

test figures-good {figures read back by name} -body {
    set path [write [file join $cases figures good.log] "calibrated: code 31\ncode = 31\noffset_mv = 0.1001\n"]
    crossings::read_figures $path
} -result {code 31 offset_mv 0.1001}

test figures-garbled {a figure that is no number fails} -body {
    set path [write [file join $cases figures bad.log] "offset_mv = nan\n"]
    crossings::read_figures $path
} -returnCodes error -match glob -result {*unparsed figure*}

test names-unknown {a table line that matches no row fails} -body {
    crossings::name_entries [list [dict create row "other row" status met]] $rows
} -returnCodes error -match glob -result {*matches no row*}

test names-order {two rows with one about take the configuration's order} -body {
    set twin [list [dict create name function_tt about "to calibrated"] [dict create name function about "to calibrated"]]
    set entries [list [dict create row "to calibrated" status a] [dict create row "to calibrated" status b]]
    lmap entry [crossings::name_entries $entries $twin] {list [dict get $entry name] [dict get $entry status]}
} -result {{function_tt a} {function b}}

test judge-met {a run with every row met is met, and a tt-only row says so} -body {
    set folder [run_folder met $good_table $good_values $good_figures]
    set result [crossings::judge_run $folder powerup xc 0 [file join $cases met.log] $rows $wanted]
    list [dict get $result verdict] [crossings::format_line xc powerup $result]
} -result {met {| xc | powerup | one version | settling 125.5 us (met on the schematic), supply_current 44.177 uA (met on the schematic, binds at tt only) | code 31, offset_mv 0.1001 mV | met |}}

test judge-exit {a non-zero exit with every row met is a failure} -body {
    set folder [run_folder exit $good_table $good_values $good_figures]
    set result [crossings::judge_run $folder powerup xc 1 [file join $cases exit.log] $rows $wanted]
    crossings::format_line xc powerup $result
} -match glob -result {*| failed: powerup xc: code=31*exit 1 with no row missed |}

test judge-missed {a missed binding row makes the run missed} -body {
    set table [list [lindex $good_table 0] "| box drift | at most 60 | 61.2 | ppm/C | xc | 61.2 | 61.2 | missed on the schematic |"]
    set folder [run_folder missed $table {settling,xc,125.5,us,schematic drift,xc,61.2,ppm/C,schematic} $good_figures]
    dict get [crossings::judge_run $folder powerup xc 1 [file join $cases missed.log] $rows $wanted] verdict
} -result missed

test judge-stretch {a missed stretch row gates nothing} -body {
    set table [list [lindex $good_table 0] "| stretch drift | at most 30 | 31.2 | ppm/C | xc | 31.2 | 31.2 | missed on the schematic (stretch) |"]
    set folder [run_folder stretch $table {settling,xc,125.5,us,schematic drift_stretch,xc,31.2,ppm/C,schematic} $good_figures]
    dict get [crossings::judge_run $folder powerup xc 1 [file join $cases stretch.log] $rows $wanted] verdict
} -result met

test judge-unmeasured {a row without a value is a failure} -body {
    set table [list "| enable to settled | at most 200 |  | us |  |  |  | not measured |"]
    set folder [run_folder unmeasured $table {} $good_figures]
    crossings::format_line xc powerup [crossings::judge_run $folder powerup xc 1 [file join $cases unmeasured.log] $rows $wanted]
} -match glob -result {*| failed: *1 of 1 rows not measured |}

test judge-no-table {a run without a table is a failure, never a pass} -body {
    set folder [run_folder notable $good_table $good_values $good_figures]
    file delete [file join $folder spec table.md]
    set result [crossings::judge_run $folder powerup xc 0 [file join $cases notable.log] $rows $wanted]
    list [dict get $result verdict] [string match "*no table*" [dict get $result reason]]
} -result {failed 1}

test judge-garbled {a garbled table is a failure, never a pass} -body {
    set folder [run_folder garbled [list "| enable to settled | 125.5 | met |"] $good_values $good_figures]
    dict get [crossings::judge_run $folder powerup xc 0 [file join $cases garbled.log] $rows $wanted] verdict
} -result failed

test judge-figure {a figure missing from the log is a failure} -body {
    set folder [run_folder nofigure $good_table $good_values {{code = 31}}]
    crossings::format_line xc powerup [crossings::judge_run $folder powerup xc 0 [file join $cases nofigure.log] $rows $wanted]
} -match glob -result {*| failed: no offset_mv in the measurement log |}

test judge-no-row {a bench without a row that ran says so} -body {
    set folder [run_folder norow {} {} $good_figures]
    crossings::format_line xc dac [crossings::judge_run $folder powerup xc 0 [file join $cases norow.log] $rows $wanted]
} -result {| xc | dac | one version | none | code 31, offset_mv 0.1001 mV | ran, no row |}

test versions-order {cell versions are numbered in the order that the runs started, whatever the keys' order} -body {
    set runs [dict create \
        late,x [list 300 [dict create bias 7 comp 5]] \
        early,x [list 100 [dict create bias 9 comp 5]] \
        middle,x [list 200 [dict create bias 9 cal_dac 4]] \
        none,x [list 0 [dict create]]]
    lassign [crossings::cell_versions $runs] changed labels
    list $changed [dict get $labels early,x] [dict get $labels late,x] [dict get $labels middle,x] [dict get $labels none,x]
} -result {bias {bias 1} {bias 2} {bias 1} {one version}}

test versions-alike {runs of one netlist each get no number} -body {
    set runs [dict create a,x [list 200 [dict create bias 7]] b,x [list 100 [dict create bias 7]]]
    crossings::cell_versions $runs
} -result {{} {a,x {one version} b,x {one version}}}

test versions-folder {a run folder's netlists are read, and a missing folder gives none} -body {
    set folder [file join $cases prints]
    write [file join $folder netlists bias.schematic.spice] "* bias\n"
    write [file join $folder netlists kit sky130_fd_sc_hd__inv_1.spice] "* inv\n"
    list [dict keys [lindex [crossings::cell_prints $folder] 1]] [crossings::cell_prints [file join $cases nowhere]]
} -result {bias {0 {}}}

test post-error {the error line of a failed measurement is quoted} -body {
    set path [write [file join $cases post error.log] "op vbg 1.2 V\npsrr: VREF is -2.3292 V\n    while executing\n\"error ...\"\n"]
    crossings::post_error $path
} -result {psrr: VREF is -2.3292 V}

test post-failed {a failed post names its exit and its error} -body {
    set folder [run_folder post {"| enable to settled | at most 200 |  | us |  |  |  | not measured |"} {} {}]
    write [file join $folder spec powerup xc post.log] "powerup: VREF ran away\n    while executing\n"
    write [file join $cases post.log] "powerup xc: the post of bench powerup exited with 1: \"error ...\"; see [file join $folder spec powerup xc post.log]\n"
    crossings::format_line xc powerup [crossings::judge_run $folder powerup xc 1 [file join $cases post.log] $rows $wanted]
} -match glob -result {*| failed: powerup xc: the measurement exited with 1, powerup: VREF ran away, 1 of 1 rows not measured |}

test block-replace {the text between the markers is replaced} -body {
    set text "# Notes\n$crossings::begin\nold\n$crossings::end\nafter\n"
    crossings::replace_block $text "new"
} -result "# Notes\n$crossings::begin\nnew\n$crossings::end\nafter\n"

test block-missing {notes without the markers fail} -body {
    crossings::replace_block "# Notes\n" "new"
} -returnCodes error -match glob -result {*markers*}

test checkout-moved {files that changed during the runs are named} -body {
    set start [dict create commit abc changed [dict create cells/bias.spice 11 benches/amp.sp 22]]
    set now [dict create commit abc changed [dict create cells/bias.spice 33 benches/amp.sp 22 cells/cal_dac.spice 44]]
    crossings::describe_checkout $start $now
} -result {The runs started on commit abc, with uncommitted changes in these files that the runs read: benches/amp.sp, cells/bias.spice. These changed between the start of the runs and the writing of the table: cells/bias.spice, cells/cal_dac.spice.}

cleanupTests

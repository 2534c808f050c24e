# Sequencer check tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas raw.tcl]
source [file join $root meas meas.tcl]
source [file join $root meas sequence.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests sequence]
file delete -force $scratch
file mkdir $scratch

# Build a stimulus: reset for six half clocks, then decisions from a pattern of 0 and 1
proc stimulus {count pattern} {
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [list [expr {$index >= 6}] [string index $pattern [expr {$index % [string length $pattern]}]]]
    }
    return $rows
}

# Replay a stimulus on the RTL in its own folder
proc replay {name rows} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set path [file join $folder seq_stimulus.txt]
    sequence::write_stimulus $path $rows
    return [sequence::replay $folder $path [llength $rows]]
}

# Build a transient plot of a transistor run that gives these outputs
# Edge i of a 1 MHz clock is at 0.5 us + i * 0.5 us. Inputs change 100 ns after an edge and outputs
# 10 ns after it, each over 1 ns.
proc plot_of {rows outputs {vdd 1.8}} {
    set names {time v(clk) v(x1.rst_n) v(x1.seq_cmp) v(x1.dac5) v(x1.dac4) v(x1.dac3) v(x1.dac2) v(x1.dac1) v(x1.dac0) v(x1.half) v(x1.hold) v(x1.eq) v(x1.cmp_clk) v(x1.cal) v(rdy)}
    set initial [list 100000 0 0 0 0 0 0]
    set state [list 0 {*}[lindex $rows 0] {*}[split [lindex $initial 0] ""] {*}[lrange $initial 1 end]]
    set points {}
    lappend points [list 0.0 {*}$state]
    set count [llength $rows]
    for {set index 0} {$index < $count} {incr index} {
        set edge [expr {0.5e-6 + $index * 0.5e-6}]
        lappend points [list [expr {$edge - 2.5e-9}] {*}$state]
        lset state 0 [expr {$index % 2 == 0}]
        lappend points [list [expr {$edge + 2.5e-9}] {*}$state]
        lappend points [list [expr {$edge + 10e-9}] {*}$state]
        set output [lindex $outputs $index]
        set state [list {*}[lrange $state 0 2] {*}[split [lindex $output 0] ""] {*}[lrange $output 1 end]]
        lappend points [list [expr {$edge + 11e-9}] {*}$state]
        if {$index + 1 < $count} {
            lappend points [list [expr {$edge + 100e-9}] {*}$state]
            set state [list [lindex $state 0] {*}[lindex $rows $index+1] {*}[lrange $state 3 end]]
            lappend points [list [expr {$edge + 101e-9}] {*}$state]
        }
    }
    lappend points [list [expr {0.5e-6 + $count * 0.5e-6 - 0.05e-6}] {*}$state]

    set columns [lrepeat [llength $names] {}]
    foreach point $points {
        for {set position 0} {$position < [llength $point]} {incr position} {
            set value [lindex $point $position]
            lset columns $position end+1 [expr {$position == 0 ? $value : $value * $vdd}]
        }
    }
    set vectors [dict create]
    foreach name $names column $columns {
        dict set vectors $name $column
    }
    return [dict create name "Transient Analysis" complex 0 names $names points [llength $points] vectors $vectors]
}

# Flip one line of one output row
proc flip {outputs index line} {
    set position [lsearch -exact $sequence::lines $line]
    set row [lindex $outputs $index]
    set value [lindex $row $position]
    if {$line eq "dac"} {
        set value [string map {0 1 1 0} [string index $value 0]][string range $value 1 end]
    } else {
        set value [expr {!$value}]
    }
    lset outputs $index $position $value
    return $outputs
}

# Check a plot in a folder of its own
proc check {name plot} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    return [sequence::check $plot x1 rdy 1.8 $folder]
}

set rows [stimulus 240 1101001]
set outputs [replay reference $rows]

test sequence-rtl {the replay holds at clock 18 and ends on the code that its decisions give} -body {
    # Read each decision at the rising edge a clock after its strobe
    set code ""
    foreach strobe [lsearch -all -index 4 $outputs 1] {
        append code [expr {![lindex $rows $strobe+2 1]}]
    }
    set hold [lsearch -index 2 $outputs 1]
    set half [lsearch -index 1 $outputs 1]
    list [expr {($hold - 6) / 2 + 1}] [expr {($half - 6) / 2 + 1}] $code [lindex $outputs end 0]
} -result {18 44 011000 011000}

test sequence-match {a matching sequence gives no error} -body {
    set result [check match [plot_of $rows $outputs]]
    list [dict get $result errors] [dict get $result checked] [dict get $result first]
} -result {0 240 -1}

test sequence-flip {one flipped output names its clock and counts one miss} -body {
    # Flip hold at the falling edge of clock 40
    set index [expr {6 + 2 * 39 + 1}]
    set result [check flip [plot_of $rows [flip $outputs $index hold]]]
    set first [dict get $result first]
    list [dict get $result errors] [lindex [dict get $result numbers] $first] [lindex [dict get $result edges] $first 1] \
        [dict get $result misses hold] [sequence::differences [lindex [dict get $result transistor] $first] [lindex [dict get $result rtl] $first]]
} -result {1 40 fall 1 {{hold 0 1}}}

test sequence-report {the report names the first wrong clock and its lines} -body {
    set index [expr {6 + 2 * 44}]
    set result [check report [plot_of $rows [flip $outputs $index dac]]]
    sequence::report $result
} -output {sequence: 240 clock edges from 0.50 to 120.00 us checked against the RTL given the same rst_n and cmp
sequence: rst_n rises at 3.100 us, and clock 1 is the first rising edge after it
seq_errors = 1
seq_edges_checked = 240
sequence: first wrong at clock 45 (rising edge at 47.500 us): dac 111000 on transistors against 011000 in the RTL
sequence: misses by line: dac 1
}

test sequence-orders {two misses in either order give the earlier clock first} -body {
    set early [flip $outputs 80 cal]
    set both [flip $early 90 dac]
    set forward [sequence::compare $both $outputs]
    set backward [sequence::compare $outputs $both]
    list [dict get $forward errors] [dict get $forward first] [dict get $backward errors] [dict get $backward first] \
        [dict get $backward misses cal] [dict get $backward misses dac]
} -result {2 80 2 80 1 1}

test sequence-decisions {decisions all high and all low reach both ends of the code} -body {
    list [lindex [replay high [stimulus 140 1]] end 0] [lindex [replay low [stimulus 140 0]] end 0]
} -result {000000 111111}

test sequence-numbers {edges before rst_n count down to clock 0} -body {
    sequence::clock_numbers {{1 rise} {2 fall} {3 rise} {4 fall} {5 rise} {6 fall}} 2.5
} -result {0 0 1 1 2 2}

test sequence-clock {a clock that starts high fails} -body {
    sequence::edges {0 1e-6 2e-6 3e-6 4e-6 5e-6} {1 1 0 0 1 1} 0.5
} -returnCodes error -match glob -result {*falls at 1.5000 us where a rise is due}

test sequence-stimulus-truncated {a truncated stimulus fails} -body {
    set folder [file join $scratch truncated]
    file mkdir $folder
    sequence::replay $folder [file join $cases seq_stimulus_truncated.txt] 8
} -returnCodes error -match glob -result {*ends after 5 of 8 half clocks*}

test sequence-stimulus-garbled {a garbled stimulus fails} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    sequence::replay $folder [file join $cases seq_stimulus_garbled.txt] 6
} -returnCodes error -match glob -result {*unparsed line 5*}

test sequence-stimulus-unreset {the replay starts from a reset, as the run does from its operating point} -body {
    lindex [replay unreset {{1 0} {1 0} {1 1} {1 1}}] 0
} -result {100000 0 0 0 0 0 0}

test sequence-run-unreset {a run whose rst_n is high at its start fails} -body {
    set rows [lrepeat 8 {1 0}]
    set plot [plot_of $rows [lrepeat 8 {100000 0 0 0 0 0 0}]]
    sequence::check $plot x1 rdy 1.8 [file join $scratch run_unreset]
} -returnCodes error -match glob -result {*rst_n is high at the start*}

test sequence-output-truncated {a truncated replay output fails} -body {
    sequence::read_replay [file join $cases seq_replay_truncated.txt] 3
} -returnCodes error -match glob -result {*ends after 3 of 3 half clocks}

test sequence-output-garbled {a garbled replay output fails} -body {
    sequence::read_replay [file join $cases seq_replay_garbled.txt] 4
} -returnCodes error -match glob -result {*unparsed line*}

test sequence-output-x {an x in the replay output fails} -body {
    sequence::read_replay [file join $cases seq_replay_x.txt] 3
} -returnCodes error -match glob -result {*x or z*}

test sequence-no-icarus {a missing iverilog fails} -setup {
    set path $env(PATH)
    set env(PATH) ""
    array unset ::auto_execs
} -body {
    replay nopath [stimulus 20 0]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -match glob -result {*iverilog is not on the path*}

test sequence-short-run {a run too short for two edges fails} -body {
    set plot [plot_of [lrange $rows 0 0] [lrange $outputs 0 0]]
    check short $plot
} -returnCodes error -match glob -result {*under two clock edges*}

test sequence-ambiguous-near {a reset release 3 ns before a rising edge makes that edge ambiguous} -body {
    sequence::ambiguous_edges {{1.0e-6 rise} {1.5e-6 fall} {2.0e-6 rise}} {1.997e-6} 20e-9
} -result {2}

test sequence-ambiguous-far {a release far from any rising edge, or near a falling one, leaves none ambiguous} -body {
    sequence::ambiguous_edges {{1.0e-6 rise} {1.5e-6 fall} {2.0e-6 rise}} {1.25e-6 1.499e-6} 20e-9
} -result {}

test sequence-ambiguous-many {releases near three rising edges fail} -body {
    sequence::ambiguous_edges {{1e-6 rise} {2e-6 rise} {3e-6 rise}} {1e-6 2e-6 3e-6} 20e-9
} -returnCodes error -match glob -result {*near 3 clock edges*}

test sequence-variants {each ambiguous edge is read with rst_n low and high, keeping cmp} -body {
    sequence::variants {{0 0} {0 1} {1 1}} {1}
} -result {{{0 0} {0 1} {1 1}} {{0 0} {1 1} {1 1}}}

cleanupTests

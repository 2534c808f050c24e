# DAC carry step tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas dac.tcl]

# Compare within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= abs($expected) * $tolerance}
}

# Compare two lists within an absolute tolerance
proc lists_near {values expected} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values want $expected {
        if {abs($value - $want) > 1e-9} {
            return 0
        }
    }
    return 1
}

# Write an ASCII raw file of the run-mode transient
# The pin offset is before until 60 us and after from 60.01 us, or late at 90 us when given,
# and VBG is vbg throughout.
proc write_raw {path before after vbg late} {
    set names {v(vdd) v(vref) v(xanalog.inp) v(xanalog.inn) v(xanalog.vbg) v(xanalog.vout_raw) v(xanalog.xcomp.tail)}
    set times {0.0 40e-6 50e-6 55e-6 60e-6 60.01e-6 70e-6 80e-6 85e-6 90e-6}
    set text "Title: dac run case\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
    append text "No. Variables: [expr {[llength $names] + 1}]\nNo. Points: [llength $times]\nVariables:\n\t0\ttime\ttime\n"
    set index 1
    foreach name $names {
        append text "\t$index\t$name\tvoltage\n"
        incr index
    }
    append text "Values:\n"
    set point 0
    foreach t $times {
        set offset [expr {$t <= 60e-6 ? $before : $after}]
        if {$late ne "" && $t == 90e-6} {
            set offset $late
        }
        append text " $point\t$t\n"
        foreach value [list 1.8 1.0 [expr {0.65 + $offset}] 0.65 $vbg 1.0 0.9] {
            append text "\t$value\n"
        }
        incr point
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the bench script on a written run log and raw file and return its figures as a dict
proc run_case {lines {before 1.0e-3} {after -2.2e-3} {vbg 1.2} {late ""}} {
    global root
    set folder [file join $root build tests dac_run]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel [join $lines \n]
    close $channel
    if {$before ne ""} {
        write_raw [file join $folder dac_run.raw] $before $after $vbg $late
    }
    set ::env(SIGNOFF_DIR) $folder
    set output [exec [info nameofexecutable] [file join $root meas dac.tcl] 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Log of a DAC whose bit 5 is 10 nA heavy, 10.16 nA to the LSB
set heavy {
    {dac total 6.3E-07}
    {dac diode 0.5}
    {dac c5 3.2E-07}
    {dac c4 1.55E-07}
    {dac c3 8.0E-08}
    {dac c2 4.0E-08}
    {dac c1 2.0E-08}
    {dac c0 1.0E-08}
    {dac ch 5.0E-09}
}

puts "dac.test: carry steps"

test carry-binary {binary bits step by one LSB at every carry} -body {
    lists_near [carry_steps {1 2 4 8 16 32}] {1 1 1 1 1 1}
} -result 1

test carry-redundant {short bits 5 and 4 step by one and by half an LSB} -body {
    lists_near [carry_steps {1 2 4 8 15.5 31.5}] {1 1 1 1 0.5 1}
} -result 1

test carry-heavy {a bit 5 of 33 LSB steps by 2} -body {
    lindex [carry_steps {1 2 4 8 16 33}] 5
} -result 2.0

test carry-negative {a bit 5 of 30 LSB steps down} -body {
    lindex [carry_steps {1 2 4 8 16 30}] 5
} -result -1.0

test carry-empty {no currents fail} -body {
    carry_steps {}
} -returnCodes error -result {carry_steps: no bit currents}

test carry-garbled {a word that is not a number fails} -body {
    carry_steps {1 2 x}
} -returnCodes error -match glob -result {carry_steps: not a number: x}

test carry-sign {a current of the wrong sign fails} -body {
    carry_steps {1 -2}
} -returnCodes error -match glob -result {carry_steps: a bit current must be positive*}

puts "dac.test: residual after the half unit"

test residual-known {the largest step of 1.2 leaves 0.7} -body {
    worst_residual {1 1.2 0.9} 0.5
} -result 0.7

test residual-orders {the largest step is found in either order} -body {
    list [worst_residual {1.2 0.9 1} 0.5] [worst_residual {0.9 1 1.2} 0.5]
} -result {0.7 0.7}

test residual-half {steps under one LSB leave the half unit} -body {
    worst_residual {1 0.6 -0.3} 0.5
} -result 0.5

test residual-no-steps {no steps fail} -body {
    worst_residual {} 0.5
} -returnCodes error -result {worst_residual: no steps}

test residual-bad-half {a half unit that is not positive fails} -body {
    worst_residual {1 1} 0
} -returnCodes error -match glob -result {worst_residual: the half unit must be positive*}

test residual-garbled {a half unit that is not a number fails} -body {
    worst_residual {1 1} abc
} -returnCodes error -match glob -result {worst_residual: not a number: abc}

puts "dac.test: bench script on written runs"

test script-heavy {a heavy bit 5 gives a step of 1.476 and 0.394 mV after the half unit} -body {
    set figures [run_case $heavy]
    list [near [dict get $figures step_bit5_lsb] 1.47619 1e-3] \
        [near [dict get $figures step_bit4_lsb] 0.49206 1e-3] \
        [near [dict get $figures lsb_run_mv] 0.4 1e-3] \
        [near [dict get $figures residual_worst_mv] 0.39365 1e-3]
} -result {1 1 1 1}

test script-reversed {an offset that steps the other way gives the same weight} -body {
    set figures [run_case $heavy -2.2e-3 1.0e-3]
    near [dict get $figures lsb_run_mv] 0.4 1e-3
} -result 1

test script-truncated {a log without the bit 0 line fails} -body {
    run_case [lsearch -all -inline -not $heavy {dac c0 *}]
} -returnCodes error -match glob -result {*no c0 line*}

test script-garbled {a current that is not a number fails} -body {
    run_case [lreplace $heavy 5 5 {dac c3 8.0E-08x}]
} -returnCodes error -match glob -result {*unparsed dac line*}

test script-no-raw {a run without its raw file fails} -body {
    run_case $heavy ""
} -returnCodes error -match glob -result {*dac_run.raw*}

test script-creep {an offset still moving at the end fails} -body {
    run_case $heavy 1.0e-3 -2.2e-3 1.2 -2.15e-3
} -returnCodes error -match glob -result {*still moves*}

test script-dead-bit {an offset that bit 3 does not move fails} -body {
    run_case $heavy 1.0e-3 1.0e-3
} -returnCodes error -match glob -result {*far under its 8 LSB*}

test script-false-state {a run with VBG in a false state fails} -body {
    run_case $heavy 1.0e-3 -2.2e-3 0.3
} -returnCodes error -match glob -result {*VBG is 0.3000 V*}

cleanupTests

# Calibration DAC bit currents and carry steps

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Nominal weights in LSB, two sink fingers to the LSB as the generator sizes them
set nominal {5 31 4 15.5 3 8 2 4 1 2 0 1 half 0.5}

# Step where bit k sets and every lower bit clears, from bit currents listed LSB first
# A step is the bit's current less the sum of the lower bits, so it can be negative.
proc carry_steps {currents} {
    if {[llength $currents] == 0} {
        error "carry_steps: no bit currents"
    }
    meas::CheckNumbers carry_steps {*}$currents
    set steps {}
    set below 0.0
    foreach current $currents {
        if {$current <= 0} {
            error "carry_steps: a bit current must be positive, not $current"
        }
        lappend steps [expr {$current - $below}]
        set below [expr {$below + $current}]
    }
    return $steps
}

# Largest offset left after the half unit, in the unit of the steps
# The search ends with the target between a code and the next, at most the largest step above
# the code, and the half unit then moves the code up by half.
proc worst_residual {steps half} {
    if {[llength $steps] == 0} {
        error "worst_residual: no steps"
    }
    meas::CheckNumbers worst_residual $half {*}$steps
    if {$half <= 0} {
        error "worst_residual: the half unit must be positive, not $half"
    }
    return [expr {max($half, [meas::worst max $steps] - $half)}]
}

proc main {} {
    global nominal

    # Read the deck's current lines
    foreach record [log_records dac 2 1] {
        set value([lindex $record 0]) [lindex $record 1]
    }
    foreach name {total diode c5 c4 c3 c2 c1 c0 ch} {
        if {![info exists value($name)]} {
            error "dac: no $name line in the run log"
        }
    }

    # Read the run-mode offset on each side of the bit-3 flip, which must have settled
    set plot [bench_plot dac_run.raw]
    set reasons [runaway_reasons $plot {xanalog.vbg xanalog.vout_raw vref xanalog.xcomp.tail}]
    if {[llength $reasons] > 0} {
        error [join $reasons "; "]
    }
    set times [raw::vector $plot time]
    if {[lindex $times end] < 89.9e-6} {
        error "dac: the run ends at [lindex $times end] s, before the weight settled"
    }
    set offset [lmap inp [raw::vector $plot v(xanalog.inp)] inn [raw::vector $plot v(xanalog.inn)] {expr {$inp - $inn}}]
    set vbg [raw::vector $plot v(xanalog.vbg)]
    foreach {name from to} {early_1 50e-6 55e-6 bit3_1 55e-6 60e-6 early_0 80e-6 85e-6 bit3_0 85e-6 90e-6} {
        set run($name) [meas::window_mean $times $offset $from $to]
        set level [meas::window_mean $times $vbg $from $to]
        if {$level < 1.0 || $level > 1.4} {
            error "dac: VBG is [format %.4f $level] V from [expr {$from * 1e6}] us, outside 1.0 to 1.4 V"
        }
    }
    set step [expr {abs($run(bit3_1) - $run(bit3_0))}]
    if {$step < 1e-4} {
        error "dac: bit 3 moves the offset by [format %.2f [expr {1e6 * $step}]] uV, far under its 8 LSB"
    }
    foreach level {1 0} {
        set creep [expr {abs($run(bit3_$level) - $run(early_$level))}]
        if {$creep > 0.002 * $step} {
            error "dac: the offset still moves [format %.2f [expr {1e6 * $creep}]] uV in 5 us with bit 3 at $level"
        }
    }

    # Currents in nA, every one sunk from its pin
    set sum 0.0
    dict for {line weight} $nominal {
        set sum [expr {$sum + $weight}]
    }
    set unit [expr {abs($value(total)) / $sum}]
    meas::figure i_total_na [expr {abs($value(total)) * 1e9}] %.4f
    meas::figure v_diode_mv [expr {$value(diode) * 1e3}] %.3f
    meas::figure i_unit_na [expr {$unit * 1e9}] %.4f

    # Bit currents and their errors in units of the mean unit
    set errors {}
    foreach bit {5 4 3 2 1 0} {
        set current [expr {abs($value(c$bit))}]
        meas::figure i_bit${bit}_na [expr {$current * 1e9}] %.4f
        set error [expr {$current / $unit - [dict get $nominal $bit]}]
        meas::figure err_bit${bit}_lsb $error %.4f
        lappend errors [expr {abs($error)}]
    }
    set half [expr {abs($value(ch)) / $unit}]
    meas::figure i_half_na [expr {abs($value(ch)) * 1e9}] %.4f
    meas::figure err_half_lsb [expr {$half - [dict get $nominal half]}] %.4f
    lappend errors [expr {abs($half - [dict get $nominal half])}]
    meas::figure err_worst_lsb [meas::worst max $errors] %.4f

    # Carry steps in LSB
    set bits [lmap bit {0 1 2 3 4 5} {expr {abs($value(c$bit)) / $unit}}]
    set steps [carry_steps $bits]
    foreach bit {5 4 3 2 1 0} {
        meas::figure step_bit${bit}_lsb [lindex $steps $bit] %.4f
    }
    meas::figure step_worst_lsb [meas::worst max $steps] %.4f

    # Residual after the half unit, at the input through the run-mode weight of one LSB
    set lsb [expr {abs($run(bit3_1) - $run(bit3_0)) / [dict get $nominal 3]}]
    meas::figure lsb_run_mv [expr {$lsb * 1e3}] %.4f
    set residual [worst_residual $steps $half]
    meas::figure residual_worst_lsb $residual %.4f
    meas::figure residual_worst_mv [expr {$residual * $lsb * 1e3}] %.4f
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "dac: $message"
        exit 1
    }
}

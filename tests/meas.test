# Measurement procedure tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas meas.tcl]

# Compare within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= abs($expected) * $tolerance}
}

# Build a parabola with its top at 42 C
proc parabola {} {
    set temps {}
    set values {}
    for {set temp -40.0} {$temp <= 125.0} {set temp [expr {$temp + 1.0}]} {
        lappend temps $temp
        lappend values [expr {1.0 - 2e-6 * ($temp - 42.0) ** 2}]
    }
    return [list $temps $values]
}

test box-parabola {box drift of a known parabola} -body {
    lassign [parabola] temps values
    set expected [expr {2e-6 * 83.0 ** 2 / ((1.0 - 2e-6 * 15.0 ** 2) * 165.0) * 1e6}]
    near [meas::box_drift $temps $values 27] $expected 1e-6
} -result 1

test box-sign {an inverted parabola gives the same positive drift} -body {
    lassign [parabola] temps values
    set inverted [lmap value $values {expr {2.0 - $value}}]
    expr {[meas::box_drift $temps $inverted] > 80 && [meas::box_drift $temps $inverted] < 85}
} -result 1

test box-short {one point fails} -body {
    meas::box_drift {27} {1.0}
} -returnCodes error -match glob -result {box_drift: need two*}

test noise-flat {100 nV/rtHz from 10 Hz to 1 MHz} -body {
    set freqs {}
    set density {}
    for {set index 0} {$index <= 50} {incr index} {
        lappend freqs [expr {10.0 * 10 ** ($index / 10.0)}]
        lappend density 100e-9
    }
    near [meas::integrate_noise $freqs $density 10 1e6] 99.9995e-6 1e-6
} -result 1

test noise-band {a band inside the data integrates only that band} -body {
    set freqs {1 10 100 1000}
    set density {1e-6 1e-6 1e-6 1e-6}
    near [meas::integrate_noise $freqs $density 10 100] [expr {1e-6 * sqrt(90)}] 1e-9
} -result 1

test noise-outside {a band past the data fails} -body {
    meas::integrate_noise {10 100} {1e-6 1e-6} 10 1e6
} -returnCodes error -match glob -result {*exceeds the data*}

test settle-rc {an RC step settles to 0.1% after 6.91 time constants} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 0.01}]
        lappend times $t
        lappend values [expr {1.0 - exp(-$t)}]
    }
    near [meas::settle_time $times $values 1e-3 1.0] [expr {log(1000.0)}] 2e-3
} -result 1

test settle-never {a signal that ends outside its band fails} -body {
    meas::settle_time {0 1 2} {0 1 0.5} 1e-3 1.0
} -returnCodes error -match glob -result {*ends outside*}

test worst-max-orders {the largest is picked in both orders} -body {
    list [meas::worst max {0.12 0.31}] [meas::worst max {0.31 0.12}]
} -result {0.31 0.31}

test worst-min-orders {the smallest is picked in both orders} -body {
    list [meas::worst min {47.5 52.0}] [meas::worst min {52.0 47.5}]
} -result {47.5 47.5}

test worst-garbled {a word among the values fails} -body {
    meas::worst max {0.1 nan?}
} -returnCodes error -match glob -result {worst: not a number*}

test mean-ramp {the mean of y = t from 2 to 4.5 is 3.25, with the window ends between samples} -body {
    meas::window_mean {0 1 2 3 4 5} {0 1 2 3 4 5} 2 4.5
} -result 3.25

test mean-step {a step at 1 averaged from 0.5 to 1.5 gives half its height} -body {
    meas::window_mean {0 1 1 2} {0 0 2 2} 0.5 1.5
} -result 1.0

test mean-empty {a window outside the data fails} -body {
    meas::window_mean {0 1} {0 1} 2 3
} -returnCodes error -match glob -result {window_mean: no samples*}

test rise-two {two rising edges are found in order, and falling ones are not} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 2 2 0 0 2 0}
    list [meas::rise_times $times $values 1.0] [meas::first_rise $times $values 1.0] [meas::last_rise $times $values 1.0]
} -result {{0.5 4.5} 0.5 4.5}

test rise-none {a signal that only falls has no rise} -body {
    meas::first_rise {0 1 2} {2 1 0} 1.5
} -result -1

test xhigh-cold {a unit reads 1.107 at -40 C} -body {
    format %.3f [meas::check_xhigh -40 1.107]
} -result 1.107

test xhigh-hot {a unit reads 0.880 at 125 C} -body {
    format %.3f [meas::check_xhigh 125 0.880]
} -result 0.880

test xhigh-wrong {the misread coefficient, 0.780 at 125 C, fails} -body {
    meas::check_xhigh 125 0.780
} -returnCodes error -match glob -result {check_xhigh: *}

test xhigh-asread {the flat unit that ngspice gives fails at -40 C} -body {
    meas::check_xhigh -40 1.000
} -returnCodes error -match glob -result {check_xhigh: *}

test excursion-high {a spike above the supply window is found at its first sample} -body {
    meas::first_excursion {0 1 2 3} {0.5 1.0 2.5 1.0} -0.3 {2.1 2.1 2.1 2.1}
} -result 2

test excursion-low {a dip below the floor is found, and the upper edge follows its own vector} -body {
    list [meas::first_excursion {0 1 2 3} {0.1 0.2 -0.4 0.1} -0.3 {0.3 0.5 2.1 2.1}] \
        [meas::first_excursion {0 1 2 3} {0.1 0.4 0.2 0.1} -0.3 {0.3 0.3 2.1 2.1}]
} -result {2 1}

test excursion-none {a signal inside the window gives -1} -body {
    meas::first_excursion {0 1 2} {0.0 1.0 1.2} -0.3 {2.1 2.1 2.1}
} -result -1

test excursion-garbled {a short edge vector fails} -body {
    meas::first_excursion {0 1 2} {0.0 1.0 1.2} -0.3 {2.1 2.1}
} -returnCodes error -match glob -result {first_excursion: need two equal lists*}

# Build a ramp of six strobes from -1 mV to 1.5 mV that trips between 0 and 0.5 mV
proc ramp_strobes {} {
    return [list {-1.0e-3 -0.5e-3 0.0 0.5e-3 1.0e-3 1.5e-3} {0 0 0 1 1 1}]
}

# Round a trip result to nanovolts
proc trip_nv {result} {
    lassign $result trip gap wrong
    list [format %.0f [expr {$trip * 1e9}]] [format %.0f [expr {$gap * 1e9}]] $wrong
}

test trip-step-up {a clean step on an ascending ramp trips halfway between 0 and 0.5 mV} -body {
    lassign [ramp_strobes] inputs decisions
    trip_nv [meas::trip_point $inputs $decisions]
} -result {250000 500000 0}

test trip-step-down {the same step on a descending ramp gives the same trip} -body {
    lassign [ramp_strobes] inputs decisions
    trip_nv [meas::trip_point [lreverse $inputs] [lreverse $decisions]]
} -result {250000 500000 0}

test trip-offset {a step between -0.5 and 0 mV gives a negative trip} -body {
    lassign [ramp_strobes] inputs
    trip_nv [meas::trip_point $inputs {0 0 1 1 1 1}]
} -result {-250000 500000 0}

test trip-flipped {one flipped decision is counted and leaves the trip in place} -body {
    lassign [ramp_strobes] inputs
    trip_nv [meas::trip_point $inputs {1 0 0 1 1 1}]
} -result {250000 500000 1}

test trip-inverted {decisions that fall with the input give no trip} -body {
    lassign [ramp_strobes] inputs
    meas::trip_point $inputs {1 1 1 0 0 0}
} -returnCodes error -match glob -result {trip_point: no trip within the ramp*}

test trip-all-low {a ramp that never trips fails} -body {
    lassign [ramp_strobes] inputs
    meas::trip_point $inputs {0 0 0 0 0 0}
} -returnCodes error -match glob -result {trip_point: no trip within the ramp (6 strobes, 0 high)}

test trip-garbled {a word among the decisions fails} -body {
    lassign [ramp_strobes] inputs
    meas::trip_point $inputs {0 0 0 high 1 1}
} -returnCodes error -match glob -result {trip_point: not a number: high}

test trip-not-binary {a decision of 0.5 fails} -body {
    lassign [ramp_strobes] inputs
    meas::trip_point $inputs {0 0 0 0.5 1 1}
} -returnCodes error -match glob -result {trip_point: decision is not 0 or 1: 0.5}

test trip-short {a decision list shorter than the inputs fails} -body {
    lassign [ramp_strobes] inputs
    meas::trip_point $inputs {0 0 0 1 1}
} -returnCodes error -match glob -result {trip_point: need two equal lists*}

# Build a 1 mV/us ramp over 300 ns in 1 ns steps, with a step of height between 200 and 201 ns
proc kick_trace {height} {
    set times {}
    set values {}
    for {set index 0} {$index <= 300} {incr index} {
        lappend times [expr {$index * 1e-9}]
        lappend values [expr {$index * 1e-6 + ($index >= 201 ? $height : 0.0)}]
    }
    return [list $times $values]
}

# Round kicks to picovolts
proc kicks_pv {kicks} {
    lmap kick $kicks {expr {round($kick * 1e12)}}
}

test kick-ramp {a pure ramp gives no kick at either edge} -body {
    lassign [kick_trace 0.0] times values
    kicks_pv [meas::edge_kicks $times $values {100e-9 200e-9}]
} -result {0 0}

test kick-step {a 40 uV step after the second edge is read on that edge only} -body {
    lassign [kick_trace 40e-6] times values
    kicks_pv [meas::edge_kicks $times $values {100e-9 200e-9}]
} -result {0 40000000}

test kick-sign {a falling step gives a negative kick} -body {
    lassign [kick_trace -25e-6] times values
    kicks_pv [meas::edge_kicks $times $values {200e-9}]
} -result -25000000

test kick-early {an edge too close to the start of the run fails} -body {
    lassign [kick_trace 0.0] times values
    meas::edge_kicks $times $values {30e-9}
} -returnCodes error -match glob -result {sample_sorted: * lies outside the run}

test kick-none {no edges fails} -body {
    lassign [kick_trace 0.0] times values
    meas::edge_kicks $times $values {}
} -returnCodes error -result {edge_kicks: no edges}

test kick-garbled {a garbled sample fails} -body {
    meas::edge_kicks {0 1e-7 2e-7} {0 1e-6 x} {1e-7}
} -returnCodes error -result {edge_kicks: not a number: x}

test sample-line {y = 2t + 1 is read at the ends and between samples} -body {
    meas::sample_sorted {0 1 2 3 4} {1 3 5 7 9} {0 0.5 2.25 2.25 4}
} -result {1.0 2.0 5.5 5.5 9.0}

test sample-outside {a time past the end of the run fails} -body {
    meas::sample_sorted {0 1 2 3 4} {1 3 5 7 9} {1 5}
} -returnCodes error -result {sample_sorted: 5 lies outside the run}

test sample-unsorted {times that fall back fail} -body {
    meas::sample_sorted {0 1 2 3 4} {1 3 5 7 9} {3 1}
} -returnCodes error -match glob -result {sample_sorted: the sample times fall back*}

# Round gains to a thousandth
proc gains_milli {gains} {
    lmap gain $gains {format %.3f $gain}
}

test gains-even {trials at -100, 0 and +100 mV for 0.5 mV give 200 on each side} -body {
    gains_milli [meas::strobe_gains 0.5e-3 -0.100 0.0 0.100]
} -result {200.000 200.000}

test gains-offset {an offset in every trial leaves both sides in place} -body {
    gains_milli [meas::strobe_gains 0.5e-3 -0.120 -0.020 0.075]
} -result {200.000 190.000}

test gains-weak-positive {a weak positive side is reported and picked} -body {
    set gains [meas::strobe_gains 0.5e-3 -0.090 0.0 0.100]
    list {*}[gains_milli $gains] [format %.3f [meas::worst min $gains]]
} -result {180.000 200.000 180.000}

test gains-weak-negative {a weak negative side is reported and picked} -body {
    set gains [meas::strobe_gains 0.5e-3 -0.100 0.0 0.090]
    list {*}[gains_milli $gains] [format %.3f [meas::worst min $gains]]
} -result {200.000 180.000 180.000}

test gains-sign {trials that move against the input fail} -body {
    meas::strobe_gains 0.5e-3 0.100 0.0 -0.100
} -returnCodes error -match glob -result {strobe_gains: the positive side gives -200*right sign}

test gains-one-side {a zero-input trial beyond the negative trial fails} -body {
    meas::strobe_gains 0.5e-3 -0.100 0.120 0.100
} -returnCodes error -match glob -result {strobe_gains: the negative side gives -40*}

test gains-garbled {a missing trial fails} -body {
    meas::strobe_gains 0.5e-3 -0.100 {} 0.100
} -returnCodes error -result {strobe_gains: not a number: }

test span-known {the outer trials at -125 and +88 mV for 0.5 mV give 213} -body {
    format %.3f [meas::span_gain 0.5e-3 -0.125 0.088]
} -result 213.000

test span-sign {outer trials that move against the input fail} -body {
    meas::span_gain 0.5e-3 0.125 -0.088
} -returnCodes error -match glob -result {span_gain: *right sign}

test tau-known {a gain of 200(1 - 1/e^2) at 2 us after the release gives 1 us} -body {
    format %.6f [expr {[meas::integrator_tau [expr {200 * (1 - exp(-2))}] 200 3e-6 1e-6] * 1e6}]
} -result 1.000000

test tau-half {a gain of half the settled one at 2 us gives 2 us / ln 2} -body {
    format %.6f [expr {[meas::integrator_tau 100 200 3e-6 1e-6] * 1e6}]
} -result [format %.6f [expr {2 / log(2)}]]

test tau-equal {a gain at the strobe equal to the settled gain fails} -body {
    meas::integrator_tau 200 200 3e-6 1e-6
} -returnCodes error -match glob -result {integrator_tau: the gain at the strobe (200.0) is not below*}

test tau-above {a gain at the strobe above the settled gain fails} -body {
    meas::integrator_tau 210 200 3e-6 1e-6
} -returnCodes error -match glob -result {integrator_tau: the gain at the strobe (210.0) is not below*}

test tau-early {a strobe before the release fails} -body {
    meas::integrator_tau 100 200 1e-6 3e-6
} -returnCodes error -match glob -result {integrator_tau: the strobe *}

test tau-garbled {a garbled gain fails} -body {
    meas::integrator_tau nan 200 3e-6 1e-6
} -returnCodes error -result {integrator_tau: not a number: nan}

test value-integers {whole-number points interpolate as reals} -body {
    meas::value_at {0 2} {0 1} 1
} -result 0.5

test trial-codes {a search to code 23 tries 32, 16, 24, 20, 22 and 23} -body {
    meas::trial_codes 6 {0 1 0 1 1 1}
} -result {32 16 24 20 22 23}

test trial-codes-ends {searches to the two ends of the range} -body {
    list [meas::trial_codes 6 {0 0 0 0 0 0}] [meas::trial_codes 6 {1 1 1 1 1 1}]
} -result {{32 16 8 4 2 1} {32 48 56 60 62 63}}

test trial-codes-short {five decisions for six bits fail} -body {
    meas::trial_codes 6 {0 1 0 1 1}
} -returnCodes error -match glob -result {trial_codes: need 6 decisions*}

test trial-codes-garbled {a decision other than 0 or 1 fails} -body {
    meas::trial_codes 6 {0 1 x 1 1 1}
} -returnCodes error -match glob -result {trial_codes: a decision must be 0 or 1*}

cleanupTests

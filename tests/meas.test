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

cleanupTests

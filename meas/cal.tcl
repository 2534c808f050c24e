# Calibration figures

source [file join [file dirname [file normalize [info script]]] common.tcl]

set plot [bench_plot cal.raw]
set vdd [bench_vdd]
set times [raw::vector $plot time]
set end [lindex $times end]
set offset [lmap inp [raw::vector $plot v(x1.xanalog.inp)] inn [raw::vector $plot v(x1.xanalog.inn)] {expr {$inp - $inn}}]

# Find the hold window
set hold [raw::vector $plot v(x1.hold)]
set t_hold [meas::first_rise $times $hold [expr {$vdd / 2}]]
set t_release [meas::first_rise $times [lmap value $hold {expr {-$value}}] [expr {-$vdd / 2}]]
if {$t_hold < 0 || $t_release < $t_hold} {
    error "cal: the sequencer never held and released"
}
if {$t_release > $end - 8e-6} {
    error "cal: release at [format %.1f [expr {$t_release * 1e6}]] us leaves under 8 us of run"
}

# Offset of the settled loop before hold, and after release
set before [expr {abs([meas::window_mean $times $offset [expr {$t_hold - 2e-6}] [expr {$t_hold - 0.2e-6}]]) * 1e3}]
set after [expr {abs([meas::window_mean $times $offset [expr {$end - 2e-6}] $end]) * 1e3}]

# Fail a reference outside its live window
set vref [meas::window_mean $times [raw::vector $plot v(vref)] [expr {$end - 2e-6}] $end]
lassign [read_code $plot x1 $end [expr {$vdd / 2}]] code half
meas::figure vref_v $vref %.5f
meas::figure code $code %d
meas::figure half $half %d
meas::figure offset_before_mv $before %.4f
if {$vref < 0.9 || $vref > 1.1} {
    error "cal: VREF [format %.4f $vref] V lies outside the live window 0.9 to 1.1 V"
}
meas::figure offset_after_mv $after %.4f

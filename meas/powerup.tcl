# Power-up figures

source [file join [file dirname [file normalize [info script]]] common.tcl]

set plot [bench_plot powerup.raw]
set vdd [bench_vdd]
set times [raw::vector $plot time]
set end [lindex $times end]
set calibrated 1

# Judge each case at the end of the run
foreach case {1 2} {
    set vref [raw::vector $plot v(vref$case)]
    set rdy [raw::vector $plot v(rdy$case)]
    set final [meas::window_mean $times $vref [expr {$end - 2e-6}] $end]
    set offset [expr {abs([meas::window_mean $times [raw::vector $plot v(x$case.xanalog.inp)] [expr {$end - 2e-6}] $end] \
        - [meas::window_mean $times [raw::vector $plot v(x$case.xanalog.inn)] [expr {$end - 2e-6}] $end]) * 1e3}]
    set rdy_end [expr {[lindex $rdy end] > $vdd / 2}]
    set t_rdy [meas::last_rise $times $rdy [expr {$vdd / 2}]]
    if {[catch {meas::settle_time $times $vref 1e-3 $final} t_vref]} {
        set t_vref $end
    }
    lassign [read_code $plot x$case $end [expr {$vdd / 2}]] code half

    set reasons {}
    if {!$rdy_end} { lappend reasons "RDY low at the end" }
    if {$t_vref > $end - 5e-6} { lappend reasons "VREF not settled to 0.1%" }
    if {$offset > 0.4} { lappend reasons "offset [format %.3f $offset] mV above 0.4 mV" }
    if {$final < 0.9 || $final > 1.1} { lappend reasons "VREF [format %.4f $final] V outside the live window 0.9 to 1.1 V" }
    if {[llength $reasons] > 0} {
        set calibrated 0
        puts "case $case fails: [join $reasons {, }]"
    } else {
        puts "case $case: calibrated"
    }

    meas::figure vref_case${case}_v $final %.5f
    meas::figure code_case$case $code %d
    meas::figure half_case$case $half %d
    meas::figure offset_case${case}_mv $offset %.4f
    meas::figure t_rdy_case${case}_us [expr {$t_rdy * 1e6}] %.2f
    set result($case) [list $final $code $t_rdy $t_vref]
}

# Time from EN to calibrated and settled, case 1
lassign $result(1) final code t_rdy t_vref
set t_en [meas::first_rise $times [raw::vector $plot v(en1)] [expr {$vdd / 2}]]
if {$t_en < 0 || $t_rdy < 0} {
    error "powerup: EN or RDY of case 1 never rose"
}
set t_settle [expr {(max($t_rdy, $t_vref) - $t_en) * 1e6}]

# Idle current over the last 20 us, after RDY
if {$t_rdy > $end - 20e-6} {
    error "powerup: RDY rose too late for the idle-current window"
}
set idd [expr {-[meas::window_mean $times [raw::vector $plot i(vdd1)] [expr {$end - 20e-6}] $end] * 1e6}]

meas::figure calibrated $calibrated %d
meas::figure t_settle_us $t_settle %.2f
meas::figure idd_ua $idd %.3f
meas::figure code $code %d
meas::figure vref_v $final %.5f

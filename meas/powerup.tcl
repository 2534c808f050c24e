# Power-up figures

source [file join [file dirname [file normalize [info script]]] common.tcl]

set start [lindex $argv 0]
if {$start ni {enable ramp}} {
    error "powerup: give the start, enable or ramp"
}
set vdd [bench_vdd]
set plot [bench_plot powerup.raw]
set times [raw::vector $plot time]
set end [lindex $times end]

# Fail a run whose reference or comparator ran away at any time
set reasons [runaway_reasons $plot {x1.xanalog.vbg x1.xanalog.vout_raw vref x1.xanalog.xcomp.tail}]
if {[llength $reasons] > 0} {
    puts "not calibrated: [join $reasons {, }]"
    error "powerup: [join $reasons {, }]"
}

# Judge the end of the run
set vref [raw::vector $plot v(vref)]
set rdy [raw::vector $plot v(rdy)]
set final [meas::window_mean $times $vref [expr {$end - 2e-6}] $end]
set offset [expr {abs([meas::window_mean $times [raw::vector $plot v(x1.xanalog.inp)] [expr {$end - 2e-6}] $end] \
    - [meas::window_mean $times [raw::vector $plot v(x1.xanalog.inn)] [expr {$end - 2e-6}] $end]) * 1e3}]
set t_rdy [meas::last_rise $times $rdy [expr {$vdd / 2}]]
if {[catch {meas::settle_time $times $vref 1e-3 $final} t_vref]} {
    set t_vref $end
}
lassign [read_code $plot x1 $end [expr {$vdd / 2}]] code half

lappend reasons {*}[end_reasons [lindex $rdy end] $vdd $t_vref $end $offset $final]
if {[llength $reasons] > 0} {
    puts "not calibrated: [join $reasons {, }]"
} else {
    puts "calibrated: code $code with half $half, offset [format %.3f $offset] mV, RDY at [format %.1f [expr {$t_rdy * 1e6}]] us"
}
meas::figure vref_v $final %.5f
meas::figure code $code %d
meas::figure half $half %d
meas::figure offset_mv $offset %.4f
meas::figure t_rdy_us [expr {$t_rdy * 1e6}] %.2f

# Time from EN to calibrated and settled, and idle current after RDY
if {$start eq "enable"} {
    set t_en [meas::first_rise $times [raw::vector $plot v(en)] [expr {$vdd / 2}]]
    if {$t_en < 0 || $t_rdy < 0} {
        error "powerup: EN or RDY never rose"
    }
    if {$t_rdy > $end - 20e-6} {
        error "powerup: RDY rose too late for the idle-current window"
    }
    set idd [expr {-[meas::window_mean $times [raw::vector $plot i(vdd)] [expr {$end - 20e-6}] $end] * 1e6}]
    meas::figure t_settle_us [expr {(max($t_rdy, $t_vref) - $t_en) * 1e6}] %.2f
    meas::figure idd_ua $idd %.3f
}

meas::figure calibrated [expr {[llength $reasons] == 0}] %d

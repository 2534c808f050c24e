# Drift figures

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $measDir sequence.tcl]

# Check the calibration's sequence clock by clock before anything can stop the script
set vdd [bench_vdd]
sequence::report [sequence::check [bench_plot drift_cal.raw] x1 rdy $vdd $::env(SIGNOFF_DIR)]

# Collect the sweep lines that the deck printed
set weights {}
foreach sweep {asread restored} {
    set temps($sweep) {}
    set vrefs($sweep) {}
    set units($sweep) {}
    foreach record [log_records $sweep 5] {
        lassign $record temp vref unit vbg dvin
        if {$vbg < 1.0 || $vbg > 1.4 || $vref < 0.8 || $vref > 1.2} {
            error "drift: false operating point at $temp C ($sweep): VBG $vbg V, VREF $vref V"
        }
        lappend temps($sweep) $temp
        lappend vrefs($sweep) $vref
        lappend units($sweep) $unit
    }
}
foreach record [log_records weight 4] {
    lassign $record temp d0 d1
    dict set weights $temp [expr {abs($d1 - $d0) / 8.0 * 1e6}]
}
set code [lindex [log_records cal_code 7] end]
set code_time [lindex [log_records cal_code_time 1] end]
foreach sweep {asread restored} {
    if {[llength $temps($sweep)] != 35} {
        error "drift: $sweep sweep has [llength $temps($sweep)] of 35 points"
    }
}
if {[dict size $weights] != 3 || [llength $code] != 7 || [llength $code_time] != 1} {
    error "drift: the weight or the code lines are missing"
}

# Show what ngspice applies to a unit, and check the restored coefficient
foreach sweep {asread restored} {
    set r25 [meas::value_at $temps($sweep) $units($sweep) 25]
    foreach temp {-40 125} {
        set ratio [expr {[meas::value_at $temps($sweep) $units($sweep) $temp] / $r25}]
        puts [format "res_xhigh_po unit %s at %d C: %.4f of its 25 C value" $sweep $temp $ratio]
        meas::figure unit_${sweep}_[string map {- m} $temp] $ratio %.4f
        if {$sweep eq "restored"} {
            meas::check_xhigh $temp $ratio
        }
    }
}

# Report the held code, read at the end of the calibration, and the DAC weight
set value 0
foreach bit [lrange $code 0 5] {
    set value [expr {2 * $value + ($bit > $vdd / 2)}]
}
meas::figure code $value %d
meas::figure t_code_us [expr {$code_time * 1e6}] %.2f
set half [expr {[lindex $code 6] > $vdd / 2}]
if {!$half} {
    error "drift: HALF is low when the code is read, so the search had not finished"
}
meas::figure half $half %d
set w27 [dict get $weights 27]
dict for {temp weight} $weights {
    meas::figure dac_weight_[string map {- m} $temp]_uv $weight %.2f
}
meas::figure dac_weight_flatness_pct [expr {max(abs([dict get $weights -40] / $w27 - 1), abs([dict get $weights 125] / $w27 - 1)) * 100}] %.2f

# Box drift with the restored coefficient (the row) and as read
puts "drift_ppm uses the restored res_xhigh_po coefficient; drift_asread_ppm is as ngspice reads the kit"
meas::figure vref_27_v [meas::value_at $temps(restored) $vrefs(restored) 27] %.5f
meas::figure drift_asread_ppm [meas::box_drift $temps(asread) $vrefs(asread) 27] %.2f
meas::figure drift_ppm [meas::box_drift $temps(restored) $vrefs(restored) 27] %.2f

# Drift figures

source [file join [file dirname [file normalize [info script]]] command.tcl]

# Calibrate at 27 C on the digital view, in a run of its own
# A d_cosim instance cannot be reset, and the sweeps reset the circuit at every temperature.
command_setup {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__clkbuf_2}
set vdd [bench_vdd]
set levels {cells/core.spice cells/amp.spice cells/maycalref_analog.spice}
run_deck drift_cal benches/drift_cal.sp [concat $levels cells/maycalref.spice cal_seq_digital.spice] {}
set plot [lindex [raw::read [file join $work drift_cal.raw]] 0]

# Read the code at the end of the calibration, 3 us after HALF rose
lassign [final_code drift $plot $vdd] code code_time
puts "calibrated at 27 C to code $code with the half unit"
meas::figure code $code %d
meas::figure t_code_us [expr {$code_time * 1e6}] %.2f
meas::figure half 1 %d

# Hold the code at the rails through the sweeps
set parameters {}
for {set bit 5} {$bit >= 0} {incr bit -1} {
    lappend parameters code${bit}_held [expr {($code >> $bit) & 1 ? $vdd : 0}]
}
lappend parameters half_held $vdd
run_deck drift benches/drift.sp [concat $levels benches/drift_nodeset.inc] $parameters

# Collect the sweep lines that the deck printed
set weights {}
foreach sweep {asread restored} {
    set temps($sweep) {}
    set vrefs($sweep) {}
    set units($sweep) {}
    foreach record [log_records $sweep 5 0 drift.log] {
        lassign $record temp vref unit vbg dvin
        if {$vbg < 1.0 || $vbg > 1.4 || $vref < 0.8 || $vref > 1.2} {
            error "drift: false operating point at $temp C ($sweep): VBG $vbg V, VREF $vref V"
        }
        lappend temps($sweep) $temp
        lappend vrefs($sweep) $vref
        lappend units($sweep) $unit
    }
}
foreach record [log_records weight 3 0 drift.log] {
    lassign $record temp d0 d1
    dict set weights $temp [expr {abs($d1 - $d0) / 8.0 * 1e6}]
}
foreach sweep {asread restored} {
    if {[llength $temps($sweep)] != 35} {
        error "drift: $sweep sweep has [llength $temps($sweep)] of 35 points"
    }
}
if {[dict size $weights] != 3} {
    error "drift: the weight lines are missing"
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

# Report the DAC weight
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

# Unbalanced-pair figures

source [file join [file dirname [file normalize [info script]]] command.tcl]

set sides {inp inn}
set levels {cells/core.spice}

# Calibrate each copy on the digital view, which needs a run of its own
# A d_cosim instance can be neither reset nor doubled in one ngspice run.
command_setup {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2
    sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__conb_1}
set vdd [bench_vdd]
set parameters {}
foreach side $sides {
    set top build/unbalanced/maycalref_offset_$side.spice
    if {![file exists [file join $root $top]]} {
        error "unbalanced: no $top; run make build"
    }
    run_deck cal_$side benches/unbalanced_cal.sp [concat $levels [list $top cal_seq_digital.spice]] {} [list SIDE $side]
    set plot [lindex [raw::read [file join $work unbalanced_cal_$side.raw]] 0]

    # Read the code at the end of the run, 3 us after HALF rose
    set code [lindex [final_code "unbalanced: the $side copy" $plot $vdd] 0]
    puts "the copy offset on the $side side calibrated to code $code with the half unit"
    meas::figure code_$side $code %d
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        lappend parameters ${side}_code$bit [expr {($code >> $bit) & 1 ? $vdd : 0}]
    }
    lappend parameters ${side}_half $vdd
}

# Hold both codes through a sweep, an AC run and .noise
run_deck unbalanced benches/unbalanced.sp [concat $levels [lmap side $sides {string cat build/unbalanced/maycalref_offset_$side.spice}] benches/unbalanced_nodeset.inc] $parameters

# Collect each copy's sweep
foreach side $sides {
    set temps($side) {}
    set vrefs($side) {}
    set offsets($side) {}
}
foreach record [log_records sweep 5 1 unbalanced.log] {
    lassign $record side temp vref vbg dvin
    if {$side ni $sides} {
        error "unbalanced: sweep line for an unknown copy $side"
    }
    if {$vbg < 1.0 || $vbg > 1.4 || $vref < 0.8 || $vref > 1.2} {
        error "unbalanced: false operating point of the $side copy at $temp C: VBG $vbg V, VREF $vref V"
    }
    lappend temps($side) $temp
    lappend vrefs($side) $vref
    lappend offsets($side) $dvin
}

# Box drift and the offset left at 27 C, each copy and the worse
puts "the drift uses the restored res_xhigh_po coefficient, as the drift bench's row does"
set drifts {}
foreach side $sides {
    if {[llength $temps($side)] != 35} {
        error "unbalanced: the $side sweep has [llength $temps($side)] of 35 points"
    }
    set drift [meas::box_drift $temps($side) $vrefs($side) 27]
    lappend drifts $drift
    meas::figure drift_${side}_ppm $drift %.2f
    meas::figure offset_${side}_mv [expr {abs([meas::value_at $temps($side) $offsets($side) 27]) * 1e3}] %.4f
    meas::figure vref_27_${side}_v [meas::value_at $temps($side) $vrefs($side) 27] %.5f
}
meas::figure drift_ppm [meas::worst max $drifts] %.2f

# Check the operating point of the AC runs is the live one
set op [bench_plot unbalanced_op.raw]
foreach side $sides {
    set vref [lindex [raw::vector $op v(vref_$side)] 0]
    if {$vref < 0.9 || $vref > 1.1} {
        error "unbalanced: VREF of the $side copy is [format %.4f $vref] V at the operating point, outside 0.9 to 1.1 V"
    }
}

# Supply rejection at 1 kHz, each copy and the worse
set ac [bench_plot unbalanced_ac.raw]
set freqs [lmap value [raw::vector $ac frequency] {lindex $value 0}]
set rejections {}
foreach side $sides {
    set gains [lmap value [raw::vector $ac v(vref_$side)] {expr {hypot([lindex $value 0], [lindex $value 1])}}]
    set rejection [expr {-20.0 * log10([meas::value_at $freqs $gains 1000.0])}]
    lappend rejections $rejection
    meas::figure psrr_${side}_1k_db $rejection %.2f
}
meas::figure psrr_1k_db [meas::worst min $rejections] %.2f

# Output noise from 10 Hz to 1 MHz, each copy and the worse
puts "the core's res_xhigh_po body noise is added by the bench, since ngspice drops it"
set noises {}
foreach side $sides {
    set plot [bench_plot unbalanced_noise_$side.raw]
    set total [meas::integrate_noise [raw::vector $plot frequency] [raw::vector $plot onoise_spectrum] 10 1e6]
    lappend noises [expr {$total * 1e6}]
    meas::figure vn_${side}_uvrms [expr {$total * 1e6}] %.2f
}
meas::figure vn_uvrms [meas::worst max $noises] %.2f

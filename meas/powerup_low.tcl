# Power-up held just above the BIAS_OK trip

source [file join [file dirname [file normalize [info script]]] command.tcl]

# Times at which a logic line rises and falls through half of its own supply
proc supply_edges {times values supply} {
    meas::CheckPairs supply_edges $times $values
    meas::CheckPairs supply_edges $times $supply
    set above [lmap value $values level $supply {expr {$value - 0.5 * $level}}]
    set below [lmap value $above {expr {-$value}}]
    return [list [meas::rise_times $times $above 0.0] [meas::rise_times $times $below 0.0]]
}

# Supply at which BIAS_OK last rose on an upward ramp, where it must stay high
proc bias_ok_trip {times supply bias_ok} {
    lassign [supply_edges $times $bias_ok $supply] rises
    if {[llength $rises] == 0} {
        error "bias_ok_trip: BIAS_OK never rose"
    }
    if {[lindex $bias_ok end] < 0.5 * [lindex $supply end]} {
        error "bias_ok_trip: BIAS_OK is low at the end of the ramp"
    }
    return [meas::value_at $times $supply [lindex $rises end]]
}

# Judge the held power-up and print its figures
proc judge_powerup {plot vdd vdd_hold trip} {
    set times [raw::vector $plot time]
    set end [lindex $times end]
    set supply [raw::vector $plot v(vdd)]

    # Fail a run whose reference or comparator ran away at any time
    set reasons [runaway_reasons $plot {x1.xanalog.vbg x1.xanalog.vout_raw vref x1.xanalog.xcomp.tail}]
    if {[llength $reasons] > 0} {
        puts "not calibrated: [join $reasons {, }]"
        error [join $reasons {, }]
    }

    # Find the raise of the supply
    set t_raise [meas::first_rise $times $supply [expr {$vdd_hold + 0.01}]]
    if {$t_raise < 10e-6} {
        error "the supply was not held at [format %.4f $vdd_hold] V before its raise"
    }
    if {$end < $t_raise + 60e-6} {
        error "the run ends [format %.1f [expr {($end - $t_raise) * 1e6}]] us after the raise, under 60 us"
    }
    set t_en [lindex [lindex [supply_edges $times [raw::vector $plot v(en)] $supply] 0] 0]
    if {$t_en eq ""} {
        error "EN never rose"
    }

    # Count the edges of BIAS_OK, rst_n and RDY, each of which must rise once and never fall after EN
    set counts {}
    set falls 0
    foreach name {x1.bias_ok x1.rst_n rdy} {
        lassign [supply_edges $times [raw::vector $plot v($name)] $supply] rises falling
        lappend counts [llength $rises]
        incr falls [llength [lmap t $falling {expr {$t > $t_en ? $t : [continue]}}]]
        set edges($name) $rises
    }
    set rdy_rises $edges(rdy)

    # Read the code and offset at the held supply and at the end
    set before [expr {$t_raise - 2e-6}]
    set inp [raw::vector $plot v(x1.xanalog.inp)]
    set inn [raw::vector $plot v(x1.xanalog.inn)]
    set offset_before [expr {abs([meas::window_mean $times $inp $before $t_raise] \
        - [meas::window_mean $times $inn $before $t_raise]) * 1e3}]
    set offset [expr {abs([meas::window_mean $times $inp [expr {$end - 2e-6}] $end] \
        - [meas::window_mean $times $inn [expr {$end - 2e-6}] $end]) * 1e3}]
    set code_before [read_code $plot x1 $t_raise [expr {$vdd_hold / 2}]]
    lassign [read_code $plot x1 $end [expr {$vdd / 2}]] code half

    # Judge the end of the run as the powerup bench does
    set vref [raw::vector $plot v(vref)]
    set rdy [raw::vector $plot v(rdy)]
    set final [meas::window_mean $times $vref [expr {$end - 2e-6}] $end]
    if {[catch {meas::settle_time $times $vref 1e-3 $final} t_vref]} {
        set t_vref $end
    }
    set t_rdy [expr {[llength $rdy_rises] ? [lindex $rdy_rises 0] : -1}]
    if {$t_rdy < 0 || $t_rdy > $t_raise} { lappend reasons "RDY not high before the supply was raised" }
    if {$counts ne {1 1 1} || $falls > 0} {
        lappend reasons "BIAS_OK, rst_n and RDY rose [join $counts {, }] times with $falls falls after EN"
    }
    if {$code_before ne [list $code $half]} { lappend reasons "code [join $code_before /] at the held supply became $code/$half" }
    lappend reasons {*}[end_reasons [lindex $rdy end] $vdd $t_vref $end $offset $final]
    if {[llength $reasons] > 0} {
        puts "not calibrated: [join $reasons {, }]"
    } else {
        puts [format "calibrated at %.4f V: code %d with half %d, offset %.3f mV held and %.3f mV raised, RDY at %.1f us, raise at %.1f us" \
            $vdd_hold $code $half $offset_before $offset [expr {$t_rdy * 1e6}] [expr {$t_raise * 1e6}]]
    }
    meas::figure trip_v $trip %.4f
    meas::figure vdd_hold_v $vdd_hold %.4f
    meas::figure code $code %d
    meas::figure half $half %d
    meas::figure offset_before_mv $offset_before %.4f
    meas::figure offset_mv $offset %.4f
    meas::figure vref_v $final %.5f
    meas::figure t_rdy_us [expr {$t_rdy * 1e6}] %.2f
    meas::figure calibrated [expr {[llength $reasons] == 0}] %d
}

# Run the trip deck, then the held power-up
proc main {} {
    global root work
    command_setup {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__clkbuf_2}
    set vdd [bench_vdd]
    set levels {cells/core.spice cells/amp.spice cells/maycalref_analog.spice cells/maycalref.spice cal_seq_digital.spice}

    # Find the rising trip on a slow ramp
    run_deck trip benches/powerup_low_trip.sp $levels {}
    set plot [lindex [raw::read [file join $work trip.raw]] 0]
    set times [raw::vector $plot time]
    set trip [bias_ok_trip $times [raw::vector $plot v(vdd)] [raw::vector $plot v(x1.bias_ok)]]
    puts [format "BIAS_OK rises at %.4f V on the ramp" $trip]

    # Hold the supply 30 mV above the trip, which is well above the ramp's own error
    set vdd_hold [format %.4f [expr {$trip + 0.03}]]
    if {$vdd_hold > $vdd - 0.05} {
        puts [format "not calibrated: the held supply %.4f V lies within 50 mV of the corner's %.3f V" $vdd_hold $vdd]
        meas::figure trip_v $trip %.4f
        meas::figure calibrated 0 %d
        return
    }
    run_deck powerup_low benches/powerup_low.sp $levels [list vdd_hold $vdd_hold]
    set plot [lindex [raw::read [file join $work powerup_low.raw]] 0]
    judge_powerup $plot $vdd $vdd_hold $trip
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "powerup_low: $message"
        exit 1
    }
}

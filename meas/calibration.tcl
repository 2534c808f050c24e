# Figures of a calibration run from EN to 4 us after release

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Judge a calibration run and print its figures
# The run must save the reference, the amplifier's pins and drains, the comparator's tail and
# second-stage outputs, the strobe, hold, the code and HALF under the top instance x1. With gate set,
# it also prints the DAC's gate IDAC at each strobe against its value at the end of the run.
proc calibration_figures {bench plot vdd {gate 0}} {
    set times [raw::vector $plot time]
    set end [lindex $times end]

    # Fail a run whose reference or comparator ran away at any time
    set reasons [runaway_reasons $plot {x1.xanalog.vbg x1.xanalog.vout_raw vref x1.xanalog.xcomp.tail}]
    if {[llength $reasons] > 0} {
        error "$bench: [join $reasons {, }]"
    }

    # Find the hold window
    set hold [raw::vector $plot v(x1.hold)]
    set t_hold [meas::first_rise $times $hold [expr {$vdd / 2}]]
    set t_release [meas::first_rise $times [lmap value $hold {expr {-$value}}] [expr {-$vdd / 2}]]
    if {$t_hold < 0 || $t_release < $t_hold} {
        error "$bench: the sequencer never held and released"
    }

    # Check that the loop had 4 us after the hold switch closed: 2 us to settle and 2 us to average
    # The deck stops 6 us after HALF rises and hold falls two clocks after HALF, so the run ends
    # 4 us after release give or take the two lines' cell delays. Allow 50 ns for them.
    set settling [expr {$end - $t_release}]
    if {$settling < 4e-6 - 50e-9} {
        error [format "%s: the run ends %.3f us after the hold switch closed at %.3f us, under the 4 us that the loop needs to settle and be averaged" \
            $bench [expr {$settling * 1e6}] [expr {$t_release * 1e6}]]
    }

    # Offset of the settled loop before hold, and after release
    set offset [lmap inp [raw::vector $plot v(x1.xanalog.inp)] inn [raw::vector $plot v(x1.xanalog.inn)] {expr {$inp - $inn}}]
    set before [expr {abs([meas::window_mean $times $offset [expr {$t_hold - 2e-6}] [expr {$t_hold - 0.2e-6}]]) * 1e3}]
    set after [expr {abs([meas::window_mean $times $offset [expr {$end - 2e-6}] $end]) * 1e3}]

    # Fail a reference outside its live window
    set vref [meas::window_mean $times [raw::vector $plot v(vref)] [expr {$end - 2e-6}] $end]
    lassign [read_code $plot x1 $end [expr {$vdd / 2}]] code half
    meas::figure vref_v $vref %.5f
    meas::figure code $code %d
    meas::figure half $half %d
    meas::figure t_release_us [expr {$t_release * 1e6}] %.2f
    meas::figure settling_us [expr {$settling * 1e6}] %.3f
    meas::figure offset_before_mv $before %.4f
    if {$vref < 0.9 || $vref > 1.1} {
        error "$bench: VREF [format %.4f $vref] V lies outside the live window 0.9 to 1.1 V"
    }
    meas::figure offset_after_mv $after %.4f

    # D2 - D1 and the preamplifier's output around each strobe
    set d2_d1 [lmap d2 [raw::vector $plot v(x1.xanalog.d2)] d1 [raw::vector $plot v(x1.xanalog.d1)] {expr {$d2 - $d1}}]
    set mid [lmap p [raw::vector $plot v(x1.xanalog.xcomp.mid_p)] n [raw::vector $plot v(x1.xanalog.xcomp.mid_n)] {expr {$p - $n}}]
    set strobe [raw::vector $plot v(x1.cmp_clk)]
    set rises [meas::rise_times $times $strobe [expr {$vdd / 2}]]
    set falls [meas::rise_times $times [lmap value $strobe {expr {-$value}}] [expr {-$vdd / 2}]]
    if {[llength $rises] != 6 || [llength $falls] != 6} {
        error "$bench: [llength $rises] strobes rise and [llength $falls] fall, not 6"
    }

    # Read each decision 1.4 us after its strobe, when the sequencer has written the bit
    set decisions {}
    foreach rise $rises bit {5 4 3 2 1 0} {
        lappend decisions [expr {[meas::value_at $times [raw::vector $plot v(x1.dac$bit)] [expr {$rise + 1.4e-6}]] > $vdd / 2}]
    }

    # Print each trial with its decision, and count decisions against the sign at the inputs
    # D2 above D1 clears the trial bit.
    set against 0
    foreach rise $rises fall $falls bit {5 4 3 2 1 0} kept $decisions trial [meas::trial_codes 6 $decisions] {
        set before [expr {[meas::value_at $times $d2_d1 [expr {$rise - 1e-9}]] * 1e3}]
        set after [expr {[meas::value_at $times $d2_d1 [expr {$rise + 1e-9}]] * 1e3}]
        set released [expr {[meas::value_at $times $d2_d1 [expr {$fall + 1e-9}]] * 1e3}]
        set preamp [expr {[meas::value_at $times $mid [expr {$rise - 1e-9}]] * 1e3}]
        set right [expr {($before > 0) != $kept}]
        if {!$right} {
            incr against
        }
        puts [format "trial of bit %d at code %d, strobe at %.2f us: D2 - D1 %.3f mV before, %.3f mV 1 ns after the rise, %.3f mV 1 ns after the fall, MID_P - MID_N %.1f mV, bit %s, %s" \
            $bit $trial [expr {$rise * 1e6}] $before $after $released $preamp [expr {$kept ? "kept" : "cleared"}] [expr {$right ? "right" : "against the sign"}]]
        meas::figure strobe_bit${bit}_mv $before %.4f
        meas::figure kick_bit${bit}_mv [expr {$after - $before}] %.4f
    }
    meas::figure decisions_against_sign $against %d

    # Print IDAC at each strobe
    if {$gate} {
        set idac [raw::vector $plot v(x1.xanalog.idac)]
        set settled [meas::value_at $times $idac $end]
        foreach rise $rises bit {5 4 3 2 1 0} {
            set value [meas::value_at $times $idac $rise]
            puts [format "IDAC at the strobe of bit %d, %.2f us: %.4f V, %.2f mV from its value at the end" \
                $bit [expr {$rise * 1e6}] $value [expr {($value - $settled) * 1e3}]]
            meas::figure idac_bit${bit}_v $value %.5f
        }
        meas::figure idac_end_v $settled %.5f
    }
}

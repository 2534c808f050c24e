# Amplifier gain and gain at the strobe

source [file join [file dirname [file normalize [info script]]] common.tcl]

set input 0.5e-3
set trials {pos 3e-6 zero 43e-6 neg 83e-6}
set strobe 3e-6
set release 1e-6
set settled 39.9e-6
set tail_from 35.9e-6

# Check the operating point is the live one
set op [bench_plot amp_op.raw]
set vref [lindex [raw::vector $op v(vref)] 0]
if {$vref < 0.9 || $vref > 1.1} {
    error "amp: VREF is [format %.4f $vref] V at the operating point, outside 0.9 to 1.1 V"
}
foreach node {vbg e1 y d1 d2 g2} {
    puts [format "op %-4s %.4f V" $node [lindex [raw::vector $op v($node)] 0]]
}
meas::figure g2_minus_d1_mv [expr {([lindex [raw::vector $op v(g2)] 0] - [lindex [raw::vector $op v(d1)] 0]) * 1e3}] %.2f

# Check the run stayed in the live state
set plot [bench_plot amp_trials.raw]
set times [raw::vector $plot time]
if {[lindex $times end] < 122.9e-6} {
    error "amp: the run ends at [lindex $times end] s, before the last trial settled"
}
set vbg [raw::vector $plot v(vbg)]
set low [tcl::mathfunc::min {*}$vbg]
set high [tcl::mathfunc::max {*}$vbg]
if {$low < 1.0 || $high > 1.4} {
    error "amp: VBG runs from [format %.4f $low] to [format %.4f $high] V, outside 1.0 to 1.4 V"
}

# Read D2 - D1 of each trial at a time after its start
proc trial {start after} {
    global plot times
    set at [expr {$start + $after}]
    set d1 [meas::value_at $times [raw::vector $plot v(d1)] $at]
    set d2 [meas::value_at $times [raw::vector $plot v(d2)] $at]
    return [expr {$d2 - $d1}]
}
foreach {name start} $trials {
    set strobe_dv($name) [trial $start $strobe]
    set settled_dv($name) [trial $start $settled]
    set tail_dv($name) [trial $start $tail_from]
    puts [format "trial %-4s D2-D1 %8.3f mV at the strobe, %8.3f mV at %g us" $name \
        [expr {$strobe_dv($name) * 1e3}] [expr {$settled_dv($name) * 1e3}] [expr {$settled * 1e6}]]
}

# Supply current in run mode before hold opens, without the comparator on its own source
meas::figure idd_without_comp_ua [expr {-[meas::value_at $times [raw::vector $plot i(vdd)] 1.9e-6] * 1e6}] %.2f

# Gain at the strobe on each side of the zero-input trial, and the worse one
lassign [meas::strobe_gains $input $strobe_dv(pos) $strobe_dv(zero) $strobe_dv(neg)] gain_pos gain_neg
meas::figure strobe_gain_pos $gain_pos %.1f
meas::figure strobe_gain_neg $gain_neg %.1f
meas::figure strobe_gain [meas::worst min [list $gain_pos $gain_neg]] %.1f

# First-stage DC gain with hold open from the settled ends
# The ends must have stopped moving, or the figure would be a lower bound.
set a1 [meas::span_gain $input $settled_dv(pos) $settled_dv(neg)]
set creep [expr {abs(($settled_dv(neg) - $tail_dv(neg)) - ($settled_dv(pos) - $tail_dv(pos))) / (2 * $input)}]
if {$creep > 0.01 * $a1} {
    error "amp: D2 still moves [format %.1f%% [expr {100 * $creep / $a1}]] of A1 in the last [expr {($settled - $tail_from) * 1e6}] us"
}
meas::figure a1_db [expr {20 * log10($a1)}] %.2f

# Time constant implied by the two gains, and gm1 over C_D2
set strobe_gain [meas::span_gain $input $strobe_dv(pos) $strobe_dv(neg)]
set tau [meas::integrator_tau $strobe_gain $a1 $strobe $release]
meas::figure tau_us [expr {$tau * 1e6}] %.3f
meas::figure gm1_over_c_per_us [expr {$a1 / $tau * 1e-6}] %.1f

# DAC weight at the input from the bit-3 flips
foreach record [log_records weight 5] {
    lassign $record temp high low vbg_high vbg_low
    if {min($vbg_high, $vbg_low) < 1.0 || max($vbg_high, $vbg_low) > 1.4} {
        error "amp: VBG left 1.0 to 1.4 V in the weight run at $temp C: $vbg_high V and $vbg_low V"
    }
    set lsb($temp) [expr {abs($high - $low) / 8.0}]
}
foreach temp {-40 27 125} name {lsb_m40_mv lsb_27_mv lsb_125_mv} {
    if {![info exists lsb($temp)]} {
        error "amp: no weight line at $temp C"
    }
    meas::figure $name [expr {$lsb($temp) * 1e3}] %.4f
}
meas::figure lsb_shift_125_pct [expr {100 * ($lsb(125) / $lsb(27) - 1)}] %.2f
meas::figure lsb_shift_m40_pct [expr {100 * ($lsb(-40) / $lsb(27) - 1)}] %.2f

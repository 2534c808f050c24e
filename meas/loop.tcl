# Loop-gain figures from the two probe runs

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Complex helpers on {re im} pairs
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }

# Check the operating point is the live one
set op [bench_plot loop_op.raw]
set vref [lindex [raw::vector $op v(vref)] 0]
if {$vref < 0.9 || $vref > 1.1} {
    error "loop: VREF is [format %.4f $vref] V at the operating point, outside 0.9 to 1.1 V"
}
foreach node {vbg e1 y d1 d2 g2 inp inn} {
    puts [format "op %-4s %.4f V" $node [lindex [raw::vector $op v($node)] 0]]
}
meas::figure g2_minus_d1_mv [expr {([lindex [raw::vector $op v(g2)] 0] - [lindex [raw::vector $op v(d1)] 0]) * 1e3}] %.2f

# Combine the voltage and current runs (Tian's method) into the return ratio
set first [bench_plot loop_v.raw]
set second [bench_plot loop_i.raw]
set freqs [lmap value [raw::vector $first frequency] {lindex $value 0}]
set gains {}
set phases {}
foreach v1 [raw::vector $first v(vbg_amp)] i1 [raw::vector $first i(vprobe)] \
        v2 [raw::vector $second v(vbg_amp)] i2 [raw::vector $second i(vprobe)] {
    set cross [csub [cmul $i1 $v2] [cmul $v1 $i2]]
    set inner [cadd [cadd [cmul {2 0} $cross] $v1] $i2]
    set ratio [cdiv {-1 0} [csub {1 0} [cdiv {1 0} $inner]]]
    lappend gains [expr {hypot([lindex $ratio 0], [lindex $ratio 1])}]
    lappend phases [expr {atan2([lindex $ratio 1], [lindex $ratio 0]) * 180.0 / acos(-1)}]
}

# Unwrap the phase from its low-frequency value
set unwrapped [list [lindex $phases 0]]
for {set index 1} {$index < [llength $phases]} {incr index} {
    set step [expr {[lindex $phases $index] - [lindex $phases $index-1]}]
    set step [expr {$step - 360.0 * round($step / 360.0)}]
    lappend unwrapped [expr {[lindex $unwrapped end] + $step}]
}
if {[lindex $gains 0] < 1 || abs([lindex $unwrapped 0]) > 10} {
    error "loop: the return ratio at low frequency is [format %.3g [lindex $gains 0]] at [format %.1f [lindex $unwrapped 0]] deg, not a negative-feedback loop"
}

# Find the unity-gain crossing and the phase crossing
set crossing -1
for {set index 1} {$index < [llength $gains]} {incr index} {
    if {[lindex $gains $index-1] >= 1 && [lindex $gains $index] < 1} {
        set crossing $index
        break
    }
}
if {$crossing < 0} {
    error "loop: the return ratio never falls through unity"
}
set g0 [expr {log10([lindex $gains $crossing-1])}]
set g1 [expr {log10([lindex $gains $crossing])}]
set share [expr {$g0 / ($g0 - $g1)}]
set f0 [lindex $freqs $crossing-1]
set f1 [lindex $freqs $crossing]
set unity [expr {$f0 * ($f1 / $f0) ** $share}]
set phase [expr {[lindex $unwrapped $crossing-1] + $share * ([lindex $unwrapped $crossing] - [lindex $unwrapped $crossing-1])}]
set margin [expr {180.0 + $phase}]

set gain_margin {}
for {set index 1} {$index < [llength $unwrapped]} {incr index} {
    if {[lindex $unwrapped $index-1] > -180 && [lindex $unwrapped $index] <= -180} {
        set gain_margin [expr {-20.0 * log10([lindex $gains $index])}]
        break
    }
}

meas::figure dc_loop_gain_db [expr {20.0 * log10([lindex $gains 0])}] %.2f
meas::figure unity_gain_khz [expr {$unity / 1e3}] %.2f
meas::figure pm_deg $margin %.2f
if {$gain_margin ne ""} {
    meas::figure gain_margin_db $gain_margin %.2f
} else {
    puts "gain margin: the phase never reaches -180 deg below 1 GHz"
}

# Headroom table from the lines the deck printed
set margins {}
puts [format "%-12s %8s %8s %10s" device vds_mv vdsat_mv margin_mv]
foreach record [log_records headroom 3 1] {
    lassign $record device vds vdsat
    set margin [expr {($vds - $vdsat) * 1e3}]
    puts [format "%-12s %8.1f %8.1f %10.1f" $device [expr {$vds * 1e3}] [expr {$vdsat * 1e3}] $margin]
    lappend margins $margin
}
if {[llength $margins] != 10} {
    error "loop: [llength $margins] of 10 headroom lines"
}
meas::figure headroom_min_mv [meas::worst min $margins] %.1f

# Pair's Vds across its nets
set pair {}
foreach record [log_records pair_vds 2 1] {
    lassign $record device vds
    puts [format "%-12s %8.1f" $device [expr {$vds * 1e3}]]
    lappend pair [expr {$vds * 1e3}]
}
if {[llength $pair] != 2} {
    error "loop: [llength $pair] of 2 pair_vds lines"
}
meas::figure pair_vds_min_mv [meas::worst min $pair] %.1f

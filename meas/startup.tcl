# Start-up figures

source [file join [file dirname [file normalize [info script]]] common.tcl]

set plot [bench_plot startup.raw]
set vdd [bench_vdd]
set times [raw::vector $plot time]
set end [lindex $times end]
set bias_started 1
set core_started 1

# Judge each instance over the last 20 us
foreach name {f0 f63 s0 s63} {
    set ok [meas::window_mean $times [raw::vector $plot v(ok_$name)] [expr {$end - 20e-6}] $end]
    set ibn [meas::window_mean $times [raw::vector $plot v(x$name.ibn)] [expr {$end - 20e-6}] $end]
    set vbg [meas::window_mean $times [raw::vector $plot v(x$name.vbg)] [expr {$end - 20e-6}] $end]
    set vref [meas::window_mean $times [raw::vector $plot v(vref_$name)] [expr {$end - 20e-6}] $end]

    # A started bias has BIAS_OK high and its NMOS line above a threshold
    set bias [expr {$ok > 0.9 * $vdd && $ibn > 0.3}]

    # A started core has VBG above the low state and VREF in a wide window
    set core [expr {$vbg > 1.0 && $vref > 0.8 && $vref < 1.2}]
    puts [format "%s: BIAS_OK %.3f V, IBN %.3f V, VBG %.4f V, VREF %.4f V" $name $ok $ibn $vbg $vref]
    meas::figure vref_${name}_v $vref %.5f
    set bias_started [expr {$bias_started && $bias}]
    set core_started [expr {$core_started && $core}]
}

meas::figure bias_started $bias_started %d
meas::figure core_started $core_started %d

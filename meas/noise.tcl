# Output noise figures

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Check the operating point is the live one
set op [bench_plot noise_op.raw]
set vref [lindex [raw::vector $op v(vref)] 0]
if {$vref < 0.9 || $vref > 1.1} {
    error "noise: VREF is [format %.4f $vref] V at the operating point, outside 0.9 to 1.1 V"
}

# Integrate the output density and read the gain from INP
set plot [bench_plot noise.raw]
set freqs [raw::vector $plot frequency]
set output [raw::vector $plot onoise_spectrum]
set input [raw::vector $plot inoise_spectrum]
set total [meas::integrate_noise $freqs $output 10 1e6]
set gains [lmap out $output in $input {expr {$out / $in}}]

puts "the core's res_xhigh_po body noise is added by the bench, since ngspice drops it"
meas::figure density_1k_nv [expr {[meas::value_at $freqs $output 1e3] * 1e9}] %.2f
meas::figure density_100k_nv [expr {[meas::value_at $freqs $output 1e5] * 1e9}] %.2f
meas::figure gain_inp_vref [meas::value_at $freqs $gains 100.0] %.3f
meas::figure vn_uvrms [expr {$total * 1e6}] %.2f

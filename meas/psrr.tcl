# Supply rejection figures

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Check the operating point is the live one
set op [bench_plot psrr_op.raw]
set vref [lindex [raw::vector $op v(vref)] 0]
if {$vref < 0.9 || $vref > 1.1} {
    error "psrr: VREF is [format %.4f $vref] V at the operating point, outside 0.9 to 1.1 V"
}
meas::figure vref_op_v $vref %.5f

# Read the gain from VDD to VREF at 1 kHz
set plot [bench_plot psrr.raw]
set freqs [lmap value [raw::vector $plot frequency] {lindex $value 0}]
set gains [lmap value [raw::vector $plot v(vref)] {expr {hypot([lindex $value 0], [lindex $value 1])}}]
set gain [meas::value_at $freqs $gains 1000.0]
meas::figure psrr_1k_db [expr {-20.0 * log10($gain)}] %.2f
meas::figure psrr_10k_db [expr {-20.0 * log10([meas::value_at $freqs $gains 1e4])}] %.2f

# Calibration figures of a pair with a set offset, powered up from 0 V

source [file join [file dirname [file normalize [info script]]] calibration.tcl]

if {![info exists ::env(SIGNOFF_PAIR_OFFSET)]} {
    error "cal_offsets_ramp: SIGNOFF_PAIR_OFFSET is not set"
}
puts "cal_offsets_ramp: the pair copy is offset by $::env(SIGNOFF_PAIR_OFFSET) V"
set plot [bench_plot cal_offsets_ramp.raw]
set vdd [bench_vdd]

# Print the DAC's gate IDAC at each strobe against its value at the end of the run
set times [raw::vector $plot time]
set idac [raw::vector $plot v(x1.xanalog.idac)]
set end [meas::value_at $times $idac [lindex $times end]]
set rises [meas::rise_times $times [raw::vector $plot v(x1.cmp_clk)] [expr {$vdd / 2}]]
set bit 5
foreach rise $rises {
    set value [meas::value_at $times $idac $rise]
    puts [format "IDAC at strobe %d, %.2f us: %.4f V, %.2f mV from its value at the end" \
        [expr {6 - $bit}] [expr {$rise * 1e6}] $value [expr {($value - $end) * 1e3}]]
    if {$bit >= 0} {
        meas::figure idac_bit${bit}_v $value %.5f
    }
    incr bit -1
}
meas::figure idac_end_v $end %.5f

calibration_figures cal_offsets_ramp $plot $vdd

# Calibration figures of a pair with a set offset, powered up from 0 V

source [file join [file dirname [file normalize [info script]]] calibration.tcl]

if {![info exists ::env(SIGNOFF_PAIR_OFFSET)]} {
    error "cal_offsets_ramp: SIGNOFF_PAIR_OFFSET is not set"
}
puts "cal_offsets_ramp: the pair copy is offset by $::env(SIGNOFF_PAIR_OFFSET) V"
calibration_figures cal_offsets_ramp [bench_plot cal_offsets_ramp.raw] [bench_vdd] 1

# Calibration figures of a pair with a set offset

source [file join [file dirname [file normalize [info script]]] calibration.tcl]

if {![info exists ::env(SIGNOFF_PAIR_OFFSET)]} {
    error "cal_offsets: SIGNOFF_PAIR_OFFSET is not set"
}
puts "cal_offsets: the pair copy is offset by $::env(SIGNOFF_PAIR_OFFSET) V"
calibration_figures cal_offsets [bench_plot cal_offsets.raw] [bench_vdd]

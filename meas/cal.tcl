# Calibration figures

source [file join [file dirname [file normalize [info script]]] calibration.tcl]
source [file join $measDir sequence.tcl]

set plot [bench_plot cal.raw]
set vdd [bench_vdd]

# Check the sequencer clock by clock before anything can stop the script
# A miscounted draw must still print seq_errors, so that it fails its row instead of voiding the run.
sequence::report [sequence::check $plot x1 rdy $vdd $::env(SIGNOFF_DIR)]

calibration_figures cal $plot $vdd

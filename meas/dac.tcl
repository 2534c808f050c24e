# Calibration DAC bit currents

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Read the deck's current lines
foreach record [log_records dac 2 1] {
    set value([lindex $record 0]) [lindex $record 1]
}
foreach name {total diode c5 c4 c3 c2 c1 c0 ch} {
    if {![info exists value($name)]} {
        error "dac: no $name line in the run log"
    }
}

# Currents in nA, every one sunk from its pin
set unit [expr {abs($value(total)) / 63.5}]
meas::figure i_total_na [expr {abs($value(total)) * 1e9}] %.4f
meas::figure v_diode_mv [expr {$value(diode) * 1e3}] %.3f
meas::figure i_unit_na [expr {$unit * 1e9}] %.4f

# Bit currents and their errors in units of the mean unit
set errors {}
foreach bit {5 4 3 2 1 0} {
    set current [expr {abs($value(c$bit))}]
    meas::figure i_bit${bit}_na [expr {$current * 1e9}] %.4f
    set error [expr {$current / $unit - (1 << $bit)}]
    meas::figure err_bit${bit}_lsb $error %.4f
    lappend errors [expr {abs($error)}]
}
set half [expr {abs($value(ch))}]
meas::figure i_half_na [expr {$half * 1e9}] %.4f
set error [expr {$half / $unit - 0.5}]
meas::figure err_half_lsb $error %.4f
lappend errors [expr {abs($error)}]
meas::figure err_worst_lsb [meas::worst max $errors] %.4f

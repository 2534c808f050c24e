# Shared helpers of the bench scripts

set measDir [file dirname [file normalize [info script]]]
source [file join $measDir raw.tcl]
source [file join $measDir meas.tcl]

# Read the run's raw file from the run folder
proc bench_plot {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [lindex [raw::read [file join $::env(SIGNOFF_DIR) $name]] 0]
}

# Supply of the corner
proc bench_vdd {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    return $::env(SIGNOFF_VDD)
}

# Mean of a vector over a time window, trapezoidal, in one pass
proc window_mean {times values from to} {
    set sum 0.0
    set weight 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set ta [lindex $times $index-1]
        set tb [lindex $times $index]
        set t0 [expr {max($ta, $from)}]
        set t1 [expr {min($tb, $to)}]
        if {$t1 <= $t0} {
            continue
        }
        set va [lindex $values $index-1]
        set vb [lindex $values $index]
        set slope [expr {$tb > $ta ? ($vb - $va) / ($tb - $ta) : 0.0}]
        set v0 [expr {$va + $slope * ($t0 - $ta)}]
        set v1 [expr {$va + $slope * ($t1 - $ta)}]
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set weight [expr {$weight + $t1 - $t0}]
    }
    if {$weight <= 0} {
        error "window_mean: no samples from $from to $to"
    }
    return [expr {$sum / $weight}]
}

# Times at which a vector rises through a level
proc rise_times {times values level} {
    set found {}
    for {set index 1} {$index < [llength $values]} {incr index} {
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return $found
}

# First time a vector rises through a level, or -1
proc first_rise {times values level} {
    set found [rise_times $times $values $level]
    return [expr {[llength $found] ? [lindex $found 0] : -1}]
}

# Last time a vector rises through a level, or -1
proc last_rise {times values level} {
    set found [rise_times $times $values $level]
    return [expr {[llength $found] ? [lindex $found end] : -1}]
}

# Read the held code from the DAC lines at a time
proc read_code {plot prefix at level} {
    set times [raw::vector $plot time]
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set value [meas::value_at $times [raw::vector $plot v($prefix.dac$bit)] $at]
        set code [expr {2 * $code + ($value > $level)}]
    }
    set half [expr {[meas::value_at $times [raw::vector $plot v($prefix.half)] $at] > $level}]
    return [list $code $half]
}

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

# Reasons why a whole-circuit run left the live window
# A res_xhigh_po body turns negative above about 54 V a unit, so one bad Newton step can run the
# core away. The reference nodes and the comparator's floating tail must stay within -0.3 V to
# VDD + 0.3 V over the whole run, not only at its end.
proc runaway_reasons {plot nodes} {
    set times [raw::vector $plot time]
    set highs [lmap value [raw::vector $plot v(vdd)] {expr {$value + 0.3}}]
    set reasons {}
    foreach node $nodes {
        set values [raw::vector $plot v($node)]
        set t [meas::first_excursion $times $values -0.3 $highs]
        if {$t >= 0} {
            set value [meas::value_at $times $values $t]
            lappend reasons [format "runaway: %s at %.3g V at %.2f us, outside -0.3 V to VDD + 0.3 V" $node $value [expr {$t * 1e6}]]
        }
    }
    return $reasons
}

# Records that the deck echoed into a log of the run folder, as lists of words after the key
# Every record must have exactly count words after its key, of which those from the index
# first_number on are numbers, or the run fails.
proc log_records {key count {first_number 0} {log run.log}} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set channel [open [file join $::env(SIGNOFF_DIR) $log]]
    set lines [split [read $channel] \n]
    close $channel
    set records {}
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] ne $key} {
            continue
        }
        set fields [lrange $words 1 end]
        if {[llength $fields] != $count} {
            error "unparsed $key line: $line"
        }
        foreach word [lrange $fields $first_number end] {
            if {![string is double -strict $word]} {
                error "unparsed $key line: $line"
            }
        }
        lappend records $fields
    }
    return $records
}

# Check the end of a calibrated run, one reason a failed check
proc end_reasons {rdy_end vdd t_vref end offset final} {
    set reasons {}
    if {$rdy_end < $vdd / 2} { lappend reasons "RDY low at the end" }
    if {$t_vref > $end - 5e-6} { lappend reasons "VREF not settled to 0.1%" }
    if {$offset > 0.4} { lappend reasons "offset [format %.3f $offset] mV above 0.4 mV" }
    if {$final < 0.9 || $final > 1.1} { lappend reasons "VREF [format %.4f $final] V outside the live window 0.9 to 1.1 V" }
    return $reasons
}

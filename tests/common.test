# Bench helper tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas common.tcl]

# Write a run log into a scratch run folder
proc run_log {text} {
    set folder [file join $::root build tests run]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    set ::env(SIGNOFF_DIR) $folder
}

test records-known {records of one key are returned in order, others passed over} -body {
    run_log "Note: gmin stepping\nheadroom tail 0.21 0.12\nweight 27 1 2 1.2 1.2\nheadroom pair 0.30 0.09\n"
    log_records headroom 3 1
} -result {{tail 0.21 0.12} {pair 0.30 0.09}}

test records-short {a record with a word missing fails} -body {
    run_log "headroom tail 0.21\n"
    log_records headroom 3 1
} -returnCodes error -match glob -result {unparsed headroom line*}

test records-garbled {a word where a number must be fails} -body {
    run_log "dac c5 4.1e-7x\n"
    log_records dac 2 1
} -returnCodes error -match glob -result {unparsed dac line*}

test records-none {a log without the key gives no record} -body {
    run_log "Note: nothing here\n"
    log_records weight 5
} -result {}

test records-named-log {records come from the named log of the run folder, not from run.log} -body {
    run_log "sweep inp 27 1.0 1.2 0.0001\n"
    set channel [open [file join $::env(SIGNOFF_DIR) held.log] w]
    puts $channel "sweep inn -40 0.999 1.21 -0.0002"
    close $channel
    log_records sweep 5 1 held.log
} -result {{inn -40 0.999 1.21 -0.0002}}

test records-missing-log {a named log that is not there fails} -body {
    run_log ""
    log_records sweep 5 1 missing.log
} -returnCodes error -match glob -result {couldn't open*}

test records-no-folder {no run folder fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    log_records weight 5
} -returnCodes error -result {SIGNOFF_DIR is not set}

test end-good {a settled, calibrated end gives no reason} -body {
    end_reasons 1.8 1.8 120e-6 230e-6 0.15 1.0
} -result {}

test end-every-check {each failed check gives its reason} -body {
    llength [end_reasons 0.1 1.8 229e-6 230e-6 0.41 1.2]
} -result 4

test end-offset {an offset above 0.4 mV fails} -body {
    end_reasons 1.8 1.8 120e-6 230e-6 0.401 1.0
} -result {{offset 0.401 mV above 0.4 mV}}

cleanupTests

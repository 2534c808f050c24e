#!/bin/sh
# \
exec tclsh "$0" "$@"
# Bench run times of a sign-off run

# Read the usage that ngspice printed at the end of each run
# This ngspice build reports elapsed seconds, not CPU seconds. Every run is single-threaded, so
# the elapsed time of a run on an idle core is its CPU time, and on a shared machine it is an upper bound.
proc run_usage {log} {
    set seconds {}
    set megabytes {}
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $line -> seconds
        regexp {Maximum ngspice program size = +([0-9.eE+-]+) MB} $line -> megabytes
    }
    close $channel
    return [list $seconds $megabytes]
}

set out [lindex $argv 0]
set spec [file join $out spec]
if {![file isdirectory $spec]} {
    puts stderr "bench_times: no run folders under $spec"
    exit 1
}

# Sum each bench's runs and list those without a usage report
set missing {}
puts [format "%-12s %5s %12s %12s %10s" bench runs total_min longest_min peak_mb]
foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
    set total 0.0
    set longest 0.0
    set peak 0.0
    set runs 0
    foreach log [lsort [glob -nocomplain -directory $bench -- */run.log */*/run.log */command.log */*/command.log]] {
        if {[file tail $log] eq "run.log"} {
            lassign [run_usage $log] seconds megabytes
        } else {
            # Sum the decks that a command bench ran in its folder
            set seconds ""
            set megabytes ""
            foreach deck_log [glob -nocomplain -directory [file dirname $log] -- *.log] {
                if {[file tail $deck_log] eq "command.log"} {
                    continue
                }
                lassign [run_usage $deck_log] deck_seconds deck_megabytes
                if {$deck_seconds ne ""} {
                    set seconds [expr {($seconds eq "" ? 0.0 : $seconds) + $deck_seconds}]
                }
                if {$deck_megabytes ne ""} {
                    set megabytes [expr {$megabytes eq "" ? $deck_megabytes : max($megabytes, $deck_megabytes)}]
                }
            }
        }
        if {$seconds eq ""} {
            lappend missing [file dirname $log]
            continue
        }
        set total [expr {$total + $seconds}]
        set longest [expr {max($longest, $seconds)}]
        if {$megabytes ne ""} {
            set peak [expr {max($peak, $megabytes)}]
        }
        incr runs
    }
    if {$runs > 0} {
        puts [format "%-12s %5d %12.1f %12.1f %10.0f" [file tail $bench] $runs [expr {$total / 60.0}] [expr {$longest / 60.0}] $peak]
    }
}
puts "minutes are ngspice's own elapsed time of each single-threaded run, summed over the bench's runs"

# List the runs that ended without a report
foreach run $missing {
    puts "no ngspice usage report (timed out, crashed or not an ngspice run): $run"
}

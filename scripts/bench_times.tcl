#!/bin/sh
# \
exec tclsh "$0" "$@"
# Bench run times of a sign-off run

# Read the usage that ngspice printed at the end of a deck's log, or empty strings
# This ngspice build reports elapsed seconds, not CPU seconds. Every run is single-threaded, so
# the elapsed time of a run on an idle core is its CPU time, and on a shared machine it is an upper bound.
proc run_usage {log} {
    set seconds {}
    set megabytes {}
    if {![file readable $log]} {
        return [list $seconds $megabytes]
    }
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $line -> seconds
        regexp {Maximum ngspice program size = +([0-9.eE+-]+) MB} $line -> megabytes
    }
    close $channel
    return [list $seconds $megabytes]
}

# Sum the decks of one run folder, each deck NAME.sp beside its log NAME.log
# A folder without a deck ran no ngspice, as a command bench of Icarus alone does.
proc folder_usage {folder} {
    set decks [lsort [glob -nocomplain -directory $folder -- *.sp]]
    if {[llength $decks] == 0} {
        return [list none {} {}]
    }
    set seconds 0.0
    set megabytes 0.0
    set unread {}
    foreach deck $decks {
        lassign [run_usage "[file rootname $deck].log"] deck_seconds deck_megabytes
        if {![string is double -strict $deck_seconds]} {
            lappend unread [file tail $deck]
            continue
        }
        set seconds [expr {$seconds + $deck_seconds}]
        if {[string is double -strict $deck_megabytes]} {
            set megabytes [expr {max($megabytes, $deck_megabytes)}]
        }
    }
    if {[llength $unread] > 0} {
        return [list unread $unread {}]
    }
    return [list read $seconds $megabytes]
}

set out [lindex $argv 0]
set spec [file join $out spec]
if {$out eq "" || ![file isdirectory $spec]} {
    puts stderr "bench_times: no run folders under $spec"
    exit 1
}

# Sum each bench's runs and list those without a usage report
set missing {}
set plain {}
puts [format "%-12s %5s %12s %12s %10s" bench runs total_min longest_min peak_mb]
foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
    set total 0.0
    set longest 0.0
    set peak 0.0
    set runs 0
    set folders [lsort -unique [lmap path [glob -nocomplain -directory $bench -- \
        */run.sp */*/run.sp */run.log */*/run.log */command.log */*/command.log] {file dirname $path}]]
    if {[llength $folders] == 0} {
        lappend missing "$bench (no run folder)"
    }
    foreach folder $folders {
        lassign [folder_usage $folder] state seconds megabytes
        switch -- $state {
            none {
                lappend plain $folder
                continue
            }
            unread {
                lappend missing "$folder ([join $seconds {, }])"
                continue
            }
        }
        set total [expr {$total + $seconds}]
        set longest [expr {max($longest, $seconds)}]
        set peak [expr {max($peak, $megabytes)}]
        incr runs
    }
    if {$runs > 0} {
        puts [format "%-12s %5d %12.1f %12.1f %10.0f" [file tail $bench] $runs [expr {$total / 60.0}] [expr {$longest / 60.0}] $peak]
    }
}
puts "minutes are ngspice's own elapsed time of each single-threaded run, summed over the bench's runs"

# Name the runs that simulated nothing in ngspice
foreach folder $plain {
    puts "no ngspice deck (not an ngspice run): $folder"
}

# Fail on the runs whose time could not be read
if {[llength $missing] > 0} {
    foreach run $missing {
        puts stderr "no ngspice usage report (timed out or crashed): $run"
    }
    puts stderr "bench_times: [llength $missing] runs without a time"
    exit 1
}

#!/bin/sh
# \
exec tclsh "$0" "$@"
# Bench run times of a sign-off run

# Each run folder holds the deck that signoff wrote first and the post log that it wrote last
set out [lindex $argv 0]
set spec [file join $out spec]
if {![file isdirectory $spec]} {
    puts stderr "bench_times: no run folders under $spec"
    exit 1
}
puts [format "%-10s %5s %12s %12s" bench runs total_min longest_min]
foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
    set total 0
    set longest 0
    set runs 0
    foreach run [glob -nocomplain -types d -directory $bench *] {
        set deck [file join $run run.sp]
        set last [file join $run post.log]
        if {![file exists $deck] || ![file exists $last]} {
            continue
        }
        set seconds [expr {[file mtime $last] - [file mtime $deck]}]
        incr total $seconds
        set longest [expr {max($longest, $seconds)}]
        incr runs
    }
    puts [format "%-10s %5d %12.1f %12.1f" [file tail $bench] $runs [expr {$total / 60.0}] [expr {$longest / 60.0}]]
}

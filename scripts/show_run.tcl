#!/bin/sh
# \
exec tclsh "$0" "$@"
# Print what a bench's measurement said

# Show each run's post or command log under a signoff output folder, verdict lines first
lassign $argv out bench
set logs [lsort [glob -nocomplain -directory [file join $out spec $bench] -- */post.log */*/post.log */command.log]]
if {[llength $logs] == 0} {
    puts stderr "show_run: no post log of $bench under $out"
    exit 1
}
foreach log $logs {
    set channel [open $log]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts "== [file dirname [file join {*}[lrange [file split $log] end-2 end]]]"
    foreach line $lines {
        if {![regexp {^\S+ = \S+$} $line]} {
            puts $line
        }
    }
    foreach line $lines {
        if {[regexp {^\S+ = \S+$} $line]} {
            puts "  $line"
        }
    }
}

#!/bin/sh
# \
exec tclsh "$0" "$@"
# Run every test file

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Run each file in its own interpreter and read its summary line
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    if {[catch {exec [info nameofexecutable] $path 2>@1} output]} {
        # tcltest writes to stderr, which exec takes as an error only with a non-zero exit
        if {$::errorCode ne "NONE"} {
            puts $output
            puts "$name: crashed"
            incr failed
            continue
        }
    }
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        puts $output
        puts "$name: no summary line"
        incr failed
        continue
    }
    if {$bad > 0 || $skipped > 0 || $total == 0} {
        puts $output
    }
    puts "$name: $good passed, $bad failed, $skipped skipped"
    incr passed $good
    incr failed [expr {$bad + $skipped + ($total == 0)}]
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]

#!/bin/sh
# \
exec tclsh "$0" "$@"
# Project checks behind make check

set passed 0
set failed {}

# Run each make target in turn, echoing its output
foreach target {build tests check-generated rtl-lint} {
    puts "== check: $target"
    flush stdout
    if {[catch {exec make --no-print-directory $target >@stdout 2>@stderr}]} {
        puts "== check: $target FAILED"
        lappend failed $target
    } else {
        incr passed
    }
}

if {[llength $failed] > 0} {
    puts "check: $passed passed, [llength $failed] failed ([join $failed {, }])"
    exit 1
}
puts "check: $passed passed, 0 failed"

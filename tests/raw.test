# Raw reader tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas raw.tcl]
set cases [file join $root build tests cases]

# Write the raw-file cases before reading them
exec [info nameofexecutable] [file join $root tests cases generate.tcl] $cases

test raw-binary {a binary file reads back} -body {
    set plot [lindex [raw::read [file join $cases good_binary.raw]] 0]
    list [raw::vector $plot time] [raw::vector $plot v(out)]
} -result {{0.0 1e-6 2e-6 3e-6} {0.0 0.5 0.75 0.875}}

test raw-ascii {an ASCII file reads back} -body {
    set plot [lindex [raw::read [file join $cases good_ascii.raw]] 0]
    raw::vector $plot v(out)
} -result {0.0 0.5 0.75 0.875}

test raw-truncated {a truncated file fails} -body {
    raw::read [file join $cases truncated.raw]
} -returnCodes error -match glob -result {*truncated*}

test raw-garbled {a garbled value fails} -body {
    raw::read [file join $cases garbled.raw]
} -returnCodes error -match glob -result {*bad value*}

test raw-missing {a missing file fails} -body {
    raw::read [file join $cases absent.raw]
} -returnCodes error -match glob -result {*cannot read*}

test raw-vector {an absent vector fails} -body {
    raw::vector [lindex [raw::read [file join $cases good_ascii.raw]] 0] v(vref)
} -returnCodes error -match glob -result {*no vector v(vref)*}

cleanupTests

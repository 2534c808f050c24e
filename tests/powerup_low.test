# Held power-up helper tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas powerup_low.tcl]

# Build a supply ramp of 1 V/s with a line that follows it above its trips
# Each trip toggles the line, so the first trip raises it.
proc ramp {trips} {
    set times {}
    set supply {}
    set line {}
    for {set step 0} {$step <= 180} {incr step} {
        set t [expr {$step / 100.0}]
        set high [expr {[llength [lmap trip $trips {expr {$t >= $trip ? 1 : [continue]}}]] % 2}]
        lappend times $t
        lappend supply $t
        lappend line [expr {$high ? $t : 0.0}]
    }
    return [list $times $supply $line]
}

set library {* two cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.SUBCKT sky130_fd_sc_hd__inv_16 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ENDS
}

test kit-one {a named cell is cut out whole, and no cell whose name it starts} -body {
    kit_subckts $library {sky130_fd_sc_hd__inv_1}
} -result {.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends}

test kit-order {cells come in the order asked, in any case} -body {
    regexp -all -inline -line {^\.\S+ \S+} [kit_subckts $library {sky130_fd_sc_hd__inv_16 sky130_fd_sc_hd__inv_1}]
} -result {{.SUBCKT sky130_fd_sc_hd__inv_16} {.subckt sky130_fd_sc_hd__inv_1}}

test kit-missing {a cell that is not there fails} -body {
    kit_subckts $library {sky130_fd_sc_hd__buf_1}
} -returnCodes error -result {kit_subckts: no complete subcircuit sky130_fd_sc_hd__buf_1}

test kit-truncated {a cell without its .ends fails} -body {
    kit_subckts [string range $library 0 [string first .ends $library]-1] {sky130_fd_sc_hd__inv_1}
} -returnCodes error -result {kit_subckts: no complete subcircuit sky130_fd_sc_hd__inv_1}

test edges-known {a line that rises at 1.2 V and falls at 1.5 V on its own supply} -body {
    lassign [ramp {1.2 1.5}] times supply line
    lassign [supply_edges $times $line $supply] rises falls
    list [llength $rises] [expr {abs([lindex $rises 0] - 1.2) < 0.01}] [llength $falls] [expr {abs([lindex $falls 0] - 1.5) < 0.01}]
} -result {1 1 1 1}

test edges-inverted {the complement swaps rises and falls} -body {
    lassign [ramp {1.2 1.5}] times supply line
    set inverted [lmap value $line level $supply {expr {$level - $value}}]
    lassign [supply_edges $times $inverted $supply] rises falls
    list [llength $rises] [expr {abs([lindex $rises 0] - 1.5) < 0.01}] [llength $falls] [expr {abs([lindex $falls 0] - 1.2) < 0.01}]
} -result {1 1 1 1}

test edges-garbled {a word where a number must be fails} -body {
    supply_edges {0 1 2} {0 x 1.8} {0 1.8 1.8}
} -returnCodes error -match glob -result {supply_edges: not a number: x}

test edges-short {lists of unequal length fail} -body {
    supply_edges {0 1 2} {0 1.8 1.8} {0 1.8}
} -returnCodes error -match glob -result {supply_edges: need two equal lists*}

test trip-known {BIAS_OK rising at 1.45 V reads 1.45 V} -body {
    lassign [ramp {1.45}] times supply line
    expr {abs([bias_ok_trip $times $supply $line] - 1.45) < 0.01}
} -result 1

test trip-last {after a chatter at 1.2 to 1.3 V the trip is the last rise, in either order of trips} -body {
    lassign [ramp {1.2 1.3 1.45}] times supply line
    set first [bias_ok_trip $times $supply $line]
    lassign [ramp {1.05 1.6 1.65}] times supply line
    set second [bias_ok_trip $times $supply $line]
    list [expr {abs($first - 1.45) < 0.01}] [expr {abs($second - 1.65) < 0.01}]
} -result {1 1}

test trip-never {a BIAS_OK that never rises fails} -body {
    lassign [ramp {}] times supply line
    bias_ok_trip $times $supply $line
} -returnCodes error -result {bias_ok_trip: BIAS_OK never rose}

test trip-fell {a BIAS_OK that falls again before the end fails} -body {
    lassign [ramp {1.45 1.7}] times supply line
    bias_ok_trip $times $supply $line
} -returnCodes error -result {bias_ok_trip: BIAS_OK is low at the end of the ramp}

cleanupTests

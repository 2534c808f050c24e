# Power-up on the transistor view, logged at every clock edge

source [file join [file dirname [file normalize [info script]]] common.tcl]

set vdd [bench_vdd]
set level [expr {$vdd / 2}]
set plot [bench_plot powerup_transistor.raw]
set times [raw::vector $plot time]
set end [lindex $times end]

# Fail a run whose reference or comparator ran away at any time
set reasons [runaway_reasons $plot {x1.xanalog.vbg x1.xanalog.vout_raw vref x1.xanalog.xcomp.tail}]
if {[llength $reasons] > 0} {
    puts stderr "powerup_transistor: [join $reasons {, }]"
    exit 1
}

# Read a line as a logic level at a time
proc bit {name t} {
    global plot times level
    return [expr {[meas::value_at $times [raw::vector $plot v($name)] $t] > $level}]
}

# Log every rising clock edge, 250 ns after it, when the flops have settled
set columns {x1.rst_n x1.bias_ok x1.xseq.sync_0_ x1.xseq.reset_n x1.xseq.state_2_ x1.xseq.state_1_ x1.xseq.state_0_ x1.xseq.stop x1.hold x1.cal rdy}
set edges [meas::rise_times $times [raw::vector $plot v(clk)] $level]
if {[llength $edges] < 150} {
    puts stderr "powerup_transistor: only [llength $edges] clock edges in the run"
    exit 1
}
set log [open [file join $::env(SIGNOFF_DIR) edges.txt] w]
puts $log "edge time_us rst_n bias_ok sync0 sync1 state stop hold cal rdy"
puts "edges where a logged line changed (state: 0 start, 1 hold, 2 search, 3 release, 4 run, 5 done):"
puts "edge  time_us  rst_n bias_ok sync0 sync1 state stop hold cal rdy"
set previous {}
set index 0
foreach edge $edges {
    incr index
    set t [expr {$edge + 250e-9}]
    if {$t > $end} { break }
    lassign [lmap name $columns {bit $name $t}] rst_n bias_ok sync0 sync1 s2 s1 s0 stop hold cal ready
    set row [list $rst_n $bias_ok $sync0 $sync1 [expr {4 * $s2 + 2 * $s1 + $s0}] $stop $hold $cal $ready]
    set line [format "%4d %8.3f  %s" $index [expr {$edge * 1e6}] [join $row "     "]]
    puts $log $line
    if {$row ne $previous} { puts $line }
    set previous $row
}
close $log

# Count resets and sequence starts over the whole run
set rst_n_falls [llength [meas::rise_times $times [lmap value [raw::vector $plot v(x1.rst_n)] {expr {-$value}}] [expr {-$level}]]]
set release_falls [llength [meas::rise_times $times [lmap value [raw::vector $plot v(x1.xseq.reset_n)] {expr {-$value}}] [expr {-$level}]]]
set hold_rises [llength [meas::rise_times $times [raw::vector $plot v(x1.hold)] $level]]

# Time the sequence in clock edges from the release of rst_n, as the RTL bench does
set t_release [meas::last_rise $times [raw::vector $plot v(x1.rst_n)] $level]
if {$t_release < 0} {
    puts stderr "powerup_transistor: rst_n never rose"
    exit 1
}
proc edges_to {t} {
    global edges t_release
    if {$t < 0} { return -1 }
    set count 0
    foreach edge $edges {
        if {$edge > $t_release && $edge < $t} { incr count }
    }
    return $count
}
set t_hold [meas::last_rise $times [raw::vector $plot v(x1.hold)] $level]
set t_cal [meas::last_rise $times [raw::vector $plot v(x1.cal)] $level]
set t_rdy [meas::last_rise $times [raw::vector $plot v(rdy)] $level]
if {$t_rdy < 0} {
    puts stderr "powerup_transistor: RDY never rose"
    exit 1
}
lassign [read_code $plot x1 $end $level] code half
puts [format "rst_n released at %.3f us; hold at clock %d, cal at clock %d, RDY at clock %d (the RTL bench expects 34, 36 and 126)" \
    [expr {$t_release * 1e6}] [edges_to $t_hold] [edges_to $t_cal] [edges_to $t_rdy]]

meas::figure rst_n_falls $rst_n_falls %d
meas::figure release_falls $release_falls %d
meas::figure sequence_starts $hold_rises %d
meas::figure clocks_to_rdy [edges_to $t_rdy] %d
meas::figure t_release_us [expr {$t_release * 1e6}] %.3f
meas::figure t_rdy_us [expr {$t_rdy * 1e6}] %.3f
meas::figure code $code %d
meas::figure half $half %d

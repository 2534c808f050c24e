# Comparator offset and kickback figures

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Sample a vector at ascending times in one pass
proc sample_sorted {times values ats} {
    meas::CheckPairs sample_sorted $times $values
    set last [expr {[llength $times] - 1}]
    set index 1
    set found {}
    foreach at $ats {
        if {$at < [lindex $times 0] || $at > [lindex $times $last]} {
            error "sample_sorted: $at lies outside the run"
        }
        while {$index < $last && [lindex $times $index] < $at} {
            incr index
        }
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        lappend found [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0) : $v1}]
    }
    return $found
}

# Trip point of one ramp as {trip gap wrong}
# The threshold is placed where the fewest decisions contradict it, and wrong counts those.
proc trip_point {inputs decisions} {
    set pairs [lsort -real -index 0 [lmap input $inputs decision $decisions {list $input $decision}]]
    set count [llength $pairs]
    set ones [llength [lsearch -all -index 1 $pairs 1]]
    set best -1
    set bestWrong $count
    set onesBelow 0
    for {set split 0} {$split <= $count} {incr split} {
        set wrong [expr {$onesBelow + ($count - $split) - ($ones - $onesBelow)}]
        if {$wrong < $bestWrong} {
            set best $split
            set bestWrong $wrong
        }
        if {$split < $count && [lindex $pairs $split 1]} {
            incr onesBelow
        }
    }
    if {$best <= 0 || $best >= $count} {
        error "trip_point: no trip within the ramp ([llength $inputs] strobes, $ones high)"
    }
    set below [lindex $pairs $best-1 0]
    set above [lindex $pairs $best 0]
    return [list [expr {($below + $above) / 2.0}] [expr {$above - $below}] $bestWrong]
}

# Kick of each edge on D2 - D1, from 2 ns before to 1 ns after it
# D2 still settles after a common-mode step, so its slope over the 50 ns before the edge is taken out.
proc edge_kicks {times diff edges} {
    set early [sample_sorted $times $diff [lmap t $edges {expr {$t - 52e-9}}]]
    set before [sample_sorted $times $diff [lmap t $edges {expr {$t - 2e-9}}]]
    set after [sample_sorted $times $diff [lmap t $edges {expr {$t + 1e-9}}]]
    return [lmap first $early last $before moved $after {expr {$moved - $last - ($last - $first) * 3.0 / 50.0}}]
}

set vdd [bench_vdd]

# Read the input capacitance at INP from the AC drive through the D2 source
set ac [bench_plot comp_ac.raw]
set omega [expr {2 * acos(-1) * [lindex [raw::vector $ac frequency] 0 0]}]
lassign [lindex [raw::vector $ac v(inp)] 0] vr vi
lassign [lindex [raw::vector $ac i(vdiff)] 0] sr si
lassign [lindex [raw::vector $ac i(vinp_cap)] 0] cr ci
set ir [expr {-$sr - $cr}]
set ii [expr {-$si - $ci}]
set cin [expr {($ii * $vr - $ir * $vi) / ($vr * $vr + $vi * $vi) / $omega}]
meas::figure cin_ff [expr {$cin * 1e15}] %.1f

# Load the transient
set plot [bench_plot comp.raw]
set times [raw::vector $plot time]
set clk [raw::vector $plot v(clk)]
set out [raw::vector $plot v(out)]
set inn [raw::vector $plot v(inn)]
set diff [lmap inp [raw::vector $plot v(inp)] minus $inn {expr {$inp - $minus}}]
set current [lmap value [raw::vector $plot i(vdd_comp)] {expr {-$value}}]
set reasons [runaway_reasons $plot {xdut.tail}]
if {[llength $reasons]} {
    error "comp: [join $reasons {; }]"
}

# Find the strobe edges
set rises [meas::rise_times $times $clk [expr {$vdd / 2}]]
set falls [meas::rise_times $times [lmap value $clk {expr {-$value}}] [expr {-$vdd / 2}]]
set rises [lrange $rises 0 end-1]
puts "comp: [llength $rises] strobes"
if {[llength $rises] < 200} {
    error "comp: only [llength $rises] strobes"
}

# Read each decision 0.45 us into its strobe
set before [sample_sorted $times $diff [lmap t $rises {expr {$t - 2e-9}}]]
set levels [sample_sorted $times $out [lmap t $rises {expr {$t + 0.45e-6}}]]
set modes [sample_sorted $times $inn $rises]
set undecided 0
set decisions {}
foreach level $levels {
    if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
        incr undecided
    }
    lappend decisions [expr {$level > $vdd / 2}]
}

# Find the largest kick of each edge
set kickRise [tcl::mathfunc::max {*}[lmap kick [edge_kicks $times $diff $rises] {expr {abs($kick)}}]]
set kickFall [tcl::mathfunc::max {*}[lmap kick [edge_kicks $times $diff $falls] {expr {abs($kick)}}]]

# Find the trip point at each common mode
set wrong $undecided
set worstGap 0.0
foreach mode {0.3 0.5 0.7} {
    set inputs {}
    set picked {}
    foreach input $before decision $decisions level $modes {
        if {abs($level - $mode) < 0.05} {
            lappend inputs $input
            lappend picked $decision
        }
    }
    if {[llength $inputs] < 60} {
        error "comp: only [llength $inputs] strobes at a common mode of $mode V"
    }
    lassign [trip_point $inputs $picked] trip gap errors
    puts [format "comp: common mode %.1f V, trip %+.4f mV, step %.4f mV, %d wrong of %d" $mode [expr {$trip * 1e3}] [expr {$gap * 1e3}] $errors [llength $inputs]]
    set trips($mode) $trip
    incr wrong $errors
    set worstGap [expr {max($worstGap, $gap)}]
}

# Read the idle current after the first strobe and the mean over one period
set idle [meas::window_mean $times $current [expr {[lindex $falls 0] + 1e-6}] [expr {[lindex $rises 1] - 0.1e-6}]]
set mean [meas::window_mean $times $current [lindex $rises 1] [lindex $rises 2]]

meas::figure offset_mv [expr {$trips(0.5) * 1e3}] %.4f
meas::figure offset_cm03_mv [expr {$trips(0.3) * 1e3}] %.4f
meas::figure offset_cm07_mv [expr {$trips(0.7) * 1e3}] %.4f
meas::figure trip_step_mv [expr {$worstGap * 1e3}] %.4f
meas::figure wrong_decisions $wrong %d
meas::figure undecided $undecided %d
meas::figure kick_rise_uv [expr {$kickRise * 1e6}] %.3f
meas::figure kick_fall_uv [expr {$kickFall * 1e6}] %.3f
meas::figure idle_ua [expr {$idle * 1e6}] %.3f
meas::figure mean_ua [expr {$mean * 1e6}] %.3f

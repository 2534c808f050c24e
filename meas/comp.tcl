# Comparator offset and kickback figures

source [file join [file dirname [file normalize [info script]]] common.tcl]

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
puts "comp: [llength $rises] strobes"
if {[llength $rises] < 200} {
    error "comp: only [llength $rises] strobes"
}

# Read each decision 0.45 us into its strobe
set before [meas::sample_sorted $times $diff [lmap t $rises {expr {$t - 2e-9}}]]
set levels [meas::sample_sorted $times $out [lmap t $rises {expr {$t + 0.45e-6}}]]
set modes [meas::sample_sorted $times $inn $rises]
set undecided 0
set decisions {}
foreach level $levels {
    if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
        incr undecided
    }
    lappend decisions [expr {$level > $vdd / 2}]
}

# Find the largest kick of each edge
set kickRise [meas::worst max [lmap kick [meas::edge_kicks $times $diff $rises] {expr {abs($kick)}}]]
set kickFall [meas::worst max [lmap kick [meas::edge_kicks $times $diff $falls] {expr {abs($kick)}}]]

# Find the trip point at each common mode
set wrong $undecided
set gaps {}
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
    lassign [meas::trip_point $inputs $picked] trip gap errors
    puts [format "comp: common mode %.1f V, trip %+.4f mV, step %.4f mV, %d wrong of %d" $mode [expr {$trip * 1e3}] [expr {$gap * 1e3}] $errors [llength $inputs]]
    set trips($mode) $trip
    incr wrong $errors
    lappend gaps $gap
}
set worstGap [meas::worst max $gaps]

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

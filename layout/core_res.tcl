# Core resistor array
source [file join [file dirname [info script]] common.tcl]
start_leaf core_res

# Unit map, top row first
# A is R2a, B R2b, C R3, S the series part of Ra, T its parallel part, O Rb and D a dummy. Every row
# also gets a dummy at each end. The map is point-symmetric about the centre dummy except for two
# mirrored triples (A with C, S with O), which lets the odd counts have their centroid there too.
set unit_map {
    OBOBOATSCBBOBOBOCOBSBOTOOBOAB
    OBSAOTBOBAOOBODOBOSABOBTOCSBO
    BCOBOSTOBOBOAOBOBOBBCSTAOBOBO
}
set groups {A R2a B R2b C R3 S Ra_series T Ra_trim O Rb D dummy}
set ports {VBG E1 Y E8 VOUT_RAW VSS}

# Unit and wiring sizes in um, with the heads (the unit's metal1) measured from its lower-left corner
set unit_length 3.27
set unit_height 7.43
set pitch_x 0.83
set head_bottom {0.03 2.135}
set head_top {5.295 7.40}
set track_pitch 0.46
set track_half 0.16
set pad_half 0.165
set via1_half 0.13
set via2_half 0.14
set riser_half 0.17
set ring_width 0.5
set ring_space 0.55

proc um {value} { return [format %.3fum $value] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Read the map into places, bottom row first
set rows [lreverse $unit_map]
set row_count [llength $rows]
set column_count [expr {[string length [lindex $rows 0]] + 2}]
set centre_column [expr {($column_count - 1) / 2}]
set centre_row [expr {($row_count - 1) / 2}]
for {set row 0} {$row < $row_count} {incr row} {
    set line "D[lindex $rows $row]D"
    for {set column 0} {$column < $column_count} {incr column} {
        set place($column,$row) [string index $line $column]
    }
}

# Order a group's places along a snake, up from the bottom row or down from the top
proc snake {group direction} {
    global place row_count column_count
    set rows_in_turn {}
    for {set row 0} {$row < $row_count} {incr row} { lappend rows_in_turn $row }
    if {$direction eq "down"} { set rows_in_turn [lreverse $rows_in_turn] }
    set order {}
    set turn 0
    foreach row $rows_in_turn {
        set line {}
        for {set column 1} {$column < $column_count - 1} {incr column} {
            if {$place($column,$row) eq $group} { lappend line [list $column $row] }
        }
        if {[llength $line] == 0} continue
        if {$turn % 2} { set line [lreverse $line] }
        lappend order {*}$line
        incr turn
    }
    return $order
}

# Chain units in series and record the net on each head
# A unit is entered on the side where the previous one left in the same row, and after a change of
# row on the side that faces the previous row, so that most links stay in one channel.
proc chain {prefix from to places} {
    global head
    set net $from
    set side bottom
    set last_row -1
    set index 0
    foreach item $places {
        lassign $item column row
        incr index
        if {$last_row >= 0 && $row != $last_row} {
            set side [expr {$row > $last_row ? "bottom" : "top"}]
        }
        set exit [expr {$side eq "bottom" ? "top" : "bottom"}]
        set next [expr {$index == [llength $places] ? $to : "${prefix}_$index"}]
        set head($column,$row,$side) $net
        set head($column,$row,$exit) $next
        set net $next
        set side $exit
        set last_row $row
    }
}

# Assign the nets, with R2b running up and R3 back down from Y
chain R2A VBG E1 [snake A up]
chain R2B VBG Y [snake B up]
chain R3 Y E8 [snake C down]
chain RA VBG RA_TRIM [snake S up]
chain RB VOUT_RAW VSS [snake O up]
foreach item [snake T up] {
    lassign $item column row
    set head($column,$row,top) RA_TRIM
    set head($column,$row,bottom) VOUT_RAW
}
foreach item [snake D up] {
    lassign $item column row
    set head($column,$row,top) VSS
    set head($column,$row,bottom) VSS
}

# Group each net's heads by level, two levels a row (bottom side, top side)
set heads [dict create]
foreach key [lsort [array names head]] {
    lassign [split $key ,] column row side
    dict lappend heads $head($key) [list $column [expr {2 * $row + ($side eq "top")}]]
}

# Choose a metal3 riser for each net that spans levels, and for each port
# Risers run in the gaps between columns (a gap at column + 0.5), so that no metal crosses a resistor
# body. A port runs down to the bottom edge, level -1, and two risers in one gap must not share a level.
set risers [dict create]
set taken {}
foreach net [dict keys $heads] {
    set items [dict get $heads $net]
    set levels [lsort -integer -unique [lmap item $items {lindex $item 1}]]
    set columns [lsort -integer -unique [lmap item $items {lindex $item 0}]]
    set low [expr {$net in $ports ? -1 : [lindex $levels 0]}]
    set high [lindex $levels end]
    if {$low == $high} continue
    set middle [expr {([lindex $columns 0] + [lindex $columns end]) / 2.0}]
    set candidates {}
    for {set gap 0} {$gap < $column_count - 1} {incr gap} {
        set beside [expr {$gap in $columns || ($gap + 1) in $columns}]
        lappend candidates [list [expr {$gap + 0.5}] [expr {abs($gap + 0.5 - $middle) + ($beside ? 0 : 100)}]]
    }
    set chosen ""
    foreach candidate [lsort -real -index 1 $candidates] {
        set position [lindex $candidate 0]
        set clash 0
        foreach {other other_low other_high} $taken {
            if {$other == $position && $low <= $other_high && $other_low <= $high} { set clash 1 }
        }
        if {!$clash} {
            set chosen $position
            break
        }
    }
    if {$chosen eq ""} { error "no gap is free for the riser of $net" }
    lappend taken $chosen $low $high
    dict set risers $net [list $chosen $low $high]
}

# Give each net a track on every level where it has heads, by left edge
# Spans on one track stay a whole column apart, which keeps their ends 0.43 um apart.
set track_count {}
for {set level 0} {$level < 2 * $row_count} {incr level} {
    set spans {}
    dict for {net items} $heads {
        set columns {}
        foreach item $items {
            if {[lindex $item 1] == $level} { lappend columns [lindex $item 0] }
        }
        if {[llength $columns] == 0} continue
        if {[dict exists $risers $net]} { lappend columns [lindex [dict get $risers $net] 0] }
        set columns [lsort -real $columns]
        lappend spans [list $net [lindex $columns 0] [lindex $columns end]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net first last
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $first - 1} { incr track }
        if {$track == [llength $ends]} { lappend ends $last } else { lset ends $track $last }
        dict set track_of $level $net [list $track $first $last]
    }
    lappend track_count [llength $ends]
}

# Set the row pitch from the busiest channel, no closer than the kit's end spacing
set row_pitch [expr {$unit_height + 0.52}]
for {set row 0} {$row < $row_count - 1} {incr row} {
    set above [lindex $track_count [expr {2 * $row + 1}]]
    set below [lindex $track_count [expr {2 * $row + 2}]]
    set need [expr {[lindex $head_top 0] + $track_half + $track_pitch * ($above - 1) + $pad_half + 0.14 \
        - ([lindex $head_bottom 1] - $track_half) + $track_pitch * ($below - 1) + $pad_half}]
    if {$need > $row_pitch} { set row_pitch $need }
}
set row_pitch [expr {ceil($row_pitch * 100) / 100.0}]
puts "tracks by level, bottom first, $track_count, row pitch $row_pitch um"

# Print the map and each group's centroid
puts "core_res unit map, top row first:"
foreach line $unit_map { puts "    D${line}D" }
foreach {group name} $groups {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    for {set row 0} {$row < $row_count} {incr row} {
        for {set column 1} {$column < $column_count - 1} {incr column} {
            if {$place($column,$row) ne $group} continue
            incr count
            set sum_x [expr {$sum_x + ($column - $centre_column) * $pitch_x}]
            set sum_y [expr {$sum_y + ($row - $centre_row) * $row_pitch}]
        }
    }
    set centroid_x [expr {abs($sum_x) < 1e-9 ? 0.0 : $sum_x / $count}]
    set centroid_y [expr {abs($sum_y) < 1e-9 ? 0.0 : $sum_y / $count}]
    puts [format "    %s %-9s %2d units, centroid x %+.3f um, y %+.3f um" $group $name $count $centroid_x $centroid_y]
}

# Track centre height of a level
proc track_y {level track} {
    global row_pitch head_top head_bottom track_half track_pitch
    set base [expr {($level / 2) * $row_pitch}]
    if {$level % 2} {
        return [expr {$base + [lindex $head_top 0] + $track_half + $track_pitch * $track}]
    }
    return [expr {$base + [lindex $head_bottom 1] - $track_half - $track_pitch * $track}]
}
proc column_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x + 0.175}]
}

# Place one generated unit a place
for {set row 0} {$row < $row_count} {incr row} {
    for {set column 0} {$column < $column_count} {incr column} {
        box [um [expr {$column * $pitch_x}]] [um [expr {$row * $row_pitch}]] \
            [um [expr {$column * $pitch_x}]] [um [expr {$row * $row_pitch}]]
        magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 unit_${row}_$column \
            w 0.35 l $unit_length m 1 nx 1 guard 0
    }
}

# Paint the tracks, and join each head to its track by a metal1 stub and via1
dict for {level nets} $track_of {
    dict for {net span} $nets {
        lassign $span track first last
        set y [track_y $level $track]
        rect metal2 [expr {[column_x $first] - 0.2}] [expr {$y - $track_half}] \
            [expr {[column_x $last] + 0.2}] [expr {$y + $track_half}]
    }
}
foreach key [array names head] {
    lassign [split $key ,] column row side
    set level [expr {2 * $row + ($side eq "top")}]
    set y [track_y $level [lindex [dict get $track_of $level $head($key)] 0]]
    set x [column_x $column]
    lassign [set head_$side] head_low head_high
    set middle [expr {$row * $row_pitch + ($head_low + $head_high) / 2.0}]
    rect metal1 [expr {$x - $via1_half}] [expr {min($middle, $y - $pad_half)}] \
        [expr {$x + $via1_half}] [expr {max($middle, $y + $pad_half)}]
    rect via1 [expr {$x - $via1_half}] [expr {$y - $via1_half}] [expr {$x + $via1_half}] [expr {$y + $via1_half}]
}

# Draw the substrate tap ring on VSS
set array_right [expr {($column_count - 1) * $pitch_x + 0.35}]
set array_top [expr {($row_count - 1) * $row_pitch + $unit_height}]
set lowest [expr {[track_y 0 [expr {[lindex $track_count 0] - 1}]] - $pad_half}]
set highest [expr {[track_y [expr {2 * $row_count - 1}] [expr {[lindex $track_count end] - 1}]] + $pad_half}]
set inner_left [expr {-$ring_space}]
set inner_right [expr {$array_right + $ring_space}]
set inner_bottom [expr {min(-$ring_space, $lowest - 0.2)}]
set inner_top [expr {max($array_top + $ring_space, $highest + 0.2)}]
set outer_left [expr {$inner_left - $ring_width}]
set outer_right [expr {$inner_right + $ring_width}]
set outer_bottom [expr {$inner_bottom - $ring_width}]
set outer_top [expr {$inner_top + $ring_width}]
foreach {x1 y1 x2 y2} [list \
        $outer_left $outer_bottom $outer_right $inner_bottom \
        $outer_left $inner_top $outer_right $outer_top \
        $outer_left $outer_bottom $inner_left $outer_top \
        $inner_right $outer_bottom $outer_right $outer_top] {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    set inset [expr {($ring_width - 0.17) / 2}]
    rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# Strap the end dummies to the ring
for {set row 0} {$row < $row_count} {incr row} {
    foreach side {bottom top} {
        lassign [set head_$side] head_low head_high
        set y [expr {$row * $row_pitch + ($head_low + $head_high) / 2.0}]
        rect metal1 [expr {$inner_left - 0.1}] [expr {$y - 0.2}] [expr {[column_x 0] + 0.125}] [expr {$y + 0.2}]
        rect metal1 [expr {[column_x [expr {$column_count - 1}]] - 0.125}] [expr {$y - 0.2}] \
            [expr {$inner_right + 0.1}] [expr {$y + 0.2}]
    }
}

# Paint the risers with via2 on every track they join
dict for {net riser} $risers {
    lassign $riser column low high
    set x [column_x $column]
    set ys {}
    for {set level [expr {max($low, 0)}]} {$level <= $high} {incr level} {
        if {![dict exists $track_of $level $net]} continue
        set y [track_y $level [lindex [dict get $track_of $level $net] 0]]
        lappend ys $y
        rect via2 [expr {$x - $via2_half}] [expr {$y - $via2_half}] [expr {$x + $via2_half}] [expr {$y + $via2_half}]
    }
    set bottom [expr {$low < 0 ? $outer_bottom : [::tcl::mathfunc::min {*}$ys] - $riser_half}]
    rect metal3 [expr {$x - $riser_half}] $bottom [expr {$x + $riser_half}] [expr {[::tcl::mathfunc::max {*}$ys] + $riser_half}]
}

# Join the VSS riser to the ring through a via stack
set x [column_x [lindex [dict get $risers VSS] 0]]
set y [expr {$inner_bottom - $ring_width / 2}]
rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect via1 [expr {$x - $via1_half}] [expr {$y - $via1_half}] [expr {$x + $via1_half}] [expr {$y + $via1_half}]
rect via2 [expr {$x - $via2_half}] [expr {$y - $via2_half}] [expr {$x + $via2_half}] [expr {$y + $via2_half}]

# Label each chain's inner nets with the schematic's names on one of their heads
# Benches probe and nodeset these nets, and the names keep the same in the extracted netlist.
foreach key [lsort -dictionary [array names head]] {
    set net $head($key)
    if {$net in $ports || [info exists labelled($net)]} continue
    set labelled($net) 1
    lassign [split $key ,] column row side
    lassign [set head_$side] head_low head_high
    set x [column_x $column]
    set y [expr {$row * $row_pitch + ($head_low + $head_high) / 2.0}]
    box [um $x] [um $y] [um $x] [um $y]
    label $net c metal1
}
puts "labelled [array size labelled] inner nets"

# Label the ports on the risers at the bottom edge
set index 0
foreach port $ports {
    set x [column_x [lindex [dict get $risers $port] 0]]
    box [um [expr {$x - $riser_half}]] [um $outer_bottom] [um [expr {$x + $riser_half}]] [um [expr {$outer_bottom + 0.5}]]
    label $port c metal3
    port make [incr index]
    port use [expr {$port eq "VSS" ? "ground" : "signal"}]
    port class inout
}

finish_leaf core_res

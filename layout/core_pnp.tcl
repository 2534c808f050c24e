# core_pnp layout

source [file join [file dirname [info script]] common.tcl]

start_leaf core_pnp

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc paint_square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Step the units at the kit's array pitch, where neighbouring collector rings abut
set pitch 6.44
set unit_size 6.70
set centre 3.35
set array_size [expr {2 * $pitch + $unit_size}]

# Give each unit its emitter net, rows from the bottom
set nets {
    {E8 E8 E8}
    {E8 E1 E8}
    {E8 E8 E8}
}

proc unit_net {column row} {
    lindex $::nets $row $column
}

proc unit_x {column} {expr {$column * $::pitch + $::centre}}
proc unit_y {row} {expr {$row * $::pitch + $::centre}}

# Place the nine units in one orientation
set count [dict create]
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
        set net [unit_net $column $row]
        dict incr count $net
        identify Q[string index $net 1]_[dict get $count $net]
        puts "placed unit $column,$row on $net"
    }
}

# Tie each base ring to its collector ring
# A solid local-interconnect frame runs from the collector ring's outer edge to the base ring's inner edge.
set ring_outer 0.13
set ring_inner 1.305
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set xa [expr {$column * $pitch + $ring_outer}]
        set xb [expr {$column * $pitch + $ring_inner}]
        set xc [expr {$column * $pitch + $unit_size - $ring_inner}]
        set xd [expr {$column * $pitch + $unit_size - $ring_outer}]
        set ya [expr {$row * $pitch + $ring_outer}]
        set yb [expr {$row * $pitch + $ring_inner}]
        set yc [expr {$row * $pitch + $unit_size - $ring_inner}]
        set yd [expr {$row * $pitch + $unit_size - $ring_outer}]
        paint_box locali $xa $ya $xd $yb
        paint_box locali $xa $yc $xd $yd
        paint_box locali $xa $ya $xb $yd
        paint_box locali $xc $ya $xd $yd
    }
}

# Draw the substrate guard ring around the array
set guard_gap 0.7
set guard_width 0.6
set contact_width 0.17
set inner_low [expr {-$guard_gap}]
set inner_high [expr {$array_size + $guard_gap}]
set outer_low [expr {$inner_low - $guard_width}]
set outer_high [expr {$inner_high + $guard_width}]
set contact_low [expr {$outer_low + ($guard_width - $contact_width) / 2.0}]
set contact_high [expr {$inner_high + ($guard_width - $contact_width) / 2.0}]
set contact_end_low [expr {$contact_low + $contact_width}]
set contact_end_high [expr {$contact_high + $contact_width}]
foreach layer {psubdiff locali metal1} {
    paint_box $layer $outer_low $outer_low $outer_high $inner_low
    paint_box $layer $outer_low $inner_high $outer_high $outer_high
    paint_box $layer $outer_low $outer_low $inner_low $outer_high
    paint_box $layer $inner_high $outer_low $outer_high $outer_high
}
foreach layer {psubdiffcont mcon} {
    paint_box $layer $contact_low $contact_low $contact_end_high $contact_end_low
    paint_box $layer $contact_low $contact_high $contact_end_high $contact_end_high
    paint_box $layer $contact_low $contact_low $contact_end_low $contact_end_high
    paint_box $layer $contact_high $contact_low $contact_end_high $contact_end_high
}

# Bridge the guard ring to the array, one strap at each outer unit side
set bridge_half 0.5
for {set step 0} {$step < 3} {incr step} {
    set low [expr {$step * $pitch + $centre - $bridge_half}]
    set high [expr {$step * $pitch + $centre + $bridge_half}]
    paint_box locali $low $inner_low $high $ring_inner
    paint_box locali $low [expr {$array_size - $ring_inner}] $high $inner_high
    paint_box locali $inner_low $low $ring_inner $high
    paint_box locali [expr {$array_size - $ring_inner}] $low $inner_high $high
}

# Stack the same metal2 pad on every emitter
set pad_half 1.525
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        paint_square metal2 [unit_x $column] [unit_y $row] $pad_half
        paint_square via1 [unit_x $column] [unit_y $row] 1.3
    }
}

# Strap neighbouring E8 units in metal2, a ring round the centre
set strap_half 0.5
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        if {[unit_net $column $row] ne "E8"} continue
        set x [unit_x $column]
        set y [unit_y $row]
        if {$column < 2 && [unit_net [expr {$column + 1}] $row] eq "E8"} {
            paint_box metal2 $x [expr {$y - $strap_half}] [unit_x [expr {$column + 1}]] [expr {$y + $strap_half}]
        }
        if {$row < 2 && [unit_net $column [expr {$row + 1}]] eq "E8"} {
            paint_box metal2 [expr {$x - $strap_half}] $y [expr {$x + $strap_half}] [unit_y [expr {$row + 1}]]
        }
    }
}

# Lift every E1 unit and the bottom centre E8 unit to metal3
proc lift {column row} {
    paint_square metal3 [unit_x $column] [unit_y $row] $::pad_half
    paint_square via2 [unit_x $column] [unit_y $row] 1.0
}
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        if {[unit_net $column $row] eq "E1"} {
            lift $column $row
        }
    }
}
lift 1 0

# Run E1 up and E8 down the centre column in metal3
set spine_half 0.8
set spine_low [expr {[unit_x 1] - $spine_half}]
set spine_high [expr {[unit_x 1] + $spine_half}]
paint_box metal3 $spine_low [unit_y 1] $spine_high $outer_high
paint_box metal3 $spine_low $outer_low $spine_high [unit_y 0]

# Label the ports on metal
proc port_label {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1um 0 0 0 center $layer
    port make $index
}
port_label E1 1 metal3 $spine_low [expr {$outer_high - 0.6}] $spine_high $outer_high
port_label E8 2 metal3 $spine_low $outer_low $spine_high [expr {$outer_low + 0.6}]
port_label VSS 3 metal1 $outer_low $outer_low $inner_low $outer_high

finish_leaf core_pnp

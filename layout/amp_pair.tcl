# Error amplifier input pair

source [file join [file dirname [info script]] common.tcl]

start_leaf amp_pair

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Drop a via1 at a point, in um
# The metal1 pad is 0.03 um longer than the via on two sides, which the narrower contact strips lack.
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set pitch 5.16
set finger 1.29
set ring_x 16.8
set ring_bottom -10.7
set ring_top 14.4
set row_end 15.68

# Draw one metal2 track across the row
# Source tracks run on to the ring at both ends, the others stop at the row's last columns.
proc track {net y} {
    global ring_x row_end
    if {$net eq "S"} {
        rect metal2 [expr {-$ring_x - 0.205}] [expr {$y - 0.2}] [expr {$ring_x + 0.205}] [expr {$y + 0.2}]
        via1_at -$ring_x $y
        via1_at $ring_x $y
    } else {
        rect metal2 -$row_end [expr {$y - 0.2}] $row_end [expr {$y + 0.2}]
    }
}

# Place the six devices in the schematic's order
# Each W=75 device is four fingers of 18.75 um at a pitch of 5.16 um, so that the outer
# source contacts of neighbours coincide and the row is one diffusion from dummy to dummy.
# The generated cell spans -2.905 to 2.905 um and -9.865 to 9.695 um about its origin, and
# the generator puts that corner at the box, so each origin lands 0.18 um up on the device's
# x, which centres the diffusion on y = 0.
set devices {dummy_left inp_a inn_a inn_b inp_b dummy_right}
for {set index 0} {$index < 6} {incr index} {
    set center($index) [expr {($index - 2.5) * $pitch}]
    box position [expr {$center($index) - 2.905}]um [expr {0.18 - 9.865}]um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt [lindex $devices $index] \
        w 18.75 l 1 nf 4 m 1 guard 0 topc 1 botc 0 \
        viasrc 100 viadrn 100 viagate 100
}

# Assign the 25 contact columns
# Columns 4k, 4k+2 and 4k+4 of device k are sources, so every drain column has a source
# column on each side. The dummies' drain columns are sources too.
for {set column 0} {$column < 25} {incr column} {
    set column_x($column) [expr {-2.5 * $pitch + ($column - 2) * $finger}]
    set device [expr {min($column / 4, 5)}]
    if {$column % 2 == 0 || $device == 0 || $device == 5} {
        set net($column) S
    } elseif {$device == 1 || $device == 4} {
        set net($column) D2
    } else {
        set net($column) D1
    }
}

# Route drains and sources across the middle of the row
# D1 and D2 each run between two source tracks and cross the same columns.
foreach {name y} {S -1.6 D1 -0.8 S 0.0 D2 0.8 S 1.6} {
    track $name $y
    for {set column 0} {$column < 25} {incr column} {
        if {$net($column) eq $name} {
            via1_at $column_x($column) $y
        }
    }
}

# Join each device's gate contacts and raise a metal1 stem from the middle
# Every stem reaches under all five gate tracks, so INP and INN each cross the same stems. A full
# bar there coupled each INP bar to its dummy's, which made INP 0.7 fF heavier on S than INN.
for {set index 0} {$index < 6} {incr index} {
    set x $center($index)
    rect metal1 [expr {$x - 2.415}] 9.58 [expr {$x + 2.415}] 9.81
    rect metal1 [expr {$x - 0.25}] 9.58 [expr {$x + 0.25}] 13.65
}

# Route gates above the row, the dummies' to S
set gate_devices {S {0 5} INN {2 3} INP {1 4}}
foreach {name y} {S 10.2 INN 11.0 S 11.8 INP 12.6 S 13.4} {
    track $name $y
    foreach index [dict get $gate_devices $name] {
        via1_at $center($index) $y
    }
}

# Draw the n-tap ring on S
foreach layer {nsubdiff locali metal1} {
    rect $layer [expr {-$ring_x - 0.205}] [expr {$ring_bottom - 0.205}] [expr {$ring_x + 0.205}] [expr {$ring_bottom + 0.205}]
    rect $layer [expr {-$ring_x - 0.205}] [expr {$ring_top - 0.205}] [expr {$ring_x + 0.205}] [expr {$ring_top + 0.205}]
    rect $layer [expr {-$ring_x - 0.205}] [expr {$ring_bottom - 0.205}] [expr {-$ring_x + 0.205}] [expr {$ring_top + 0.205}]
    rect $layer [expr {$ring_x - 0.205}] [expr {$ring_bottom - 0.205}] [expr {$ring_x + 0.205}] [expr {$ring_top + 0.205}]
}

# Contact the ring in four separate strips
# The strips stop short of the corners, where crossing contact areas would give cuts too close together.
foreach layer {nsubdiffcont viali} {
    rect $layer -16.3 [expr {$ring_bottom - 0.085}] 16.3 [expr {$ring_bottom + 0.085}]
    rect $layer -16.3 [expr {$ring_top - 0.085}] 16.3 [expr {$ring_top + 0.085}]
    rect $layer [expr {-$ring_x - 0.085}] [expr {$ring_bottom + 0.5}] [expr {-$ring_x + 0.085}] [expr {$ring_top - 0.5}]
    rect $layer [expr {$ring_x - 0.085}] [expr {$ring_bottom + 0.5}] [expr {$ring_x + 0.085}] [expr {$ring_top - 0.5}]
}

# Cover the row and ring with one n-well
rect nwell [expr {-$ring_x - 0.6}] [expr {$ring_bottom - 0.6}] [expr {$ring_x + 0.6}] [expr {$ring_top + 0.6}]

# Label the ports on metal2, in the schematic's order
set port_index 1
foreach {port y} {INP 12.6 INN 11.0 D1 -0.8 D2 0.8 S 0.0} {
    box values -1.0um [expr {$y - 0.2}]um 1.0um [expr {$y + 0.2}]um
    label $port c metal2
    port make $port_index
    incr port_index
}

finish_leaf amp_pair

# Layout picture from a flat Magic cell
# Usage: tclsh scripts/layout_png.tcl CELL_flat.mag OUT.png ?WIDTH?

# Colours and opacity of the drawn layers, painted in this order
# Layers that are not listed are painted grey, so that nothing drawn goes missing.
set styles {
    nwell        {200 200 120 0.35}
    dnwell       {170 170 100 0.35}
    nbase        {200 200 120 0.35}
    pwell        {230 230 230 0.00}
    ndiff        {60 170 60 0.60}
    pdiff        {170 120 40 0.60}
    nsubdiff     {90 150 90 0.60}
    psubdiff     {150 120 70 0.60}
    nmos         {200 50 50 0.70}
    pmos         {200 50 50 0.70}
    nmoslvt      {200 50 50 0.70}
    pmoslvt      {200 50 50 0.70}
    poly         {210 60 60 0.55}
    xhrpoly      {150 40 120 0.60}
    xpolyres     {150 40 120 0.60}
    ppolyres     {150 40 120 0.60}
    xpolycontact {60 20 60 0.80}
    ndiffc       {30 30 30 0.70}
    pdiffc       {30 30 30 0.70}
    nsubdiffcont {30 30 30 0.70}
    psubdiffcont {30 30 30 0.70}
    polycont     {30 30 30 0.70}
    locali       {120 80 200 0.45}
    viali        {20 20 60 0.70}
    metal1       {60 110 230 0.40}
    via1         {20 20 100 0.70}
    metal2       {220 80 200 0.35}
    via2         {80 20 80 0.70}
    metal3       {60 190 200 0.30}
    via3         {20 80 80 0.70}
    metal4       {230 160 40 0.25}
    mimcap       {120 200 120 0.40}
}
set skipped {labels properties end comment checkpaint}

lassign $argv input output width
if {$input eq "" || $output eq ""} {
    puts stderr "usage: tclsh scripts/layout_png.tcl CELL_flat.mag OUT.png ?WIDTH?"
    exit 2
}
if {$width eq ""} {
    set width 600
}

# Read the rectangles of each layer
set channel [open $input]
set layer ""
set order {}
while {[gets $channel line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> layer]} {
        if {$layer ni $order} {
            lappend order $layer
        }
    } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
        if {$layer ni $skipped} {
            lappend rects($layer) [list $x1 $y1 $x2 $y2]
        }
    } elseif {[string match "use *" $line]} {
        puts stderr "$input holds subcells; pass the flat view that finish_leaf writes"
        exit 1
    }
}
close $channel
if {[array size rects] == 0} {
    puts stderr "$input holds no rectangles"
    exit 1
}

# Find the bounding box and the scale, with a margin of 2%
set left Inf
set bottom Inf
set right -Inf
set top -Inf
foreach layer [array names rects] {
    foreach rect $rects($layer) {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
}
set margin [expr {0.02 * max($right - $left, $top - $bottom)}]
set left [expr {$left - $margin}]
set bottom [expr {$bottom - $margin}]
set scale [expr {double($width) / ($right + $margin - $left)}]
set height [expr {max(1, int(ceil(($top + $margin - $bottom) * $scale)))}]
puts "painting $input at $width x $height pixels"

# Start from a white picture
set pixels [lrepeat [expr {$width * $height}] {255 255 255}]

# Paint each layer once over the union of its rectangles
set painted [dict keys $styles]
foreach layer [concat $painted [lsort [array names rects]]] {
    if {![info exists rects($layer)] || [info exists done($layer)]} {
        continue
    }
    set done($layer) 1
    if {[dict exists $styles $layer]} {
        lassign [dict get $styles $layer] red green blue alpha
    } else {
        lassign {128 128 128 0.4} red green blue alpha
        puts "layer $layer has no colour of its own, painted grey"
    }
    if {$alpha == 0} {
        continue
    }
    array unset mask
    foreach rect $rects($layer) {
        lassign $rect x1 y1 x2 y2
        set column1 [expr {int(($x1 - $left) * $scale)}]
        set column2 [expr {max($column1, int(ceil(($x2 - $left) * $scale)) - 1)}]
        set row1 [expr {$height - 1 - int(ceil(($y2 - $bottom) * $scale)) + 1}]
        set row2 [expr {$height - 1 - int(($y1 - $bottom) * $scale)}]
        set row1 [expr {max(0, min($row1, $row2))}]
        for {set row $row1} {$row <= $row2 && $row < $height} {incr row} {
            for {set column $column1} {$column <= $column2 && $column < $width} {incr column} {
                set mask([expr {$row * $width + $column}]) 1
            }
        }
    }
    foreach index [array names mask] {
        lassign [lindex $pixels $index] r g b
        lset pixels $index [list \
            [expr {int($r + ($red - $r) * $alpha)}] \
            [expr {int($g + ($green - $g) * $alpha)}] \
            [expr {int($b + ($blue - $b) * $alpha)}]]
    }
}

# Write one PNG chunk, its length and CRC around its type and data
proc chunk {channel type data} {
    puts -nonewline $channel [binary format I [string length $data]]
    puts -nonewline $channel $type$data
    puts -nonewline $channel [binary format I [zlib crc32 $type$data]]
}

# Write the PNG, each row behind filter type 0
set raw ""
for {set row 0} {$row < $height} {incr row} {
    append raw \x00 [binary format c* [concat {*}[lrange $pixels [expr {$row * $width}] [expr {($row + 1) * $width - 1}]]]]
}
set channel [open $output wb]
puts -nonewline $channel "\x89PNG\r\n\x1a\n"
chunk $channel IHDR [binary format IIccccc $width $height 8 2 0 0 0]
chunk $channel IDAT [zlib compress $raw 9]
chunk $channel IEND ""
close $channel
puts "wrote $output"

# Measurement procedures

namespace eval meas {
    # res_xhigh_po body coefficients about 25 C, from the kit's body line
    variable tc1 -1.47e-3
    variable tc2 2.7e-6
}

# Check that two lists pair up and hold numbers
proc meas::CheckPairs {what xs ys} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "$what: need two equal lists of at least two points ([llength $xs] and [llength $ys])"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$what: not a number: $value"
        }
    }
}

# Interpolate y at x on a monotonic axis
proc meas::value_at {xs ys x} {
    meas::CheckPairs value_at $xs $ys
    set last [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs $last]} {
        error "value_at: $x lies outside [lindex $xs 0] to [lindex $xs $last]"
    }
    for {set index 1} {$index <= $last} {incr index} {
        set x1 [lindex $xs $index]
        if {$x1 >= $x} {
            set x0 [lindex $xs $index-1]
            set y0 [lindex $ys $index-1]
            set y1 [lindex $ys $index]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys $last]
}

# Clip segment index-1..index of a sampled curve to a window, as {x0 x1 y0 y1}, or empty
proc meas::ClipSegment {xs ys index low high} {
    set xa [lindex $xs $index-1]
    set xb [lindex $xs $index]
    set x0 [expr {max($xa, $low)}]
    set x1 [expr {min($xb, $high)}]
    if {$x1 <= $x0} {
        return {}
    }
    set ya [lindex $ys $index-1]
    set slope [expr {$xb > $xa ? ([lindex $ys $index] - $ya) / ($xb - $xa) : 0.0}]
    return [list $x0 $x1 [expr {$ya + $slope * ($x0 - $xa)}] [expr {$ya + $slope * ($x1 - $xa)}]]
}

# Box-method drift in ppm/C, referred to the value at the reference temperature
proc meas::box_drift {temps values {reference 27.0}} {
    meas::CheckPairs box_drift $temps $values
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    if {$span <= 0} {
        error "box_drift: no temperature span"
    }
    set ref [meas::value_at $temps $values $reference]
    if {$ref == 0} {
        error "box_drift: zero value at $reference C"
    }
    set swing [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {$swing / (abs($ref) * $span) * 1e6}]
}

# Integrate a noise density (V/sqrt(Hz)) to an RMS voltage between two frequencies
proc meas::integrate_noise {freqs density low high} {
    meas::CheckPairs integrate_noise $freqs $density
    if {$low >= $high} {
        error "integrate_noise: empty band $low to $high"
    }
    if {$low < [lindex $freqs 0] * 0.999 || $high > [lindex $freqs end] * 1.001} {
        error "integrate_noise: band $low to $high exceeds the data"
    }
    set power 0.0
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set segment [meas::ClipSegment $freqs $density $index $low $high]
        if {[llength $segment] == 0} {
            continue
        }
        lassign $segment f0 f1 s0 s1
        set power [expr {$power + 0.5 * ($s0 * $s0 + $s1 * $s1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($power)}]
}

# Time after which a signal stays within a relative band of its final value
proc meas::settle_time {times values tolerance {final {}}} {
    meas::CheckPairs settle_time $times $values
    if {$final eq ""} {
        set final [lindex $values end]
    }
    set band [expr {abs($final) * $tolerance}]
    set last [expr {[llength $values] - 1}]
    if {abs([lindex $values $last] - $final) > $band} {
        error "settle_time: the signal ends outside the band"
    }
    for {set index $last} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            break
        }
    }
    if {$index < 0} {
        return [lindex $times 0]
    }

    # Interpolate the band edge between the last point outside and the next
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set e0 [expr {abs([lindex $values $index] - $final)}]
    set e1 [expr {abs([lindex $values $index+1] - $final)}]
    if {$e0 == $e1} {
        return $t1
    }
    return [expr {$t0 + ($t1 - $t0) * ($e0 - $band) / ($e0 - $e1)}]
}

# Pick the worst of several figures: the largest for a max limit, the smallest for a min limit
proc meas::worst {sense values} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "worst: not a number: $value"
        }
    }
    switch -- $sense {
        max { return [tcl::mathfunc::max {*}$values] }
        min { return [tcl::mathfunc::min {*}$values] }
        default { error "worst: sense must be max or min, not $sense" }
    }
}

# Factor of a res_xhigh_po body over its 25 C value
proc meas::xhigh_factor {temp} {
    variable tc1
    variable tc2
    set delta [expr {$temp - 25.0}]
    return [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
}

# Fail unless a measured unit ratio matches the body coefficient within 0.3%
proc meas::check_xhigh {temp ratio} {
    set expected [meas::xhigh_factor $temp]
    if {abs($ratio / $expected - 1.0) > 3e-3} {
        error "check_xhigh: unit reads [format %.4f $ratio] of its 25 C value at $temp C, [format %.4f $expected] is due"
    }
    return $ratio
}

# Mean of a vector over a time window, trapezoidal, in one pass
proc meas::window_mean {times values from to} {
    meas::CheckPairs window_mean $times $values
    set sum 0.0
    set weight 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set segment [meas::ClipSegment $times $values $index $from $to]
        if {[llength $segment] == 0} {
            continue
        }
        lassign $segment t0 t1 v0 v1
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set weight [expr {$weight + $t1 - $t0}]
    }
    if {$weight <= 0} {
        error "window_mean: no samples from $from to $to"
    }
    return [expr {$sum / $weight}]
}

# Times at which a vector rises through a level
proc meas::rise_times {times values level} {
    set found {}
    for {set index 1} {$index < [llength $values]} {incr index} {
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            lappend found [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return $found
}

# First time a vector rises through a level, or -1
proc meas::first_rise {times values level} {
    set found [meas::rise_times $times $values $level]
    return [expr {[llength $found] ? [lindex $found 0] : -1}]
}

# Last time a vector rises through a level, or -1
proc meas::last_rise {times values level} {
    set found [meas::rise_times $times $values $level]
    return [expr {[llength $found] ? [lindex $found end] : -1}]
}

# First time a vector leaves a window whose upper edge follows a second vector, or -1
proc meas::first_excursion {times values low highs} {
    meas::CheckPairs first_excursion $times $values
    meas::CheckPairs first_excursion $times $highs
    foreach t $times value $values high $highs {
        if {$value < $low || $value > $high} {
            return $t
        }
    }
    return -1
}

# Print a figure as signoff reads it
proc meas::figure {name value {format %.6g}} {
    if {![string is double -strict $value]} {
        error "figure $name: not a number: $value"
    }
    puts "$name = [format $format $value]"
}

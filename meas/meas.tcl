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
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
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

# Fail unless every value is a finite number
proc meas::CheckNumbers {what args} {
    foreach value $args {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$what: not a number: $value"
        }
    }
}

# Sample a vector at ascending times in one pass
proc meas::sample_sorted {times values ats} {
    meas::CheckPairs sample_sorted $times $values
    meas::CheckNumbers sample_sorted {*}$ats
    set last [expr {[llength $times] - 1}]
    set index 1
    set previous [lindex $times 0]
    set found {}
    foreach at $ats {
        if {$at < [lindex $times 0] || $at > [lindex $times $last]} {
            error "sample_sorted: $at lies outside the run"
        }

        # Refuse a time below the one before, because the search only moves forward
        if {$at < $previous} {
            error "sample_sorted: the sample times fall back from $previous to $at"
        }
        set previous $at

        while {$index < $last && [lindex $times $index] < $at} {
            incr index
        }
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        lappend found [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * double($at - $t0) / ($t1 - $t0) : $v1}]
    }
    return $found
}

# Find the trip point of one ramp, as {trip gap wrong}
# The threshold is placed where the fewest decisions contradict it, and wrong counts those.
# A decision of 1 is expected above the trip.
proc meas::trip_point {inputs decisions} {
    meas::CheckPairs trip_point $inputs $decisions
    foreach decision $decisions {
        if {$decision ne "0" && $decision ne "1"} {
            error "trip_point: decision is not 0 or 1: $decision"
        }
    }

    # Sweep the threshold through the sorted inputs
    set pairs [lsort -real -index 0 [lmap input $inputs decision $decisions {list $input $decision}]]
    set count [llength $pairs]
    set ones [llength [lsearch -all -exact -index 1 $pairs 1]]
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
        error "trip_point: no trip within the ramp ($count strobes, $ones high)"
    }

    # Place the trip halfway between the inputs on either side
    set below [lindex $pairs $best-1 0]
    set above [lindex $pairs $best 0]
    return [list [expr {($below + $above) / 2.0}] [expr {$above - $below}] $bestWrong]
}

# Measure the kick of each edge on a differential voltage, from 2 ns before to 1 ns after it
# The voltage can still settle after a common-mode step, so its slope over the 50 ns before the
# edge is taken out.
proc meas::edge_kicks {times diff edges} {
    meas::CheckPairs edge_kicks $times $diff
    if {[llength $edges] == 0} {
        error "edge_kicks: no edges"
    }
    set early [meas::sample_sorted $times $diff [lmap t $edges {expr {$t - 52e-9}}]]
    set before [meas::sample_sorted $times $diff [lmap t $edges {expr {$t - 2e-9}}]]
    set after [meas::sample_sorted $times $diff [lmap t $edges {expr {$t + 1e-9}}]]
    return [lmap first $early last $before moved $after {expr {$moved - $last - ($last - $first) * 3.0 / 50.0}}]
}

# Gain of a sampled integrator on each side of its zero-input trial, as {positive negative}
# A positive input drives the output down, so both sides come out positive when the sign is right.
proc meas::strobe_gains {input pos zero neg} {
    meas::CheckNumbers strobe_gains $input $pos $zero $neg
    if {$input <= 0} {
        error "strobe_gains: the input must be positive, not $input"
    }
    set gains [list [expr {($zero - $pos) / double($input)}] [expr {($neg - $zero) / double($input)}]]
    foreach gain $gains side {positive negative} {
        if {$gain <= 0} {
            error "strobe_gains: the $side side gives [format %.3g $gain], the input does not reach the output with the right sign"
        }
    }
    return $gains
}

# Gain from the two outer trials, across twice the input
proc meas::span_gain {input pos neg} {
    meas::CheckNumbers span_gain $input $pos $neg
    if {$input <= 0} {
        error "span_gain: the input must be positive, not $input"
    }
    set gain [expr {($neg - $pos) / (2 * double($input))}]
    if {$gain <= 0} {
        error "span_gain: the gain is [format %.3g $gain], the input does not reach the output with the right sign"
    }
    return $gain
}

# Time constant of a first-order stage from its gain at the strobe and its settled gain
proc meas::integrator_tau {gain settled strobe release} {
    meas::CheckNumbers integrator_tau $gain $settled $strobe $release
    if {$gain <= 0 || $settled <= 0} {
        error "integrator_tau: the gains must be positive, not $gain and $settled"
    }
    if {$gain >= $settled} {
        error "integrator_tau: the gain at the strobe ([format %.1f $gain]) is not below the settled gain ([format %.1f $settled])"
    }
    if {$strobe <= $release} {
        error "integrator_tau: the strobe at $strobe is not after the release at $release"
    }
    return [expr {-($strobe - $release) / log(1 - double($gain) / $settled)}]
}

# Trial codes of a successive-approximation search from mid-scale, one a decision from the MSB
# A kept decision leaves the trial bit set. Each trial sets the next bit below.
proc meas::trial_codes {bits kept} {
    if {![string is integer -strict $bits] || $bits < 1 || [llength $kept] != $bits} {
        error "trial_codes: need $bits decisions, not [llength $kept]"
    }
    set code [expr {1 << ($bits - 1)}]
    set trials {}
    set bit [expr {$bits - 1}]
    foreach decision $kept {
        if {$decision ni {0 1}} {
            error "trial_codes: a decision must be 0 or 1, not $decision"
        }
        lappend trials $code
        if {!$decision} {
            set code [expr {$code - (1 << $bit)}]
        }
        if {$bit > 0} {
            set code [expr {$code + (1 << ($bit - 1))}]
        }
        incr bit -1
    }
    return $trials
}

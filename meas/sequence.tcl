# Sequencer check against the RTL

namespace eval sequence {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lines {dac half hold eq cmp_clk cal rdy}

    # Inputs are read just before an edge, while the clock still sits at its rail, and outputs
    # 0.4 us after it, 0.1 us before the next edge of the 1 MHz clock.
    variable setup 5e-9
    variable settle 0.4e-6
}

# Clock edges as {time rise|fall} pairs in time order
proc sequence::edges {times clock level} {
    set rises [meas::rise_times $times $clock $level]
    set falls [meas::rise_times $times [lmap value $clock {expr {-$value}}] [expr {-$level}]]
    set edges [lsort -real -index 0 [concat [lmap t $rises {list $t rise}] [lmap t $falls {list $t fall}]]]
    if {[llength $edges] == 0} {
        error "sequence: the clock has no edge in the run"
    }

    # Refuse a clock that does not alternate from low
    set expected rise
    foreach edge $edges {
        lassign $edge t kind
        if {$kind ne $expected} {
            error [format "sequence: the clock %ss at %.4f us where a %s is due" $kind [expr {$t * 1e6}] $expected]
        }
        set expected [expr {$kind eq "rise" ? "fall" : "rise"}]
    }
    return $edges
}

# Logic level of a voltage, x between 30% and 70% of the supply
proc sequence::level {value vdd} {
    if {$value > 0.7 * $vdd} {
        return 1
    }
    if {$value < 0.3 * $vdd} {
        return 0
    }
    return x
}

# Number each edge by the rising edge at or before it, clock 1 being the first after origin
proc sequence::clock_numbers {edges origin} {
    set number 0
    foreach edge $edges {
        lassign $edge t kind
        if {$kind eq "rise" && $t <= $origin} {
            incr number -1
        }
    }
    set numbers {}
    foreach edge $edges {
        if {[lindex $edge 1] eq "rise"} {
            incr number
        }
        lappend numbers $number
    }
    return $numbers
}

# Indices of the rising edges that lie within a window of a reset release
proc sequence::ambiguous_edges {edges releases window} {
    set found {}
    set index 0
    foreach edge $edges {
        lassign $edge t kind
        if {$kind eq "rise"} {
            foreach release $releases {
                if {abs($release - $t) < $window} {
                    lappend found $index
                    break
                }
            }
        }
        incr index
    }
    if {[llength $found] > 2} {
        error "sequence: rst_n rises near [llength $found] clock edges, more than the check replays"
    }
    return $found
}

# Every stimulus that reads rst_n low or high at each ambiguous edge
proc sequence::variants {stimulus ambiguous} {
    set variants [list $stimulus]
    foreach index $ambiguous {
        set more {}
        foreach variant $variants {
            foreach reset {0 1} {
                lappend more [lreplace $variant $index $index [list $reset [lindex $variant $index 1]]]
            }
        }
        set variants $more
    }
    return $variants
}

# Write one line of rst_n and cmp a half clock, after a count line
proc sequence::write_stimulus {path rows} {
    set channel [open $path w]
    puts $channel "half_clocks [llength $rows]"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Read the replay's outputs, one row of {dac half hold eq cmp_clk cal rdy} a half clock
proc sequence::read_replay {path count} {
    if {![file readable $path]} {
        error "sequence: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set rows {}
    set ended 0
    foreach line [split [string trimright $text \n] \n] {
        if {$ended} {
            error "sequence: $path goes on after its end line: $line"
        }
        if {[regexp {^end (\d+)$} $line -> total]} {
            if {$total != $count || [llength $rows] != $count} {
                error "sequence: $path ends with [llength $rows] rows and 'end $total' for $count half clocks"
            }
            set ended 1
            continue
        }
        if {[regexp {^(\d+) ([01]{6}) ([01]) ([01]) ([01]) ([01]) ([01]) ([01])$} $line -> index dac half hold eq cmp_clk cal rdy]} {
            if {$index != [llength $rows]} {
                error "sequence: $path gives half clock $index where [llength $rows] is due"
            }
            lappend rows [list $dac $half $hold $eq $cmp_clk $cal $rdy]
            continue
        }
        if {[regexp {^\d+ [01xzXZ]{6}( [01xzXZ]){6}$} $line]} {
            error "sequence: the RTL gives x or z in $path: $line"
        }
        error "sequence: unparsed line in $path: $line"
    }
    if {!$ended} {
        error "sequence: $path ends after [llength $rows] of $count half clocks"
    }
    return $rows
}

# Replay a stimulus on rtl/cal_seq.sv in Icarus, in the run folder
# The RTL is copied into the folder first, so that the run keeps the source it was checked against.
proc sequence::replay {folder stimulus count} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "sequence: $tool is not on the path, so the sequence cannot be checked"
        }
    }
    set rtl [file join $folder cal_seq.sv]
    set program [file join $folder seq_replay.vvp]
    set output [file join $folder seq_replay.txt]
    file copy -force [file join $root rtl cal_seq.sv] $rtl
    file delete -force $program $output

    # Compile and run
    if {[catch {exec iverilog -g2012 -o $program [file join $root benches seq_replay.sv] $rtl 2>@1} message]} {
        error "sequence: iverilog failed: $message"
    }
    if {[catch {exec vvp -n $program +stimulus=$stimulus > $output 2>@1} message]} {
        set tail ""
        if {[file readable $output]} {
            set channel [open $output]
            set tail [lrange [split [string trim [read $channel]] \n] end-2 end]
            close $channel
        }
        error "sequence: the RTL replay failed: [join [concat $tail [list $message]] { }]"
    }
    return [sequence::read_replay $output $count]
}

# Count the edges at which any line differs, and the misses of each line
proc sequence::compare {transistor rtl} {
    variable lines
    if {[llength $transistor] != [llength $rtl]} {
        error "sequence: [llength $transistor] transistor rows against [llength $rtl] RTL rows"
    }
    set misses [dict create]
    foreach line $lines {
        dict set misses $line 0
    }
    set errors 0
    set first -1
    set index 0
    foreach got $transistor want $rtl {
        if {[llength $got] != [llength $lines] || [llength $want] != [llength $lines]} {
            error "sequence: a row of [llength $got] or [llength $want] values, not [llength $lines]"
        }
        set wrong 0
        foreach line $lines value $got expected $want {
            if {$value ne $expected} {
                dict incr misses $line
                set wrong 1
            }
        }
        if {$wrong} {
            incr errors
            if {$first < 0} {
                set first $index
            }
        }
        incr index
    }
    return [dict create errors $errors checked [llength $rtl] first $first misses $misses]
}

# Lines of one row that differ, as {line transistor rtl} triples
proc sequence::differences {got want} {
    variable lines
    set found {}
    foreach line $lines value $got expected $want {
        if {$value ne $expected} {
            lappend found [list $line $value $expected]
        }
    }
    return $found
}

# Check a transistor run's sequence, clock by clock, against the RTL given the same rst_n and cmp
proc sequence::check {plot prefix rdy vdd folder} {
    variable setup
    variable settle
    set times [raw::vector $plot time]
    set end [lindex $times end]
    set level [expr {$vdd / 2}]

    # Keep the edges whose outputs settle inside the run
    set edges {}
    foreach edge [sequence::edges $times [raw::vector $plot v(clk)] $level] {
        if {[lindex $edge 0] + $settle > $end} {
            break
        }
        lappend edges $edge
    }
    if {[llength $edges] < 2} {
        error "sequence: under two clock edges settle inside the run"
    }
    set ats [lmap edge $edges {lindex $edge 0}]
    foreach t [lrange $ats 0 end-1] next [lrange $ats 1 end] {
        if {$next < $t + $settle} {
            error [format "sequence: the clock edges at %.4f and %.4f us are closer than the 0.4 us output sample" [expr {$t * 1e6}] [expr {$next * 1e6}]]
        }
    }

    # Read rst_n and cmp before each edge, and the outputs after it
    set before [lmap t $ats {expr {$t - $setup}}]
    set after [lmap t $ats {expr {$t + $settle}}]
    # The replay starts from a reset, as the run does from its operating point with EN low.
    if {[lindex [raw::vector $plot v($prefix.rst_n)] 0] > $level} {
        error "sequence: rst_n is high at the start of the run, so the flops' first state is unknown"
    }
    set resets [meas::sample_sorted $times [raw::vector $plot v($prefix.rst_n)] $before]
    set decisions [meas::sample_sorted $times [raw::vector $plot v($prefix.seq_cmp)] $before]
    set stimulus [lmap reset $resets decision $decisions {list [expr {$reset > $level}] [expr {$decision > $level}]}]
    set columns {}
    foreach bit {5 4 3 2 1 0} {
        lappend columns [lmap value [meas::sample_sorted $times [raw::vector $plot v($prefix.dac$bit)] $after] {sequence::level $value $vdd}]
    }
    set dac [lmap b5 [lindex $columns 0] b4 [lindex $columns 1] b3 [lindex $columns 2] b2 [lindex $columns 3] b1 [lindex $columns 4] b0 [lindex $columns 5] {
        string cat $b5 $b4 $b3 $b2 $b1 $b0
    }]
    set columns [list $dac]
    foreach name [list $prefix.half $prefix.hold $prefix.eq $prefix.cmp_clk $prefix.cal $rdy] {
        lappend columns [lmap value [meas::sample_sorted $times [raw::vector $plot v($name)] $after] {sequence::level $value $vdd}]
    }
    set transistor {}
    for {set index 0} {$index < [llength $edges]} {incr index} {
        lappend transistor [lmap column $columns {lindex $column $index}]
    }

    # Replay the same inputs on the RTL
    # A reset release within 20 ns of a rising clock edge can be taken at that edge or at the next,
    # as in silicon, where the synchroniser exists for it, so each reading is replayed and the one
    # with fewer differences is kept.
    set releases [meas::rise_times $times [raw::vector $plot v($prefix.rst_n)] $level]
    set ambiguous [sequence::ambiguous_edges $edges $releases 20e-9]
    set result {}
    foreach variant [sequence::variants $stimulus $ambiguous] {
        set path [file join $folder seq_stimulus.txt]
        sequence::write_stimulus $path $variant
        set rtl [sequence::replay $folder $path [llength $variant]]
        set compared [sequence::compare $transistor $rtl]
        if {$result eq "" || [dict get $compared errors] < [dict get $result errors]} {
            set result $compared
            dict set result rtl $rtl
        }
    }
    set rtl [dict get $result rtl]
    dict set result ambiguous [lmap index $ambiguous {lindex $edges $index 0}]

    set origin [meas::first_rise $times [raw::vector $plot v($prefix.rst_n)] $level]
    dict set result edges $edges
    dict set result numbers [sequence::clock_numbers $edges [expr {$origin < 0 ? [lindex $times 0] : $origin}]]
    dict set result origin $origin
    dict set result transistor $transistor
    dict set result rtl $rtl
    return $result
}

# Print the figures of a check, and the first wrong clock where there is one
proc sequence::report {result} {
    set edges [dict get $result edges]
    set origin [dict get $result origin]
    puts [format "sequence: %d clock edges from %.2f to %.2f us checked against the RTL given the same rst_n and cmp" \
        [llength $edges] [expr {[lindex $edges 0 0] * 1e6}] [expr {[lindex $edges end 0] * 1e6}]]
    if {$origin < 0} {
        puts "sequence: rst_n never rises, so clocks are counted from the start of the run"
    } else {
        puts [format "sequence: rst_n rises at %.3f us, and clock 1 is the first rising edge after it" [expr {$origin * 1e6}]]
    }
    foreach t [dict get $result ambiguous] {
        puts [format "sequence: rst_n rises within 20 ns of the clock edge at %.3f us, so the replay took the reading that matches" [expr {$t * 1e6}]]
    }
    meas::figure seq_errors [dict get $result errors] %d
    meas::figure seq_edges_checked [dict get $result checked] %d

    set first [dict get $result first]
    if {$first < 0} {
        return
    }
    lassign [lindex $edges $first] t kind
    set differing [lmap triple [sequence::differences [lindex [dict get $result transistor] $first] [lindex [dict get $result rtl] $first]] {
        lassign $triple line value expected
        format "%s %s on transistors against %s in the RTL" $line $value $expected
    }]
    puts [format "sequence: first wrong at clock %d (%s edge at %.3f us): %s" \
        [lindex [dict get $result numbers] $first] [expr {$kind eq "rise" ? "rising" : "falling"}] [expr {$t * 1e6}] [join $differing ", "]]
    set counts {}
    dict for {line count} [dict get $result misses] {
        if {$count > 0} {
            lappend counts "$line $count"
        }
    }
    puts "sequence: misses by line: [join $counts {, }]"
}

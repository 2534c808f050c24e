# ngspice raw file reader

namespace eval raw {}

# Read every plot of a raw file, binary or ASCII
proc raw::read {path} {
    if {![file readable $path]} {
        error "raw: cannot read $path"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel

    set plots {}
    set offset 0
    while {$offset < [string length $data]} {
        lassign [raw::ParsePlot $data $offset $path] plot offset
        lappend plots $plot
        # Skip padding between plots
        while {$offset < [string length $data] && [string is space [string index $data $offset]]} {
            incr offset
        }
    }
    if {[llength $plots] == 0} {
        error "raw: no plot in $path"
    }
    return $plots
}

# Parse one plot's header and values starting at offset
proc raw::ParsePlot {data offset path} {
    set header [dict create]
    set names {}
    set variableCount -1
    set pointCount -1

    while 1 {
        set end [string first "\n" $data $offset]
        if {$end < 0} {
            error "raw: header of $path ends early"
        }
        set line [string trimright [string range $data $offset [expr {$end - 1}]] "\r"]
        set offset [expr {$end + 1}]

        if {[regexp {^(Binary|Values):\s*$} $line -> format]} {
            break
        }
        if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            error "raw: unparsed header line in $path: $line"
        }
        switch -- $key {
            "No. Variables" { set variableCount [raw::Count $value $path] }
            "No. Points"    { set pointCount [raw::Count $value $path] }
            "Variables" {
                if {$variableCount < 1} {
                    error "raw: Variables before No. Variables in $path"
                }
                for {set index 0} {$index < $variableCount} {incr index} {
                    set end [string first "\n" $data $offset]
                    if {$end < 0} {
                        error "raw: variable list of $path ends early"
                    }
                    set entry [string trim [string range $data $offset [expr {$end - 1}]]]
                    set offset [expr {$end + 1}]
                    if {[llength $entry] < 3 || [lindex $entry 0] != $index} {
                        error "raw: bad variable line in $path: $entry"
                    }
                    lappend names [string tolower [lindex $entry 1]]
                }
            }
            default { dict set header $key $value }
        }
    }

    if {$pointCount < 1 || [llength $names] != $variableCount} {
        error "raw: header of $path lacks variables or points"
    }
    set complex [expr {[string match *complex* [dict get $header Flags]]}]

    if {$format eq "Binary"} {
        lassign [raw::BinaryValues $data $offset $variableCount $pointCount $complex $path] columns offset
    } else {
        lassign [raw::AsciiValues $data $offset $variableCount $pointCount $complex $path] columns offset
    }

    set vectors [dict create]
    foreach name $names column $columns {
        dict set vectors $name $column
    }
    set plot [dict create name [dict get $header Plotname] complex $complex \
        names $names points $pointCount vectors $vectors]
    return [list $plot $offset]
}

proc raw::Count {text path} {
    set text [string trim $text]
    if {![string is integer -strict $text] || $text < 0} {
        error "raw: bad count '$text' in $path"
    }
    return $text
}

# Split point-major doubles into one list a variable
proc raw::BinaryValues {data offset variableCount pointCount complex path} {
    set width [expr {$complex ? 16 : 8}]
    set bytes [expr {$variableCount * $pointCount * $width}]
    if {$offset + $bytes > [string length $data]} {
        error "raw: $path is truncated ([expr {[string length $data] - $offset}] of $bytes value bytes)"
    }
    binary scan $data @${offset}q[expr {$bytes / 8}] values
    set columns {}
    set stride [expr {$complex ? 2 * $variableCount : $variableCount}]
    for {set variable 0} {$variable < $variableCount} {incr variable} {
        set column {}
        if {$complex} {
            for {set index [expr {2 * $variable}]} {$index < [llength $values]} {incr index $stride} {
                lappend column [list [lindex $values $index] [lindex $values $index+1]]
            }
        } else {
            for {set index $variable} {$index < [llength $values]} {incr index $stride} {
                lappend column [lindex $values $index]
            }
        }
        lappend columns $column
    }
    return [list $columns [expr {$offset + $bytes}]]
}

# Read the ASCII value block, one number a line after the point index
proc raw::AsciiValues {data offset variableCount pointCount complex path} {
    set columns [lrepeat $variableCount {}]
    for {set point 0} {$point < $pointCount} {incr point} {
        for {set variable 0} {$variable < $variableCount} {incr variable} {
            set end [string first "\n" $data $offset]
            if {$end < 0} {
                set end [string length $data]
            }
            set line [string trim [string range $data $offset [expr {$end - 1}]]]
            set offset [expr {$end + 1}]
            if {$line eq ""} {
                error "raw: $path is truncated at point $point"
            }
            if {$variable == 0} {
                if {[llength $line] != 2 || [lindex $line 0] != $point} {
                    error "raw: bad value line in $path: $line"
                }
                set line [lindex $line 1]
            }
            if {$complex} {
                set parts [split $line ,]
                if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]] \
                        || ![string is double -strict [lindex $parts 1]]} {
                    error "raw: bad complex value in $path: $line"
                }
                set value $parts
            } else {
                if {![string is double -strict $line]} {
                    error "raw: bad value in $path: $line"
                }
                set value $line
            }
            lset columns $variable [concat [lindex $columns $variable] [list $value]]
        }
    }
    return [list $columns $offset]
}

# Return a named vector of a plot, failing when it is absent
proc raw::vector {plot name} {
    set name [string tolower $name]
    set vectors [dict get $plot vectors]
    if {![dict exists $vectors $name]} {
        error "raw: no vector $name in plot [dict get $plot name] (has [dict get $plot names])"
    }
    return [dict get $vectors $name]
}

# Pick the first plot whose name matches a pattern
proc raw::plot {plots pattern} {
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot name]]} {
            return $plot
        }
    }
    error "raw: no plot matching $pattern"
}

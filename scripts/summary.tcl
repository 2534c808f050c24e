#!/bin/sh
# \
exec tclsh "$0" "$@"
# README results table from the last sign-off run

set root [file dirname [file dirname [file normalize [info script]]]]
set run [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff maycalref]}]
set values_path [file join $run spec values.csv]
set limits_paths [list [file join $root signoff maycalref.limits.toml] [file join $root signoff maycalref.toml]]
set readme_path [file join $root README.md]
set corners {tt slow_cold fast_hot}

# Read the rows of the locked limits, in their order
proc read_rows {path} {
    set rows {}
    set current {}
    set inside 0
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend rows $current }
            set inside [expr {$line eq {[[spec]]}}]
            set current [dict create]
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim $value {"}]
        }
    }
    close $channel
    if {$inside} { lappend rows $current }
    return $rows
}

# Read the values of the run, the worst a row and corner
proc read_values {path} {
    if {![file readable $path]} {
        error "summary: no values at $path; run signoff first"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "summary: unexpected header in $path: [lindex $lines 0]"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [lmap {- quoted plain} [regexp -all -inline {(?:^|,)(?:"([^"]*)"|([^,]*))} $line] {expr {$quoted ne "" ? $quoted : $plain}}]
        if {[llength $fields] != 5} {
            error "summary: unparsed line in $path: $line"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^(tt|slow_cold|fast_hot)} $where -> corner]} {
            error "summary: unparsed place '$where' in $path"
        }
        if {![string is double -strict $value]} {
            error "summary: unparsed value '$value' in $path"
        }
        dict lappend values $row,$corner $value
        dict set values $row,netlist $netlist
    }
    return $values
}

set rows {}
foreach path $limits_paths {
    lappend rows {*}[read_rows $path]
}
set values [read_values $values_path]

# Write one line a row, the worst value at each corner
set table {}
lappend table "| row | unit | limit | tt | slow_cold | fast_hot | netlist |"
lappend table "|---|---|---|---|---|---|---|"
foreach row $rows {
    set name [dict get $row name]
    if {[dict exists $row unit]} {
        set unit [dict get $row unit]
    } elseif {[dict exists $row min] && [dict get $row min] == 1} {
        set unit "1 when met"
    } else {
        set unit "count"
    }
    set row_corners $corners
    if {[dict exists $row corners]} {
        set row_corners [regexp -all -inline {[a-z_]+} [dict get $row corners]]
    }
    if {[dict exists $row max]} {
        set limit "at most [dict get $row max]"
        set pick max
    } else {
        set limit "at least [dict get $row min]"
        set pick min
    }
    if {[dict exists $row stretch]} { append limit " (stretch)" }
    set cells {}
    foreach corner $corners {
        if {[dict exists $values $name,$corner]} {
            set found [dict get $values $name,$corner]
            set worst [tcl::mathfunc::$pick {*}$found]
            set text [format %.4g $worst]
            if {[llength $found] > 1} { append text " (worst of [llength $found])" }
            lappend cells $text
        } elseif {$corner ni $row_corners} {
            lappend cells "not a corner of the row"
        } else {
            lappend cells "not run"
        }
    }
    set netlist [expr {[dict exists $values $name,netlist] ? [dict get $values $name,netlist] : "not built"}]
    lappend table "| $name | $unit | $limit | [join $cells { | }] | $netlist |"
}

# Replace the table between the markers in the README
set channel [open $readme_path]
set text [read $channel]
close $channel
set begin "<!-- results: written by scripts/summary.tcl -->"
set end "<!-- end of results -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    error "summary: README.md lacks the results markers"
}
set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $table \n]\n[string range $text $last end]"
set channel [open $readme_path w]
puts -nonewline $channel $text
close $channel
puts "summary: wrote [llength $rows] rows from $values_path into README.md"

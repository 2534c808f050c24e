# Readers for signoff's configurations and values

namespace eval signoff_files {}

# Read the tables of one kind ("spec", "corner") of a configuration, in their order, one dict each
proc signoff_files::sections {path kind} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set sections {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend sections $current }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current [dict create]
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            regexp {^"(.*)"$} $value -> value
            dict set current $key $value
        }
    }
    if {$inside} { lappend sections $current }
    return $sections
}

# Read the lines of a values.csv after its header, one list of five fields each
# A field may be quoted, as CSV quotes a field that holds a comma.
proc signoff_files::values {path who} {
    if {![file readable $path]} {
        error "$who: no values at $path; run signoff first"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$who: unexpected header in $path: [lindex $lines 0]"
    }
    set records {}
    foreach line [lrange $lines 1 end] {
        set fields [lmap {- quoted plain} [regexp -all -inline {(?:^|,)(?:"([^"]*)"|([^,]*))} $line] {
            expr {$quoted ne "" ? $quoted : $plain}
        }]
        if {[llength $fields] != 5} {
            error "$who: unparsed line in $path: $line"
        }
        lappend records $fields
    }
    return $records
}

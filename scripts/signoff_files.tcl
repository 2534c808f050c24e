# Readers for signoff's configurations and values

namespace eval signoff_files {}

# Read a file's lines, or fail with a message
proc signoff_files::lines {path message} {
    if {![file readable $path]} {
        error $message
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Read the tables of one kind ("spec", "corner") of a configuration, in their order, one dict each
proc signoff_files::sections {path kind} {
    set lines [lines $path "cannot read $path"]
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
            if {$quoted ne ""} { set quoted } else { set plain }
        }]
        if {[llength $fields] != 5} {
            error "$who: unparsed line in $path: $line"
        }
        lappend records $fields
    }
    return $records
}

# Read the quoted names of a list value, such as corners = ["tt", "slow_cold"]
proc signoff_files::names {text} {
    lmap {- name} [regexp -all -inline {"([^"]*)"} $text] {set name}
}

# Name the corner of a place in values.csv, such as "tt", "tt sample 3" or "tt, sigma of 20 samples"
proc signoff_files::corner_of {where corners who path} {
    if {![regexp {^([^ ,=]+)(?: [^ ,=]+=[^ ,]+)*(?: sample \d+|, \S+ of \d+ samples)?$} $where -> corner] || $corner ni $corners} {
        error "$who: unparsed place '$where' in $path"
    }
    return $corner
}

# Name the corners where a row binds: its own, the typical one for a sampled row, or every corner
proc signoff_files::row_corners {row corners} {
    if {[dict exists $row corners]} {
        return [names [dict get $row corners]]
    }
    set all [lmap corner $corners {dict get $corner name}]
    if {[dict exists $row samples] && [dict get $row samples] > 0} {
        foreach corner $corners {
            if {[dict get $corner process] eq "tt" && ![dict exists $corner res] && ![dict exists $corner cap]} {
                return [list [dict get $corner name]]
            }
        }
        return [lrange $all 0 0]
    }
    return $all
}

# Pick the worst of a row's values: the largest under a max, the smallest over a min, the nearest to either under both
# A row without a limit, a stretch row that only prints, gives its first value, as signoff does.
proc signoff_files::worst {row values} {
    if {[llength $values] == 0} {
        error "no values of row [dict get $row name]"
    }
    set worst {}
    set least {}
    foreach value $values {
        set margins {}
        if {[dict exists $row max]} { lappend margins [expr {[dict get $row max] - $value}] }
        if {[dict exists $row min]} { lappend margins [expr {$value - [dict get $row min]}] }
        set margin [expr {[llength $margins] ? [tcl::mathfunc::min {*}$margins] : 0}]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set worst $value
        }
    }
    return $worst
}

# Write a row's limit in words
proc signoff_files::limit {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "from [dict get $row min] to [dict get $row max]"
    } elseif {[dict exists $row max]} {
        set text "at most [dict get $row max]"
    } elseif {[dict exists $row min]} {
        set text "at least [dict get $row min]"
    } else {
        set text "no limit"
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

# Give a row's unit, or the words for a 0/1 figure or a count
proc signoff_files::unit {row} {
    if {[dict exists $row unit]} {
        return [dict get $row unit]
    }
    if {[dict exists $row min] && [dict get $row min] == 1} {
        return "1 when met"
    }
    return "count"
}

# Accept a plain finite number only, because Tcl reads nan and inf as doubles
proc signoff_files::number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

# Read the files that a configuration includes, given before its first table, as one path or a list
proc signoff_files::includes {path who} {
    foreach line [lines $path "$who: cannot read $path"] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            break
        }
        if {[regexp {^include\s*=\s*(.*)$} $line -> value]} {
            if {[regexp {^"([^"]*)"$} $value -> one]} {
                return [list $one]
            }
            if {![regexp {^\[.*\]$} $value]} {
                error "$who: unparsed include in $path: $line"
            }
            return [names $value]
        }
    }
    return {}
}

# Read a configuration with the files that it includes: rows by name in their order, every corner,
# the corners of its includes and its own, its benches, the cells drawn in the project and the kit cells extracted
proc signoff_files::configuration {path who} {
    set included {}
    set queue [includes $path $who]
    while {[llength $queue] > 0} {
        set queue [lassign $queue file]
        if {$file ni $included && $file ne $path} {
            lappend included $file
            set queue [concat [includes $file $who] $queue]
        }
    }
    set files [concat $included [list $path]]
    set rows [dict create]
    set corners {}
    set cells {}
    set benches {}
    foreach file $files {
        foreach row [sections $file spec] {
            if {![dict exists $row name] || ![dict exists $row figure]} {
                error "$who: a \[\[spec\]\] entry without a name or figure in $file"
            }
            dict set rows [dict get $row name] $row
        }
        foreach corner [sections $file corner] {
            if {![dict exists $corner name] || ![dict exists $corner process]} {
                error "$who: a \[\[corner\]\] entry without a name or process in $file"
            }
            lappend corners $corner
        }
        lappend cells {*}[sections $file cell]
        lappend benches {*}[lmap bench [sections $file bench] {dict get $bench name}]
    }
    set names [lmap corner $corners {dict get $corner name}]
    set own [lmap corner [sections $path corner] {dict get $corner name}]
    return [dict create path $path rows $rows corners $corners names $names \
        main [lmap name $names {expr {$name in $own ? [continue] : $name}}] own $own \
        benches $benches \
        drawn [lmap cell $cells {expr {[dict exists $cell layout] ? [dict get $cell name] : [continue]}}] \
        kit [lmap cell $cells {expr {[dict exists $cell parasitics] ? [dict get $cell name] : [continue]}}]]
}

# Read a run's values.csv: each row's values by row and corner, and each row's netlist
proc signoff_files::run_values {path corners who} {
    set values [dict create]
    set netlists [dict create]
    foreach fields [values $path $who] {
        lassign $fields row where value unit netlist
        if {![number $value]} {
            error "$who: unparsed line in $path: [join $fields ,]"
        }
        dict lappend values $row,[corner_of $where $corners $who $path] $value
        dict set netlists $row $netlist
    }
    return [list $values $netlists]
}

#!/bin/sh
# \
exec tclsh "$0" "$@"
# Crossings table of the design notes

package require json
package require sha256

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable signoff_config signoff/maycalref.toml
    variable crossing_config benches/crossings.toml
    variable signoff_run build/signoff/maycalref
    variable crossing_run build/signoff/crossings
    variable notes doc/design-notes.md
    variable begin "<!-- crossings: written by scripts/crossings.tcl -->"
    variable end "<!-- end of crossings -->"
}

source [file join $crossings::root scripts signoff_files.tcl]

# Read a run's verdict and the files that it read, with their hashes
proc crossings::read_report {path} {
    if {![file readable $path]} {
        error "crossings: no report at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report] || ![dict exists $report verdict] || ![dict exists $report inputs]} {
        error "crossings: unreadable report at $path"
    }
    set ended [clock format [file mtime $path] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]
    return [dict create verdict [dict get $report verdict] inputs [dict get $report inputs] ended $ended]
}

# Give one cell: the worst value of a row at a corner, or a dash where the configuration does not judge it there
proc crossings::cell {config values name corner} {
    if {![dict exists $config rows $name]} {
        return "-"
    }
    set row [dict get $config rows $name]
    if {$corner ni [signoff_files::row_corners $row [dict get $config corners]]} {
        return "-"
    }
    if {![dict exists $values $name,$corner]} {
        error "crossings: no value of $name at $corner in the run of [dict get $config path]"
    }
    return [format %.4g [signoff_files::worst $row [dict get $values $name,$corner]]]
}

# Write the table, a row of every row whose bench the crossing configuration runs
# Each source is a configuration and its run's values, and gives the columns of its own corners.
proc crossings::table {crossing sources} {
    set columns {}
    foreach {config values} $sources {
        foreach corner [dict get $config own] {
            lappend columns $corner $config $values
        }
    }
    set names {}
    foreach {config values} $sources {
        dict for {name row} [dict get $config rows] {
            set bench [lindex [split [dict get $row figure] .] 0]
            if {$bench in [dict get $crossing benches] && $name ni $names} {
                lappend names $name
            }
        }
    }
    set corners [lmap {corner config values} $columns {set corner}]
    set lines [list "| row | unit | limit | [join $corners { | }] |" "|[string repeat ---| [expr {[llength $corners] + 3}]]"]
    foreach name $names {
        set row {}
        foreach {config values} $sources {
            if {[dict exists $config rows $name]} {
                set row [dict get $config rows $name]
                break
            }
        }
        set cells [lmap {corner config values} $columns {cell $config $values $name $corner}]
        if {[llength [lsearch -all -exact -not $cells -]] == 0} {
            continue
        }
        lappend lines "| $name | [signoff_files::unit $row] | [signoff_files::limit $row] | [join $cells { | }] |"
    }
    return $lines
}

# Name the files that a run read and that differ now
proc crossings::changed_inputs {report} {
    variable root
    set changed {}
    dict for {path hash} [dict get $report inputs] {
        set file [file join $root $path]
        if {![file isfile $file] || [sha2::sha256 -hex -file $file] ne $hash} {
            lappend changed $path
        }
    }
    return $changed
}

# Join names as in a sentence
proc crossings::words {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# Say which cells a configuration simulates from their layouts
proc crossings::netlists {config} {
    set parts {}
    if {[llength [dict get $config drawn]] > 0} {
        lappend parts "[words [dict get $config drawn]] from their extracted layouts"
    }
    if {[llength [dict get $config kit]] > 0} {
        lappend parts "the kit's standard cells from the kit's extracted layouts"
    }
    if {[llength $parts] == 0} {
        return "every block from its schematic"
    }
    return "[join $parts {, }] and every other block from its schematic"
}

# Say which runs gave the figures and on what netlists
proc crossings::provenance {crossing signoff reports commit} {
    lassign $reports crossing_report signoff_report
    set text "This table is written by `make crossings`."
    append text " The figures at [words [dict get $crossing own]] come from `signoff run [dict get $crossing path]`, which ended at [dict get $crossing_report ended] with SIGNOFF [dict get $crossing_report verdict],"
    append text " and those at [words [dict get $signoff own]] from the last sign-off run of [dict get $signoff path], which ended at [dict get $signoff_report ended] with SIGNOFF [dict get $signoff_report verdict]."
    set changed [lsort -unique [concat [changed_inputs $crossing_report] [changed_inputs $signoff_report]]]
    if {[llength $changed] == 0} {
        append text " Every file that the two runs read is unchanged in the checkout of commit $commit."
    } else {
        append text " These files that the runs read differ in the checkout of commit $commit: [words $changed]."
    }
    set paragraph [list $text]
    if {[netlists $crossing] eq [netlists $signoff]} {
        lappend paragraph "Both runs simulate [netlists $crossing]."
    } else {
        foreach config [list $crossing $signoff] {
            lappend paragraph "The run of [dict get $config path] simulates [netlists $config]."
        }
    }
    lappend paragraph "Each figure is the worst of its row at that crossing over the row's draws. A dash marks a row that the configuration does not judge at that crossing, and each run's report in build/signoff gives signoff's verdict of every row."
    return [join $paragraph " "]
}

# Replace the text between the markers
proc crossings::replace_block {text block} {
    variable begin
    variable end
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first || [string first $begin $text [expr {$first + 1}]] >= 0} {
        error "crossings: the design notes lack one pair of crossings markers"
    }
    return "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$block\n[string range $text $last end]"
}

# Read both runs and write the block into the notes
proc crossings::report {crossing_path crossing_run signoff_path signoff_run notes commit} {
    set crossing [signoff_files::configuration $crossing_path crossings]
    set signoff [signoff_files::configuration $signoff_path crossings]
    set crossing_values [lindex [signoff_files::run_values [file join $crossing_run spec values.csv] [dict get $crossing names] crossings] 0]
    set signoff_values [lindex [signoff_files::run_values [file join $signoff_run spec values.csv] [dict get $signoff names] crossings] 0]
    set reports [list [read_report [file join $crossing_run report.json]] [read_report [file join $signoff_run report.json]]]
    puts "crossings: read [file join $crossing_run spec values.csv] and [file join $signoff_run spec values.csv]"

    set lines [table $crossing [list $signoff $signoff_values $crossing $crossing_values]]
    set block [join [concat [list [provenance $crossing $signoff $reports $commit] ""] $lines] \n]

    if {![file readable $notes]} {
        error "crossings: cannot read $notes"
    }
    set channel [open $notes]
    set text [read $channel]
    close $channel
    set text [replace_block $text $block]
    set channel [open $notes w]
    puts -nonewline $channel $text
    close $channel
    puts "crossings: wrote [expr {[llength $lines] - 2}] rows into $notes"
}

proc crossings::main {} {
    variable root
    cd $root
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        error "crossings: git cannot read the commit of the checkout"
    }
    report $crossings::crossing_config $crossings::crossing_run \
        $crossings::signoff_config $crossings::signoff_run $crossings::notes $commit
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch crossings::main message]} {
        puts stderr $message
        exit 1
    }
}

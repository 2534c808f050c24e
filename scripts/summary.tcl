#!/bin/sh
# \
exec tclsh "$0" "$@"
# README results table from the last sign-off run

package require json

namespace eval summary {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/maycalref.toml
    variable readme README.md
    variable review doc/design_review.rst
    variable schematic doc/results_schematic.csv

    # Design targets of the plan's budget table, inside each limit
    variable targets {
        settling 140 supply_current 30 drift 45 drift_stretch 30 offset_after_cal 0.3 noise 95
        psrr_1k 50 phase_margin 60 comp_offset 3 strobe_gain 100
        unbalanced_drift 45 unbalanced_psrr_1k 50 unbalanced_noise 95 offset_after_cal_crossings 0.3
    }

    # Rows that simulate bench copies of the input pair in place of the drawn one
    variable pair_copies {unbalanced_drift unbalanced_psrr_1k unbalanced_noise}
}

source [file join $summary::root scripts signoff_files.tcl]

# Read a run's report.json
proc summary::read_report {path} {
    if {![file readable $path]} {
        error "summary: no report at $path; run signoff first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report] || ![dict exists $report checks]} {
        error "summary: unreadable report at $path"
    }
    return $report
}

# Read the text of each spec item, which says why a row without values has none
proc summary::read_faults {path} {
    set report [read_report $path]
    if {![dict exists $report checks spec items]} {
        error "summary: no spec check in $path"
    }
    set faults [dict create]
    foreach item [dict get $report checks spec items] {
        if {![dict exists $item name] || ![dict exists $item text]} {
            error "summary: a spec item without a name or text in $path"
        }
        dict set faults [dict get $item name] [dict get $item text]
    }
    return $faults
}

# Read the worst figure of each row and its corner in the last run on the schematic alone
proc summary::read_schematic {path} {
    if {![file readable $path]} {
        error "summary: cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set figures [dict create]
    foreach line $lines {
        if {$line eq "" || [string match "#*" $line] || $line eq "row,worst,corner"} {
            continue
        }
        set fields [split $line ,]
        lassign $fields name worst corner
        if {[llength $fields] != 3 || !([signoff_files::number $worst] || ($worst eq "not run" && $corner eq ""))} {
            error "summary: unparsed line in $path: $line"
        }
        if {$worst ne "not run"} {
            dict set figures $name [list $worst $corner]
        }
    }
    return $figures
}

# Give a row's worst value at a corner, a dash where it does not bind, or why there is none
proc summary::cell {run row corner} {
    set name [dict get $row name]
    if {$corner ni [signoff_files::row_corners $row [dict get $run config corners]]} {
        return "-"
    }
    if {[dict exists $run values $name,$corner]} {
        return [format %.4g [signoff_files::worst $row [dict get $run values $name,$corner]]]
    }
    return [missing $run $name]
}

# Say why a row has no value: its bench is not built, or its runs gave none
proc summary::missing {run name} {
    if {![dict exists $run faults $name]} {
        return "not run"
    }
    set text [dict get $run faults $name]
    if {[string match "there is no \\\[\\\[bench\\\]\\\] named*" $text] || [string match "the row names no figure*" $text]} {
        return "not run"
    }
    return "no value"
}

# Find a row's worst value over its corners and the corner that gave it
proc summary::overall {run row} {
    set name [dict get $row name]
    set worsts {}
    set corners {}
    foreach corner [signoff_files::row_corners $row [dict get $run config corners]] {
        if {[dict exists $run values $name,$corner]} {
            lappend worsts [signoff_files::worst $row [dict get $run values $name,$corner]]
            lappend corners $corner
        }
    }
    if {[llength $worsts] == 0} {
        return [list [missing $run $name] -]
    }
    set worst [signoff_files::worst $row $worsts]
    return [list [format %.4g $worst] [lindex $corners [lsearch -exact $worsts $worst]]]
}

# Say which netlists the run simulated, with the rows that differ
# signoff names a run schematic while any block is, so the drawn leaves are named from the configuration.
proc summary::netlists {run} {
    variable pair_copies
    set drawn [dict get $run config drawn]
    set copies {}
    set plain {}
    dict for {name netlist} [dict get $run netlists] {
        if {$netlist eq "configured"} {
            lappend plain $name
        } elseif {$name in $pair_copies} {
            lappend copies $name
        }
    }
    set parts {}
    if {[llength $drawn] > 0} {
        lappend parts "[words $drawn] are simulated from their extracted layouts"
    }
    if {[llength [dict get $run config kit]] > 0} {
        lappend parts "the kit's standard cells from the kit's extracted layouts"
    }
    if {[llength $parts] == 0} {
        set text "In this run every block is simulated from its schematic"
    } else {
        set text "In this run [join $parts {, }] and every other block from its schematic"
    }
    if {[llength $copies] > 0 && "amp_pair" in $drawn} {
        append text ", except in [words $copies], which simulate the pair's offset copies in place of amp_pair"
    }
    append text "."
    if {[llength $plain] > 0} {
        append text " The rows [words $plain] come from benches that hold no cell of the library."
    }
    return $text
}

# Join names as in a sentence
proc summary::words {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# Tell whether a row binds at any of some corners
proc summary::binds {run row corners} {
    foreach corner [signoff_files::row_corners $row [dict get $run config corners]] {
        if {$corner in $corners} {
            return 1
        }
    }
    return 0
}

# Read a sign-off run with its configuration
proc summary::read_run {folder path schematic} {
    set config [signoff_files::configuration $path summary]
    lassign [signoff_files::run_values [file join $folder spec values.csv] [dict get $config names] summary] values netlists
    return [dict create config $config values $values netlists $netlists \
        faults [read_faults [file join $folder report.json]] schematic [read_schematic $schematic]]
}

# Write the README's block: the main corners, the crossings beneath, the netlists and the schematic comparison
proc summary::results {run} {
    variable targets
    set config [dict get $run config]
    set main [dict get $config main]
    set crossings [dict get $config own]

    # Main corners
    set lines [list "| row | unit | limit | target | [join $main { | }] | worst |" "|[string repeat ---| [expr {[llength $main] + 5}]]"]
    dict for {name row} [dict get $config rows] {
        set target [expr {[dict exists $targets $name] ? [dict get $targets $name] : "-"}]
        set cells [lmap corner $main {cell $run $row $corner}]
        lappend lines "| $name | [signoff_files::unit $row] | [signoff_files::limit $row] | $target | [join $cells { | }] | [lindex [overall $run $row] 0] |"
    }

    # Crossings kept as corners
    if {[llength $crossings] > 0} {
        lappend lines "" "| row | unit | limit | [join $crossings { | }] |" "|[string repeat ---| [expr {[llength $crossings] + 3}]]"
        dict for {name row} [dict get $config rows] {
            if {[binds $run $row $crossings]} {
                set cells [lmap corner $crossings {cell $run $row $corner}]
                lappend lines "| $name | [signoff_files::unit $row] | [signoff_files::limit $row] | [join $cells { | }] |"
            }
        }
    }

    lappend lines "" [netlists $run]

    # Worst figures on the schematic alone beside this run's, flags and counts left out
    set schematic [dict get $run schematic]
    if {[dict size $schematic] > 0} {
        lappend lines "" "| row | unit | worst on the schematic alone | corner | worst in this run | corner |" "|[string repeat ---| 6]"
        dict for {name row} [dict get $config rows] {
            if {[dict exists $schematic $name] && [signoff_files::unit $row] ni {"1 when met" count}} {
                lassign [dict get $schematic $name] before where
                lassign [overall $run $row] worst corner
                lappend lines "| $name | [signoff_files::unit $row] | $before | $where | $worst | $corner |"
            }
        }
    }
    return $lines
}

# Write the design review's margins block, one figure a cell
proc summary::margins {run} {
    variable targets
    set config [dict get $run config]
    set schematic [dict get $run schematic]
    set lines [list "" ".. list-table:: Worst figure of each row over the corners" "   :header-rows: 1" "" \
        "   * - Row" "     - Unit" "     - Limit" "     - Target" "     - Worst" "     - Corner" "     - Worst on the schematic alone" "     - Corner"]
    dict for {name row} [dict get $config rows] {
        lassign [overall $run $row] worst corner
        set before [expr {[dict exists $schematic $name] ? [dict get $schematic $name] : {{} {}}}]
        set target [expr {[dict exists $targets $name] ? [dict get $targets $name] : ""}]
        set cells [list [signoff_files::unit $row] [signoff_files::limit $row] $target $worst [expr {$corner eq "-" ? "" : $corner}] {*}$before]
        lappend lines "   * - $name" {*}[lmap cell $cells {string trimright "     - $cell"}]
    }
    lappend lines "" [netlists $run] ""
    return $lines
}

# Write the drawn leaves' table from each leaf configuration's last run
proc summary::leaves {root} {
    set lines [list "| leaf | verdict | DRC | LVS | LEF | area (um²) | wiring (fF) | row | worst |" "|[string repeat ---| 9]"]
    foreach config [lsort [glob [file join $root signoff *.toml]]] {
        set leaf [file rootname [file tail $config]]
        if {[string match *.limits $leaf] || $leaf eq "maycalref"} {
            continue
        }
        set report [read_report [file join $root build signoff $leaf report.json]]
        set checks [dict get $report checks]
        set texts {}
        foreach check {drc lvs lef} {
            set items [dict get $checks $check items]
            lappend texts "[dict get $checks $check status]: [join [lmap item $items {dict get $item text}] {, }]"
        }
        set figures [dict get $report figures]
        set area [format %.1f [dict get $figures $leaf.area_um2]]
        set wiring [format %.2f [dict get $figures $leaf.wiring_fF]]
        set row_names [lmap row [signoff_files::sections $config spec] {dict get $row name}]
        if {[llength $row_names] != 1} {
            error "summary: $config holds [llength $row_names] rows, not one"
        }
        set row [lindex $row_names 0]
        set worst [format %.5g [dict get $figures spec.$row]]
        lappend lines "| $leaf | [dict get $report verdict] | [join $texts { | }] | $area | $wiring | $row | $worst |"
    }
    return $lines
}

# Write the bench times of a sign-off run as a table, from scripts/bench_times.tcl's report
proc summary::times {folder} {
    variable root
    if {[catch {exec [info nameofexecutable] [file join $root scripts bench_times.tcl] $folder} output]} {
        error "summary: bench times of $folder could not be read: $output"
    }
    set rows {}
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 5 && [string is integer -strict [lindex $words 1]]} {
            lassign $words bench runs total longest peak
            lappend rows [list $bench $runs $total $longest $peak]
        }
    }
    if {[llength $rows] == 0} {
        error "summary: no bench time in the report of $folder"
    }
    set lines [list "| bench | runs | minutes in all | longest run, minutes | peak memory a run, MB |" "|---|---|---|---|---|"]
    foreach row [lsort -real -decreasing -index 2 $rows] {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

# Replace the text between two markers of a file
proc summary::replace_between {path begin end body} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first || [string first $begin $text [expr {$first + 1}]] >= 0} {
        error "summary: [file tail $path] lacks one pair of the markers '$begin' and '$end'"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$body\n[string range $text $last end]"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc summary::main {arguments} {
    variable root
    cd $root
    set folder [expr {[llength $arguments] ? [lindex $arguments 0] : [file join build signoff maycalref]}]
    set run [read_run $folder $summary::config $summary::schematic]

    # Write the README's tables and the review's margins
    replace_between $summary::readme "<!-- results: written by scripts/summary.tcl -->" "<!-- end of results -->" [join [results $run] \n]
    replace_between $summary::review ".. margins: written by scripts/summary.tcl" ".. end of margins" [join [margins $run] \n]
    puts "summary: wrote [dict size [dict get $run config rows]] rows from $folder into $summary::readme and $summary::review"

    set times [times $folder]
    replace_between $summary::readme "<!-- bench times: written by scripts/summary.tcl -->" "<!-- end of bench times -->" [join $times \n]
    puts "summary: wrote [expr {[llength $times] - 2}] bench times from $folder into $summary::readme"

    set leaves [leaves $root]
    replace_between $summary::readme "<!-- leaves: written by scripts/summary.tcl -->" "<!-- end of leaves -->" [join $leaves \n]
    puts "summary: wrote [expr {[llength $leaves] - 2}] drawn leaves into $summary::readme"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {summary::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

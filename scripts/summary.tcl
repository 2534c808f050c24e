#!/bin/sh
# \
exec tclsh "$0" "$@"
# README results table from the last sign-off run

set root [file dirname [file dirname [file normalize [info script]]]]
set run [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff maycalref]}]
set values_path [file join $run spec values.csv]
set limits_paths [list [file join $root signoff maycalref.limits.toml] [file join $root signoff maycalref.toml]]
set readme_path [file join $root README.md]
set review_path [file join $root doc design_review.rst]
set schematic_path [file join $root doc results_schematic.csv]
source [file join $root scripts signoff_files.tcl]

# Design targets of the plan's budget table, inside each limit
set targets {
    settling 140 supply_current 30 drift 45 drift_stretch 30 offset_after_cal 0.3 noise 95
    psrr_1k 50 phase_margin 60 comp_offset 3 strobe_gain 100
    unbalanced_drift 45 unbalanced_psrr_1k 50 unbalanced_noise 95 offset_after_cal_crossings 0.3
}

# Read the values of the run, the worst a row and corner
proc read_values {path} {
    set values [dict create]
    foreach fields [signoff_files::values $path summary] {
        lassign $fields row where value unit netlist
        if {![regexp {^([^ ,]+)(?: sample \d+|, sigma of \d+ samples)?$} $where -> corner] || $corner ni $::corners} {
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
set corners {}
foreach path $limits_paths {
    lappend rows {*}[signoff_files::sections $path spec]
    lappend corners {*}[lmap corner [signoff_files::sections $path corner] {dict get $corner name}]
}
set values [read_values $values_path]

# Read a run's report.json
package require json
proc read_report {path} {
    if {![file exists $path]} {
        error "summary: no report at $path; run signoff first"
    }
    set channel [open $path]
    set report [json::json2dict [read $channel]]
    close $channel
    return $report
}

# Read each row's status, to tell a row with void runs from one that was not run
set statuses [dict create]
foreach item [dict get [read_report [file join $run report.json]] checks spec items] {
    dict set statuses [dict get $item name] [dict get $item status]
}

# Name the drawn leaves that the run simulated from their extraction
# signoff calls a run schematic while any block is, so the drawn leaves are named from the configuration.
set drawn [lmap cell [signoff_files::sections [lindex $limits_paths 1] cell] {
    expr {[dict exists $cell layout] ? [dict get $cell name] : [continue]}
}]
set pair_copies {unbalanced_drift unbalanced_psrr_1k unbalanced_noise}
proc netlist_words {name netlist} {
    global drawn pair_copies
    if {$netlist ne "schematic" || [llength $drawn] == 0} {
        return $netlist
    }
    set leaves $drawn
    if {$name in $pair_copies} {
        set leaves [lsearch -all -inline -not -exact $leaves amp_pair]
        return "[join $leaves {, }] extracted, the pair's offset copies and the rest schematic"
    }
    return "[join $leaves {, }] extracted, the rest schematic"
}

# Read the worst figure of each row in the last run on the schematic alone
set schematic [dict create]
set channel [open $schematic_path]
foreach line [split [read $channel] \n] {
    if {$line eq "" || [string match "#*" $line] || $line eq "row,worst,corner"} {
        continue
    }
    lassign [split $line ,] name worst corner
    dict set schematic $name [expr {$corner eq "" ? $worst : "$worst ($corner)"}]
}
close $channel

# Write one line a row, the worst value at each corner and over the corners
set table {}
lappend table "| row | unit | limit | target | [join $corners { | }] | worst | netlists | worst on the schematic |"
lappend table "|[string repeat ---| [expr {[llength $corners] + 7}]]"
set margins {}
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
    set void [expr {[dict exists $statuses $name] && [dict get $statuses $name] eq "error"}]
    set cells {}
    set all {}
    set worst_corner {}
    foreach corner $corners {
        if {[dict exists $values $name,$corner]} {
            set found [dict get $values $name,$corner]
            set worst [tcl::mathfunc::$pick {*}$found]
            if {$worst_corner eq "" || ($pick eq "max" ? $worst > $worst_value : $worst < $worst_value)} {
                set worst_corner $corner
                set worst_value $worst
            }
            lappend all $worst
            set text [format %.4g $worst]
            if {[llength $found] > 1} { append text " (worst of [llength $found])" }
            lappend cells $text
        } elseif {$corner ni $row_corners} {
            lappend cells "not a corner of the row"
        } elseif {$void} {
            lappend cells "no value"
        } else {
            lappend cells "not run"
        }
    }
    if {[dict exists $values $name,netlist]} {
        set netlist [netlist_words $name [dict get $values $name,netlist]]
    } elseif {$void} {
        set netlist "runs void in part, see signoff/pending"
    } else {
        set netlist "not built"
    }
    set target [expr {[dict exists $targets $name] ? [dict get $targets $name] : "none"}]
    set overall [expr {[llength $all] ? "[format %.4g [tcl::mathfunc::$pick {*}$all]] ($worst_corner)" : "not run"}]
    if {![llength $all] && $void} {
        set overall "no value"
    }
    set before [expr {[dict exists $schematic $name] ? [dict get $schematic $name] : "not run"}]
    lappend table "| $name | $unit | $limit | $target | [join $cells { | }] | $overall | $netlist | $before |"
    lappend margins "   * - $name" "     - $unit" "     - $limit" "     - $target" "     - $overall" "     - $netlist" "     - $before"
}

# Replace the text between two markers of a file
proc replace_between {path begin end body} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "summary: [file tail $path] lacks the markers '$begin' and '$end'"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$body\n[string range $text $last end]"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write the README's table and the review's margins table
replace_between $readme_path "<!-- results: written by scripts/summary.tcl -->" "<!-- end of results -->" [join $table \n]
set header [list "" ".. list-table:: Worst figure of each row over the corners" "   :header-rows: 1" "" \
    "   * - Row" "     - Unit" "     - Limit" "     - Target" "     - Worst (corner)" "     - Netlists" "     - Worst on the schematic"]
replace_between $review_path ".. margins: written by scripts/summary.tcl" ".. end of margins" [join [concat $header $margins [list ""]] \n]
puts "summary: wrote [llength $rows] rows from $values_path into README.md and doc/design_review.rst"

# Write the drawn leaves' table from each leaf configuration's last run
set leaves {}
lappend leaves "| leaf | verdict | DRC | LVS | LEF | area (um²) | wiring (fF) | row | worst |"
lappend leaves "|[string repeat ---| 9]"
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
    lappend leaves "| $leaf | [dict get $report verdict] | [join $texts { | }] | $area | $wiring | $row | $worst |"
}
replace_between $readme_path "<!-- leaves: written by scripts/summary.tcl -->" "<!-- end of leaves -->" [join $leaves \n]
puts "summary: wrote [expr {[llength $leaves] - 2}] drawn leaves into README.md"

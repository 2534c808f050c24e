#!/bin/sh
# \
exec tclsh "$0" "$@"
# Crossings of the corners

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config benches/crossings.toml
    variable limits signoff/maycalref.limits.toml
    variable notes doc/design-notes.md
    variable out build/crossings
    variable corners {fast_hot_low_supply slow_cold_low_rc fast_hot_high_rc}
    variable slots 2
    variable begin "<!-- crossings: written by scripts/crossings.tcl -->"
    variable end "<!-- end of crossings -->"

    # Benches, longest first, with the figures that each prints beside its rows
    variable benches {
        drift {code {} vref_27_v V dac_weight_flatness_pct % drift_asread_ppm ppm/C}
        powerup {code {} offset_mv mV vref_v V t_rdy_us us}
        startup {vref_f0_v V vref_f63_v V vref_s0_v V vref_s63_v V}
        amp {a1_db dB lsb_27_mv mV lsb_shift_m40_pct % lsb_shift_125_pct % g2_minus_d1_mv mV}
        comp {offset_mv mV wrong_decisions {} undecided {} kick_rise_uv uV kick_fall_uv uV}
        loop {headroom_min_mv mV unity_gain_khz kHz g2_minus_d1_mv mV}
        noise {gain_inp_vref V/V}
        psrr {vref_op_v V}
        dac {i_unit_na nA err_worst_lsb LSB}
    }
}

source [file join $crossings::root scripts signoff_files.tcl]

# Accept a plain finite number only, because Tcl reads nan and inf as doubles
proc crossings::number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

# Read the [[spec]] entries of configuration files, in their order
proc crossings::read_rows {paths} {
    set rows {}
    foreach path $paths {
        if {![file readable $path]} {
            error "crossings: cannot read $path"
        }
        lappend rows {*}[signoff_files::sections $path spec]
    }
    foreach row $rows {
        if {![dict exists $row name]} {
            error "crossings: a \[\[spec\]\] entry without a name in [join $paths {, }]"
        }
    }
    return $rows
}

# Read signoff's table of a run, one dict a line
proc crossings::read_table {path} {
    if {![file readable $path]} {
        error "crossings: no table at $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if {[lindex $lines 0] ne $header || ![regexp {^\|(---\|){8}$} [lindex $lines 1]]} {
        error "crossings: unexpected header in $path"
    }
    set entries {}
    foreach line [lrange $lines 2 end] {
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            error "crossings: unparsed line in $path: $line"
        }
        set cells [lmap cell [split $inner |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "crossings: unparsed line in $path: $line"
        }
        lassign $cells row limit worst unit where least greatest status
        if {$status eq "" || ($worst ne "" && ![number $worst])} {
            error "crossings: unparsed line in $path: $line"
        }
        lappend entries [dict create row $row limit $limit worst $worst unit $unit status $status]
    }
    return $entries
}

# Read signoff's values of a run, by row name
proc crossings::read_values {path} {
    set values [dict create]
    foreach fields [signoff_files::values $path crossings] {
        lassign $fields row where value unit netlist
        if {![number $value]} {
            error "crossings: unparsed line in $path: [join $fields ,]"
        }
        dict set values $row [dict create value $value unit $unit netlist $netlist]
    }
    return $values
}

# Read the figures that a measurement printed as name = number
proc crossings::read_figures {path} {
    if {![file readable $path]} {
        error "crossings: no measurement log at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![number $value]} {
                error "crossings: unparsed figure in $path: $line"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Name each table line by its row, matching the about text in the configuration's order
proc crossings::name_entries {entries rows} {
    set queues [dict create]
    foreach row $rows {
        set key [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
        dict lappend queues $key $row
    }
    set named {}
    foreach entry $entries {
        set key [dict get $entry row]
        if {![dict exists $queues $key] || [llength [dict get $queues $key]] == 0} {
            error "crossings: table line '$key' matches no row of the configuration"
        }
        set row [lindex [dict get $queues $key] 0]
        dict set queues $key [lrange [dict get $queues $key] 1 end]
        lappend named [dict merge $entry $row]
    }
    return $named
}

# Judge one run from its folder, its exit code and its log
# A run is failed unless every part of it could be read and a missed row explains a non-zero exit.
proc crossings::judge_run {folder bench corner code log rows wanted} {
    if {[catch {judge_parts $folder $bench $corner $code $log $rows $wanted} result]} {
        set reason $result
        if {$code != 0} {
            set reason "[failure_line $log $bench $corner], $result"
        }
        set result [dict create verdict failed rows {} figures {} reason $reason netlists {}]
    }
    return $result
}

# Read the parts of a run and judge its rows
proc crossings::judge_parts {folder bench corner code log rows wanted} {
    set result [dict create verdict failed rows {} figures {} reason {} netlists {}]
    set entries [name_entries [read_table [file join $folder spec table.md]] $rows]
    set values [read_values [file join $folder spec values.csv]]
    set figures [read_figures [file join $folder spec $bench $corner post.log]]

    # Collect each row's value and status
    set missed 0
    set unmeasured 0
    set texts {}
    foreach entry $entries {
        set name [dict get $entry name]
        set status [dict get $entry status]
        set binding [expr {![dict exists $entry stretch] && (![dict exists $entry corners] || $corner in [regexp -all -inline {\w+} [dict get $entry corners]])}]
        if {[dict exists $values $name]} {
            set value [dict get $values $name value]
            dict lappend result netlists [dict get $values $name netlist]
        } elseif {[string match "not measured*" $status]} {
            set value "no value"
            incr unmeasured
        } else {
            error "crossings: row $name has a status but no value in $folder"
        }
        if {[string match "missed*" $status]} {
            incr missed $binding
        } elseif {![string match "met*" $status] && ![string match "not measured*" $status]} {
            error "crossings: unknown status '$status' of row $name in $folder"
        }
        set text [string trim "$name $value [dict get $entry unit]"]
        append text " ([string map {" (stretch)" ", stretch"} $status]"
        if {!$binding && ![dict exists $entry stretch]} {
            append text ", binds at [join [regexp -all -inline {\w+} [dict get $entry corners]] {, }] only"
        }
        append text ")"
        lappend texts $text
    }
    dict set result rows $texts

    # Collect the printed figures
    set missing {}
    set shown {}
    foreach {name unit} $wanted {
        if {[dict exists $figures $name]} {
            lappend shown [string trim "$name [dict get $figures $name] $unit"]
        } else {
            lappend missing $name
        }
    }
    dict set result figures $shown

    # Decide the verdict
    if {$unmeasured > 0} {
        dict set result reason "[failure_line $log $bench $corner], $unmeasured of [llength $entries] rows not measured"
    } elseif {[llength $missing] > 0} {
        dict set result reason "no [join $missing {, }] in the measurement log"
    } elseif {$code != 0 && [llength [lsearch -all -glob $texts "*(missed*"]] == 0} {
        dict set result reason "[failure_line $log $bench $corner], exit $code with no row missed"
    } elseif {$missed > 0} {
        dict set result verdict missed
    } else {
        dict set result verdict met
    }
    return $result
}

# Pick signoff's line about a run from its log
proc crossings::failure_line {log bench corner} {
    set lines {}
    if {[file readable $log]} {
        set channel [open $log]
        set lines [split [string trim [read $channel]] \n]
        close $channel
    }
    set found [lsearch -inline -glob $lines "$bench $corner: *"]
    if {$found eq ""} {
        set found [lindex $lines end]
    }

    # Quote the measurement's own error in place of signoff's echo of the script line
    if {[regexp {the post of bench \S+ exited with (\d+).*see (\S+/post\.log)} $found -> code post]} {
        set found "$bench $corner: the measurement exited with $code, [post_error $post]"
    }
    if {$found eq ""} {
        return "no signoff output"
    }
    if {[string length $found] > 200} {
        set found "[string range $found 0 196]..."
    }
    return [string map {| /} $found]
}

# Pick the error that a Tcl measurement reported from its log
proc crossings::post_error {path} {
    if {![file readable $path]} {
        return "no measurement log"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set index [lsearch -exact $lines "    while executing"]
    if {$index > 0} {
        return [lindex $lines $index-1]
    }
    return [lindex $lines end]
}

# Format one run as a line of the table
proc crossings::format_line {corner bench result {versions "one version"}} {
    set rows [expr {[llength [dict get $result rows]] ? [join [dict get $result rows] {, }] : "none"}]
    set figures [expr {[llength [dict get $result figures]] ? [join [dict get $result figures] {, }] : "none"}]
    switch -- [dict get $result verdict] {
        met { set status [expr {[llength [dict get $result rows]] ? "met" : "ran, no row"}] }
        missed { set status "missed" }
        default { set status "failed: [dict get $result reason]" }
    }
    return "| $corner | $bench | $versions | $rows | $figures | $status |"
}

# Take a checksum of each cell netlist that signoff wrote for a run, and the time it wrote them
proc crossings::cell_prints {folder} {
    set prints [dict create]
    set netlists [file join $folder netlists]
    if {![file isdirectory $netlists]} {
        return [list 0 $prints]
    }
    foreach path [lsort [glob -nocomplain -directory $netlists *.schematic.spice]] {
        set channel [open $path rb]
        dict set prints [file rootname [file rootname [file tail $path]]] [zlib crc32 [read $channel]]
        close $channel
    }
    return [list [file mtime $netlists] $prints]
}

# Number the versions of each cell in the order that the runs started, and name them for each run
# A cell that is alike in every run gets no number.
proc crossings::cell_versions {runs} {
    set order [lsort -integer -index 1 [lmap {key run} $runs {list $key [lindex $run 0]}]]
    set seen [dict create]
    foreach pair $order {
        dict for {cell print} [lindex [dict get $runs [lindex $pair 0]] 1] {
            if {![dict exists $seen $cell] || $print ni [dict get $seen $cell]} {
                dict lappend seen $cell $print
            }
        }
    }
    set changed {}
    foreach cell [lsort [dict keys $seen]] {
        if {[llength [dict get $seen $cell]] > 1} {
            lappend changed $cell
        }
    }
    set labels [dict create]
    dict for {key run} $runs {
        set parts {}
        foreach cell $changed {
            if {[dict exists [lindex $run 1] $cell]} {
                lappend parts "$cell [expr {[lsearch -exact [dict get $seen $cell] [dict get [lindex $run 1] $cell]] + 1}]"
            }
        }
        dict set labels $key [expr {[llength $parts] ? [join $parts {, }] : "one version"}]
    }
    return [list $changed $labels]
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

# Start queued runs while a slot is free
proc crossings::launch {signoff} {
    variable queue
    variable running
    variable slots
    variable config
    variable out
    variable started
    while {$running < $slots && [llength $queue] > 0} {
        set queue [lassign $queue pair]
        lassign $pair bench corner
        set folder [file join $out ${bench}_$corner]
        set log [open [file join $out logs ${bench}_$corner.log] w]
        set command [list {*}$signoff sim $config $bench --corner $corner -j 1 --out $folder]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        set started($bench,$corner) [clock seconds]
        incr running
        puts "crossings: start $bench at $corner ([llength $queue] waiting)"
        flush stdout
        fileevent $channel readable [list crossings::collect $signoff $channel $log $bench $corner]
    }
}

# Copy a run's output to its log, and close it when the run ends
proc crossings::collect {signoff channel log bench corner} {
    variable running
    variable codes
    variable started
    variable done
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : 1}]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            puts $log $message
        }
    }
    close $log
    set codes($bench,$corner) $code
    incr running -1
    puts "crossings: $bench at $corner ended with exit $code after [expr {[clock seconds] - $started($bench,$corner)}] s"
    flush stdout
    launch $signoff
    if {$running == 0} {
        set done 1
    }
}

# Run every bench at every crossing, two at a time
proc crossings::run_all {signoff} {
    variable benches
    variable corners
    variable out
    variable queue {}
    variable running 0
    variable done 0
    variable codes
    file mkdir [file join $out logs]
    file delete [file join $out codes.txt]
    write_snapshot [file join $out checkout.txt]
    foreach {bench wanted} $benches {
        foreach corner $corners {
            lappend queue [list $bench $corner]
        }
    }
    puts "crossings: [llength $queue] runs of $crossings::config, $crossings::slots at a time"
    launch $signoff
    vwait crossings::done
    set lines {}
    foreach name [lsort [array names codes]] {
        lappend lines "$name $codes($name)"
    }
    set channel [open [file join $out codes.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the exit codes that the last run kept
proc crossings::read_codes {} {
    variable out
    set path [file join $out codes.txt]
    set codes [dict create]
    if {[file readable $path]} {
        set channel [open $path]
        foreach line [split [string trim [read $channel]] \n] {
            if {[regexp {^(\S+) (-?\d+)$} $line -> key code]} {
                dict set codes $key $code
            }
        }
        close $channel
    }
    return $codes
}

# Tell whether the runs read a file of the checkout
proc crossings::read_by_runs {path} {
    regexp {^(cells|benches|meas|rtl|signoff)/} $path
}

# Take the commit and each uncommitted file that the runs read, with its hash
proc crossings::snapshot {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit] ||
        [catch {exec git -C $root status --porcelain --untracked-files=all} status]} {
        error "crossings: git cannot read the checkout"
    }
    set changed [dict create]
    foreach line [split $status \n] {
        set path [string range $line 3 end]
        if {[string length $line] > 3 && [read_by_runs $path]} {
            if {[catch {exec git -C $root hash-object -- $path} hash]} {
                set hash deleted
            }
            dict set changed $path $hash
        }
    }
    return [dict create commit $commit changed $changed]
}

# Keep the snapshot that the runs start from
proc crossings::write_snapshot {path} {
    set state [snapshot]
    set channel [open $path w]
    puts $channel "commit [dict get $state commit]"
    dict for {file hash} [dict get $state changed] {
        puts $channel "changed $hash $file"
    }
    close $channel
}

# Read the snapshot back
proc crossings::read_snapshot {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set state [dict create changed [dict create]]
    foreach line $lines {
        if {[regexp {^commit (\S+)$} $line -> commit]} {
            dict set state commit $commit
        } elseif {[regexp {^changed (\S+) (.+)$} $line -> hash file]} {
            if {[read_by_runs $file]} {
                dict set state changed $file $hash
            }
        } else {
            error "crossings: unparsed line in $path: $line"
        }
    }
    if {![dict exists $state commit]} {
        error "crossings: no commit in $path"
    }
    return $state
}

# Say what the checkout held when the runs started and what moved since
proc crossings::describe_checkout {start now} {
    set before [dict get $start changed]
    set text "The runs started on commit [dict get $start commit]"
    if {[dict size $before] > 0} {
        append text ", with uncommitted changes in these files that the runs read: [join [lsort [dict keys $before]] {, }]."
    } else {
        append text ", with no uncommitted change in the files that the runs read (cells, benches, meas, rtl and signoff)."
    }
    set moved {}
    dict for {file hash} [dict get $now changed] {
        if {![dict exists $before $file] || [dict get $before $file] ne $hash} {
            lappend moved $file
        }
    }
    foreach file [dict keys $before] {
        if {![dict exists [dict get $now changed] $file]} {
            lappend moved $file
        }
    }
    if {[dict get $now commit] ne [dict get $start commit]} {
        append text " The checkout moved to commit [dict get $now commit] before the table was written."
    }
    if {[llength $moved] > 0} {
        append text " These changed between the start of the runs and the writing of the table: [join [lsort -unique $moved] {, }]."
    }
    return $text
}

# Write the table of every run into the design notes
proc crossings::report {} {
    variable benches
    variable corners
    variable out
    variable notes
    variable config
    variable limits
    set rows [read_rows [list $limits $config]]
    set codes [read_codes]
    set lines {}
    set counts [dict create met 0 missed 0 failed 0]
    set netlists {}
    # Find the cells that changed between runs
    set prints [dict create]
    foreach corner $corners {
        foreach {bench wanted} $benches {
            dict set prints $bench,$corner [cell_prints [file join $out ${bench}_$corner]]
        }
    }
    lassign [cell_versions $prints] changed versions

    # Judge every run
    foreach corner $corners {
        foreach {bench wanted} $benches {
            set key $bench,$corner
            set folder [file join $out ${bench}_$corner]
            set log [file join $out logs ${bench}_$corner.log]
            if {![dict exists $codes $key]} {
                set result [dict create verdict failed rows {} figures {} reason "no exit code was kept for this run"]
            } else {
                set result [judge_run $folder $bench $corner [dict get $codes $key] $log $rows $wanted]
            }
            dict incr counts [dict get $result verdict]
            lappend netlists {*}[dict get $result netlists]
            lappend lines [format_line $corner $bench $result [dict get $versions $key]]
            puts "crossings: $bench at $corner [dict get $result verdict]"
        }
    }

    # Say when and on what the runs were made
    if {[catch {describe_checkout [read_snapshot [file join $out checkout.txt]] [snapshot]} checkout]} {
        set checkout "The state of the checkout could not be read ($checkout)."
    }
    set made "an unknown time"
    if {[file exists [file join $out codes.txt]]} {
        set made [clock format [file mtime [file join $out codes.txt]] -gmt 1 -format "%Y-%m-%d %H:%M UTC"]
    }
    set kinds [lsort -unique $netlists]
    set block {}
    lappend block "This table is generated by `make crossings`, which ran `signoff sim $config BENCH --corner C` for every bench and crossing below and ended at $made. $checkout"
    if {[llength $kinds] == 1 && $kinds eq "schematic"} {
        lappend block "Every figure comes from the schematic in ngspice."
    } elseif {[llength $kinds] == 0} {
        lappend block "No run gave a row's value, so signoff named no netlist."
    } else {
        lappend block "The figures come from these netlists: [join $kinds {, }]."
    }
    if {[llength $changed] > 0} {
        lappend block "The netlists of [join $changed { and }] differed between runs, because they were edited while the runs went. The column cells numbers the versions that each run simulated, in the order that the runs met them, so compare only runs of one version."
    } else {
        lappend block "Every run simulated the same netlist of each cell."
    }
    lappend block "Of [expr {[llength $corners] * [dict size $benches]}] runs, [dict get $counts failed] failed and [dict get $counts missed] missed a row that binds at the crossing."
    lappend block ""
    lappend block "| crossing | bench | cells | rows (signoff's status) | printed figures | status |"
    lappend block "|---|---|---|---|---|---|"
    lappend block {*}$lines

    set channel [open $notes]
    set text [read $channel]
    close $channel
    set text [replace_block $text [join $block \n]]
    set channel [open $notes w]
    puts -nonewline $channel $text
    close $channel
    puts "crossings: wrote [llength $lines] runs into $notes"
    return [expr {[dict get $counts missed] + [dict get $counts failed]}]
}

# Run the crossings, or only rewrite the table from the last runs
proc crossings::main {arguments} {
    variable root
    cd $root
    set mode [expr {[llength $arguments] ? [lindex $arguments 0] : "run"}]
    set signoff [expr {[llength $arguments] > 1 ? [lrange $arguments 1 end] : "signoff"}]
    if {$mode eq "run"} {
        run_all $signoff
    } elseif {$mode ne "report"} {
        error "crossings: give run or report"
    }
    set bad [report]
    if {$bad > 0} {
        puts "crossings: $bad runs missed a row or failed"
        exit 1
    }
    puts "crossings: every run met its binding rows"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    crossings::main $argv
}

# Helpers of the command benches, which write and run their own decks

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Cut named subcircuits out of a kit netlist
proc kit_subckts {text names} {
    set lines [split $text \n]
    set blocks {}
    foreach name $names {
        set block {}
        foreach line $lines {
            if {[llength $block] == 0} {
                if {[string equal -nocase [lindex [regexp -inline -all {\S+} $line] 0] .subckt]
                        && [string equal -nocase [lindex [regexp -inline -all {\S+} $line] 1] $name]} {
                    lappend block $line
                }
                continue
            }
            lappend block $line
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                break
            }
        }
        if {[llength $block] == 0 || ![regexp -nocase {^\s*\.ends\M} [lindex $block end]]} {
            error "kit_subckts: no complete subcircuit $name"
        }
        lappend blocks [join $block \n]
    }
    return [join $blocks \n\n]
}

# Prepare the run folder: ngspice's settings, the kit cells and the digital view of cal_seq
# ngspice reads .spiceinit from its working folder only, and without ngbehavior=hsa it picks a
# fingered device's model bin by its total width, so the settings are written here.
proc command_setup {kit_cells} {
    global root work
    set root [pwd]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set work $::env(SIGNOFF_DIR)

    set channel [open [file join $work .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    set channel [open [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set library [read $channel]
    close $channel
    set channel [open [file join $work kit_cells.spice] w]
    puts $channel [kit_subckts $library $kit_cells]
    close $channel

    # Point the digital view at the compiled sequencer
    # ngspice hangs on a missing vvp file, so its absence fails here.
    set program [file join $root build cal_seq cal_seq.vvp]
    set view [file join $root build cal_seq cal_seq_digital.spice]
    foreach path [list $program $view] {
        if {![file exists $path]} {
            error "no $path; run make build"
        }
    }
    set channel [open $view]
    set text [read $channel]
    close $channel
    if {[string first {$ROOT/build/cal_seq/cal_seq.vvp} $text] < 0} {
        error "$view does not name \$ROOT/build/cal_seq/cal_seq.vvp"
    }
    set channel [open [file join $work cal_seq_digital.spice] w]
    puts -nonewline $channel [string map [list {$ROOT} $root] $text]
    close $channel

    # Run ngspice in the run folder, where it finds its settings and writes its files
    cd $work
}

# Final code of a whole-circuit calibration run, read at its end, and the end's time
# The run must not have run away, and it ends 3 us after HALF rose, where the code is final, so a
# run whose HALF is still low had not finished its search.
proc final_code {label plot vdd} {
    set reasons [runaway_reasons $plot {x1.xanalog.vbg x1.xanalog.vout_raw vref x1.xanalog.xcomp.tail}]
    if {[llength $reasons] > 0} {
        error "$label: [join $reasons {, }]"
    }
    set end [lindex [raw::vector $plot time] end]
    lassign [read_code $plot x1 $end [expr {$vdd / 2}]] code half
    if {!$half} {
        error [format "%s: HALF is low at %.1f us, so the search had not finished" $label [expr {$end * 1e6}]]
    }
    return [list $code $end]
}

# First line of an ngspice log that fails its run, or nothing
# The Icarus shim's time reversals, which ngspice's own step rejections cause, are noted and passed:
# the shim waits until ngspice passes the time again, and its pending output is kept, so a reversal
# alone is no failure. An input or output that d_cosim had to move is. So is any interruption but
# the pause that a deck's own stop condition asks for, after which ngspice prints "pause requested".
proc log_failure {name text} {
    set reversals [regexp -all -line {^Error: time reversal .* in Icarus Shim VPI!$} $text]
    if {$reversals > 0} {
        puts "$name: $reversals time reversals in the Icarus shim"
    }
    set text [regsub -all -line {^Error: time reversal .* in Icarus Shim VPI!$} $text {}]
    set text [regsub -all {doAnalyses: pause requested\n\s*(tran )?simulation interrupted} $text {}]
    foreach pattern {{(?i)^[ \t]*error\M.*$} {(?i)timestep too small.*$} {(?i)simulation\S* (aborted|interrupted).*$}
            {(?i)simulated event is in the past.*$} {(?i)impossible delay.*$} {(?i)requested output in the past.*$}} {
        if {[regexp -line $pattern $text line]} {
            return $line
        }
    }
    return ""
}

# Write a deck from a bench body and run it in the run folder
# Paths of the body and the includes are under the project's root. The body's title line goes first, then the corner's header, the netlist, the kit cells, the
# given files (under the project's root, or the run folder's cal_seq_digital.spice) and the
# parameters. Words of the body are replaced by the pairs of substitutions.
proc run_deck {name body_path includes parameters {substitutions {}}} {
    global root work
    set channel [open [file join $root $body_path]]
    set body [split [string map $substitutions [read $channel]] \n]
    close $channel
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel [lindex $body 0]
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $work kit_cells.spice]"
    foreach path $includes {
        if {$path eq "cal_seq_digital.spice"} {
            puts $channel ".include [file join $work $path]"
        } else {
            puts $channel ".include [file join $root $path]"
        }
    }
    foreach {parameter value} $parameters {
        puts $channel ".param $parameter=$value"
    }
    puts $channel [join [lrange $body 1 end] \n]
    close $channel

    # Run ngspice and fail on any error it reports
    set log [file join $work $name.log]
    puts "running $name.sp, log in $name.log"
    flush stdout
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "$name: ngspice failed: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set failure [log_failure $name $text]
    if {$failure ne ""} {
        error "$name: ngspice reported: $failure"
    }
    if {[regexp -line {elapsed time.*=\s*(\S+)} $text -> seconds]} {
        puts "$name: ngspice took $seconds s"
    }
    return $text
}

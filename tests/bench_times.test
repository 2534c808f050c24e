# Bench run time tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts bench_times.tcl]
set cases [file join $root build tests bench_times]
file delete -force $cases

# Write a file under the cases folder
proc write {path {text ""}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Give the usage lines that ngspice prints at the end of a run
proc usage {seconds megabytes} {
    return "Total elapsed time (seconds) = $seconds\nMaximum ngspice program size =   $megabytes MB\n"
}

# Run the script on a run folder, giving its exit code and its output
proc bench_times {folder} {
    global script
    set code [catch {exec [info nameofexecutable] $script $folder 2>@1} output]
    list $code [regsub {\nchild process exited abnormally$} $output {}]
}

# A deck bench, a command bench of two decks and a command bench that runs no ngspice
proc good_run {name} {
    global cases
    set folder [file join $cases $name]
    write [file join $folder spec amp tt run.sp] "* amp\n"
    write [file join $folder spec amp tt run.log] [usage 30.0 270.4]
    write [file join $folder spec amp slow_cold run.sp] "* amp\n"
    write [file join $folder spec amp slow_cold run.log] [usage 60.0 250.0]
    write [file join $folder spec unbalanced tt command.log]
    write [file join $folder spec unbalanced tt cal_inp.sp] "* cal\n"
    write [file join $folder spec unbalanced tt cal_inp.log] [usage 90.0 300.0]
    write [file join $folder spec unbalanced tt unbalanced.sp] "* unbalanced\n"
    write [file join $folder spec unbalanced tt unbalanced.log] [usage 30.0 412.0]
    write [file join $folder spec seq_bench tt command.log] "failures = 0\n"
    return $folder
}

test times-good {readable runs are summed by bench, and a run without ngspice is named} -body {
    lassign [bench_times [good_run good]] code output
    list $code [lsearch -all -inline -regexp [split $output \n] {^(amp|unbalanced|seq_bench) |^no ngspice deck}]
} -result [list 0 [list \
    "amp              2          1.5          1.0        270" \
    "unbalanced       1          2.0          2.0        412" \
    "no ngspice deck (not an ngspice run): [file join $cases good spec seq_bench tt]"]]

test times-no-usage {a deck whose log has no usage report fails, and is listed} -body {
    set folder [good_run crashed]
    write [file join $folder spec cal tt_sample_1 run.sp] "* cal\n"
    write [file join $folder spec cal tt_sample_1 run.log] "doAnalyses: TRAN:  Timestep too small\n"
    lassign [bench_times $folder] code output
    list $code [lsearch -all -inline -glob [split $output \n] "no ngspice usage*"] [lsearch -all -inline -glob [split $output \n] "amp *"]
} -result [list 1 [list "no ngspice usage report (timed out or crashed): [file join $cases crashed spec cal tt_sample_1] (run.sp)"] \
    [list "amp              2          1.5          1.0        270"]]

test times-command-deck {a command bench with one deck unread fails} -body {
    set folder [good_run partial]
    write [file join $folder spec unbalanced tt unbalanced.log] "ngspice killed\n"
    lassign [bench_times $folder] code output
    list $code [lsearch -all -inline -glob [split $output \n] "no ngspice usage*"]
} -result [list 1 [list "no ngspice usage report (timed out or crashed): [file join $cases partial spec unbalanced tt] (unbalanced.sp)"]]

test times-no-log {a deck without its log fails} -body {
    set folder [good_run nolog]
    file delete [file join $folder spec amp tt run.log]
    lindex [bench_times $folder] 0
} -result 1

test times-no-folder {a missing run folder fails} -body {
    bench_times [file join $cases nowhere]
} -result [list 1 "bench_times: no run folders under [file join $cases nowhere spec]"]

cleanupTests

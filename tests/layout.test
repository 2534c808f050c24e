# Layout script tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build tests layout]
file delete -force $cases
file mkdir $cases

# Write a file under the cases folder
proc write {name text} {
    set path [file join $::cases $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read a whole file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run a project script, returning its exit status and output
proc run_script {script args} {
    set status [catch {exec [info nameofexecutable] [file join $::root scripts $script] {*}$args 2>@1} output]
    return [list $status $output]
}

set magic_netlist {* core_res, extracted by Magic
.subckt core_res VBG E1 Y E8 VOUT_RAW VSS
X0 VBG net_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.27
X1 net_1 E1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.27
Cw0 VBG VSS 1.5e-15
.ends core_res
}

test extracted-lengths {every unit's length is written in body_scale} -body {
    set input [write magic.spice $magic_netlist]
    set output [file join $cases scaled.spice]
    lassign [run_script extracted_core_res.tcl $input $output] status
    set text [slurp $output]
    list $status [regexp -all {l=\{0\.0592\+3\.2108\*body_scale\}} $text] \
        [regexp -line {^\.subckt core_res VBG E1 Y E8 VOUT_RAW VSS body_scale=1$} $text] \
        [regexp -line {^Cw0 VBG VSS 1\.5e-15$} $text]
} -result {0 2 1 1}

test extracted-other-length {a unit of another length stops the rewrite} -body {
    set input [write odd.spice [string map {"E1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.27" "E1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5"} $magic_netlist]]
    lassign [run_script extracted_core_res.tcl $input [file join $cases odd_out.spice]] status output
    list $status [string match "*not drawn 3.27 um long*" $output]
} -result {1 1}

test extracted-no-units {a netlist without units stops the rewrite} -body {
    set input [write empty.spice "* core_res, extracted by Magic\n.subckt core_res VBG E1 Y E8 VOUT_RAW VSS\n.ends core_res\n"]
    lassign [run_script extracted_core_res.tcl $input [file join $cases empty_out.spice]] status output
    list $status [string match "*0 units*" $output]
} -result {1 1}

test picture-png {a flat cell becomes a PNG of the asked width} -body {
    set input [write flat.mag "magic\ntech sky130A\nmagscale 1 2\n<< nwell >>\nrect 0 0 100 50\n<< metal1 >>\nrect 10 10 40 40\n<< labels >>\nrlabel metal1 10 10 40 40 0 A\n<< end >>\n"]
    set output [file join $cases flat.png]
    lassign [run_script layout_png.tcl $input $output 120] status
    set channel [open $output rb]
    set head [read $channel 24]
    close $channel
    binary scan $head a8x8II signature width height
    list $status [expr {$signature eq "\x89PNG\r\n\x1a\n"}] $width [expr {$height > 50 && $height < 70}]
} -result {0 1 120 1}

test picture-subcells {a cell with subcells is refused} -body {
    set input [write hier.mag "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10 10\nuse other other_0\n<< end >>\n"]
    lassign [run_script layout_png.tcl $input [file join $cases hier.png]] status output
    list $status [string match "*holds subcells*" $output]
} -result {1 1}

cleanupTests

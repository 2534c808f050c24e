# Extracted core resistors with the body length in body_scale
# Usage: tclsh scripts/extracted_core_res.tcl MAGIC_NETLIST OUT
#
# Magic writes each res_xhigh_po unit with its drawn l=3.27, which leaves the drift testbench
# nothing to step. Write each unit's length as the schematic does, 0.0592 um of heads and
# 3.2108 um of body times body_scale, which equals the drawn length at body_scale=1.

lassign $argv input output
if {$input eq "" || $output eq ""} {
    puts stderr "usage: tclsh scripts/extracted_core_res.tcl MAGIC_NETLIST OUT"
    exit 2
}
set channel [open $input]
set lines [split [string trimright [read $channel]] \n]
close $channel

# Rewrite the subcircuit line and every unit
set units 0
set heads 0
set result {}
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+core_res\s} $line]} {
        lappend result "$line body_scale=1"
        incr heads
    } elseif {[string match -nocase "* sky130_fd_pr__res_xhigh_po_0p35 *" $line]} {
        if {[regsub { l=3\.27(\s|$)} $line { l={0.0592+3.2108*body_scale}\1} line] != 1} {
            puts stderr "unit not drawn 3.27 um long: $line"
            exit 1
        }
        lappend result $line
        incr units
    } elseif {[string match "\\* core_res, extracted by Magic*" $line]} {
        lappend result "* core_res, extracted by Magic, unit lengths in body_scale by scripts/extracted_core_res.tcl"
    } else {
        lappend result $line
    }
}
if {$heads != 1 || $units == 0} {
    puts stderr "$input holds $heads core_res subcircuits and $units units"
    exit 1
}
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $result \n]
close $channel
puts "wrote $output, $units units"

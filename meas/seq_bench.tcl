# Sequencer bench in Icarus

set root [pwd]
set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build seq_bench]}]
file mkdir $work

# Compile the RTL with the bench and run it
puts "compiling rtl/cal_seq.sv with benches/seq_bench.sv"
exec iverilog -g2012 -o [file join $work seq_bench.vvp] [file join $root rtl cal_seq.sv] [file join $root benches seq_bench.sv] >@stdout 2>@stderr
puts "running the bench"
set output [exec vvp -n [file join $work seq_bench.vvp] 2>@stderr]
puts $output

# Require every figure exactly once
foreach name {failures ends_converged reset_unknowns} {
    set found [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $found] != 2} {
        puts stderr "seq_bench: figure $name is missing or repeated"
        exit 1
    }
}

# Command bench helper tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas command.tcl]

# The lines that ngspice 45 prints where a deck's stop condition is met, then resumed
set stopped "27: condition met: stop  when v(x1.half) > 0.8\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
set resumed "28: condition met: stop  when time > 5.55035e-05\ndoAnalyses: pause requested\n\nsimulation interrupted\n"

test log-clean {a log without errors passes} -body {
    log_failure run "Note: Starting dynamic gmin stepping\nTotal elapsed time (seconds) = 12.5\n"
} -result {}

test log-own-stop {the pauses that the deck's stop conditions ask for pass} -body {
    log_failure run "Initial Transient Solution\n${stopped}${resumed}binary raw file \"cal.raw\"\n"
} -result {}

test log-interrupted {an interruption without a met stop condition fails} -body {
    log_failure run "Initial Transient Solution\n\ntran simulation interrupted\n"
} -result {simulation interrupted}

test log-aborted {an aborted run fails after a met stop condition too} -body {
    log_failure run "${stopped}doAnalyses: TRAN:  Timestep too small; time = 5e-05, timestep = 1.25e-20\ntran simulation(s) aborted\n"
} -result {Timestep too small; time = 5e-05, timestep = 1.25e-20}

test log-range {a model expression out of range fails although ngspice then converged} -body {
    log_failure run "Error: 3.94506e+216, 2 out of range for ^\n    in line b.x2.xcore.xres.x88.x0.brbody\nNote: True gmin stepping completed\n"
} -result {Error: 3.94506e+216, 2 out of range for ^}

test log-reversal {the Icarus shim's time reversals alone pass} -body {
    log_failure run "Error: time reversal (1.5e-05 < 1.6e-05) in Icarus Shim VPI!\n"
} -output "run: 1 time reversals in the Icarus shim\n" -result {}

cleanupTests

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

# A calibration plot of three points at 0, 50 and 55 us with the given code and HALF at the end
proc cal_plot {code half {vbg 1.2}} {
    set vectors [dict create time {0 50e-6 55e-6} v(vdd) {1.8 1.8 1.8} v(vref) {0 1.0 1.0} \
        v(x1.xanalog.vbg) [list 0 1.2 $vbg] v(x1.xanalog.vout_raw) {0 1.0 1.0} v(x1.xanalog.xcomp.tail) {0 1.0 1.0}]
    foreach bit {5 4 3 2 1 0} {
        dict set vectors v(x1.dac$bit) [list 0 0 [expr {($code >> $bit) & 1 ? 1.8 : 0}]]
    }
    dict set vectors v(x1.half) [list 0 0 [expr {$half ? 1.8 : 0}]]
    return [dict create name tran complex 0 names [dict keys $vectors] points 3 vectors $vectors]
}

test code-final {the code and the time are read at the end of the run} -body {
    final_code drift [cal_plot 41 1] 1.8
} -result {41 55e-6}

test code-half-low {a run whose HALF is low at its end fails} -body {
    final_code drift [cal_plot 41 0] 1.8
} -returnCodes error -result {drift: HALF is low at 55.0 us, so the search had not finished}

test code-runaway {a run whose reference ran away fails} -body {
    final_code "unbalanced: the inp copy" [cal_plot 41 1 95.0] 1.8
} -returnCodes error -match glob -result {unbalanced: the inp copy: runaway: x1.xanalog.vbg at 95 V*}

cleanupTests

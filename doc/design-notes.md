# maycalref design notes

These notes keep the choices that set the first transistor-level design, and every design failure met on the way with its cause and fix. Figures name the deck and corner that gave them. All are schematic simulations in ngspice 45 with the kit's models.

## Collector-current split

The split I1/I8 is chosen from the core's shot-noise expression (the reference thesis, Design of a -40 °C to 150 °C 5σ ±0.5% bandgap reference, section 2.1.8, equation 2.38):

S = (a1 + a2)² (kT)² / (q Ic1) + a1² (kT)² / (q Ic2)

Here a2 = 1 is the gain from VBE1 to VBG, a1 = (VBG − VBE1)/ΔVBE is the ΔVBE gain, Ic1 = I1 (one pnp_05v5 unit) and Ic2 = I8 (eight units). The total core current is held at 3.8 uA and VBG at 1.217 V, with VBE taken from the kit's pnp_05v5 at tt and 27 °C (0.680 V at 1 uA). The density at VBG is:

| I1/I8 | a1 | S at VBG (nV/√Hz) |
|---|---|---|
| 0.25 | 30.0 | 408.8 |
| 1 | 9.55 | 106.9 |
| 4 (chosen) | 5.60 | 77.2 |
| 4.27 (optimum) | 5.49 | 77.1 |

The optimum is flat from 3:1 to 6:1, so 4:1 is taken, because it is an integer ratio of resistor units (R2b/R2a = 28/7). It puts the larger current in the single device, which is the thesis's own choice of Ic1/Ic2 = 1/4 with its larger device numbered first. The smaller a1 also lowers the gain from the amplifier's input to VREF from the planned 9.1 to 5.9 (noise bench, tt), which eases the noise and offset budgets.

## Core resistors

Every core and divider resistor is a res_xhigh_po_0p35 unit of 3.27 um (about 23.9 kΩ), repeated: R2a 7, R2b 28, R3 5, Ra 7 in series plus 6 in parallel, Rb 33, and two end dummies at each side. scripts/gen_core_res.tcl types the cell out.

ngspice drops the res_xhigh_po body's temperature coefficient, and `alterparam` reports the kit's sheet parameter sw_sky130_fd_pr__res_xhigh_po_rs as not found, because its .param line carries a GAUSS term after the braces (a second `.param` of the same name is ignored too). The core resistor cell therefore carries a subcircuit parameter, body_scale, which scales only the body length (l − 0.0592 um) and is 1 in the design. The drift bench steps it by 1 + tc1(T − 25) + tc2(T − 25)² at each temperature, and a probe unit scaled the same way must read 1.107 at −40 °C and 0.880 at 125 °C of its 25 °C value, else the bench fails.

Note that the kit's continuous model file writes the body's coefficient as tc1 = −1.47e-3 − 5e-7 × rs, which is −2.47e-3 at the nominal sheet resistance, while its reference model file gives −1.47e-3. The benches use −1.47e-3, as the design review settled. With −2.47e-3 the drift at tt read 23.6 ppm/°C against 19.4 ppm/°C in the core's own test with a scaled bias stand-in.

## Changes from the plan

| block or bench | plan | now | reason |
|---|---|---|---|
| loop_start | ports EN VBG IBN VDD VSS | EN VBG G2 IBN VDD VSS | It must also pull the second-stage gate down while it injects (see the start-up failure below). |
| maycalref | rst_n of cal_seq is EN and BIAS_OK | an and2 cell of the kit forms rst_n, and a buf_1 of the kit on VDD sits in every line between maycalref_analog and cal_seq | The sequencer keeps a single reset port, and both views of cal_seq drive and load the analog blocks through real cells. |
| amp | 4 uA tail, nfet_01v8 mirror and second stage | 8 uA tail, a 2 uA bleed a side at the cascode sources, mirror and second stage of nfet_01v8_lvt W=32 L=4 | The gain at the strobe must reach 100 at every corner, which needs gm1/C_D2 of well over 50 a us (below). |
| cal_dac | a bit of repeated units | one fingered device a bit, 2^(i+1) fingers of W=2 L=16, a 54-finger diode and a 1-finger half unit | The kit's mismatch scales with the whole width of a device, and the 259 repeated devices cost a quarter of every whole-circuit run. |
| comp | ports INP INN CLK OUT VDD VSS, one preamplifier stage | ports INP INN CLK OUT IBP VDD VSS, two continuous-time stages ahead of the StrongARM | The preamplifier needs a bias current, and a second stage keeps the StrongARM's reset step off D2. |
| cal_seq | cmp_clk high for one clock | eq high for the clock that sets each trial, 2 us of development, cmp_clk high for the first half of the fourth clock | eq and cmp_clk are then never high together, with half a clock between them at every edge. |
| powerup bench | two cases in one deck | powerup (EN rises on a settled supply) and powerup_ramp (a 100 us supply ramp with EN tied high), each its own run, with the project's row function_ramp on the second | ngspice cannot reset a d_cosim instance or hold two of them in one run (below). |
| drift bench | digital view of cal_seq | transistor view of cal_seq, with the clock as one PWL | The temperature sweep resets the circuit, which a d_cosim instance does not survive. |

## Whole-circuit simulation

Every whole-circuit run integrates with gear (the configuration's [spice] options), because with the trapezoidal rule the comparator's floating tail rang to -3.3 V at reset and half of the decisions came out wrong. The powerup and cal measurements fail a run in which VBG, VOUT_RAW, VREF or the comparator's tail leaves -0.3 V to VDD + 0.3 V at any time, and print the node, its value and the time.

The res_xhigh_po body turns negative above about 54 V a unit, so a single bad Newton iterate can run the core away to hundreds of volts. The xhigh_unit bench steps one 0.35 x 3.27 um unit through 1 to 60 V. At tt it read 23.87 kohm at 1 V, 3.76 kohm at 50 V, 2.62 kohm at 54 V, -2.48 kohm at 55 V and -4.09 kohm at 60 V (signoff sim at tt), so the zero lies between 54.4 V (2.53 kohm, an earlier run of the same bench) and 55 V. Beyond the zero the model also has a root at a large current: solved from gmin stepping, the unit read 2.40 kohm at 55 V and 1.59 kohm at 60 V (same bench with the configuration's noopiter left on). Every run now starts its operating point with gmin stepping (noopiter in the configuration's [spice] options), because one cal draw at tt (seed 7) stopped its first Newton solve with the res_xhigh_po body expression out of range, an error that voided the run although ngspice then converged.

The sequencer has two views of one gate netlist, build/cal_seq/cal_seq.v. The transistor view (the kit's cells, build/cal_seq/cal_seq.spice) is the product netlist and runs in the cal and drift benches and in `make powerup-transistor`, with the clock written as one PWL without a repeat. The digital view (build/cal_seq/cal_seq_digital.spice) runs the gate netlist in Icarus under d_cosim with the kit's cell models, behind adc_bridge inputs at a 0.9 V threshold and dac_bridge outputs at the corner's VDD, and runs in the powerup benches with a pulse clock of 5 ns edges. ngspice cannot reset a d_cosim instance: after `reset` it warns of mismatched input counts (3/0) and the sequencer's outputs freeze, and two instances in one run end in a segmentation fault. Each power-up case is therefore its own run.

On the 100 us supply ramp with EN tied high, the bridge thresholds are fixed voltages. While VDD is below 0.9 V (the first 50 us) every input of the digital view reads 0, so the sequencer sits in reset with no clock edge and no unknown value. The bridges' outputs stay at the corner's full VDD while the boundary buffers pass levels that follow the ramp. BIAS_OK and rst_n rose at 81.2 us with VDD at 1.46 V, and RDY followed 126 clocks later, at 206.5 us (own run of the digital view at tt).

The transistor view and the digital view agree at tt. From EN at 5 us, the digital view raised RDY at 130.506 us and the transistor view at 130.503 us, with hold at clock 34, cal at 36 and its fall at 60 in both, and code 31 with HALF in both (own runs of the two views, the transistor one by `make powerup-transistor`). In the transistor-view run rst_n and the synchronised reset never fell, and the state went through start, hold, search, release, run and done once. With the former repeated PWL clock, ngspice took 20 of the clock's crossings in steps of over 3 ns (the widest 12.2 ns) against 0.03 ns on every crossing of the single PWL. The counter then lost a clock in start and gained one in search, and the code came out as 30 with rst_n high throughout. The sequence that once ran twice in the first circuit was therefore a numerical artefact of the clock and not a reset, although the full double run was not reproduced.

This ngspice build reports elapsed time, not CPU time, in `rusage` (`rusage cputime` prints nothing). Every run is single-threaded, so scripts/bench_times.tcl reports ngspice's own elapsed time of each run, which is its CPU time on an idle core and an upper bound on a shared one.

## Design failures

| block | failure | cause | fix |
|---|---|---|---|
| amp | A1 was 32 dB with the W=50 L=1 pair | the L=1 lvt output resistance is low | lvt cascodes with their gates on D1 and a long NMOS mirror, later the bleed below; A1 is 46.62, 46.34 and 42.77 dB at tt, slow_cold and fast_hot (amp bench), so fast_hot stays below the 46 dB target (listed) |
| amp | the tail fell into triode at slow_cold (4 uA dropped to 2.9 uA) with an L=8 pair | the longer pair needs more gate drive and leaves the tail no headroom | pair back to L=1 |
| amp | D1 sat at 0.67 V at fast_hot and left the pair 0.15 V | the W=2 L=8 mirror ran in strong inversion | mirror widened to W=120 L=4 |
| out_filter | an 860 kΩ filter resistor gave about 12 us | the divider's source resistance adds to the filter resistor | filter resistor cut to 660 kΩ |
| bias | an always-on start-up pull-up drew 364 nA | the pull-up never turned off | start-up latch that the running bias clears |
| bias | a 125 °C operating point stuck with the start-up injector on (31 uA) | the latch pull-up was stronger than the device that clears it | pull-up made a weak stack of three W=0.42 L=6 pfets |
| bias | ngspice stopped at ss with "Pclm is not positive" | a pfet_01v8 W=0.42 L=20 lies outside the model's bins | L kept at 8 um or less at that width |
| bias | IDAC came out 9% above its input side | the lvt IDAC mirror at L=2 had too little output resistance | mirror at L=8 |
| bias | BIAS_OK read high on a starved bias at 0.8 to 1.2 V of VDD | the supply check compared VDD with a bias-derived voltage | BIAS_OK also needs the bias current check and the cleared start-up latch |
| cal_dac | the LSB came out at 0.64 mV, not 0.38 mV | the lvt pair runs at gm/I of about 18 /V (slope factor near 2), so gm1 is 36 uA/V, not 60 | the DAC's IDAC diode grown from 32 to 52 units, so Iu is about 6.8 nA |
| cal_seq | Yosys left the outputs undriven | the Liberty cells' pins had no direction | read_liberty -lib before synthesis |
| cal_seq | the clock gate became a plain latch | the front end turned the reset-with-latch gate into a latch | the gate is a falling-edge stop flop and an AND gate |
| cal_seq | the reset release raced the gated clock | the synchroniser ran on the ungated clock | the synchroniser runs on the gated clock |
| cal_seq | the counter skipped or repeated states as transistors, and hold rose 15 us late | ngspice stepped 0.7 to 12 ns across a clock edge of the repeated PWL clock and flipped the kit's flip-flops in a single Newton solve | the transistor view takes its clock as one PWL without a repeat (crossings then take 0.03 ns steps), and the powerup benches run the digital view; both views give RDY at 130.5 us at tt |
| comp | decisions came out wrong and the lvt tail went to −1.7 V | trapezoidal ringing with the default reltol in the comparator's own bench | gear and tight tolerances in that bench |
| loop_start | at slow_cold on a 1 ms ramp with the DAC at code 63 the core stayed in its low state (VREF 0.002 V, startup bench) | the wrong-sign offset turns the NMOS second stage fully on in the low state, and it sinks far more than the injector into VBG can source | loop_start also pulls G2 down through an nfet while it injects; the startup bench then reaches 0.925 to 1.07 V at the three corners, both ramps and both end codes |
| benches | the drift bench could not restore the resistor coefficient through the kit's sheet parameter | see Core resistors | body_scale on core_res |
| drift bench | one operating point of the temperature sweep (75 °C at tt) fell into a false state with VREF at −0.53 V | res_xhigh_po's expression body lets the solver find a false solution | the bench solves again from a raised gmin when VBG is below 1 V, and its script fails the run if any point stays false |
| benches | .noise stopped with "Too many iterations without convergence" after alterparam and reset | the noise analysis's own operating point failed after the reset | an explicit op before .noise, and the input source given an AC value |
| powerup | in the CI run at tt, case 2 reached RDY at 212.5 us and then VREF went to −1100 V | a runaway of the res_xhigh_po body beyond its zero at about 54 V a unit, which the trapezoidal rule let one Newton step reach | gear for every run, and the powerup and cal measurements fail a run that leaves −0.3 V to VDD + 0.3 V at any time; no run of this round left it |
| cal | in the CI run at tt, 5 of 18 draws read 0.46 to 0.78 mV and one 5.2 mV after calibration | D2 had not settled when the comparator strobed, the trapezoidal rule corrupted decisions, and the comparator's offset over A1 was too large | the equaliser, gear, the preamplifier and a gain at the strobe of 114 or more; see the design review (DR-13 to DR-22) for the 20 draws at each corner |
| meas | the power-up script ran for minutes on a 230 us raw file | window_mean interpolated each sample by a scan from the start | window_mean interpolates inside each segment, in one pass |
| amp | raising only the tail to 8 uA with an lvt mirror lifted gm1/C_D2 to 114 a us but dropped A1 to 41 dB | the mirror's output resistance falls with its current | a 2 uA bleed a side at the cascode sources, so the mirror carries about 2 uA a side less |
| amp | six lvt second-stage units gave G2 − D1 = −7.2 mV at fast_hot | the diode at 0.32 V and the second stage at 1.2 V of drain voltage shift their Vgs apart | five units, about 20% denser than the mirror; G2 − D1 is 5.3, 8.6 and 2.5 mV at the corners |
| amp | a cascode at L=2 moved the DAC weight by +13.7% at 125 °C | the pair left saturation and the cascode passed less of its current | cascode back at L=1 |
| amp | a self-cascoded nfet and lvt mirror left its bottom device 30 to 65 mV of Vds | too little headroom under the 50 mV rule | not used |
| amp bench | separate operating points per trial fell into false states (VBG at 2.74 V or −0.76 V) | the res_xhigh_po runaway | one operating point and three trials in one transient |
| cal_dac | fingered bits carry a ratio error of +0.062 LSB (bit 5) at slow_cold and −0.047 LSB at fast_hot, against 0.01 LSB with repeated units | the kit applies its width-dependent threshold term to the total width | inside the 0.05 mV DNL budget for a single draw; the carry step with mismatch is a review finding (C-1, listed) |
| comp | plain diode loads gave the preamplifier a gain of 0.04 to 2.3 | a gain of 5 needs about 0.36 V of overdrive, which lifts the outputs above the pair's sources at a 0.3 V input | weak-inversion diodes with a cross-coupled nfet pair at 0.85 of their width, gain 4.5 to 8 |
| comp | one preamplifier stage left the StrongARM's own offset at about 2 to 2.8 mV at the inputs and its reset kicked D2 − D1 by 0.54 to 0.6 mV | the StrongARM's mismatch over a gain of 5, and the reset pulling both first-stage outputs down 25 mV through the pair's Cgd | a second preamplifier stage; the comparator reads 2.3 mV rms and the kick at most 78 uV at fast_hot |
| comp | the tail went to −0.47 V at fast_hot | a saturated input puts one StrongARM gate near VSS, so the tail leaks to about 0 V in reset and the falling CLK_B pulls it below ground | a PMOS gate capacitor on the tail, which now stays at or above −0.014 V |
| comp | the 0.2 V reset step on the second stage's outputs reached D2 at 70 uV at fast_hot | coupling back through the second stage's pair | 100 fF MIM capacitors on those outputs and a narrow pair, 22 uV |
| comp bench | at the default reltol the deck read 26 of 233 decisions wrong | integration error at sub-millivolt inputs | reltol=1e-4 in that deck |
| seq_bench | the new strobe-width check reported 14 false failures | it took the unknown-to-0 change at time zero as the end of a strobe | only strobes that rose are timed |
| powerup bench | EN read a constant 1 V in the enable case | a B-source expression with {1-ramped} in braces was taken as the number 1 | one deck a case, EN from a pulse source or tied to VDD through 50 Ω |
| powerup bench | the second case of one deck ran with a dead sequencer, and two instances crashed ngspice | a d_cosim instance cannot be reset, nor doubled in one run | powerup and powerup_ramp, each its own run |
| drift bench | every run was void with 'mismatched XSPICE/co-simulator input counts' | the sweeps reset the circuit with a d_cosim instance in it | the drift bench calibrates on the transistor view |
| cal | one draw at tt (seed 7) was void after 'out of range for ^' in a res_xhigh_po body | the first Newton solve of the operating point drove the body expression out of range, and ngspice then converged | every operating point starts from gmin stepping (noopiter in the configuration) |

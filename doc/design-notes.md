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
| cal_dac | a binary bit of repeated units | one fingered device a bit, 62, 31, 16, 8, 4 and 2 fingers of W=2 L=16, a 54-finger diode and a 1-finger half unit | The kit's mismatch scales with the whole width of a device, and the 259 repeated devices cost a quarter of every whole-circuit run. Bits 5 and 4 are short of binary, so the carries into them are half an LSB and the kit's width-dependent shift at slow_cold cannot push them past one LSB. |
| comp | ports INP INN CLK OUT VDD VSS, one preamplifier stage | ports INP INN CLK OUT IBP VDD VSS, two continuous-time stages ahead of the StrongARM | The preamplifier needs a bias current, and a second stage keeps the StrongARM's reset step off D2. |
| cal_seq | cmp_clk high for one clock | eq high for the clock that sets each trial, 2 us of development, cmp_clk high for the first half of the fourth clock | eq and cmp_clk are then never high together, with half a clock between them at every edge. |
| powerup bench | two cases in one deck | powerup (EN rises on a settled supply) and powerup_ramp (a 100 us supply ramp with EN tied high), each its own run, with the project's row function_ramp on the second | ngspice cannot reset a d_cosim instance or hold two of them in one run (below). |
| drift bench | one deck | a command bench of two runs: the whole circuit with the digital view of cal_seq calibrates at 27 °C, and the held copy alone is swept | The temperature sweep resets the circuit, which a d_cosim instance does not survive, and a run of the held copy alone does not evaluate the calibrating copy at every point. |
| amp | Cc of cap_mim_m3_1, about 2 pF | 40 x 40 um, about 3.2 pF | The phase margin was 53.65 degrees at ss, 1.62 V and -40 °C with low passives. |
| bias | BIAS_OK from the supply and current checks | the same, with SUPPLY_HIGH_B held high until the start-up latch clears and then let down through 0.25 uA into 200 fF | BIAS_OK pulsed high for tens of ns at EN before the bias had settled. |
| bias | IDAC charged by the flat mirror alone | a boost of four IBP units into IDAC until a detector of seven DAC unit fingers outsinks a quarter of a flat unit | After a power-up from 0 V, IDAC was still charging during the first trials at slow_cold (DAC gate at power-up, below). |
| sign-off corners | tt, slow_cold and fast_hot | also slow_cold_low_rc (ss, 1.62 V, -40 °C, low passives) and fast_hot_low_supply (ff, 1.62 V, 125 °C, low passives) | A block missed a row at each of these crossings before it was mended, so each is kept as a corner of every row that holds at every corner. |
| cal_seq | start phase of 32 clocks | 16 clocks, so hold rises 18 clocks after the reset release and RDY 110 | The core settles within about 4 us of EN at tt and slow_cold (cal bench draws, signoff sim), so 16 clocks leave a margin of three, and every transistor-view draw is a quarter shorter. The design review's case P-1 covers slow supply ramps. |
| cal_seq | every flop on the one gated clock | the three state flops and the six DAC bits behind two of the kit's clock gates (dlclkp_1), inserted by Yosys's clockgate pass from their shared enables | Idle flops are not clocked while they have nothing to do. |
| kit cells | the kit's SPICE netlist | every sky130_fd_sc_hd cell extracted by signoff from the kit's own layout, capacitance only | The kit's netlist has no junction areas or wire capacitance, and the transistor view miscounted under it (see counting on the transistor view). |

## Whole-circuit simulation

Every whole-circuit run integrates with gear (the configuration's [spice] options), because with the trapezoidal rule the comparator's floating tail rang to -3.3 V at reset and half of the decisions came out wrong. The powerup and cal measurements fail a run in which VBG, VOUT_RAW, VREF or the comparator's tail leaves -0.3 V to VDD + 0.3 V at any time, and print the node, its value and the time.

The res_xhigh_po body turns negative above about 54 V a unit, so a single bad Newton iterate can run the core away to hundreds of volts. The xhigh_unit bench steps one 0.35 x 3.27 um unit through 1 to 60 V. At tt it read 23.87 kohm at 1 V, 3.76 kohm at 50 V, 2.62 kohm at 54 V, -2.48 kohm at 55 V and -4.09 kohm at 60 V (signoff sim at tt), so the zero lies between 54.4 V (2.53 kohm, an earlier run of the same bench) and 55 V. Beyond the zero the model also has a root at a large current: solved from gmin stepping, the unit read 2.40 kohm at 55 V and 1.59 kohm at 60 V (same bench with the configuration's noopiter left on). Every run now starts its operating point with gmin stepping (noopiter in the configuration's [spice] options), because one cal draw at tt (seed 7) stopped its first Newton solve with the res_xhigh_po body expression out of range, an error that voided the run although ngspice then converged.

The sequencer has two views of one gate netlist, build/cal_seq/cal_seq.v. The transistor view (the kit's cells, build/cal_seq/cal_seq.spice) is the product netlist and runs in the cal bench and in `make powerup-transistor`, with the clock written as one PWL without a repeat. The digital view (build/cal_seq/cal_seq_digital.spice) runs the gate netlist in Icarus under d_cosim with the kit's cell models, behind adc_bridge inputs at a 0.9 V threshold and dac_bridge outputs at the corner's VDD, and runs in the powerup, cal_offsets, drift and unbalanced benches with a pulse clock of 5 ns edges. ngspice cannot reset a d_cosim instance: after `reset` it warns of mismatched input counts (3/0) and the sequencer's outputs freeze, and two instances in one run end in a segmentation fault. Each power-up case is therefore its own run.

On the 100 us supply ramp with EN tied high, the bridge thresholds are fixed voltages. While VDD is below 0.9 V (the first 50 us) every input of the digital view reads 0, so the sequencer sits in reset with no clock edge and no unknown value. The bridges' outputs stay at the corner's full VDD while the boundary buffers pass levels that follow the ramp. BIAS_OK and rst_n rose at 81.2 us with VDD at 1.46 V, and RDY followed 126 clocks later, at 206.5 us (own run of the digital view at tt).

The transistor view and the digital view agree at tt. These runs, and the ramp run above, were made with the former start phase of 32 clocks. From EN at 5 us, the digital view raised RDY at 130.506 us and the transistor view at 130.503 us, with hold at clock 34, cal at 36 and its fall at 60 in both, and code 31 with HALF in both (own runs of the two views, the transistor one by `make powerup-transistor`). In the transistor-view run rst_n and the synchronised reset never fell, and the state went through start, hold, search, release, run and done once. With the former repeated PWL clock, ngspice took 20 of the clock's crossings in steps of over 3 ns (the widest 12.2 ns) against 0.03 ns on every crossing of the single PWL. The counter then lost a clock in start and gained one in search, and the code came out as 30 with rst_n high throughout. The sequence that once ran twice in the first circuit was therefore a numerical artefact of the clock and not a reset, although the full double run was not reproduced.

This ngspice build reports elapsed time, not CPU time, in `rusage` (`rusage cputime` prints nothing). Every run is single-threaded, so scripts/bench_times.tcl reports ngspice's own elapsed time of each run, which is its CPU time on an idle core and an upper bound on a shared one.

## Counting on the transistor view

The kit's sky130_fd_sc_hd SPICE netlist gives its transistors no junction areas and its nodes no wire capacitance, so a flop's inner nodes hold only 2 to 4 fC, under ngspice's default chgtol of 10 fC, and the time-step control never looks at them. In the CI run of commit 52c8a93, draws 6 and 18 of the cal bench at fast_hot miscounted this way and gave no value. Each remedy below was run on those two draws alone, from the decks that `signoff sim` writes, with the seed set by hand. The iteration count is ngspice's own count of transient Newton iterations, which does not depend on the machine's load, and the time is ngspice's own elapsed time with three to ten runs sharing the 8 cores.

| remedy | draw 18 | draw 6 | iterations, draw 18 | seconds, draw 18 |
|---|---|---|---|---|
| none (kit netlist, default tolerances), former deck | never holds | holds 8 clocks late | 37,393 | 250 and 280 |
| chgtol=1e-15, former deck | code 33, 0.1135 mV | not run | 65,326 | 434 |
| chgtol=1e-16, former deck | code 33, 0.1135 mV | not run | 91,633 | 702 |
| chgtol=1e-15 and bypass, former deck | code 33 | not run | 65,684 | 438 |
| the kit's cells extracted from their layouts, former deck | code 33, 0.1135 mV | code 29, 0.0744 mV | 36,699 | 367 |
| chgtol=1e-15, present deck | code 33, 0.0921 mV | not run | 58,762 | 483 |
| extracted cells, present deck | code 33, 0.0921 mV, no sequence error | code 29, 0.0339 mV, no sequence error | 34,762 | 289 |
| extracted cells and bypass, present deck | code 33, 0.0866 mV, no sequence error | not run | 34,636 | 252 |

The former deck is the cal bench of commit 96e2ede (EN at 5 us, a fixed 78 us run, clock points every 0.5 ns around mid-swing). The present deck raises EN at 0.1 us, stops 8 us after the hold switch closes and runs the sequencer with its idle flops gated. Both tighter tolerances count right, but at 1.7 to 2.5 times the iterations. reltol=1e-4, which the design review found to count right at about twice the cost, was not run again here. The extraction counts right at the cost of the miscounting netlist, because it gives the inner nodes the charge that silicon gives them, so every configuration now simulates the kit's cells from their own layouts (benches/kit_cells.toml, generated by scripts/gen_kit_cells.tcl, which signoff extracts with capacitance only). ngspice's bypass saved about 13% of a draw, and a draw's offset after calibration moved by a few microvolts with it (0.0921 against 0.0866 mV in draw 18). It was dropped for a time, because in 20 draws at fast_hot with bypass on and EN at 0.1 us, draw 14 ran away at 0.24 us, during the start-up after EN, with VBG at 2.73 V and VOUT_RAW at -9.04 V in one time step, a res_xhigh_po runaway that the same draw did not show without bypass (code 35, 0.0123 mV). With EN at 1 us the cal deck uses it again (Sign-off time, attempt 4), and all 80 draws of the CI run of commit 85c21db, draw 14 at fast_hot among them, ran without a runaway. The bench clock keeps its points every 0.5 ns around mid-swing. With two points an edge, draw 18 (extracted cells and bypass) ran in 19,402 iterations but kept a DAC bit against its decision (seq_errors 36, first wrong at clock 52). With three points an edge (0, 2.5 and 5 ns), draw 18 counted right in 29,972 iterations, but of the ten draws that finished at tt, slow_cold and fast_hot (seeds 1 to 3, and 5 at slow_cold), count_0 stopped toggling in draws 1 and 3 at tt and at fast_hot, which then never held, and tt draw 1 did the same without bypass. Every slow_cold draw counted right.

Every run with the sequencer as transistors now checks its sequence clock by clock. After the run, meas/sequence.tcl samples rst_n and the comparator's output just before each clock edge and the code, HALF, hold, EQ, cmp_clk, cal and RDY 0.4 us after it, replays the same rst_n and decisions on rtl/cal_seq.sv in Icarus (benches/seq_replay.sv, which starts from a reset, as the run does from its operating point with EN low), and prints seq_errors, the number of edges at which any line differs, with the first wrong clock. The project's rows cal_sequence and cal_sequence_crossings hold seq_errors at 0 in every draw, so a miscounted draw fails a row instead of leaving it void. Without the extraction, draw 18 of the present deck still counted right by chance (seq_errors 0, code 33), so the check and not a single lucky draw is what guards the count.

## Trials after a large answer

Each trial of the search starts with D2 shorted to D1 for one clock, but the comparator's two preamplifier stages are not reset. After a trial that drives D2 - D1 to 0.6 V, both stages sit at their limit, and at slow_cold the second stage (loads cross-coupled at 0.85, 100 fF on MID_P and MID_N) still holds about 0.59 V of the old answer when the equaliser opens. A trial that follows with a small D2 - D1 of the other sign must first pull that stage back. The row offset_after_cal_offsets guards this case. Its testbench (benches/cal_offsets.sp, measured by meas/cal_offsets.tcl) starts from a DC operating point on a settled supply with EN low, raises EN at 5 us and calibrates bench copies of the input pair whose INP halves see their gate shifted by +2.61, +3.425, +4.3, -3.4 and -4.2 mV (tests/cases/amp_pair_offset_set.spice), one run an offset, with the digital view of cal_seq and core_pnp and core_res extracted. For every trial it prints the trial code, D2 - D1 around the strobe, MID_P - MID_N just before it and the decision. The cal bench prints the same lines for every draw.

| corner | +2.61 mV | +3.425 mV | +4.3 mV | -3.4 mV | -4.2 mV |
|---|---|---|---|---|---|
| tt | 24, 0.1699 | 22, 0.1604 | 20, 0.0961 | 40, 0.1061 | 42, 0.1236 |
| slow_cold | 24, 0.2109 | 22, 0.2174 | 20, 0.1475 | 40, 0.0713 | 42, 0.0866 |
| fast_hot | 25, 0.1085 | 23, 0.0835 | 21, 0.0993 | 40, 0.0716 | 42, 0.1009 |

Each cell gives the code, always with HALF, and the offset after calibration in mV, read over 2 to 4 us after release (the CI run of commit 9d8c7c4, with the pair copies as schematics and no mismatch). The codes are those of the CI runs of commits 8f7b689, 85c21db and 625430e, which gave 0.0430 to 0.2020 mV over 6 to 8 us after release in the first two and up to 0.2187 mV over 2 to 4 us in the third. Every decision agreed with the sign of D2 - D1 at its strobe. At slow_cold with +3.425 mV, the trial at code 16 that follows the 590 mV trial at code 32 read -297 mV at its strobe, and the second stage had flipped to -616 mV about 0.5 us after the equaliser opened.

The same copies calibrated to codes that step by one every 0.4 mV of offset, with at most 0.2234 mV left, over 46 runs at slow_cold from +2.4 to +4.6 mV and from -4.6 to -2.4 mV in steps of 0.1 mV (`signoff sim` with a sweep of pair_offset). One decision in those runs went against the sign at its strobe. With +3.0 mV the trial at code 24 read +1.47 mV, but MID_P - MID_N still stood at -38 mV from the trial before, and bit 3 was kept. The trial lay within about 10 uV of balance at the amplifier's input, so the run still ended at code 24 with HALF and 0.1882 mV. The +3.425 mV copy with 20 fixed-seed mismatch draws at slow_cold left at most 0.3191 mV (draw 8, code 19), where the trial at code 20 had settled at +3.5 mV, and its decision was right by that sign. Three of those 20 draws were void, because the Icarus shim printed "time reversal" errors, which void a plain deck, so the row runs without mismatch. The cal bench with the sequencer as transistors and the +3.425 and -3.4 mV copies in place of amp_pair gave the same codes and offsets at slow_cold as the digital view did then, both read over 6 to 8 us after release (22 with 0.1951 mV, 40 with 0.0640 mV). The comparator alone was also probed at slow_cold in a deck that was not kept: D2 - D1 at +600 mV for 2 us, equal inputs for 1 us, then a 2 us ramp to the test input. Without mismatch it decided a ramp to -0.2 mV rightly. Over 100 fixed-seed draws, stepping the test input by 1 mV, the trip point after a +600 mV trial lay at most 2 mV from the one after a -600 mV trial, toward the previous answer. At the strobe gain of 164.5 at slow_cold that is about 12 uV at the amplifier's input, against trials of half an LSB that reach about 30 mV at the comparator.

## DAC gate at power-up

IDAC is the common gate of the DAC's diode (54 fingers of W=2 L=16), its six bit sinks and the half unit, about 5,700 um2 of gate, and the flat mirror's four output units charge it with 352 nA. When the part is powered up from 0 V, IDAC starts from 0 V at EN. At slow_cold it then slewed at about 26 mV/us and came within 1 mV of its settled value about 35 us after EN, while the first strobe came 24.5 us after EN. The sinks run in weak inversion, where each millivolt of IDAC moves the DAC's weight by about 3% at -40 °C, so the early trials weighed the DAC light and the code ended up to 7 LSB low. A DC operating point with EN low, as the cal, cal_offsets and powerup testbenches start, leaves IDAC at about 0.22 V, and it had nearly settled by the second trial.

The bias block therefore charges IDAC with four IBP units (about 4 uA) until IDAC is near its settled value. A detector of seven DAC unit fingers (W=14 L=16) on IDAC works against a load of four flat units in series, a quarter unit of about 22 nA, and its drain DET stays high while IDAC is more than 25 to 44 mV (over the corners) below its settled value. DET switches the boost through a W=1 L=0.5 pfet. A pfet on STARTUP_B presets DET high while the start-up latch is set, so the boost runs as soon as IBP does, also with EN tied high. IDAC overshoots by 39 to 78 mV during the detector's turn-off and then settles on the DAC's diode while the start phase runs. In run mode DET rests at 15 to 21 mV and the detector draws its 22 nA load.

| corner | settled IDAC (V) | BIAS_OK (us) | boost stops (us) | peak over settled (mV) | IDAC within 0.3 mV before (us) | now (us) |
|---|---|---|---|---|---|---|
| tt | 0.4690 | 0.70 | 1.85 | 48.4 | 32.16 | 14.54 |
| slow_cold | 0.5407 | 1.65 | 2.81 | 38.9 | 38.39 | 15.02 |
| fast_hot | 0.3765 | 0.47 | 1.24 | 78.3 | 26.94 | 15.45 |
| slow_cold_low_rc | 0.5508 | 1.03 | 2.20 | 38.7 | 29.59 | 11.67 |
| fast_hot_low_supply | 0.3745 | 0.45 | 1.31 | 66.7 | 27.95 | 15.68 |

Times are from EN. The table comes from a deck of bias and cal_dac alone that was not kept (schematic, D1 and D2 held at 0.45 V, code 32, VDD ramped from 0 V in 2 us with no operating point, EN at 3 us), and the trip from a DC sweep of IDAC in the same deck. The first strobe comes about 23 us after BIAS_OK (22.94 us in the whole circuit at slow_cold), so IDAC has settled at least 7 us before it. With the kit's mismatch in 10 fixed-seed draws at slow_cold and at fast_hot and 5 at fast_hot_low_supply, the boost stopped in every draw, DET rested at 15 to 21 mV, and IDAC came within 0.3 mV at most 17.4 us after EN. With EN tied high on the same 2 us ramp, IDAC came within 0.3 mV 16.6 us (slow_cold) and 16.5 us (fast_hot) after the start of the ramp, against BIAS_OK at 3.2 and 1.8 us. BIAS_OK itself rises as before (1.56 us after EN before the change and 1.65 us now, at slow_cold).

The row offset_after_cal_offsets_ramp calibrates the five copies of the row offset_after_cal_offsets after a power-up from 0 V. Its testbench (benches/cal_offsets_ramp.sp, measured by meas/cal_offsets_ramp.tcl) ramps VDD and the clock's supply from 0 V in 2 us with no operating point, raises EN at 3 us and prints IDAC at each strobe against its value at the end of the run.

| corner | +2.61 mV | +3.425 mV | +4.3 mV | -3.4 mV | -4.2 mV |
|---|---|---|---|---|---|
| slow_cold, before | 23, 0.6506 | 15, 3.1505 | 15, 2.1889 | 40, 0.0724 | 48, 2.0941 |
| tt | 24, 0.1698 | 22, 0.1605 | 20, 0.0959 | 40, 0.1061 | 42, 0.1236 |
| slow_cold | 24, 0.2109 | 22, 0.2173 | 20, 0.1473 | 40, 0.0714 | 42, 0.0866 |
| fast_hot | 25, 0.1085 | 23, 0.0835 | 21, 0.0993 | 40, 0.0716 | 42, 0.1009 |

Each cell gives the code, always with HALF, and the offset after calibration in mV (the CI run of commit 9d8c7c4, with the pair copies as schematics and no mismatch). The first line is the circuit before the precharge (`signoff sim`), in which IDAC was 0.507, 0.534 and 0.539 V at the first three strobes of the +3.425 mV run against 0.547 V at its end. With the precharge the codes are those from a DC operating point, and every decision agrees with the sign of D2 - D1 at its strobe. A copy of the testbench with EN tied high on the same ramp, run once by `signoff sim` at the three corners and not kept, gave the same codes and offsets within 0.001 mV. The testbench with the nominal pair and 20 fixed-seed draws of the kit's mismatch on every device at slow_cold, run once by `signoff sim` from a configuration that was not kept, left at most 0.2802 mV (draw 13, code 29 with HALF) over the 16 draws that gave a value, from up to 2.69 mV before calibration. The other 4 were void on the Icarus shim's "time reversal" errors, as above, which is why the row runs without mismatch. IDAC still moves by up to 5.28 mV from its end value at the strobe of bit 4 (fast_hot, +2.61 mV), left by the large first trial, and the cal_offsets run of that copy from a DC operating point, rerun with IDAC saved, gives the same 5.28 mV there.

## Sign-off time

The sign-off of maycalref took 6822 s on 8 cores in the CI run of commit 9d8c7c4 on a clean clone with an empty HOME (the time that .ci/run printed for its step), and the whole of .ci/run 6859 s by the times of its steps, about 6 minutes inside CI's own stop at 120 minutes and far over the bound of 60 minutes and the aim of 30. Its 80 cal draws took 515.9 of the run's 883.4 bench minutes, and the row offset_after_cal_offsets_ramp, new in that run, 44.8. The run of commit 625430e took 6954 s with 888.3 bench minutes, and the run of commit 85c21db 7770 s with 993.0, which went past the stop. The machine's speed varies from hour to hour: the comparator's unchanged runs took 73.7 bench minutes in the run of commit 9d8c7c4 against 52.3 in the run of commit 625430e, and the run of commit 69d996b took 4336 s on a faster machine. The sign-off stays listed as ci_time in signoff/pending while it takes more than 60 minutes.

| attempt | change | one draw | result |
|---|---|---|---|
| 1 | the kit's cells from their layouts, EN at 0.1 us, the run ending 8 us after release, the idle flops gated, bypass | 252 s against 280 s for the former deck, three runs sharing the cores | about 68 minutes projected from the former run's bench times |
| 2 | a clock of three points an edge | 206 s | count_0 stopped toggling in 4 of 10 draws, not kept |
| 3 | a start phase of 16 clocks, bypass dropped after a start-up runaway, EN at 1 us after a second one | 198 to 239 s with 8 runs sharing the cores (20 draws at fast_hot, signoff sim) | 72 minutes in CI |
| 4 | no clock point 1 ns ahead of each edge, where the clock is flat, and bypass again, now that EN waits for the clock's first cycle | fast_hot draw 4: 394 s against 498 s for the deck of attempt 3, six runs sharing the cores, and 485 s with the clock change alone | 7770 s in CI on a slower machine |
| 5 | as 4, with steps of up to 500 ns between clock edges | fast_hot draw 4: 417 s | the draw miscounted (design failures), not kept |
| 6 | as 4, with a clock of five points an edge (0, 1.5, 2.5, 3.5 and 5 ns) and trtol 15 against ngspice's 7 | tt draw 1: 19,597 transient iterations against 27,160 | fast_hot draws 1 and 14 miscounted (seq_errors 159 and 15), not kept |
| 7 | as 4, with trtol 15 and the clock's points kept | fast_hot draws 1 and 14: 22,738 and 21,819 iterations against 27,671 and 27,816, both counted right | of the first six draws at tt, draw 5 raised hold a clock early (seq_errors 36), not kept |
| 8 | as 4, with the run ending 4 us after release instead of 8; the drift bench calibrating on the digital view in a run of its own and sweeping the held copy alone; the unbalanced bench's calibrations ending 3 us after HALF instead of at 86 us | a cal draw about 7% shorter, the drift bench about 420 s a corner against about 1,100 | 6954 s in CI (888.3 bench minutes: cal 566.4, drift 31.7, unbalanced 43.6) |
| 9 | the project's rows reordered so that the crossings' cal draws start before the comparator's short draws, and the powerup runs ending 22 us after RDY | in the run of commit 625430e the last four crossings draws ran alone on four of the eight cores for about five minutes; the powerup runs take 14 to 18% fewer transient iterations at tt, slow_cold and fast_hot | the powerup benches gave the same figures at all five corners (`signoff sim`); in the CI run of commit 9d8c7c4 the powerup runs took 22.5 bench minutes against 38.9 in the run of commit 625430e |

The times of attempts 4 and 5 are ngspice's own, for the one draw run six ways at once with the other settings. The iterations of attempts 6 and 7 are ngspice's own count of transient iterations, which does not depend on the machine, against the same draws in the CI run of commit 85c21db; attempt 7's 20 draws at tt were stopped after six had ended. Both settings let ngspice take larger steps where its estimate of the truncation error is small, and the flops' inner nodes are where that estimate misses (Counting on the transistor view).

Attempt 8 reads the offset after calibration over 2 to 4 us after release instead of 6 to 8 us. In the 80 draws of the CI run of commit 85c21db the loop had settled within 2 us of release at every corner, and the mean over 2 to 4 us lay within 52 uV of the mean over 6 to 8 us, on either side: the running sequencer's clock ripples the pins by some tens of microvolts. The worst draw read 0.2593 mV over 2 to 4 us against 0.2650 mV over 6 to 8 us. Both readings come from that run's raw files, read by a script that was not kept. The drift bench's former calibration on the transistor view evaluated the held copy at every step, and its sweeps evaluated the unpowered calibrating copy at every point and expanded it at every reset: its run at tt spent 435 s in the calibration, about 5.5 s a point in the sweep as ngspice reads the kit and about 10 s a point where each point resets the circuit (the CI deck of commit 85c21db rerun alone with a timestamp on each line, not kept). Against the deck of attempt 3 (the 80 draws of this CI run against those of the run of commit 8f7b689), bypass moves a draw's offset after calibration by up to 31 uV where the code stays (fast_hot, seed 1); the clock change alone left draw 4 at fast_hot unchanged. Two draws ended one code away, each still within the limit: slow_cold seed 11 at 28 against 27 (0.2035 against 0.1594 mV) and slow_cold_low_rc seed 9 at 30 against 31 (0.2650 against 0.1343 mV).

Two costs of a draw belong to the kit, not to the circuit, and no setting reaches them. The 93 res_xhigh_po units of the extracted core each simulate their body as a behavioural element, which takes about 29% of the time: a 5 us cal run took 37.9 s as it is and 26.9 s with each unit replaced by a plain 25 kohm resistor, a diagnostic deck that was not kept. And the kit defines each MOSFET's 48 model bins inside its subcircuit, so ngspice copies all 48 for every instance, about 0.75 MB each. A transient of 1,000 nfet_01v8 instances took 39.9 s so, and 31.3 s with a copy of the subcircuit that holds only the bin in use, in the same 8,580 iterations.

## Unbalanced pair

The drift, psrr and noise benches run with the input pair balanced, where the DAC sits near mid-scale and its weight errors cancel. The unbalanced testbench repeats all three with bench copies of the pair whose INP or INN halves see their gate 11 mV away from the pin (tests/cases/amp_pair_offset_inp.spice and amp_pair_offset_inn.spice). scripts/gen_unbalanced.tcl renames each copy and the levels above it (amp, maycalref_analog and maycalref) into build/unbalanced/, so that both copies can sit in one deck beside the product's own cells. The testbench is a command bench (meas/unbalanced.tcl). It calibrates each copy at 27 °C from EN with the digital view of cal_seq, one ngspice run a copy, and reads the code and HALF at 85 us. It then holds both codes through kit buffers on a supply that carries the AC drive, sweeps -40 to 125 °C with the res_xhigh_po coefficient restored as the drift bench does, and runs .ac and .noise at the corner's own temperature with the body noise added as the noise bench does. Each figure is printed for both copies, and the rows take the worse of the two.

The offset is a threshold offset because the kit's mismatch model moves only the threshold (delvto) of each device. A first pair of copies with the INP or INN halves 1.22 times as wide calibrated to the same codes (2 and 60 at tt), but their offset was a β offset, which grows in proportion to absolute temperature in weak inversion. A calibration at 27 °C cannot follow it, so those copies drifted by 97.6 and 94.7 ppm/°C at tt (own run). The width-sized copies still serve `make cal-rails`, which only checks that the search converges from each end of the range.

| corner | codes (INP offset, INN offset) | drift (ppm/°C) | PSRR at 1 kHz (dB) | noise (uVrms) |
|---|---|---|---|---|
| tt | 2, 60 | 13.75, 30.24 | 57.46, 59.52 | 90.63, 90.65 |
| slow_cold | 2, 60 | 10.25, 32.00 | 37.55, 38.29 | 103.84, 103.43 |
| fast_hot | 3, 59 | 22.98, 29.78 | 58.28, 59.05 | 88.23, 89.07 |
| slow_cold_low_rc | 2, 60 | 13.25, 37.29 | 31.13, 31.99 | 104.42, 103.57 |
| fast_hot_low_supply | 3, 59 | 18.40, 28.25 | 60.51, 57.40 | 88.50, 89.28 |

These figures come from the schematic, in `signoff sim` of the unbalanced bench at each corner and again, with the same values, in the last CI run (commit 1423644). With the pair balanced, the drift at tt is 17.07 ppm/°C in that run. The difference between the two copies comes from the DAC's weight over temperature, which adds to one correction and subtracts from the other. The row unbalanced_psrr_1k misses at slow_cold and slow_cold_low_rc and is listed in signoff/pending.

### Supply rejection with a large correction

With the pair balanced, the PSRR at 1 kHz is above 80 dB at the three corners of the specification (CI run). A large correction lowers it, because the correction current and the pair's gm1 must move together with VDD for the corrected offset to stay put. The amplifier's input reaches VREF with a gain of 5.95, so 1 mV/V of offset movement at the pins is −44.5 dB at VREF.

The tail is eight pfet_01v8 W=2 L=2 units on IBP. It keeps only 73 mV over its saturation voltage at slow_cold and 41 mV at slow_cold_low_rc, so its current rises far faster with VDD than IDAC does, and the unbalanced bench reads 37.55 and 31.13 dB there. The review of the changed plan (R-1 to R-3 in the design review) found that realistic parts fail too: a part with a 2.5 mV pair offset reads 43.92 dB in the psrr bench at slow_cold_low_rc, and 0.457 mV after the raise in powerup_low. These cases are listed in signoff/pending.

Five attempts were run (unbalanced bench, schematic), and none was kept:

| attempt | change | PSRR at 1 kHz, 11 mV copies (dB) | why it was not kept |
|---|---|---|---|
| 1 | tail of W=8 L=2 units biased from a diode of their own off the bleed reference | 37.91 to 40.73 at slow_cold | the DAC weight moved by more over temperature at fast_hot |
| 2 | bias core's weak-inversion pair XMN1 and XMN2 at W=32 L=4, to lower IBP's own supply sensitivity | none | the bias lost its start-up at slow_cold |
| 3 | the same pair at W=16 L=2 | 40.67 at slow_cold | 2.8 dB for a change to the bias core |
| 4 | tail of W=32 L=2 units from a diode of their own, fed by a W=8 L=16 copy of the bleed reference | 42.20 at slow_cold, 41.85 at slow_cold_low_rc | the tail turns on about 2 us after EN, VBG overshot to 1.52 V at slow_cold and 1.71 V at fast_hot, and two of the CI run's cal draws failed (below) |
| 5 | as 4 with the tail units and their diode at W=64 L=4, the copy of the bleed reference as two stacked W=16 L=16 devices, R2 cut to eight segments of L=320 and a 60-finger DAC diode | 46.92 at slow_cold, 46.30 at slow_cold_low_rc, 51.86 or more elsewhere | the tail's 20 pF of gates took some 10 us to charge, and at slow_cold on the held supply of powerup_low the loop stayed with VBG at 1.43 V and calibrated to code 1 with 11.6 mV of offset |

The fourth attempt kept 134 mV of headroom at slow_cold_low_rc, and with it the 2.5 mV part read 55.56 dB and 0.061 mV after the raise, and every unbalanced row was met except the PSRR at the two cold corners. But its tail is mirrored from a 1 uA sink into about 5 pF of gates, while the IBP units that feed VBG start at once. In a CI run of commit e9a0ce9, stopped once the cause was clear, one cal draw at slow_cold (seed 16) ran away with VBG at 2.72 V and VOUT_RAW at −635 V at 8.6 us, and one at fast_hot (seed 5) raised hold at 23 us instead of about 40 us and never strobed the comparator. Run again from the same deck, the fast_hot draw raised hold at 71 us, so the sequencer's start on the transistor view was no longer repeatable, while the IBP tail gave hold at 40 us in both draws.

A DC sweep of VDD at slow_cold with the INP copy held at code 2 showed where the supply dependence comes from in the fourth attempt. IBP rose 12.8%/V, the bleed reference 14.1%/V, its copy into the tail's diode 19.5%/V, the tail 28.1%/V and IDAC 16.9%/V, and the offset at the pins moved 1.33 mV/V. With the tail or IDAC made ideal in bench copies, the pins moved 3.26 and 2.14 mV/V, and with both ideal 0.21 mV/V. The fifth attempt took the sink's drain-voltage term out with the stacked devices (17.1%/V) and halved the tail's with L=4 (23.5%/V), which left 0.76 mV/V at the pins. A tail that meets the row therefore needs the fifth attempt's low supply dependence together with a start-up path that turns it on within about 1 us of EN, or a tail reference current large enough to charge its gates that fast. Neither is built.

## Low-supply power-up

The powerup_low testbench shows that BIAS_OK does not start a calibration too early when the supply sits just above its trip. Its script (meas/powerup_low.tcl, a command bench) first ramps the whole circuit from 0.8 V to the corner's supply in 800 us, with EN tied high and the clock held low, and reads the supply at which BIAS_OK rises. It then holds VDD 30 mV above that trip from before EN until after RDY, raises VDD to the corner's supply in 5 us at 150 us, and judges the run as powerup does, with the offset at the amplifier's pins after the raise held to 0.4 mV. BIAS_OK, rst_n and RDY must each rise once and never fall after EN, and the code read at the held supply must be kept after the raise. A ramp four times slower read the trip 1.4 mV lower at tt. Note that the Icarus shim prints "time reversal" errors when ngspice rejects a step after the sequencer has advanced (six at tt). The script counts these, because the d_cosim source keeps the pending output, but fails on any other error and on d_cosim's warnings of an event in the past.

| corner | trip (V) | held VDD (V) | code | offset held, raised (mV) | RDY (us) |
|---|---|---|---|---|---|
| tt | 1.4552 | 1.4852 | 32, HALF | 0.167, 0.171 | 131.5 |
| slow_cold | 1.4792 | 1.5092 | 31, HALF | 0.125, 0.064 | 132.5 |
| fast_hot | 1.3863 | 1.4163 | 32, HALF | 0.233, 0.177 | 131.5 |
| slow_cold_low_rc | 1.4937 | 1.5237 | 31, HALF | 0.143, 0.068 | 131.5 |
| fast_hot_low_supply | 1.3859 | 1.4159 | 32, HALF | 0.223, 0.193 | 131.5 |

These figures come from the schematic, in the last CI run (commit 1423644), with the BIAS_OK fix below. The row runs without mismatch. A part whose pair is 2.5 mV off reads 0.457 mV after the raise at slow_cold_low_rc (design review R-3), which signoff/pending lists.

The command benches (meas/command.tcl) write their decks from the corner's header and netlist, cut the kit cells that they use out of the PDK's library, and run ngspice in the run folder with a .spiceinit of their own. That file sets ngbehavior=hsa, because ngspice reads .spiceinit only from its working folder, and without the setting it picks a fingered device's model bin by its total width.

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
| bias | powered up from 0 V at slow_cold, pair copies offset by +2.61, +3.425, +4.3 and -4.2 mV calibrated to codes 23, 15, 15 and 48 and left 0.65, 3.15, 2.19 and 2.09 mV | IDAC charged on 352 nA alone and came within 1 mV of its settled value about 35 us after EN, so the first trials weighed the DAC light | IDAC precharge from four IBP units, stopped by a detector on IDAC; the codes are then 24, 22, 20 and 42, as from a DC operating point |
| bias | the first precharge left DET at 0.08 to 0.25 V in run mode at fast_hot, about 12 mV of IDAC from its trip (design review I-1), and held BIAS_OK low through DET, so a draw past the trip would reset the sequencer in run mode | a W=1 L=8 lvt load carries about a third of a W=4 unit, not a quarter, and the minimum-length preset on EN leaked 15 nA at 125 °C | a load of four flat units in series, the preset at L=1 on STARTUP_B, and DET out of BIAS_OK; DET then rests at 15 to 21 mV |
| unbalanced bench | in the CI run of commit 9d8c7c4 the sweep at fast_hot stopped at -35 °C on "Error: 4.73969e+185, 2 out of range for ^" in a res_xhigh_po body | the first operating point there did not converge, and ngspice's own source stepping then drove a body expression out of range; the precharge's DET, DET_B and BOOST nodes started from 0 V | the sweep's node sets start the boost off (DET at 0 V, DET_B and BOOST at VDD); the first operating point at -35 °C then fell into a false state without the error and the bench's own retry solved it, and `signoff sim` of the bench at the five corners ran without an error, with one point (0 °C at tt) solved from the raised gmin |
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
| bias | at EN, BIAS_OK pulsed high for 16 to 39 ns and fell again before its real rise, with VDD held 30 mV above its trip at every corner (powerup_low) and at 1.62 V in powerup at slow_cold | SUPPLY_HIGH rests high while the bias is off and stays high for about 20 ns after IBN clears STARTUP, so all four inputs of the NOR were low together | SUPPLY_HIGH_B is held high by a pfet on STARTUP_B until STARTUP clears, then falls only through four stacked IBN units (0.25 uA) into a 200 fF MIM capacitor, about 0.6 us, while its rise keeps the inverter's full pull-up. BIAS_OK now rises once at every corner, and RDY comes one clock later (131.5 us in powerup at tt) |
| amp | phase margin 53.65 degrees at ss, 1.62 V and -40 °C with low passives (crossings) | the low bias resistor raises gm1 and the low MIM corner shrinks Cc, so the unity-gain frequency rose from 407 to 645 kHz | Cc from 32 x 32 to 40 x 40 um (about 3.2 pF), 63.1 degrees at that crossing and 72.5 at tt (loop bench) |
| psrr bench | a false operating point with VREF at -2.33 V at ff, 1.62 V and 125 °C with low passives (crossings) | the first gmin-stepping solve landed in the res_xhigh_po false state | the deck checks VBG and solves again from a raised gmin, as the drift and amp decks do; with the retry's option kept for .ac (below) it reads 74.74 dB there (make crossings) |
| unbalanced bench | with copies of the pair made 1.22 times wider on one side, the drift was 97.6 and 94.7 ppm/°C at tt | a width ratio gives a β offset, which grows with absolute temperature in weak inversion, while the kit's mismatch is a threshold shift | the copies shift the threshold of one side by 11 mV; 13.75 and 30.24 ppm/°C at tt |
| unbalanced bench | a plain deck with both copies calibrating on the transistor view took 24 minutes for its transient alone at tt | two sequencers as transistors in one run | a command bench that calibrates each copy on the digital view in a run of its own (about 75 s each) and holds the codes in a third run |
| unbalanced bench | three operating points of the sweep at tt printed 'out of range for ^' in a res_xhigh_po body, which voids the run | the first gmin-stepping iterate from an all-zero start, although ngspice then converged | .nodeset of the held copies' core nodes near their live values |
| command benches | the first command decks ran without ngbehavior=hsa | ngspice reads .spiceinit only from its working folder, and signoff writes its own beside the plain decks' runs | meas/command.tcl writes a .spiceinit into each run folder and runs ngspice there |
| amp | a part with a 2.5 mV pair offset read 43.92 dB of PSRR at slow_cold_low_rc and 0.457 mV after the raise in powerup_low (review R-1 and R-3) | the IBP-sized tail keeps 41 mV of headroom there, so gm1 rises much faster with VDD than the DAC's current | open; a tail on a diode of its own gave 55.56 dB and 0.061 mV but started too late (next rows), listed in signoff/pending |
| amp | a W=64 L=4 tail left the loop in a false state at slow_cold on the held supply of powerup_low, code 1 with 11.6 mV | its 20 pF of gates took some 10 us to charge from the 1 uA sink, while the loop start drove VBG to 1.43 V | not used |
| amp | with a W=32 L=2 tail on its own diode, VBG overshot to 1.5 to 1.7 V after EN, one CI cal draw ran away at slow_cold and one at fast_hot started its search at a different clock from run to run | the 1 uA sink charges about 5 pF of tail gates in some 2 us while the IBP load current into VBG starts at once | not used; the tail stays on IBP |
| unbalanced bench | a point at 110 °C at slow_cold_low_rc stayed false after three raised gmins | gmin stepping landed in the same false state each time | a second retry by source stepping |
| unbalanced bench | a point at -30 °C at fast_hot_low_supply had VREF at -1017 V with VBG in range | the deck checked only VBG | VREF is checked as well, in the drift and psrr decks too |
| psrr and unbalanced benches | a retry's raised gmin was put back before .ac and .noise, which solve their own operating points | the option was restored right after the retry | the retry's option is kept for the analyses that follow |
| sign-off configuration | comp_offset ran at tt alone in the CI run of 1423644 | the corners of the row were taken out so that it would hold at every corner, but signoff draws a sampled row with no corners named at tt only | all five corners named; the other four corners gave 2.427, 2.332, 2.429 and 2.357 mV in `signoff sim` |
| cal_seq | in the CI run of commit 2608861, draw 18 at fast_hot never held, and offset_after_cal had no value there | the kit dfrtp_1 holding count_0 lost its master latch at each rising clock edge: the master node a_543_47 shares its charge with a_639_47, which rests near 0 V, and with this draw's mismatch it fell below its inverter's threshold, so the keeper pulled it to 0 V (rerun of the deck alone; with mismatch off the counter runs) | the kit's cells are simulated from their own layouts, and every transistor-view run checks its sequence clock by clock (see counting on the transistor view) |
| summary script | `make summary` stopped on the CI run's values.csv | it read only "CORNER sample N" places, not "CORNER, sigma of 20 samples", and passed the list of earlier worst values as one argument | both forms are read, and the worst corner is the first strictly worse value |
| cal bench | with three clock points an edge, count_0 stopped toggling in 4 of 10 draws, which then never held | the coarser steps across the clock edge let ngspice settle the flop's master latch wrong, even with the extracted cells | the clock keeps its points every 0.5 ns around mid-swing |
| cal bench | with steps allowed to grow to 500 ns between clock edges, fast_hot draw 4 kept hold high at clock 46, where the RTL released it (seq_errors 16), with or without bypass and with or without the clock point ahead of each edge | the step limit alone: the same draw counts right at 200 ns with each of the other settings, and the node that settled wrong was not traced | the cal deck keeps its largest step at 200 ns, with which the same draw counts right (code 32) |
| sequence check | every draw at fast_hot read x from the replayed RTL | rst_n rose before the first clock edge, so the replay, which began at that edge, never saw a reset | the replay starts from a reset, as the run does from its operating point with EN low, and a run whose rst_n is high at its start fails |
| sequence check | runs that had started before the start phase was shortened showed a wrong hold at clock 18 | the check replays rtl/cal_seq.sv as it is when the run ends, not the source of the run's netlist | those runs were judged again with the RTL of their netlist; a sign-off builds the netlist and runs the check from one source |
| sequence check | the drift bench at slow_cold read 36 sequence errors in the CI run of commit e3674c2, hold a clock early on transistors | rst_n rose 3 ns before a rising clock edge, so the synchroniser took the release at that edge, while the replay read rst_n 5 ns before the edge | a release within 20 ns of a rising edge is replayed both ways and the reading that matches is kept, as the synchroniser in silicon may take either |
| cal bench | with EN at 0.1 us, draws 14 and 19 at fast_hot ran away 0.14 us after EN (VBG 2.73 V, VOUT_RAW -9.04 and 6.65 V in one time step), the first with bypass on and the second in the CI run of commit e3674c2 without it | the core's start-up, before any clock edge, took steps of about 3 ns, and one Newton solve put a res_xhigh_po unit past the zero of its body factor | EN rises at 1 us, on the clock's first falling edge, in the cal bench, where both draws then calibrate (codes 35 and 30), and draw 19 gives the same result as with EN at 5 us. The drift bench's calibration, which now runs on the digital view, raises EN at 5 us as the powerup bench does |
| drift bench | at slow_cold_low_rc the sweep as ngspice reads the kit prints a res_xhigh_po body expression out of range at 90 °C during dynamic gmin stepping, which voids the run, although ngspice then converges by true gmin stepping (CI runs of commits e3674c2 and cc3fd76) | not found; the same point solves without the message at the other corners and in the restored sweep | no fix found. Node sets on the held copy's ports and chain nets changed nothing. A 1e12 ohm shunt on every node (ngspice's rshunt) cleared it there but left a false state (VREF 9.4e8 V) at -15 °C at tt. A reset before each point, and a DC sweep of temperature in place of the loop, gave the same message at 90 °C. The message went away when the bench clock lost its point 1 ns ahead of each edge (Sign-off time, attempt 4): the calibration still holds code 31 with HALF, only its low bit level moved by 0.8 pV (7.4564 to 7.4572 nV), and the sweep then solves every point, 15.39 ppm/°C (`signoff sim` of the drift bench). The cause was not found. The drift bench now holds the code at the rails on a held copy swept alone, with Newton from node sets before gmin stepping, and its sweep solves every point at all five corners (`signoff sim`) |
| drift bench | an .if block in the deck that left the calibrating copy out of the sweeps stopped every run with 'Undefined parameter [cp1f]' and the like | with an .if in the deck, ngspice evaluates the kit's unused capacitor models, whose parameters the kit never defines | a command bench of two runs: the whole circuit calibrates on the digital view, then the held copy alone is swept (Changes from the plan) |
| drift bench | the swept held copy at fast_hot_low_supply printed a res_xhigh_po body out of range at 10 °C (restored sweep) during dynamic gmin stepping, which voids the run, although ngspice then converged | the first gmin-stepping iterates from an all-zero start, as in the unbalanced bench | the held copy's chain nets start on their divider lines (benches/drift_nodeset.inc, generated by scripts/gen_core_nodeset.tcl), which alone did not clear it, and the sweep deck tries Newton from them before gmin stepping (noopiter off in that deck). All five corners then solve every point (the sweep decks of `signoff sim` rerun alone). True gmin stepping in ten steps at every point instead gave more false states and a failed source step at tt, and was not kept |
| command benches | the unbalanced bench's calibrations, which now stop 3 us after HALF, failed on ngspice's 'simulation interrupted' | the log check took the pause that the deck's own stop condition asks for as an interruption | the check passes an interruption only where ngspice printed 'pause requested' right before it (tests/command.test) |
| cal bench | trtol 15 miscounted tt draw 5 (hold a clock early), and with a clock of five points an edge fast_hot draws 1 and 14 | larger steps where the truncation estimate is small, which misses the flops' inner nodes | not kept (Sign-off time, attempts 6 and 7) |
| drift and unbalanced benches | a point solved again from a raised gmin read VREF 0.15 to 0.39 mV above the line through its neighbours (drift bench, all five corners, `signoff sim`), which at slow_cold set the box's edge, 19.55 against 18.12 ppm/°C | the gmin of 1e-10 stays in the solution it finds, some 100 pA into every node | the sweeps now retry by source stepping first and from a raised gmin only if still false. Source stepping cleared the false points at tt, fast_hot and fast_hot_low_supply and one at slow_cold_low_rc; -30 and 45 °C at slow_cold and -25 °C at slow_cold_low_rc (restored sweep) still need the raised gmin, and read 0.39, 0.29 and 0.21 mV high, so the drift bench's 19.55 ppm/°C at slow_cold still carries that error. In the unbalanced bench the order moved the drift at slow_cold from 32.7 to 31.97 and at fast_hot from 29.63 to 29.39 ppm/°C |

## Layout

The three leaves that set the reference's accuracy are drawn by Magic Tcl scripts in layout/, one a leaf, from the kit's own devices. `make layout` runs each script in build/layout under Magic in batch mode and writes the cell as .mag, GDS and a LEF abstract, with a flat copy for its picture. `make layout-pictures` redraws doc/core_pnp.png, doc/core_res.png and doc/amp_pair.png from those flat copies with scripts/layout_png.tcl. Each leaf has a sign-off configuration of its own (signoff/core_pnp.toml, core_res.toml and amp_pair.toml, kind analog), which runs the kit's KLayout DRC deck and Magic's full rules, netgen LVS against the cell's SPICE, the LEF check, and one row of the block alone on its extracted netlist.

| leaf | drawing | size (um) | wiring (fF) | row |
|---|---|---|---|---|
| core_pnp | nine of the kit's fixed pnp_05v5_W3p40L3p40 cells at its 6.44 um array pitch, Q1 in the centre, the eight E8 emitters strapped into a metal2 ring, E1 and E8 leaving on metal3 in a mirror-symmetric spine, a substrate guard ring on VSS | 22.18 x 22.18 | 12.45 | area_ratio, 8.0 to 8.4 |
| core_res | 3 rows of 31 res_xhigh_po_0p35 units from the kit's generator, a dummy at both ends of each row and one at the centre, R2a, R2b, R3, Ra and Rb interdigitated by a unit map that is point-symmetric about the centre, so that every resistor's centroid falls at the array's centre, chains on metal1 and metal2 over the unit heads with every inner net labelled by its schematic name, metal3 risers in the gaps between columns, a substrate tap ring on VSS | 27.35 x 26.31 | 158.8 | r2b_r3, 5.5944 to 5.6056 |
| amp_pair | six lvt pfets of four W=18.75 L=1 fingers in the order dummy, INP, INN, INN, INP, dummy on one shared diffusion, drains and gates on equal-length metal2 tracks with source tracks between, one n-well with an n-tap ring on S | 34.8 x 26.3 | 185.0 | pair_offset, at most 0.1 mV |

These figures come from `signoff run` of each leaf's configuration while the leaves were drawn, and again, with the same figures, in the CI run of commit 52c8a93. Every check passed, with zero DRC errors and an LVS match, and the faults check of core_pnp caught the planted emitter strap (area ratio 3.55 against the band of 8.0 to 8.4). The extracted D1 and D2 of the pair carry 26.37 fF each, and INP and INN 28.32 and 28.10 fF.

In the whole circuit, signoff/maycalref.toml gives the three leaves their layout, so every bench of the sign-off simulates their extracted netlists (capacitance only) in place of the schematics. The levels above keep their estimated wire loads, which stand for the routing between blocks. Magic writes each resistor unit with its drawn length, l=3.27, which leaves the drift, unbalanced and noise benches nothing to step with temperature (an alterparam of body_scale on Magic's netlist crashed ngspice). `make extracted` therefore writes the core resistors' netlist again with every unit's length as the schematic gives it, 0.0592 + 3.2108·body_scale um, which is 3.27 um at body_scale = 1 (scripts/extracted_core_res.tcl), and the configuration names that file as the cell's extraction. signoff checks that it matches the schematic and holds Magic's capacitance. The loop bench can't probe the drawn pair's devices, which extraction renumbers, so it reads the pair's Vds across its nets (pair_vds_min_mv).

The unbalanced bench's copies of the pair (tests/cases) stay schematic, and `make cal-rails` runs on the schematic (signoff sim --schematic) so that its swapped pair is the one simulated. `make crossings` runs the schematic too, because benches/crossings.toml names no layout.

Note that the kit's mismatch model spreads a res_xhigh_po unit by 3.2% (0.0347 over the root of its 1.14 um² area), which no placement narrows. Thirty draws of the core resistors at tt (`signoff sim` of the core_res bench with --samples 30, run while the leaf was drawn) spread R2b/R3 with a sigma of 0.135 (2.4%) on the extracted cell and 0.111 on the schematic, which tilts VBG by roughly 28 ppm/°C a sigma. The drift row draws no mismatch, so no row judges it yet (drift_per_draw in signoff/pending).

### Layout failures

| leaf | failure | cause | fix |
|---|---|---|---|
| amp_pair | 42 KLayout m1.3ab and 25 Magic met1.3b spacing errors | metal1 gate bars of 4.8 x 4.1 um are wide metal, which needs 0.28 um to other metal1, and they sat 0.205 um from the generator's contact strips | a thin bar along the gate contacts with a narrow stem to the tracks |
| amp_pair | 472 via1 enclosure errors in Magic's rules | a 0.26 um via1 on the generator's 0.23 um contact strips lacked 0.03 um of metal1 on two opposite sides | a 0.26 x 0.32 um metal1 pad under every via1 |
| amp_pair | INP carried 0.7 fF more to S than INN | with full-width gate bars each INP bar sat beside a dummy's bar | the stems; 28.32 and 28.10 fF |
| core_res | 4 KLayout and 8 Magic li.5 errors at the corners of the substrate ring | the local interconnect was only as wide as the tap contact strip, so the corner contacts lacked 0.08 um of enclosure on two sides | a 0.33 um local-interconnect band over each side of the ring |
| core_res | the generator placed nothing in batch mode | Magic answered "Box tool must be present" with no box set | the script sets the box before every call |
| core_pnp, core_res | signoff refused each leaf's row | the deck never uses {vdd}, since the leaf has no supply | each row carries its reason: the corners reach the leaf through process, passives and temperature alone |
| core_pnp | port labels came out 3 internal units high | a label size given as a bare 0.4 | sizes given in um |
| core_res | in the first CI run with the drawn leaves, the unbalanced bench at fast_hot_low_supply was void after 'out of range for ^' in a unit of the held INN copy's Rb chain at 85 °C | the extracted chain's inner nets, named by their place in the layout, started every operating point from 0 V, and gmin stepping drove a body expression out of range | the script labels every inner net with the schematic's name (R2B_1 and so on), and the bench sets each inner net of both held copies on the line between its chain's ends (benches/unbalanced_nodeset.inc, generated by scripts/gen_core_nodeset.tcl); 28.22 ppm/°C, 57.4 dB and 89.28 uVrms there in `signoff sim` |
| startup bench | in the same run, the slow-ramp instance at code 63 jumped at 930 us to VBG 2.69 V and VREF 95 V at slow_cold_low_rc, so core_started read 0 | a 2 us step let one Newton solve reach the res_xhigh_po body's false state beyond its zero, which the schematic had escaped by chance | steps of at most 0.5 us; VREF 0.925 to 1.073 V in all four instances at every corner in `signoff sim`, 142 s of analysis at slow_cold_low_rc against 42 s |

## Crossings

The sign-off corners move process, supply and temperature together, and the passives with the transistors. The crossings that the specification's ranges (1.62 to 1.98 V, -40 to 125 °C) also allow are checked outside CI, with each block's shortest testbench run once at each:

| crossing | process | VDD (V) | temperature (°C) | resistors and capacitors |
|---|---|---|---|---|
| fast_hot_low_supply | ff | 1.62 | 125 | low |
| slow_cold_low_rc | ss | 1.62 | -40 | low |
| fast_hot_high_rc | ff | 1.98 | 125 | high |

Slow process at -40 °C and 1.62 V with high passives is the sign-off's own slow_cold corner, so it is not repeated.

| bench | block it exercises |
|---|---|
| startup | bias and loop_start on fast and slow supply ramps |
| loop | the amplifier's stability and headroom in the loop |
| amp | the first stage's gain, the gain at the strobe and the DAC's weight at the input |
| comp | the comparator alone, one run without mismatch |
| dac | cal_dac's bit currents |
| noise, psrr | out_filter and the whole analog part |
| drift | the core, calibrated at 27 °C with the digital view of cal_seq |
| powerup | the whole circuit with the sequencer, from EN |

Run `make crossings` to repeat them. The first two crossings are corners of the sign-off itself, so the target needs a sign-off run of maycalref in build/signoff/maycalref. It then signs off the third crossing with `signoff run benches/crossings.toml`, which also repeats the locked rows at tt, slow_cold and fast_hot, and rewrites the table below from the values of both runs. Each row is judged by signoff against its limit at the crossing. A row that the specification binds at tt only is printed and marked so, and a stretch row gates nothing. A run that failed or could not be read is shown as failed, never as met, and the target fails when a run failed or missed a row that binds. Note that the drift bench sets its own temperatures, so at a crossing it differs from a sign-off corner only in process, supply and passives.

The table below was written by the former launcher of `make crossings`, which ran `signoff sim` bench by bench on the schematic, before the third crossing became a configuration and before the kit's cells were simulated from their layouts. It has not been rewritten since.

<!-- crossings: written by scripts/crossings.tcl -->
This table is generated by `make crossings`, which ran `signoff sim benches/crossings.toml BENCH --corner C` for every bench and crossing below and ended at 2026-12-25 15:03 UTC. The runs started on commit 1423644, with no uncommitted change in the files that the runs read (cells, benches, meas, rtl and signoff).
Every figure comes from the schematic in ngspice.
Every run simulated the same netlist of each cell.
Of 27 runs, 0 failed and 1 missed a row that binds at the crossing.

| crossing | bench | cells | rows (signoff's status) | printed figures | status |
|---|---|---|---|---|---|
| fast_hot_low_supply | drift | one version | drift 16.38 ppm/C (met on the schematic), drift_stretch 16.38 ppm/C (met on the schematic, stretch) | code 32, vref_27_v 0.99843 V, dac_weight_flatness_pct 2.54 %, drift_asread_ppm 38.95 ppm/C | met |
| fast_hot_low_supply | powerup | one version | function_tt 1.0 (met on the schematic, binds at tt only), function 1.0 (met on the schematic), settling 125.5 us (met on the schematic), supply_current 41.71 uA (met on the schematic, binds at tt only) | code 32, offset_mv 0.1930 mV, vref_v 0.99220 V, t_rdy_us 130.51 us | met |
| fast_hot_low_supply | startup | one version | bias_startup 1.0 (met on the schematic), core_startup 1.0 (met on the schematic) | vref_f0_v 1.06777 V, vref_f63_v 0.91662 V, vref_s0_v 1.06777 V, vref_s63_v 0.91662 V | met |
| fast_hot_low_supply | amp | one version | strobe_gain 105.4 V/V (met on the schematic) | a1_db 42.27 dB, lsb_27_mv 0.3955 mV, lsb_shift_m40_pct -0.84 %, lsb_shift_125_pct 2.57 %, g2_minus_d1_mv -0.46 mV | met |
| fast_hot_low_supply | comp | one version | none | offset_mv -0.0037 mV, wrong_decisions 0, undecided 0, kick_rise_uv 0.755 uV, kick_fall_uv 57.171 uV | ran, no row |
| fast_hot_low_supply | loop | one version | phase_margin 70.07 deg (met on the schematic) | headroom_min_mv 72.4 mV, unity_gain_khz 474.38 kHz, g2_minus_d1_mv -0.35 mV | met |
| fast_hot_low_supply | noise | one version | noise 88.33 uVrms (met on the schematic) | gain_inp_vref 5.949 V/V | met |
| fast_hot_low_supply | psrr | one version | psrr_1k 74.74 dB (met on the schematic) | vref_op_v 0.99237 V | met |
| fast_hot_low_supply | dac | one version | none | i_unit_na 13.0815 nA, err_worst_lsb 0.0477 LSB | ran, no row |
| slow_cold_low_rc | drift | one version | drift 16.33 ppm/C (met on the schematic), drift_stretch 16.33 ppm/C (met on the schematic, stretch) | code 31, vref_27_v 1.00047 V, dac_weight_flatness_pct 4.36 %, drift_asread_ppm 39.15 ppm/C | met |
| slow_cold_low_rc | powerup | one version | function_tt 1.0 (met on the schematic, binds at tt only), function 1.0 (met on the schematic), settling 126.5 us (met on the schematic), supply_current 29.736 uA (met on the schematic, binds at tt only) | code 31, offset_mv 0.0679 mV, vref_v 0.99974 V, t_rdy_us 131.51 us | met |
| slow_cold_low_rc | startup | one version | bias_startup 1.0 (met on the schematic), core_startup 1.0 (met on the schematic) | vref_f0_v 1.07283 V, vref_f63_v 0.92508 V, vref_s0_v 1.07283 V, vref_s63_v 0.92508 V | met |
| slow_cold_low_rc | amp | one version | strobe_gain 188.0 V/V (met on the schematic) | a1_db 46.81 dB, lsb_27_mv 0.3895 mV, lsb_shift_m40_pct 2.07 %, lsb_shift_125_pct 4.92 %, g2_minus_d1_mv 9.75 mV | met |
| slow_cold_low_rc | comp | one version | none | offset_mv -0.0029 mV, wrong_decisions 0, undecided 0, kick_rise_uv 1.916 uV, kick_fall_uv 5.025 uV | ran, no row |
| slow_cold_low_rc | loop | one version | phase_margin 63.1 deg (met on the schematic) | headroom_min_mv 41.2 mV, unity_gain_khz 450.36 kHz, g2_minus_d1_mv 9.88 mV | met |
| slow_cold_low_rc | noise | one version | noise 97.51 uVrms (met on the schematic) | gain_inp_vref 5.942 V/V | met |
| slow_cold_low_rc | psrr | one version | psrr_1k 66.73 dB (met on the schematic) | vref_op_v 0.99834 V | met |
| slow_cold_low_rc | dac | one version | none | i_unit_na 12.7941 nA, err_worst_lsb 0.0611 LSB | ran, no row |
| fast_hot_high_rc | drift | one version | drift 18.63 ppm/C (met on the schematic), drift_stretch 18.63 ppm/C (met on the schematic, stretch) | code 32, vref_27_v 0.99882 V, dac_weight_flatness_pct 1.55 %, drift_asread_ppm 42.89 ppm/C | met |
| fast_hot_high_rc | powerup | one version | function_tt 1.0 (met on the schematic, binds at tt only), function 1.0 (met on the schematic), settling 125.5 us (met on the schematic), supply_current 32.522 uA (met on the schematic, binds at tt only) | code 32, offset_mv 0.1715 mV, vref_v 0.99228 V, t_rdy_us 130.51 us | met |
| fast_hot_high_rc | startup | one version | bias_startup 1.0 (met on the schematic), core_startup 1.0 (met on the schematic) | vref_f0_v 1.06691 V, vref_f63_v 0.91801 V, vref_s0_v 1.06691 V, vref_s63_v 0.91801 V | met |
| fast_hot_high_rc | amp | one version | strobe_gain 96.9 V/V (missed on the schematic) | a1_db 41.85 dB, lsb_27_mv 0.3941 mV, lsb_shift_m40_pct 0.23 %, lsb_shift_125_pct 1.61 %, g2_minus_d1_mv 2.02 mV | missed |
| fast_hot_high_rc | comp | one version | none | offset_mv 0.0463 mV, wrong_decisions 0, undecided 0, kick_rise_uv 2.625 uV, kick_fall_uv 66.788 uV | ran, no row |
| fast_hot_high_rc | loop | one version | phase_margin 72.85 deg (met on the schematic) | headroom_min_mv 58.3 mV, unity_gain_khz 310.60 kHz, g2_minus_d1_mv 2.12 mV | met |
| fast_hot_high_rc | noise | one version | noise 90.32 uVrms (met on the schematic) | gain_inp_vref 5.942 V/V | met |
| fast_hot_high_rc | psrr | one version | psrr_1k 79.68 dB (met on the schematic) | vref_op_v 0.99228 V | met |
| fast_hot_high_rc | dac | one version | none | i_unit_na 13.0825 nA, err_worst_lsb 0.0465 LSB | ran, no row |
<!-- end of crossings -->

Two crossings found faults in earlier versions of the circuit. At slow_cold_low_rc the phase margin was 53.65 degrees until the Miller capacitor grew to 3.2 pF, and at fast_hot_low_supply the psrr deck's operating point fell into a false state until the deck solved such a point again from a raised gmin. Both crossings are now corners of the sign-off, so every row that holds at every corner runs there. At fast_hot_high_rc the gain at the strobe is 96.9 against 100, because the high bias resistor cuts the bias current. It is listed in signoff/pending as crossing_strobe_gain.


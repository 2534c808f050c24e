Design review of maycalref
==========================

The plan was reviewed before design work by reviewers who had no part in it and worked concrete failing cases through it. A second review of the plan added four cases (S-1 to S-4). The first circuit was then reviewed (DR-13 to DR-18), the plan that this changed was reviewed again (DR-19 to DR-23), and the plan as changed by the resulting design was given with the specification to one more reviewer (C-1 to C-4). The plan as changed again (the DAC's top bits, the Miller capacitor, BIAS_OK and the two added corners) was given with the specification to a fresh reviewer (R-1 to R-7). The landed design with its drawn core (commit 96e2ede) was then read and run by three reviewers, each hunting one kind of failure (DR-24 to DR-39) with single-block decks at one corner, and none of them ran the whole sign-off. The plan as changed for those findings (a shorter start phase, clock gating, the kit's cells from their layouts and the cal bench's window) was given with the specification to one more fresh reviewer (P-1 to P-3), who worked by hand. The plan as changed for the DAC's gate at power-up (an IDAC precharge in the bias block, then stopped by a detector that also held BIAS_OK low) was given with the specification to a fresh reviewer (I-1 to I-6), who ran decks of the bias block with ideal reference currents and the DAC's gate. The table below keeps every finding, its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Results quote the run that made them. "CI run" means `.ci/run` on a clean clone of commit 4b07400 with 8 cores and an empty HOME, which ended SIGNOFF OPEN with every failing row on the pending list; clean-clone runs of commits ebf5ce1 (before) and 688f0d0 (after) gave the same value for every row that they share. "Last CI run" means the same on commit 1423644, the present circuit on its schematic. Every figure in the findings up to R-7 is from the schematic in ngspice 45. From DR-24 on, the cal, drift and powerup figures come from runs with core_pnp, core_res and amp_pair extracted and every other block schematic. The margins table below gives the CI run of commit 85c21db (every row gave the same value as in the run of commit 8f7b689 except the cal bench's, now run with bypass, and the drift at slow_cold_low_rc, which now gives a value), in which core_pnp, core_res and amp_pair are simulated from their extracted layouts and the kit's cells from the kit's layouts, beside the worst figure of the last CI run on the schematic.

.. list-table:: Findings of the plan's review
   :header-rows: 1
   :widths: 6 26 10 22 36

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-1
     - A PMOS second stage on a ground-referenced first stage gives PSRR of about A1·β, 22 to 31 dB, and runs VBG to the rail at fast_hot.
     - blocks psrr_1k and function
     - NMOS common-source second stage with a PMOS current-source load on IBP.
     - psrr bench and the loop bench's Vds − Vdsat table. PSRR at 1 kHz is 80.86 dB at tt, 84.17 dB at slow_cold and 93.76 dB at fast_hot (psrr bench, CI run). The smallest Vds − Vdsat of any amplifier device is 268.9 mV at tt, 73.3 mV at slow_cold and 71.0 mV at fast_hot (loop bench, CI run).
   * - DR-2
     - Calibration nulls D2 = D1, but run mode needs D2 at the second-stage gate; the residual (VG2 − VD1)/A1 was 1.3 to 4 mV.
     - blocks offset_after_cal
     - The second stage runs at the mirror diode's current density, so G2 tracks D1. With the first stage of DR-20, A1 is 46.62, 46.34 and 42.77 dB at tt, slow_cold and fast_hot (amp bench), and (G2 − D1)/A1 is at most 41 uV, so the fallback of DR-21 is not needed.
     - powerup from EN without mismatch. The offset after calibration is 0.119 mV at tt, 0.162 mV at slow_cold and 0.100 mV at fast_hot, which includes the quantisation (powerup bench, CI run). G2 − D1 at the operating point is 5.33 mV at tt, 8.61 mV at slow_cold and 2.46 mV at fast_hot (loop bench, CI run).
   * - DR-3
     - A DAC unit current mirrored from the tail makes the input-referred weight PTAT, 0.78 to 1.33 of its 27 °C value.
     - blocks drift on mismatched parts
     - gm1 from the weak-inversion beta multiplier and IDAC as a VBE over res_high_po plus the PTAT current. The lvt pair runs nearer moderate inversion than planned (gm/I about 18 /V). With the 8 uA tail and the bleed of DR-20 the weight moves about +3% from 27 to 125 °C, still outside ±2% (review finding C-2).
     - drift bench, DAC weight at −40, 27 and 125 °C. Drift with the coefficient restored is 16.66, 19.09 and 15.84 ppm/°C at tt, slow_cold and fast_hot (CI run). The LSB at the input is 386.6, 387.0 and 397.9 uV at −40, 27 and 125 °C at tt, and the largest move from 27 °C is 2.83%, 2.90% and 3.03% at tt, slow_cold and fast_hot (drift bench, CI run). This misses the ±2% target and is listed in signoff/pending.
   * - DR-4
     - The resistor coefficient was read from an unused model line, which shifts the core by about 21 ppm/°C.
     - loses most of the drift margin
     - The drift bench shows what ngspice applies with a one-resistor probe and restores only the body's missing coefficient. The kit's sheet parameter cannot be altered in ngspice, so the core resistor cell's body_scale is stepped instead.
     - tests/meas.test expects 1.107 at −40 °C and 0.880 at 125 °C, and 0.780 fails: passed in make check. The drift bench checks its restored probe against the same procedure. The restored probe read 1.1057 at −40 °C and 0.8795 at 125 °C of its 25 °C value, against 0.9997 and 0.9984 as ngspice reads the kit (drift bench at tt).
   * - DR-5
     - With 63 units a side, corrections are odd multiples of the unit and one step is two units, so up to one LSB is left.
     - blocks offset_after_cal
     - A half-size unit steered by HALF, added to cal_dac and cal_seq (see S-1 for the rule).
     - seq_bench checks the final code and half from both ends and from twelve other required corrections (failures = 0, ends_converged = 2, signoff sim at tt), and the cal bench at fast_hot calibrates every one of its 20 draws to 0.24 mV or less (CI run).
   * - DR-6
     - With EN the only reset, a supply ramp with EN high calibrates a dead amplifier near 1.1 V.
     - blocks calibration at every power-up
     - BIAS_OK from the bias block; the sequencer's reset is EN and BIAS_OK, released through two flops. BIAS_OK rises at 1.454 V at tt, 1.486 V at slow_cold and 1.370 V at fast_hot in the bias block's deck.
     - powerup_ramp (100 us ramp, EN tied high), the project's row function_ramp. It calibrates at tt, slow_cold and fast_hot, with RDY at 206.51, 217.51 and 195.51 us, code 31 with HALF and 0.119, 0.162 and 0.100 mV after calibration (CI run). The first circuit's run at tt had ended in a false solution with VREF at −1100 V (DR-16).
   * - DR-7
     - A wrong-sign offset leaves the loop a stable low state, and a loop start that fires once leaves the part there.
     - blocks core_startup on real parts
     - loop_start injects while VBG is below a replica VBE plus about 0.2 V, re-arms below it, and pulls G2 down while it injects (a change of the plan, reviewed as R-1 below).
     - startup bench with the DAC at codes 0 and 63, ramps of 1 us and 1 ms. At first the 1 ms ramp with code 63 stayed in the low state at slow_cold (VREF 0.002 V, startup bench), because the low state turns the second stage fully on and the injector into VBG cannot beat it. loop_start now also pulls G2 down while it injects; every ramp and code then starts at the three corners, VREF 0.914 to 1.073 V (startup bench, CI run).
   * - DR-8
     - The whole-circuit transients were estimated at 50 minutes of CI on 8 cores.
     - blocks the CI aim of 30 minutes
     - The cal bench stops about 10 us after release, the startup bench runs without a clock, the top-level ramp is 100 us, and the transients use KLU.
     - CPU times of the CI run. One cal draw took 6 to 10.5 minutes with 8 runs sharing the 8 cores, 148 CPU-minutes for 16 draws at tt, and the two-case power-up took 60 minutes at tt while sharing the cores (signoff sim, before the clock was thinned around mid-swing). In the CI run on a clean clone with 8 cores, 70 minutes in, the cal bench had used 335.5 CPU-minutes for 53 of its 60 draws (longest 7.5), the power-up 142.3 for its three corners (longest 51.8), the drift bench 44.4 (longest 14.9), and loop, noise and psrr under 1 together (scripts/bench_times.tcl on that run's folders). These are the first circuit's figures; the figures after DR-17 and DR-18 are in the DR-8 row of the next table.
   * - DR-9
     - The noise budget used a gain of 8 and left out temperature and the mirror load.
     - uses most of the noise margin
     - Budget at 125 °C with the mirror load, pair near 150 um² a side, filter near 10 us. The 4:1 collector split lowers the gain to VREF to 5.9.
     - noise bench, vn_uvrms and the gain from INP to VREF. 85.54 uVrms at tt, 96.48 uVrms at slow_cold and 88.27 uVrms at fast_hot, with a gain from INP to VREF of 5.947, 5.936 and 5.952 (noise bench, CI run), against the 120 uVrms limit.
   * - DR-10
     - A clock stopped in hold leaves VBG on the held gate (minor).
     - minor
     - None in hardware. CLK must run from EN until RDY, which the README states.
     - seq_bench stops the clock in hold and checks that RDY stays low (passed, signoff sim at tt).
   * - DR-11
     - An NMOS-input StrongARM cannot sense D1 and D2 near 0.35 V at fast_hot.
     - would block calibration at fast_hot
     - PMOS-input StrongARM with an SR latch. It decides ±0.1 mV right at 0.3 and 0.7 V common mode at the three corners in the comparator's own deck.
     - cal bench at fast_hot: 20 draws calibrate to 0.007 to 0.238 mV (CI run).
   * - DR-12
     - The tail has about 0.13 V at slow_cold 1.62 V.
     - minor
     - Target of Vds − Vdsat at least 50 mV for every amplifier device; the tail may sit in weak inversion.
     - loop bench's Vds − Vdsat table at slow_cold and fast_hot. The smallest margin is 73.3 mV at slow_cold and 71.0 mV at fast_hot (loop bench, CI run), above the 50 mV target. In the last CI run the smallest is 41.2 mV at slow_cold_low_rc, below the target, which signoff/pending lists as tail_headroom (R-2).

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 30 12 52

   * - Case
     - Failing case
     - Status
     - Resolution
   * - S-1
     - Setting HALF from the last decision leaves up to one LSB, because after keep-or-clear the remainder always lies between 0 and 1 LSB above the code.
     - fixed
     - cal_seq keeps HALF at 0 through the search and always sets it after the sixth decision. seq_bench checks that the final DAC value lies within half an LSB of the required correction for fourteen required codes, among them 0, 63 and 42.75 (worst case exactly 0.5 LSB), and passed (signoff sim at tt).
   * - S-2
     - Drift, PSRR and noise are judged near mid-scale, where DAC weight errors cancel; a 12 mV correction with a ±2% weight drift adds 26 ppm/°C.
     - drift and noise met; PSRR open at slow_cold and slow_cold_low_rc
     - The unbalanced bench repeats the three with bench copies of the pair offset by +11 and −11 mV (a threshold shift of one side), each calibrated at 27 °C with its code held, and the project's rows unbalanced_drift, unbalanced_psrr_1k and unbalanced_noise take the worse copy. Over the five sign-off corners the drift is at most 37.29 ppm/°C and the noise at most 104.42 uVrms, but the PSRR is 37.55 dB at slow_cold and 31.13 dB at slow_cold_low_rc against 45 dB, because the tail keeps too little headroom there and its current rises far faster with VDD than the DAC's current (signoff sim of the unbalanced bench at each corner). Five attempts are recorded in the design notes, and the row is listed in signoff/pending. The weight itself still moves up to 3.08% at the specification's three corners and 4.92% at slow_cold_low_rc (amp bench, C-2).
   * - S-3
     - A 100 us ramp cannot show BIAS_OK asserting too early; a 10 ms ramp would calibrate near 1.06 V.
     - fixed
     - powerup_low holds VDD 30 mV above the BIAS_OK trip measured at the same corner (1.4552, 1.4792 and 1.3863 V at tt, slow_cold and fast_hot) from EN until RDY, then raises it in 5 us, and calibrates at the three corners with 0.171, 0.047 and 0.185 mV at the pins after the raise (signoff sim). Its first runs exposed a BIAS_OK pulse at EN, which is fixed in the bias block. The project's row function_low_supply holds it at every corner.
   * - S-4
     - A reference stuck in its low state passes the function and offset rows, because E1 = Y with both PNPs off.
     - fixed
     - powerup prints calibrated = 0 and cal fails unless the final VREF lies between 0.9 and 1.1 V (meas/powerup.tcl, meas/cal.tcl).

.. list-table:: Review of the change to loop_start (G2 pull-down)
   :header-rows: 1
   :widths: 6 34 10 50

   * - Finding
     - Failing case
     - Severity
     - Resolution
   * - R-1a
     - The pull-down does not act exactly while the injector conducts: at slow_cold the injector is below 100 nA once KICK_B passes 0.54 V, but the inverter trips at 0.77 V, and at fast_hot the order is reversed. Both actions lift VBG, so no function fails.
     - low
     - Accepted. The design notes describe the pull-down as acting inside the injection window, and no bench assumes the two coincide.
   * - R-1b
     - The plan's port table and block diagram do not show G2 on loop_start.
     - low
     - The port change is recorded in the design notes (Ports changed from the plan) and in the README's block diagram.
   * - R-1c
     - The off pull-down leaks 10 to 11 pA into the held G2 at fast_hot, which moves VBG by I·t/Cc, about 0.15 mV over 30 us with the 2 pF Cc.
     - low
     - Accepted within the 1 mV hold-droop target. Moving the pull-down to the D2 side of the hold switch would remove it and is kept as the fix if extraction adds droop.

The reviewer found harmless, with device-level operating points of its own: firing during hold (the held VBG stays 50 to 100 mV above the threshold), re-arming and chatter near the threshold (offsets under about 20 mV, the DAC's range, cannot hold VBG there), supply steps in run mode, the power-up from EN and the 100 us ramp, the DAC at either end, and phase margin, noise and supply current in run mode. It did not run the project's netlists or mismatch draws of loop_start.

.. list-table:: Review of the first circuit and of the plan that it changed
   :header-rows: 1
   :widths: 6 26 10 22 36

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-13
     - With hold open, D2 (about 0.4 pF and 3.7 MΩ) had not settled when the comparator strobed, so large steps from a rail flipped decisions, and 5 of 18 draws read 0.46 to 0.78 mV.
     - blocks offset_after_cal
     - An nfet_01v8 equaliser from D2 to D1 in amp, closed for the clock that sets each trial, then 2 us of development before the strobe. eq and cmp_clk are never high together.
     - seq_bench checks at every change of either line that eq and cmp_clk are never high together, that half a clock separates them, that eq is high once before each strobe and that D2 develops for at least 1.9 us (failures = 0, signoff sim at tt). The cal bench prints D2 − D1 before each strobe and whether the decision followed its sign: every decision of the nominal run followed it (cal bench, signoff sim --samples 0 at tt), and so did 358 of the 360 decisions of the 60 draws of the CI run (DR-22). With bench copies of the pair about 11 mV off in each direction (`make cal-rails`), the search converged from the rails to code 3 and code 60 with HALF, 0.143 mV and 0.003 mV after calibration from 11.1 mV and 11.0 mV before, and each of the twelve decisions followed the sign of D2 − D1, at 5 to 589 mV (cal bench at tt, signoff sim --samples 0).
   * - DR-14
     - A1 of 42.6 dB at tt and 38.6 dB at fast_hot with a comparator of about 10 mV rms gave 0.26 mV at the input in the worst of 20 draws.
     - blocks offset_after_cal at fast_hot
     - The comparator's preamplifier pair sets its offset at about 2.3 mV rms, and the first stage was rebuilt for gain at the strobe (DR-20).
     - comp bench over 20 draws: a spread of 2.38, 2.43 and 2.33 mV (sigma) at tt, slow_cold and fast_hot (CI run, the project's row comp_offset at 3 mV), worst draw 4.93 mV, and every ±0.1 mV decision right without mismatch (signoff sim --samples 0 at each corner). A1 is 46.62, 46.34 and 42.77 dB at tt, slow_cold and fast_hot (amp bench, signoff sim), so A1 misses 46 dB at fast_hot, which is listed in signoff/pending. The figure that the decision sees is the gain at the strobe (DR-20).
   * - DR-15
     - With the trapezoidal rule the comparator's floating tail rang to −3.3 V and 4 of 8 decisions were wrong.
     - every whole-circuit figure untrustworthy
     - method=gear in the sign-off configuration's [spice] options, for every run.
     - The powerup, powerup_ramp and cal measurements fail a run whose comparator tail leaves −0.3 V to VDD + 0.3 V at any time. No run of this round left it (signoff sim of powerup and powerup_ramp at the three corners, cal over 20 draws at each corner). A PMOS gate capacitor on the tail keeps it at or above −0.014 V in the comparator's own deck at fast_hot, where it had reached −0.47 V.
   * - DR-16
     - res_xhigh_po's body turns negative above about 54 V a unit, so one bad Newton iterate runs the core away to −1100 V or 3e5 V.
     - blocks function_tt and function
     - Gear, and every whole-circuit run fails when VBG, VOUT_RAW or VREF leaves −0.3 V to VDD + 0.3 V at any time, printing the node, value and time.
     - The xhigh_unit bench reads one unit at 23.87 kΩ at 1 V, 2.62 kΩ at 54 V and −2.48 kΩ at 55 V (signoff sim at tt). No powerup, powerup_ramp or cal run of this round left the window.
   * - DR-17
     - The sequencer as 1,174 transistors cost three quarters of every run, and ngspice flipped its flip-flops in single steps across clock edges.
     - blocks the CI aim and function_tt
     - The powerup benches run the same gate netlist in Icarus under d_cosim, behind a kit buf_1 on VDD at every pin between the analog level and the sequencer, with a pulse clock of 5 ns edges. Each power-up case is its own run, because a d_cosim instance cannot be reset or doubled in one ngspice run.
     - powerup from EN calibrates at tt, slow_cold and fast_hot (code 31 with HALF, 0.119, 0.162 and 0.100 mV, RDY at 130.5, 131.5 and 130.5 us), and so does powerup_ramp (RDY at 206.5, 217.5 and 195.5 us), signoff sim at each corner. A run of powerup took 91 s of ngspice's own elapsed time at tt on a lightly loaded machine, and powerup_ramp 123 s, against about 1 CPU minute planned. In the CI run the three runs of powerup took 5.7 minutes of ngspice's own elapsed time (longest 2.0) and those of powerup_ramp 5.7 (longest 2.1), with a peak of 311 MB a run.
   * - DR-18
     - The DAC's 259 repeated devices cost about a quarter of every run.
     - CPU only
     - One fingered device a bit, one for the diode and one for the half unit, 36 devices in all. The kit's mismatch scales as 1/sqrt(W·L·mult) with W the total width, and nf has no effect, so a fingered bit has its repeated units' statistics.
     - dac bench over 20 draws at tt, the same seeds for both DACs: each bit's spread in LSB went from 0.061, 0.042, 0.038, 0.018, 0.012 and 0.008 (bits 5 to 0) and 0.006 (half) to 0.056, 0.036, 0.029, 0.019, 0.010, 0.010 and 0.007. A DAC-only draw took 7.8 s of ngspice time with the old DAC and 0.83 s with the new one. Because the kit applies its width-dependent threshold term to the whole width, bit 5 carries +0.062 LSB at slow_cold and −0.047 LSB at fast_hot, about 0.023 mV at the input and inside the DNL budget.
   * - DR-19
     - A StrongARM sized for 3 mV rms kicks D2 by 85 to 240 mV before it decides.
     - critical for offset_after_cal
     - A continuous-time preamplifier of two stages ahead of the first-cut StrongARM. The first stage (lvt W=30 L=2 pair, weak-inversion diode loads with cross-coupled nfets at 0.85 of their width) gains about 5 to 8, and the second stage with 100 fF MIM loads takes the StrongARM's reset step.
     - comp bench: the kick at the strobe's rise and fall is at most 15 uV at tt and 78 uV at fast_hot on D2 − D1 through the real source impedances (20 draws at each corner, signoff sim), and the input capacitance is 42 to 73 fF. In the cal bench, D2 − D1 moved by at most 0.055 mV in the nanosecond after a strobe edge, which is under 0.5 uV at the input (nominal run at tt).
   * - DR-20
     - The comparator's offset is divided by the gain at the strobe, A1·(1 − exp(−t/τ)), which never exceeds gm1·t/C_D2, and was 46 to 89 at fast_hot.
     - serious for offset_after_cal at fast_hot
     - gm1/C_D2 was raised: an 8 uA tail, a 2 uA bleed a side at the cascode sources, and an lvt mirror with a quarter of the former drain width on D2.
     - amp bench with the comparator on D1 and D2: gain at the strobe 172.7, 163.6 and 113.9 at tt, slow_cold and fast_hot (CI run, the project's row strobe_gain at 100; it was 69.0, 55.9 and 51.5), gm1/C_D2 188, 166 and 153 a us (signoff sim at each corner).
   * - DR-21
     - The fallback for a systematic offset, comparing against the held G2, fails with the equaliser.
     - latent
     - Not needed. G2 − D1 is 5.3, 8.6 and 2.5 mV at tt, slow_cold and fast_hot (loop bench), so (G2 − D1)/A1 is at most 41 uV, under its 0.05 mV budget. A replica of G2 stays the fallback.
     - loop and amp benches at the three corners (signoff sim), and the cal bench without mismatch: 0.119 mV after calibration at tt, which includes the quantisation.
   * - DR-22
     - The offset row names the sequencer on transistors.
     - serious
     - The cal bench, and only it among the rows' benches, uses the transistor view, with its clock as one PWL without a repeat. The drift bench, whose sweeps reset the circuit, calibrates on the digital view in a run of its own and sweeps the held copy in a second run.
     - The cal bench's netlist holds cal_seq's kit cells as transistors. Over its 20 fixed-seed draws the offset after calibration is 0.009 to 0.188 mV at tt (mean 0.104), 0.008 to 0.258 mV at slow_cold (mean 0.120) and 0.007 to 0.238 mV at fast_hot (mean 0.107), from offsets before calibration of up to 2.69 mV (CI run), so offset_after_cal is met at every corner and the worst draw (slow_cold, seed 17) is inside the 0.3 mV budget. Of the 360 decisions, two went against the sign of D2 − D1, at −0.54 mV (slow_cold, seed 17) and +3.16 mV (slow_cold, seed 2), which is the comparator's own offset (2.4 mV rms at its pins) and 3 and 19 uV at the amplifier's input. The 60 runs took 252.8 minutes of ngspice's own elapsed time, 4.2 a run (longest 5.4) against about 4 planned, with a peak of 948 MB a run. In the last CI run the offset after calibration is 0.005 to 0.220 mV at tt (worst seed 17, 0.806 mV before), 0.001 to 0.251 mV at slow_cold (worst seed 19, 0.554 mV before) and 0.000 to 0.215 mV at fast_hot (worst seed 17, 0.845 mV before) over 20 draws, and 0.006 to 0.103 mV at slow_cold_low_rc (worst seed 3) and 0.006 to 0.126 mV at fast_hot_low_supply (worst seed 9) over 10, from offsets before calibration of up to 2.48, 2.49, 2.44, 2.46 and 2.46 mV at those corners.
   * - DR-23
     - The digital view cannot show why the first circuit once ran its sequence twice.
     - serious until explained
     - Reproduced the power-up at tt on the transistor view with rst_n, BIAS_OK, both synchroniser flops and the state logged at every clock edge (`make powerup-transistor`).
     - rst_n and the synchronised reset never fell, the state went through every phase once, and RDY rose at 130.503 us against 130.506 us in the digital view, with code 31 and HALF in both. With the former repeated PWL clock ngspice stepped up to 12.2 ns across 20 clock crossings and the counter lost one clock and gained another (code 30). The double run is recorded as a numerical artefact of the clock, without BIAS_OK hysteresis; the full double run was not reproduced. Both runs took 786 s and 430 s of ngspice time.
   * - DR-8
     - The whole-circuit transients were estimated at 50 minutes of CI on 8 cores.
     - blocks the CI aim of 30 minutes
     - Digital view in the powerup benches, fingered DAC, the startup bench without a clock, and KLU in the transients.
     - In the CI run the sign-off took 2253 s (38 minutes) on 8 cores, with 294 minutes of ngspice's own elapsed time over its runs: cal 232.4 for 60 draws (4.7 the longest), drift 28.2 for 3 (9.5 the longest, its calibration now on the transistor view), comp 18.2 for 60, powerup 4.9 and powerup_ramp 5.8 for 3 each, startup 2.8, amp 1.4, and loop, noise and psrr 0.3 together. Peak memory a run was 1066 MB (drift) and 948 MB (cal), under 1.5 GB. The first circuit's CI had taken 72 minutes. CI still exceeds the 30-minute aim, recorded in signoff/pending as ci_time.

.. list-table:: Smaller findings of the two reviews
   :header-rows: 1
   :widths: 30 30 40

   * - Finding
     - Fix
     - Test or run, and result
   * - The drift bench calibrates one instance and holds the code on another, which is wrong for a random mismatch draw.
     - Not changed yet. The drift row runs without mismatch, where the two instances are equal.
     - The drift-per-draw run that must hold the code on the instance that calibrated is not built; it is listed with the unbalanced-pair cases in signoff/pending.
   * - Operating-point benches leave the comparator's NAND latch metastable with about 39 uA of crowbar current.
     - .nodeset of the latch's Q and Q_B in the loop, noise, psrr and drift benches. No current is taken from an operating point.
     - loop, noise and psrr at tt (signoff sim) converge with the latch set.
   * - The psrr bench drove the switch gates and the code from a quiet source.
     - The lines are driven by kit buf_2 cells on the rippled VDD from a conb_1 tie cell, as the sequencer's boundary buffers drive them.
     - psrr at 1 kHz is 74.4 dB at tt with the kit cells, against 73.8 dB before (signoff sim).
   * - The comparator line of the offset budget follows from 3 mV over a gain of 100 at the strobe.
     - The comparator's spread is 2.33 to 2.43 mV and the gain at the strobe 114 or more, so its share is at most 0.02 mV rms.
     - comp and amp benches, above.
   * - Release and run are 66 clocks, so the settling margin is 6 us.
     - None needed. EN to settled is 125.5 us at tt, 126.5 us at slow_cold and 125.5 us at fast_hot against 200 us.
     - powerup bench at each corner (signoff sim).
   * - Repeated units stay the rule for units drawn apart, and a DAC bit is one device with fingers.
     - Kept: the core's resistors, PNPs and the pair are repeated instances, the DAC bits are fingered.
     - cells/core_res.spice and cells/core_pnp.spice hold repeated instances, cells/cal_dac.spice fingered bits (make check-generated).

.. list-table:: Review of the changed plan (first stage, fingered DAC, two-stage comparator preamplifier, half-clock strobe, boundary cells)
   :header-rows: 1
   :widths: 6 34 10 22 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C-1
     - At slow_cold the DAC's step across mid-scale (code 31 to 32) is 28.09 nA against 25.59 nA, because the kit scales its corner threshold shift by 0.035·7/w + 0.965 with w the device's total width (1.0875 for the half unit, 1.0263 for bit 0, 0.967 for the diode). The worst residual after the half unit is then 0.243 mV, and 0.342 mV in the worst of 30 draws of the sinks, against 0.195 mV budgeted. With the systematic 0.040 mV and a comparator term of 0.04 mV at 2σ, a draw whose offset lands at the top of the mid-scale interval reaches 0.42 mV.
     - medium, offset budget overspent and yield at risk
     - Partly fixed. Bits 5 and 4 now have 62 and 31 fingers, so no bit outweighs the lower bits plus one LSB and the carries into them are half an LSB. The worst step at slow_cold is now bit 3's, 1.055 LSB without mismatch and 1.153 LSB in the worst of 20 draws, and the residual after the half unit is 0.228 and 0.258 mV against 0.342 mV before (dac bench). 63 and 31 fingers left 0.264 mV. The budget line of 0.195 mV lies below half an LSB at slow_cold (0.197 mV), so it cannot be met by the carries alone, and dac_carry_step stays listed.
     - The dac bench prints each carry step in LSB and the worst residual after the half unit at the input (20 draws at slow_cold, signoff sim).
   * - C-2
     - The DAC's weight at the input moves +3.2 to +3.4% from 27 to 125 °C (amp bench). For a 4.2 mV correction (3σ of the offset) the error at 125 °C is 0.14 mV at the input, 0.83 mV at VREF with the gain of 5.95, about 5 ppm/°C of drift, and about 14 ppm/°C at the range's end. The drift row runs without mismatch and cannot see it.
     - low to medium
     - Open. R2 of IDAC 3.5% lower balances the two ends, and the weight now moves +2.89, +2.98 and +3.08% to 125 °C and +0.12, +2.88 and −1.62% to −40 °C at tt, slow_cold and fast_hot (amp bench). A shorter R2 flattened the slope with the fifth tail attempt of the design notes (+1.97 and +0.13% at tt with eight segments of L=320 against +4.58 and −1.83% with L=410) but not the spread between corners. IDAC's own shape is nearly the same at every corner, so the rest comes from the amplifier's headroom (the tail near triode at slow_cold, the pair and cascode at 125 °C) and cannot be trimmed out in IDAC. Listed in signoff/pending as dac_weight_flatness.
     - amp bench lsb_shift_125_pct and lsb_shift_m40_pct at the three corners. With ±11 mV corrections the two copies of the unbalanced bench drift by 13.75 and 30.24 ppm/°C at tt (signoff sim) against the balanced drift bench's figure in the results table, the weight's share of the drift.
   * - C-3
     - A1 is 42.77 dB at fast_hot against the 46 dB target, and the gain at the strobe there is 113.9, 14% above its 100.
     - low
     - Open. A1 is now 42.31 dB at fast_hot (amp bench, signoff sim). A longer cascode would raise A1 but moved the DAC weight by 13.7% at 125 °C when tried, because the pair left saturation. Listed in signoff/pending as first_stage_gain. The gain at the strobe, the figure that the offset depends on (DR-20), is held by the project's row strobe_gain.
     - amp bench a1_db and strobe_gain at fast_hot. With the DAC balanced exactly at the bench's code the gain at the strobe there is 106.2 (signoff sim), and 96.9 at the crossing of ff, 1.98 V and 125 °C with high passives (listed, see the crossings below).
   * - C-4
     - The DAC depends on ngspice's compatibility mode. Without it, model bins are picked by total width, and bit 0 carries 0.81, 0.78 and 0.85 of nominal at tt, ss −40 °C and ff 125 °C, against 1.00, 0.975 and 1.016 in the mode that signoff sets (ngbehavior=hsa).
     - low, sign-off unaffected
     - Stated in the README: every deck must run with ngbehavior=hsa, as signoff's runs do. Wider fingers (W = 8 um) would remove the dependence, but they loaded D1 and D2 so much that the gain at the strobe fell to 100.4 at fast_hot (amp bench), so the fingers stay at W = 2 um.
     - The reviewer's own decks in both modes.

The reviewer also worked by hand through the sequencer's RTL (eq from S to S+1, development from S+1 to S+3, cmp_clk from S+3 to S+3.5, decision at S+4, release at S+24, hold closing at S+26, RDY at S+90, 126 clocks from rst_n) and found no fault in it, nor in stability, headroom, start-up, noise or PSRR at slow_cold and fast_hot (its own signoff sim runs). It recomputed the supply current at tt as about 30.3 uA (first stage 9 uA with the bleed reference, comparator about 3 uA on its own), over the 30 uA target and under the 60 uA limit. Two suspected cases were checked in the project: powerup_ramp now runs to 245 us, 27.5 us after RDY at slow_cold, and the drift bench now fails when HALF is low at the time it reads the code.

.. list-table:: Review of the plan as changed again (DAC top bits, Miller capacitor, BIAS_OK, IDAC trim, added corners)
   :header-rows: 1
   :widths: 6 34 10 22 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R-1
     - A part whose pair is 2.5 mV off, held at the code it calibrates to (26 with HALF), reads 43.92 dB of PSRR at 1 kHz at slow_cold_low_rc against 45 dB. The psrr bench holds mid-scale and reads 66.71 dB there.
     - high, fails a row of the specification on a plausible part
     - Open, listed in signoff/pending as psrr_with_offset. A tail on a diode of its own gave 55.56 dB, but it started a few us after EN and let VBG overshoot, so it was not kept (design notes, Unbalanced pair).
     - The reviewer's psrr deck with code 26 and HALF and a 2.5 mV copy of the pair at slow_cold_low_rc (signoff sim). The unbalanced bench's 11 mV copies bound this case from above at every corner.
   * - R-2
     - The tail keeps 41.2 mV over its saturation voltage at slow_cold_low_rc (Vds 183 mV, Vdsat 142 mV), against the plan's 50 mV, and no pending entry named it.
     - medium, root of R-1 and R-3
     - Open, listed in signoff/pending as tail_headroom. The tail of R-1's attempt kept 133.9 mV there.
     - loop bench headroom_min_mv at slow_cold_low_rc (signoff sim).
   * - R-3
     - The 2.5 mV part, calibrated on the held supply of powerup_low at slow_cold_low_rc (1.5289 V), reads 0.457 mV after the raise, because the DAC's weight at the held supply is 21% higher.
     - high, fails the project's function_low_supply on a plausible part
     - Open, listed in signoff/pending as low_supply_with_offset. The tail of R-1's attempt gave 0.061 mV after the raise (code 25 with HALF).
     - powerup_low at slow_cold_low_rc with the 2.5 mV copy (signoff sim).
   * - R-4
     - At slow_cold on the held supply (1.5092 V) the gain at the strobe reads 38.3 on the positive side against 100, and G2 − D1 grows from 8.3 to 23 mV.
     - low, eats offset margin at the held supply
     - Not changed. In the reviewer's run the 2.5 mV part calibrated there to 0.324 mV on the held supply and 0.078 mV after the raise. Only the positive side reads low, which points to D2's swing at the amp bench's fixed code rather than to gm1, although this was not traced further.
     - The reviewer's amp bench at 1.5092 V and powerup_low at slow_cold with the 2.5 mV copy (signoff sim).
   * - R-5
     - The DAC's weight moves +4.92% to 125 °C and +2.07% to −40 °C at slow_cold_low_rc, and the pending entry quoted only the three original corners.
     - low, drift rows still met
     - Open. dac_weight_flatness in signoff/pending now gives the figures at slow_cold_low_rc too. The tail of R-1's attempt brought them to +4.13% and +1.34%.
     - amp bench at slow_cold_low_rc (signoff sim).
   * - R-6
     - offset_after_cal and comp_offset are not judged at the two added corners, although slow_cold_low_rc has the least headroom and fast_hot_low_supply the least gain at the strobe (105.4).
     - medium, no mismatch evidence at the worst corners
     - Fixed. comp_offset now names all five corners, and the project's row offset_after_cal_crossings runs 10 fixed-seed draws of the cal bench at the two added corners.
     - Last CI run: offset_after_cal_crossings at most 0.103 and 0.126 mV. That run judged comp_offset at tt alone (2.384 mV), because no corners were named yet; `signoff sim` of the other four corners gave 2.427, 2.332, 2.429 and 2.357 mV.
   * - R-7
     - A supply dip below the falling BIAS_OK trip after RDY resets the sequencer, and if CLK has stopped the part stays uncalibrated with RDY low.
     - low, outside the specified supply range
     - The README's pin table and operation section now say that CLK must run again whenever RDY falls while EN is high.
     - None; the trip and its hysteresis are measured by powerup_low.

The reviewer also worked these cases and found them harmless: the phase margin at slow_cold_low_rc with the 3.2 pF Cc (63.1°), start-up at slow_cold with the DAC at codes 0 and 63 on 1 us and 1 ms ramps, the G2 pull-down against VBG's rise through Cc, hold droop with the larger Cc (about 0.10 mV), the short bits 5 and 4 (monotonic, and the search converges), the half unit, the sequencer's timing, the equaliser's charge, the and2 reset, fast supply steps inside 1.62 to 1.98 V, the comparator preamplifier's headroom and the bleed's mismatch over temperature. It ran no mismatch draws, nothing at fast_hot_low_supply, and no cal, drift, noise, powerup or powerup_ramp bench.

.. list-table:: Review of the corners, the mismatch runs and the drawn core
   :header-rows: 1
   :widths: 6 34 10 22 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-24
     - Draws 6 and 18 of the cal bench at fast_hot give no value (CI run of commit 52c8a93). In draw 18 a count flop's Q fell from 1.98 to 1.13 V within one 0.16 ns step while its clock was still low, and the next edge captured the wrong value. In draw 6 count bit 3 dropped the same way, the count went from 15 to 8 and hold rose 8 clocks late. A single dfrtp_1 with draw 18's device values toggles correctly, and the same deck counts correctly with reltol=1e-4 or chgtol=1e-16 at about twice the cost. The kit's cell netlist has no junction areas or wire capacitance, so the cells' internal nodes hold 2 to 4 fC, below ngspice's default chgtol of 10 fC, and the step control never checks them.
     - critical, offset_after_cal has no value at fast_hot
     - Fixed. Every configuration simulates the kit's cells from their own layouts, extracted by signoff with capacitance only (benches/kit_cells.toml), and the transistor-view clock keeps its points every 0.5 ns around mid-swing. Rerun alone, draws 18 and 6 at fast_hot count right with the extraction (codes 33 and 29), as with chgtol=1e-15 or 1e-16 at 1.7 to 2.5 times the iterations, while the extraction costs what the miscounting netlist did (design notes, counting on the transistor view). The design review's case P-2 shows that the extraction alone does not make the step control check the inner nodes, so every transistor-view run checks its sequence clock by clock against the RTL.
     - Draws 6 and 18 at fast_hot rerun alone with each remedy (design notes). The rows cal_sequence (20 draws at tt, slow_cold and fast_hot) and cal_sequence_crossings (10 draws at the two added corners) hold seq_errors at 0. In the CI run of commit 85c21db every one of the 80 cal draws counted right (seq_errors 0), as did the drift bench's calibration at all five corners, which then ran on the transistor view and now runs on the digital view, and offset_after_cal is met with every draw valid, worst 0.2650 mV (slow_cold_low_rc, seed 9), and 0.2428 mV at the corners of the specification (slow_cold, seed 3). In the CI run of commit 625430e, which reads each offset over 2 to 4 us after release, every draw counted right again, worst 0.2593 mV (fast_hot_low_supply, seed 10) and 0.2549 mV at the corners of the specification (slow_cold, seed 3).
   * - DR-25
     - The cal bench ends every draw at a fixed time, so a draw whose release came after 70 us was void instead of failed, and its cause, a miscount (DR-24), was reported as a fault of the run window. Draw 6 at fast_hot, whose hold rose late, was void in the CI run of commit 52c8a93.
     - high, a miscounting draw reads as void, not failed
     - Fixed. EN rises early, and the cal run stops 6 us after HALF rises, 4 us after the hold switch closes, or at 100 us if HALF never rises. The sequence check prints seq_errors and the first wrong clock, so a miscounted draw fails cal_sequence with its figure instead of leaving offset_after_cal void.
     - A draw with a clock of two points an edge kept a DAC bit against its decision and printed seq_errors 36 with its first wrong clock (52), and draws that never held ran to 100 us and printed seq_errors of 131 to 133 (design notes). In the CI run of commit 69d996b the hold switch closed 46.5 to 48.5 us into each draw, and no draw was void.
   * - DR-26
     - The sign-off took 77 minutes on 8 cores against the 30-minute aim, and its 80 cal draws took 428 of the 590 bench minutes, 5.3 minutes a draw (CI run of commit 52c8a93). Of a draw's time points, 81% fall in the 20 ns after each of its 156 clock edges, and 1,227 of its 1,526 MOSFETs are the sequencer's. Every row without a corner list of its own runs at all five corners. A fix for DR-24 that doubled the cost of a draw would take CI near its 120-minute limit.
     - medium, over the aim now and near the limit once DR-24 is fixed
     - EN at 0.1 us, the run ending 8 us (now 4 us) after release, a start phase of 16 clocks instead of 32 (design review P-1), the idle state and DAC flops behind clock gates, and the extraction of DR-24 in place of tighter tolerances, which would have cost 1.7 times the iterations. ngspice's bypass saved about 13% more, but with EN at 0.1 us one of 20 draws at fast_hot then ran away during the start-up. With EN at 1 us the cal deck uses bypass again, and the clock has no point ahead of its edges. A clock of three points an edge saved 18% but miscounted, steps of up to 500 ns between edges miscounted one draw, and trtol 15 saved about 20% of a draw's iterations but miscounted one of six draws at tt (design notes). The drift bench calibrates on the digital view and sweeps the held copy alone, and the unbalanced bench's calibrations end 3 us after HALF. Every row, corner and draw still runs in CI.
     - The sign-off took 4336 s (72 minutes) in the CI run of commit 69d996b on a clean clone, against 77 minutes before. In the CI run of commit 85c21db it took 7770 s on a slower machine, whose speed varied by a quarter within the day, with its 80 cal draws at 591.4 of 993.0 bench minutes, and in the CI run of commit 625430e 6954 s, with 566.4 of 888.3 bench minutes, 3.5 minutes inside CI's own stop for the whole of .ci/run. The 60-minute bound is still missed and ci_time stays listed. Nine attempts are recorded in the design notes' section on sign-off time.
   * - DR-27
     - `make cal-rails` drops the exit status of `signoff sim`, CI's bench-times step always passes, and a row listed whole in signoff/pending hides a new draw over its limit at another corner.
     - high, a failing run can pass
     - Fixed. `make cal-rails` fails when either side's `signoff sim` or its display fails, and scripts/bench_times.tcl fails CI when it cannot read a run's time. offset_after_cal has left signoff/pending, and unbalanced_psrr_1k is split, so that its pending entry (unbalanced_psrr_1k_cold) covers only slow_cold and slow_cold_low_rc. signoff keys a pending row by the row's name, so a locked row cannot be listed for one corner only.
     - tests/bench_times.test (an unreadable time fails). The CI run of commit 69d996b read a time for every ngspice run.
   * - DR-28
     - At slow_cold_low_rc the 1.62 V supply splits into VBE1 0.822 V, the pair's Vgs 0.615 V and the tail's Vds 0.183 V, and the W=2 L=2 tail unit's Vdsat is 142 mV. The tail current moves about 50%/V with VDD against 17%/V for IDAC, so a part offset by 2.5 mV reads 43.92 dB and one offset by 11 mV 31.13 dB of PSRR at 1 kHz, against 45 dB.
     - high, fails psrr_1k on a plausible part
     - Every IBP unit at W=8 L=2 on one gate net, which the review puts at 104 mV or more of headroom at every corner and 48.09 dB at slow_cold with the 11 mV offset. The supply dependence left is the bias's own, 12.8%/V. Not built yet. Listed in signoff/pending as tail_headroom, psrr_with_offset and unbalanced_psrr_1k.
     - The tail's 41.2 mV over Vdsat is the loop bench's headroom_min_mv at slow_cold_low_rc (last CI run). The 2.5 mV part is R-1's psrr deck (signoff sim), and the 11 mV part the unbalanced bench (CI run of commit 52c8a93). The voltage split and the supply slopes are from the review's own decks. Once built, the loop bench's headroom and the unbalanced bench's PSRR at every corner, and the psrr deck with the 2.5 mV part.
   * - DR-29
     - The DAC sinks its current at D1 and D2, below the cascodes. From 27 to 125 °C at slow_cold_low_rc the share of the pair's signal current that passes the cascode falls from 0.946 to 0.903, and the DAC's weight at the input moves +4.85%.
     - medium, the root of dac_weight_flatness
     - Inject the DAC's current at PAIR_D1 and PAIR_D2, beside the bleed, which the review puts at +0.49% and −1.02% at that corner, and which also raises gm1/C_D2. Not built yet. Listed in signoff/pending as dac_weight_flatness.
     - The review's own deck at slow_cold_low_rc. The amp bench there read +4.92% (signoff sim, R-5). Once built, the amp bench's lsb_shift_125_pct, lsb_shift_m40_pct and strobe_gain at every corner.
   * - DR-30
     - The kit's delvto width term takes the total width of a fingered bit, while each finger is W=2 in silicon. Repeated W=2 units give a worst carry step of 1.0006 LSB against the fingered bits' 1.055 LSB at slow_cold. The residual budget of 0.195 mV lies below half an LSB, so no DAC can meet it.
     - low, a model artefact and a budget line that cannot be met
     - Judge the carry step as silicon has it, and budget the residual as half an LSB plus the DNL. Not built yet. Listed in signoff/pending as dac_carry_step.
     - The dac bench at slow_cold read 1.055 LSB without mismatch and 1.153 LSB in the worst of 20 draws (signoff sim, C-1), and the review's own deck with repeated units read 1.0006 LSB. Once built, the dac bench's carry steps with the width of one finger, against the restated budget.
   * - DR-31
     - The supply current at tt is 30.1 uA, of which the comparator draws 3.0 uA and loop_start 2.98 uA, and neither needs its full current after calibration.
     - low, over the 30 uA target and under the 60 uA limit
     - Turn the comparator off outside calibration and run loop_start's branches at 0.25 uA, still armed, for about 25 uA. Not built yet, listed in signoff/pending as comp_idle_current.
     - supply_current at tt, 30.14 uA (powerup bench, CI run of commit 52c8a93), and the review's split of it between the blocks. Once built, supply_current at tt, and the startup bench to show that loop_start still arms.
   * - DR-32
     - At slow_cold_low_rc the mux's run switches see a Vgs of 0.798 V against a Vth of 0.944 V, about 158 kΩ each. A draw with 19 mV more threshold takes the phase margin to 56.4°, and half the switch width takes it to 49.1°, against the 55° limit.
     - medium, 1.4° over the limit in one draw
     - lvt or wider run switches, and a loop bench that draws the mux's mismatch. Not built yet, listed in signoff/pending as mux_run_switches.
     - The review's own loop deck at slow_cold_low_rc, with a draw of 19 mV more threshold and with half the switch width. Once built, the loop bench's phase_margin at every corner with the mux's mismatch drawn.
   * - DR-33
     - A1 is 42.3 dB at fast_hot against the 46 dB target, because the cascode keeps only 72 mV over its Vdsat there.
     - low, the comparator's share at the input is 25 uV rms
     - A longer mirror, paid for by the D2 capacitance that the injection point of DR-29 frees. Not built yet. Listed in signoff/pending as first_stage_gain.
     - The amp bench's a1_db at fast_hot, 42.31 dB (signoff sim, C-3), and the review's own deck at fast_hot for the cascode's 72 mV. Once built, the amp bench's a1_db and strobe_gain at every corner.
   * - DR-34
     - The leaf rows cannot see placement. The pair drawn INP INP INN INN, Q1 moved to an edge unit and R3's units moved out of the centroid each pass LVS with every leaf row unchanged, and the planted layout fault is stopped by LVS before its row runs.
     - medium, a placement that spoils matching passes sign-off
     - A row per leaf that scales each unit by a gradient from its drawn place, and a planted slip that LVS passes. Not built yet, listed in signoff/pending as placement_rows.
     - The review's own edits of the three drawn leaves, run through LVS and each leaf's row. Once built, the gradient row and the planted slip in each leaf's sign-off configuration.
   * - DR-35
     - With res_xhigh_po_0p35 units the kit's mismatch spreads R2b/R3 by a sigma of 2.0 to 2.4%, which tilts the drift by 28 to 33 ppm/°C a sigma, so roughly one part in six misses 60 ppm/°C. Units of res_xhigh_po_1p41 give 0.25%.
     - high, about one part in six misses the drift limit
     - Wider units, a sampled row on the ratio's sigma, and the drift of each mismatch draw with its own code. Not built yet. Listed in signoff/pending as drift_per_draw.
     - The core_res bench over 30 draws at tt gave a sigma of 0.111 on the schematic and 0.135 on the extracted cell (signoff sim, design notes, Layout). Once built, the sampled row on R2b/R3 and the drift-per-draw run.
   * - DR-36
     - body_scale steps each core resistor's length for the temperature coefficient, which also scales a draw's mismatch by 0.951 at −40 °C and 1.065 at 125 °C, about 6 ppm/°C of false drift a sigma.
     - low now, no drift row draws mismatch yet
     - Write mult beside l so that w·l·mult stays fixed as body_scale steps. Not built yet, listed in signoff/pending as body_scale_mismatch.
     - Found by the review from body_scale's steps at −40 and 125 °C. Once built, a sampled run of the core resistors at −40, 27 and 125 °C, whose sigma must not move, and the drift-per-draw run.
   * - DR-37
     - amp_pair's pins are unequal metal2 pieces inside the cell, nothing keeps routes or fill off the matched devices, and the pair's n-well has no p-tap ring.
     - medium, the level above cannot place the leaves as drawn
     - Mirrored edge pins on metal3, routing obstructions, fill blocks and a p-tap ring. Not built yet, listed in signoff/pending as leaf_abstracts.
     - The review's reading of the drawn leaves and their LEF abstracts. Once built, each leaf's DRC, LVS and LEF check, and the routing of the level above once it is drawn.
   * - DR-38
     - Q1 is the only interior unit of core_pnp. The E1 spine crosses an E8 unit, and with no dummy ring the outer E8 units see a different neighbourhood.
     - medium, no row sees it (DR-34)
     - A 5 x 5 array with 16 dummies. Not built yet, listed in signoff/pending as pnp_array_5x5.
     - The review's reading of the drawn core_pnp. Once built, core_pnp's area_ratio row and planted emitter strap, and the gradient row of DR-34.
   * - DR-39
     - RDY rises a fixed count of clocks after release, so with a clock faster than 1 MHz it can rise before VREF has settled within 0.1%. The README states no clock range.
     - medium, RDY can assert on an unsettled VREF
     - State the clock range and show its ends, or make RDY wait for the settling at any clock rate. Not built yet, listed in signoff/pending as rdy_clock_range.
     - The review's reading of the sequencer and the README. Once built, the powerup bench at each end of the stated clock range, with settling judged at RDY.


.. list-table:: Review of the plan as changed for the count and the run time (start phase, clock gating, the kit's cells from their layouts, the cal bench's window)
   :header-rows: 1
   :widths: 6 34 10 22 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - P-1
     - With the start phase at 16 clocks, a slow supply ramp with EN tied high reaches the search earlier, at a lower VDD. The reviewer's hand estimate put the BIAS_OK trip at 1.05 to 1.25 V, so on the 100 us ramp at −40 °C bit 4 would be decided at about 1.50 V with the tail in triode and the DAC's weight 25 to 40% high, leaving about 1.2 mV on a 7 mV part. On a 1 ms ramp the whole search falls within 70 mV of the trip, under both the former and the present start phase.
     - medium as measured (high by the hand estimate)
     - Kept at 16 clocks. The trip measured by powerup_low rises at 1.386 to 1.494 V over the corners (CI run of commit 52c8a93), so on the 100 us ramp BIAS_OK rises after 85 us and the search, from clock 20 after the release, begins after the ramp has ended. A calibration on a supply held just above the trip is the case of the row function_low_supply, met without mismatch, while the same case with a 2.5 mV part stays listed (low_supply_with_offset). Ramps slower than 100 us are not simulated, and are listed in signoff/pending as slow_ramp_calibration.
     - powerup_ramp (function_ramp) and powerup_low (function_low_supply) at every sign-off corner in the sign-off run.
   * - P-2
     - Extracting the kit's cells does not remove the cause named for the miscount. ngspice checks chgtol against each charge state alone, and the extraction adds only 0.2 to 0.5 fF a node, so every state of a flop's inner nodes stays under 2 fC, far below the 10 fC of chgtol, and the step control still does not check them.
     - medium, a draw can still miscount
     - Agreed in principle, and shown by a run. With the extraction, bypass and a clock of three points an edge (0, 2.5 and 5 ns), count_0 stopped toggling in 4 of the 10 draws that finished (tt and fast_hot, seeds 1 and 3, start phase of 32 clocks), and tt seed 1 did the same without bypass, while the same deck with the clock's points every 0.5 ns around mid-swing counted right with and without bypass, as did draws 6 and 18 at fast_hot. So the count rests on the extraction together with the clock's fine points, and the clock keeps them. chgtol=1e-15 also counts right but costs 1.7 times the iterations, which the sign-off's time cannot carry, so it is not used. Every transistor-view run checks its sequence clock by clock, and a miscount fails cal_sequence or cal_sequence_crossings.
     - The design notes' section on counting on the transistor view, and the two sequence rows in the sign-off run.
   * - P-3
     - Clock gating saves little: the count flops still toggle at every edge, so no time point goes away, and only the gated flops' clock devices can be bypassed. Each DAC bit was expected to need its own gate, which would cost more than it saves.
     - low, CPU only
     - Kept. The synthesised netlist has two gates, one for the three state flops and one shared by the six DAC bits, so the expected per-bit gates do not occur. The iterations per microsecond of run are unchanged (486 against 479), and the gating's own saving was not measured separately.
     - The design notes' counting table and the sign-off run's bench times.

The reviewer also worked these cases and found them harmless: the loop at the hold on a settled supply, including the 11 mV part that starts from the low state, the output filter loading VBG during the hold (about 1 mV on VBG and 50 uV on E1, both inputs sitting on E1), the settling row with RDY about 120 us after EN, the clock gate's glitch and reset behaviour, the Icarus view's zero-delay race, ngspice's bypass (dropped for a time and now used again in the cal deck, see DR-26), the 5 ns edges at the stop gate and the cal bench's early stop. It ran no simulation.

.. list-table:: Reported failure of the calibration's trials
   :header-rows: 1
   :widths: 6 34 10 22 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T-1
     - Powered up from 0 V at slow_cold, IDAC was still charging during the first trials, so set offsets calibrated to codes 15 and 48, leaving up to 3.15 mV.
     - high
     - IDAC precharge from four IBP units, stopped by a detector on IDAC.
     - offset_after_cal_offsets_ramp.

.. list-table:: Review of the plan as changed for the DAC's gate at power-up (IDAC precharge)
   :header-rows: 1
   :widths: 6 34 10 22 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - I-1
     - At fast_hot the detector's W=1 L=8 load drew 33.2 nA, not 22, and the minimum-length EN preset leaked 15.2 nA into DET, so DET rested at 0.18 V in run mode and its trip lay 12.0 mV (sigma 2.86 mV over 180 draws) below the settled IDAC. A draw past it reset the part every 8.3 us.
     - high
     - Load of four W=4 L=8 flat units in series, preset at L=1 and gated by STARTUP_B, and DET taken out of BIAS_OK. DET now rests at 15 to 21 mV at the five corners.
     - A deck of bias and cal_dac alone, not kept: 25 fixed-seed draws at slow_cold, fast_hot and fast_hot_low_supply, every boost stopped and IDAC within 0.3 mV 17.4 us after EN at the latest (design notes, DAC gate at power-up). The reviewer's mismatch row on the detector's margin is not built and is listed in signoff/pending.
   * - I-2
     - With DET in BIAS_OK for as long as the part runs, any rise of DET resets the sequencer, discards the code and drops RDY for about 110 us.
     - medium
     - DET no longer drives BIAS_OK. A rise of DET in run mode only turns the boost on until IDAC is back above the trip.
     - The reviewer's supply step of 100 mV after RDY was not run.
   * - I-3
     - With EN tied high DET had no preset and read "ready" with IDAC at 0 V, so BIAS_OK could pulse high for up to 3 us before the flat mirror was up.
     - low
     - The preset follows the start-up latch (STARTUP_B), which is set on a supply ramp as well as by EN low, and DET no longer drives BIAS_OK.
     - The bias and cal_dac deck with EN tied high on the 2 us ramp: IDAC within 0.3 mV 16.6 us (slow_cold) and 16.5 us (fast_hot) after the ramp began. The five set offsets with EN tied high are run once by `signoff sim` (design notes).
   * - I-4
     - fast_hot has the least settling margin, and set offsets of ±4.3 mV are the least sensitive to a weight error.
     - low
     - The row offset_after_cal_offsets_ramp runs at tt, slow_cold and fast_hot. Set offsets of ±11 mV are not added to it, because IDAC at each strobe now matches the run from a DC operating point. `make cal-rails` calibrates copies about 11 mV off from a DC operating point and was not run on this circuit.
     - offset_after_cal_offsets_ramp at three corners in the sign-off run.
   * - I-5
     - The plan gives the start phase 32 clocks, the change 16.
     - low
     - None. The start phase has been 16 clocks since the review of P-1, which the design notes list among the changes from the plan.
     - The settling row.
   * - I-6
     - The view of the sequencer in the new row and its cost were not stated.
     - low
     - The row runs on the digital view, as cal_offsets does, and its about line says so.
     - The sign-off's bench times.

The reviewer also worked these cases and found them harmless: a 2 us EN-low pulse in run mode, a 5 us collapse of the bias with EN high, a supply held at 1.40 V, a 100 us ramp with EN tied high, the boost switch's leakage into IDAC (13.6 pA at fast_hot), the mismatch of the detector against the DAC's diode, the supply current (27 to 46 nA more), the boost's load on IBP and the beta multiplier's start-up, and the switch's charge into IDAC (about 0.07 mV). The effect of IDAC's overshoot on the first stage during the start phase was worked by hand only and left open by the reviewer.

Margins
-------

The table below gives the worst figure of each row over the sign-off corners against its limit and the plan's design target. It is written by `make summary` from the sign-off run named in the README's results section, in which the three drawn leaves are extracted and every other block is schematic, and its last column from the last run on the schematic alone.

.. margins: written by scripts/summary.tcl

.. list-table:: Worst figure of each row over the corners
   :header-rows: 1

   * - Row
     - Unit
     - Limit
     - Target
     - Worst
     - Corner
     - Worst on the schematic alone
     - Corner
   * - function_tt
     - 1 when met
     - at least 1
     -
     - 1
     - tt
     - 1
     - tt
   * - function
     - 1 when met
     - at least 1
     -
     - 1
     - tt
     - 1
     - tt
   * - settling
     - us
     - at most 200
     - 140
     - 111.5
     - slow_cold
     - 127.5
     - slow_cold
   * - supply_current
     - uA
     - at most 60
     - 30
     - 30.16
     - tt
     - 30.14
     - tt
   * - drift
     - ppm/C
     - at most 60
     - 45
     - 18.18
     - slow_cold
     - 18.21
     - slow_cold
   * - drift_stretch
     - ppm/C
     - at most 30 (stretch)
     - 30
     - 16.94
     - tt
     - 17.07
     - tt
   * - offset_after_cal
     - mV
     - at most 0.4
     - 0.3
     - 0.298
     - slow_cold
     - 0.2507
     - slow_cold
   * - noise
     - uVrms
     - at most 120
     - 95
     - 97.56
     - slow_cold_low_rc
     - 97.51
     - slow_cold_low_rc
   * - psrr_1k
     - dB
     - at least 45
     - 50
     - 66.49
     - slow_cold_low_rc
     - 66.73
     - slow_cold_low_rc
   * - phase_margin
     - deg
     - at least 55
     - 60
     - 61.59
     - slow_cold_low_rc
     - 63.1
     - slow_cold_low_rc
   * - bias_startup
     - 1 when met
     - at least 1
     -
     - 1
     - tt
     - 1
     - tt
   * - core_startup
     - 1 when met
     - at least 1
     -
     - 1
     - tt
     - 1
     - tt
   * - model_agreement
     - mV
     - at most 1.5
     -
     - not run
     -
     -
     -
   * - seq_bench_failures
     - count
     - at most 0
     -
     - 0
     - tt
     - 0
     - tt
   * - seq_ends_converged
     - count
     - at least 2
     -
     - 2
     - tt
     - 2
     - tt
   * - seq_reset_unknowns
     - count
     - at most 0
     -
     - 0
     - tt
     - 0
     - tt
   * - seq_route_violations
     - count
     - at most 0
     -
     - not run
     -
     -
     -
   * - seq_setup_slack_slow
     - ns
     - at least 0
     -
     - not run
     -
     -
     -
   * - seq_hold_slack_slow
     - ns
     - at least 0
     -
     - not run
     -
     -
     -
   * - seq_setup_slack_fast
     - ns
     - at least 0
     -
     - not run
     -
     -
     -
   * - seq_hold_slack_fast
     - ns
     - at least 0
     -
     - not run
     -
     -
     -
   * - offset_after_cal_crossings
     - mV
     - at most 0.4
     - 0.3
     - 0.2289
     - fast_hot_low_supply
     - 0.1257
     - fast_hot_low_supply
   * - cal_sequence_crossings
     - count
     - at most 0
     -
     - 0
     - slow_cold_low_rc
     -
     -
   * - function_low_supply
     - 1 when met
     - at least 1
     -
     - 1
     - tt
     - 1
     - tt
   * - function_ramp
     - 1 when met
     - at least 1
     -
     - 1
     - tt
     - 1
     - tt
   * - unbalanced_drift
     - ppm/C
     - at most 60
     - 45
     - no value
     -
     - 37.29
     - slow_cold_low_rc
   * - unbalanced_psrr_1k
     - dB
     - at least 45
     - 50
     - no value
     -
     - 31.13
     - slow_cold_low_rc
   * - unbalanced_psrr_1k_cold
     - dB
     - at least 45
     -
     - 31.13
     - slow_cold_low_rc
     -
     -
   * - unbalanced_noise
     - uVrms
     - at most 120
     - 95
     - no value
     -
     - 104.4
     - slow_cold_low_rc
   * - cal_sequence
     - count
     - at most 0
     -
     - 0
     - tt
     -
     -
   * - offset_after_cal_offsets
     - mV
     - at most 0.4
     -
     - 0.2174
     - slow_cold
     -
     -
   * - offset_after_cal_offsets_ramp
     - mV
     - at most 0.4
     -
     - 0.2173
     - slow_cold
     -
     -
   * - strobe_gain
     - V/V
     - at least 100
     - 100
     - 105.5
     - fast_hot_low_supply
     - 105.4
     - fast_hot_low_supply
   * - comp_offset
     - mV
     - at most 3
     - 3
     - 2.429
     - slow_cold_low_rc
     - 2.384
     - tt

In this run amp_pair, core_pnp and core_res are simulated from their extracted layouts, the kit's standard cells from the kit's extracted layouts and every other block from its schematic. The rows seq_bench_failures, seq_ends_converged and seq_reset_unknowns come from benches that hold no cell of the library.

.. end of margins

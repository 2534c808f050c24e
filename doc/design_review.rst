Design review of maycalref
==========================

The plan was reviewed before design work by reviewers who had no part in it and worked concrete failing cases through it. A second review of the plan added four cases (S-1 to S-4). The table below keeps every finding, its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Results quote the run that made them. Every figure is from the schematic in ngspice 45; no layout exists yet.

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
     - psrr bench and the loop bench's Vds − Vdsat table. PSRR at 1 kHz is 73.8 dB at tt, 72.1 dB at slow_cold and 89.0 dB at fast_hot (psrr bench, signoff sim at each corner). The smallest Vds − Vdsat of any amplifier device is 173 mV at tt, 103 mV at slow_cold and 60 mV at fast_hot (loop bench).
   * - DR-2
     - Calibration nulls D2 = D1, but run mode needs D2 at the second-stage gate; the residual (VG2 − VD1)/A1 was 1.3 to 4 mV.
     - blocks offset_after_cal
     - The second stage runs at the mirror diode's current density, so G2 tracks D1. A1 reaches only 42.6 dB at tt (amplifier block deck), below the 46 dB aim, and G2 − D1 grows to −21 mV at fast_hot in the amplifier's own deck, so the plan's fallback (the comparator's INN on the held G2) is the next step.
     - cal bench without mismatch. Without mismatch the offset after calibration is 0.097 mV at tt, 0.106 mV at slow_cold and 0.071 mV at fast_hot, which includes the quantisation (cal bench, signoff sim with --samples 0). G2 − D1 at the operating point is 0.52 mV at tt, 1.48 mV at slow_cold and −1.89 mV at fast_hot (loop bench).
   * - DR-3
     - A DAC unit current mirrored from the tail makes the input-referred weight PTAT, 0.78 to 1.33 of its 27 °C value.
     - blocks drift on mismatched parts
     - gm1 from the weak-inversion beta multiplier and IDAC as a VBE over res_high_po plus the PTAT current. The lvt pair runs nearer moderate inversion than planned (gm/I about 18 /V), and the weight's flatness misses ±2% at fast_hot in the bias block's deck (+4.7% at 125 °C with the amplifier's pair).
     - drift bench, DAC weight at −40, 27 and 125 °C. Drift with the coefficient restored is 18.45, 19.23 and 18.71 ppm/°C at tt, slow_cold and fast_hot (CI run). The LSB at the input is 388, 379 and 403 uV at −40, 27 and 125 °C at tt, +6.4% over 27 °C, and +7.0% at slow_cold (drift bench, signoff sim). This misses the ±2% target and is listed in signoff/pending.
   * - DR-4
     - The resistor coefficient was read from an unused model line, which shifts the core by about 21 ppm/°C.
     - loses most of the drift margin
     - The drift bench shows what ngspice applies with a one-resistor probe and restores only the body's missing coefficient. The kit's sheet parameter cannot be altered in ngspice, so the core resistor cell's body_scale is stepped instead.
     - tests/meas.test expects 1.107 at −40 °C and 0.880 at 125 °C, and 0.780 fails: passed in make check. The drift bench checks its restored probe against the same procedure. The restored probe read 1.1057 at −40 °C and 0.8795 at 125 °C of its 25 °C value, against 0.9997 and 0.9984 as ngspice reads the kit (drift bench at tt).
   * - DR-5
     - With 63 units a side, corrections are odd multiples of the unit and one step is two units, so up to one LSB is left.
     - blocks offset_after_cal
     - A half-size unit steered by HALF, added to cal_dac and cal_seq (see S-1 for the rule).
     - seq_bench checks the final code and half from both ends and from twelve other required corrections (failures = 0, ends_converged = 2, signoff sim at tt), and the cal bench at fast_hot runs its 20 draws in CI.
   * - DR-6
     - With EN the only reset, a supply ramp with EN high calibrates a dead amplifier near 1.1 V.
     - blocks calibration at every power-up
     - BIAS_OK from the bias block; the sequencer's reset is EN and BIAS_OK, released through two flops. BIAS_OK rises at 1.454 V at tt, 1.486 V at slow_cold and 1.370 V at fast_hot in the bias block's deck.
     - powerup case 2 (100 us ramp, EN tied high). Case 2 calibrated at tt in one run (BIAS_OK at 81.2 us, RDY at 206.5 us, code 31 with HALF, offset 0.097 mV, signoff sim) and at slow_cold in the CI run (RDY at 213.5 us, offset 0.106 mV). In the CI run at tt it reached RDY at 212.5 us but ended in a false solution with VREF at −1100 V.
   * - DR-7
     - A wrong-sign offset leaves the loop a stable low state, and a loop start that fires once leaves the part there.
     - blocks core_startup on real parts
     - loop_start injects while VBG is below a replica VBE plus about 0.2 V, re-arms below it, and pulls G2 down while it injects (a change of the plan, reviewed as R-1 below).
     - startup bench with the DAC at codes 0 and 63, ramps of 1 us and 1 ms. At first the 1 ms ramp with code 63 stayed in the low state at slow_cold (VREF 0.002 V, startup bench), because the low state turns the second stage fully on and the injector into VBG cannot beat it. loop_start now also pulls G2 down while it injects; every ramp and code then starts at the three corners, VREF 0.911 to 1.073 V (startup bench, signoff sim at each corner).
   * - DR-8
     - The whole-circuit transients were estimated at 50 minutes of CI on 8 cores.
     - blocks the CI aim of 30 minutes
     - The cal bench stops about 10 us after release, the startup bench runs without a clock, the top-level ramp is 100 us, and the transients use KLU.
     - CPU times of the CI run. One cal draw took 6 to 10.5 minutes with 8 runs sharing the 8 cores, 148 CPU-minutes for 16 draws at tt, and the two-case power-up took 60 minutes at tt while sharing the cores (signoff sim, before the clock was thinned around mid-swing). In the CI run on a clean clone with 8 cores, 70 minutes in, the cal bench had used 335.5 CPU-minutes for 53 of its 60 draws (longest 7.5), the power-up 142.3 for its three corners (longest 51.8), the drift bench 44.4 (longest 14.9), and loop, noise and psrr under 1 together (scripts/bench_times.tcl on that run's folders). CI therefore exceeds the 30-minute aim, which is listed in signoff/pending.
   * - DR-9
     - The noise budget used a gain of 8 and left out temperature and the mirror load.
     - uses most of the noise margin
     - Budget at 125 °C with the mirror load, pair near 150 um² a side, filter near 10 us. The 4:1 collector split lowers the gain to VREF to 5.9.
     - noise bench, vn_uvrms and the gain from INP to VREF. 92.6 uVrms at tt, 102.1 uVrms at slow_cold and 97.7 uVrms at fast_hot, with a gain from INP to VREF of 5.94, 5.93 and 5.93 (noise bench, signoff sim at each corner), against the 120 uVrms limit.
   * - DR-10
     - A clock stopped in hold leaves VBG on the held gate (minor).
     - minor
     - None in hardware. CLK must run from EN until RDY, which the README states.
     - seq_bench stops the clock in hold and checks that RDY stays low (passed, signoff sim at tt).
   * - DR-11
     - An NMOS-input StrongARM cannot sense D1 and D2 near 0.35 V at fast_hot.
     - would block calibration at fast_hot
     - PMOS-input StrongARM with an SR latch. It decides ±0.1 mV right at 0.3 and 0.7 V common mode at the three corners in the comparator's own deck.
     - cal bench at fast_hot (offset_after_cal, pending).
   * - DR-12
     - The tail has about 0.13 V at slow_cold 1.62 V.
     - minor
     - Target of Vds − Vdsat at least 50 mV for every amplifier device; the tail may sit in weak inversion.
     - loop bench's Vds − Vdsat table at slow_cold and fast_hot. The smallest margin is 103 mV at slow_cold and 60 mV at fast_hot (loop bench, signoff sim), above the 50 mV target.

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
     - still open
     - The weight is printed by the drift bench and misses ±1% at fast_hot. The repeats with the pair unbalanced by ±11 mV are not built; the case is listed in signoff/pending.
   * - S-3
     - A 100 us ramp cannot show BIAS_OK asserting too early; a 10 ms ramp would calibrate near 1.06 V.
     - still open
     - The powerup case that holds VDD just above the measured BIAS_OK trip until RDY is not built; listed in signoff/pending.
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

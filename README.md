# maycalref

maycalref is a 1.0 V bandgap voltage reference IP on SKY130 for the ADC and clock blocks of a microcontroller. At every enable it measures its error amplifier's offset with the loop held, cancels it with a 6-bit current DAC and a half unit, and then runs fully static with the code held. The core is a resistor-split pnp_05v5 pair in a 1:8 emitter ratio with res_xhigh_po resistors, scaled to 1.0 V by the divider Ra/Rb and filtered by four 165 kohm res_high_po segments into its specified 10 pF load. VREF therefore has about 800 kohm of source resistance: 662 kohm of filter and 141 kohm of divider, computed from the schematic's resistor sizes and the kit's typical sheet resistance at 27 °C. It drives only the 10 pF, with no DC current. A load that draws current, such as an ADC's reference input or a resistive ladder, needs a buffer, because every nanoampere it draws lowers VREF by about 0.8 mV (0.08%), and 100 nA lowers it by about 80 mV.

```
 VDD ─┬──────────────┬──────────────────────────────────────────┐
      │              │                                          │
    bias ─IBP,IBN─► amp ◄────────── cal_dac ◄── CODE[5:0], HALF  │
  (beta multiplier, (lvt pair, lvt      (one fingered device    │
   start-up, IDAC,   mirror, CS stage,   a bit, flat unit        │
   BIAS_OK)          Cc, hold, EQ)       current)                │
      │          INP   INN   D2, D1 ──► comp ──CMP──► buffers ──► cal_seq ◄── CLK, EN, BIAS_OK
      │           ▲     ▲            (preamplifier,        ▲       │
      │         cal_mux ◄── CAL       StrongARM, SR latch)  │       └──► RDY
      │           ▲     ▲                  ▲                │
      │           E1    Y                  CMP_CLK ◄── buffers ◄── CAL, HOLD, EQ, CMP_CLK, CODE, HALF
      │      core (R2a, R2b, R3, Q1 x1, Q8 x8) ◄── VBG ◄── amp
      │                       │
      │      divider Ra/Rb ── VOUT_RAW ── out_filter ── VREF ── 10 pF
  loop_start ──► VBG, G2 (kicks the core out of its low state)
```

Every line between the analog blocks and the sequencer passes through a sky130_fd_sc_hd buffer on VDD.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply of every block |
| VSS | supply | ground | ground and substrate |
| EN | input | VDD | high enables the reference and starts a calibration; low powers it down and resets the sequencer |
| CLK | input | VDD | 1 MHz clock, which must run from EN until RDY, and again whenever RDY falls while EN is high |
| VREF | output | analog, 0 to VDD | 1.0 V reference for a 10 pF load with no DC current; about 800 kohm source resistance, so buffer it for any load that draws current |
| RDY | output | VDD | high once the calibration is done and VREF has settled |

## Operation

When EN rises, the bias block starts and asserts BIAS_OK once its current is near nominal and VDD is above about 1.45 V. The sequencer leaves reset two clocks later and counts its phases on CLK:

| phase | clocks | what happens |
|---|---|---|
| start | 16 | the loop settles uncalibrated with the DAC at mid-scale |
| hold | 2 | the hold switch opens between D2 and the second-stage gate, whose Miller capacitor keeps VBG |
| search | 24 | the mux ties both amplifier inputs to E1; per bit from the MSB, the trial is set with EQ shorting D2 to D1 for one clock, D2 develops for 2 us, and the comparator is strobed for half a clock |
| release | 2 | HALF is set, the mux returns the inputs, and the hold switch closes |
| run | 64 | the loop and the output filter settle, then RDY rises and the sequencer's clock stops |

The core settles within about 4 us of EN (VBG within 1 mV in cal bench draws at tt and slow_cold, signoff sim), so the start phase leaves it three times that before the hold. IDAC, the common gate of the DAC's diode and sinks, is charged by a boost of about 4 uA until a detector on it trips 25 to 44 mV below its settled voltage, within 3 us of EN (schematic runs of the bias block and the DAC in the design notes, DAC gate at power-up), and then settles on the DAC's diode during the start phase. The DAC's gate has therefore settled before the first trial, also when the part is powered up from 0 V. A supply ramp with EN tied high calibrates the same way, because the sequencer waits for BIAS_OK. On the 100 us ramp BIAS_OK rises after 85 us, so the search begins after the ramp has ended. On a slower ramp the search runs while VDD still rises, as in the power-up from a supply held just above the BIAS_OK trip, which the row function_low_supply covers. Without a clock the output still comes up, uncalibrated, and RDY stays low. If VDD falls below the BIAS_OK trip after RDY (the trip rises at 1.386 to 1.497 V over the corners in powerup_low in the CI run of commit 69d996b, and falls about 30 mV lower, by the design review's hand estimate), BIAS_OK resets the sequencer at once, so the code returns to mid-scale and RDY falls. The part then calibrates again when VDD recovers, but only if CLK runs, so a system that stops CLK after RDY must restart it when RDY falls.

## Results

<!-- results: written by scripts/summary.tcl -->
| row | unit | limit | target | tt | slow_cold | fast_hot | worst |
|---|---|---|---|---|---|---|---|
| function_tt | 1 when met | at least 1 | - | 1 | - | - | 1 |
| function | 1 when met | at least 1 | - | 1 | 1 | 1 | 1 |
| settling | us | at most 200 | 140 | 110.5 | 111.5 | 109.5 | 111.5 |
| supply_current | uA | at most 60 | 30 | 30.16 | - | - | 30.16 |
| drift | ppm/C | at most 60 | 45 | 16.94 | 18.18 | 15.95 | 18.18 |
| drift_stretch | ppm/C | at most 30 (stretch) | 30 | 16.94 | - | - | 16.94 |
| offset_after_cal | mV | at most 0.4 | 0.3 | 0.2378 | 0.298 | 0.2865 | 0.298 |
| noise | uVrms | at most 120 | 95 | 85.33 | 96.14 | 88.06 | 97.56 |
| psrr_1k | dB | at least 45 | 50 | 79.81 | 74.86 | 91.09 | 66.49 |
| phase_margin | deg | at least 55 | 60 | 71.92 | 68.08 | 69.47 | 61.59 |
| bias_startup | 1 when met | at least 1 | - | 1 | 1 | 1 | 1 |
| core_startup | 1 when met | at least 1 | - | 1 | 1 | 1 | 1 |
| model_agreement | mV | at most 1.5 | - | not run | not run | not run | not run |
| seq_bench_failures | count | at most 0 | - | 0 | - | - | 0 |
| seq_ends_converged | count | at least 2 | - | 2 | - | - | 2 |
| seq_reset_unknowns | count | at most 0 | - | 0 | - | - | 0 |
| seq_route_violations | count | at most 0 | - | not run | - | - | not run |
| seq_setup_slack_slow | ns | at least 0 | - | not run | - | - | not run |
| seq_hold_slack_slow | ns | at least 0 | - | not run | - | - | not run |
| seq_setup_slack_fast | ns | at least 0 | - | not run | - | - | not run |
| seq_hold_slack_fast | ns | at least 0 | - | not run | - | - | not run |
| offset_after_cal_crossings | mV | at most 0.4 | 0.3 | - | - | - | 0.2289 |
| cal_sequence_crossings | count | at most 0 | - | - | - | - | 0 |
| function_low_supply | 1 when met | at least 1 | - | 1 | 1 | 1 | 1 |
| function_ramp | 1 when met | at least 1 | - | 1 | 1 | 1 | 1 |
| unbalanced_drift | ppm/C | at most 60 | 45 | no value | no value | no value | no value |
| unbalanced_psrr_1k | dB | at least 45 | 50 | no value | - | no value | no value |
| unbalanced_psrr_1k_cold | dB | at least 45 | - | - | 37.55 | - | 31.13 |
| unbalanced_noise | uVrms | at most 120 | 95 | no value | no value | no value | no value |
| cal_sequence | count | at most 0 | - | 0 | 0 | 0 | 0 |
| offset_after_cal_offsets | mV | at most 0.4 | - | 0.1699 | 0.2174 | 0.1085 | 0.2174 |
| offset_after_cal_offsets_ramp | mV | at most 0.4 | - | 0.1698 | 0.2173 | 0.1085 | 0.2173 |
| strobe_gain | V/V | at least 100 | 100 | 175.6 | 164.5 | 106.2 | 105.5 |
| comp_offset | mV | at most 3 | 3 | 2.384 | 2.427 | 2.387 | 2.429 |

| row | unit | limit | slow_cold_low_rc | fast_hot_low_supply |
|---|---|---|---|---|
| function | 1 when met | at least 1 | 1 | 1 |
| settling | us | at most 200 | 110.5 | 109.5 |
| drift | ppm/C | at most 60 | 15.39 | 16.38 |
| noise | uVrms | at most 120 | 97.56 | 88.32 |
| psrr_1k | dB | at least 45 | 66.49 | 74.92 |
| phase_margin | deg | at least 55 | 61.59 | 69.53 |
| bias_startup | 1 when met | at least 1 | 1 | 1 |
| core_startup | 1 when met | at least 1 | 1 | 1 |
| model_agreement | mV | at most 1.5 | not run | not run |
| offset_after_cal_crossings | mV | at most 0.4 | 0.2123 | 0.2289 |
| cal_sequence_crossings | count | at most 0 | 0 | 0 |
| function_low_supply | 1 when met | at least 1 | 1 | 1 |
| function_ramp | 1 when met | at least 1 | 1 | 1 |
| unbalanced_drift | ppm/C | at most 60 | no value | no value |
| unbalanced_psrr_1k | dB | at least 45 | - | no value |
| unbalanced_psrr_1k_cold | dB | at least 45 | 31.13 | - |
| unbalanced_noise | uVrms | at most 120 | no value | no value |
| strobe_gain | V/V | at least 100 | 187.6 | 105.5 |
| comp_offset | mV | at most 3 | 2.429 | 2.326 |

In this run amp_pair, core_pnp and core_res are simulated from their extracted layouts, the kit's standard cells from the kit's extracted layouts and every other block from its schematic. The rows seq_bench_failures, seq_ends_converged and seq_reset_unknowns come from benches that hold no cell of the library.

| row | unit | worst on the schematic alone | corner | worst in this run | corner |
|---|---|---|---|---|---|
| settling | us | 127.5 | slow_cold | 111.5 | slow_cold |
| supply_current | uA | 30.14 | tt | 30.16 | tt |
| drift | ppm/C | 18.21 | slow_cold | 18.18 | slow_cold |
| drift_stretch | ppm/C | 17.07 | tt | 16.94 | tt |
| offset_after_cal | mV | 0.2507 | slow_cold | 0.298 | slow_cold |
| noise | uVrms | 97.51 | slow_cold_low_rc | 97.56 | slow_cold_low_rc |
| psrr_1k | dB | 66.73 | slow_cold_low_rc | 66.49 | slow_cold_low_rc |
| phase_margin | deg | 63.1 | slow_cold_low_rc | 61.59 | slow_cold_low_rc |
| offset_after_cal_crossings | mV | 0.1257 | fast_hot_low_supply | 0.2289 | fast_hot_low_supply |
| unbalanced_drift | ppm/C | 37.29 | slow_cold_low_rc | no value | - |
| unbalanced_psrr_1k | dB | 31.13 | slow_cold_low_rc | no value | - |
| unbalanced_noise | uVrms | 104.4 | slow_cold_low_rc | no value | - |
| strobe_gain | V/V | 105.4 | fast_hot_low_supply | 105.5 | fast_hot_low_supply |
| comp_offset | mV | 2.384 | tt | 2.429 | slow_cold_low_rc |
<!-- end of results -->

The tables are written by `make summary` from the last sign-off run's spec/values.csv and report.json. The first gives the worst value of each row at each sign-off corner, the plan's design target and the worst over every corner of the row, the two crossings included. The second gives the crossings that are kept as corners (slow_cold_low_rc and fast_hot_low_supply). A sampled row gives its worst draw at each corner. A dash marks a corner at which the row does not bind, "no value" a row whose runs gave none and "not run" a row whose bench is not built yet. The sentence below the tables says which blocks are simulated from their extracted layouts (capacitance only), and the last table sets the worst figure of each analog row beside its worst in the last run on the schematic alone (commit 1423644, kept in doc/results_schematic.csv), which judged comp_offset at tt only. Every figure comes from ngspice 45 with the kit's models, in the sign-off run of `.ci/run` on a clean clone of commit 9d8c7c4 on 8 cores with an empty HOME. That run ended SIGNOFF FAIL, because the unbalanced bench's temperature sweep at fast_hot stopped at -35 °C, where ngspice's own source stepping drove a res_xhigh_po body expression out of range, so the rows unbalanced_drift, unbalanced_psrr_1k and unbalanced_noise have no value in it. Every other failing row is on the pending list. The sweep now starts every operating point with the IDAC boost off, and `signoff sim` of the unbalanced bench at its five corners then gave an unbalanced drift of 30.23, 31.99 and 29.40 ppm/°C, a PSRR at 1 kHz of 57.45 dB at tt and 58.28 dB at fast_hot and a noise of 90.63, 103.81 and 89.05 uVrms at tt, slow_cold and fast_hot, and 37.28 ppm/°C and 104.39 uVrms at slow_cold_low_rc, with the PSRR still missing at slow_cold and slow_cold_low_rc (37.55 and 31.13 dB). One point of that sweep, 0 °C at tt, needed the raised-gmin retry, which reads VREF up to 0.39 mV high (design notes). No whole CI run has been made since. Against the run of commit 625430e, the 80 cal draws are draws of a changed circuit and gave other values (worst 0.2980 against 0.2549 mV), the drift at slow_cold fell from 19.55 to 18.18 ppm/°C because no point of its sweep needs the raised-gmin retry any more, and the offset rows of the set copies moved by at most 1.3 uV.

The offset after calibration is taken over 20 fixed-seed mismatch draws of the whole circuit at each corner of the specification and 10 at each added corner, with the sequencer as the kit's transistors, extracted from the kit's layouts, from offsets of up to 2.35 mV before calibration. Every draw's sequence matched the SystemVerilog at every clock edge (the rows cal_sequence and cal_sequence_crossings), and every draw gave a value. The worst draws are 0.2378 mV at tt (seed 18), 0.2980 mV at slow_cold (seed 14) and 0.2865 mV at fast_hot (seed 17), and 0.2123 and 0.2289 mV at slow_cold_low_rc and fast_hot_low_supply (both seed 2), read from each draw's post.log. In six draws one of the last two trials was decided against the sign of D2 - D1 at its strobe, with 0.49 to 6.11 mV between D2 and D1, about the comparator's own offset at its pins (2.43 mV sigma at slow_cold). The worst of them, slow_cold draw 14, cleared bit 0 at code 33 with -6.11 mV at the strobe while the preamplifier's second stage still held +486.5 mV of the trial before, and it ended at code 32 with HALF. With EN at 1 us the hold switch closed 46.5 to 48.5 us into each run, each run ended 4 us later, and the offset is the mean over its last 2 us.

The row offset_after_cal_offsets calibrates bench copies of the input pair offset by +2.61, +3.425, +4.3, -3.4 and -4.2 mV, one run an offset at each corner of the specification, with the digital view of the sequencer and without mismatch. Its runs start from a DC operating point with EN low. The row guards the search against the comparator's memory of the trial before, which is largest after a trial that drives its preamplifier to its limit. The row offset_after_cal_offsets_ramp calibrates the same copies after a power-up from 0 V (VDD ramped in 2 us with no operating point, EN raised 1 us after the ramp) and prints IDAC at each strobe, so that it fails when the DAC's gate is still charging during the search. The cal testbenches print every trial's code, D2 - D1 at its strobe and the decision. The design notes give the figures of each offset and the comparator's memory.

The comparator's row is the spread of 20 draws of the comparator alone at its pins. The rows function_ramp, function_low_supply, the unbalanced rows, comp_offset, strobe_gain, offset_after_cal_offsets, offset_after_cal_offsets_ramp, offset_after_cal_crossings and the two sequence rows belong to the project's own configuration. The unbalanced PSRR misses at slow_cold and slow_cold_low_rc, and the Verilog-A model and the sequencer's OpenROAD flow are not built yet, so their rows are listed in signoff/pending, with every other open item.

As ngspice reads the kit, without the restored res_xhigh_po temperature coefficient, the drift would be 40.26, 41.96 and 38.64 ppm/°C at tt, slow_cold and fast_hot. The supply current after calibration is 22.0 uA at slow_cold and 43.5 uA at fast_hot, where no row binds it. The drift bench calibrates the whole circuit at 27 °C with the sequencer's digital view and then sweeps a copy of the analog part with the code held at the rails.

The sign-off run of maycalref took 6822 s on 8 cores, and the whole of `.ci/run` 6859 s by the times of its steps, about 6 minutes inside CI's own stop at 120 minutes and far over the 60-minute bound and the 30-minute aim, which signoff/pending records. The row offset_after_cal_offsets_ramp added 44.8 bench minutes. Each leaf's run took a few seconds. The machine's speed varies from hour to hour: the unchanged comparator runs took 73.7 minutes in this run against 52.3 in the run of commit 625430e. The design notes (Sign-off time) give what each attempt at the sign-off's cost saved. ngspice's own elapsed times of the runs of commit 9d8c7c4, as scripts/bench_times.tcl printed them, were:

<!-- bench times: written by scripts/summary.tcl -->
| bench | runs | minutes in all | longest run, minutes | peak memory a run, MB |
|---|---|---|---|---|
| cal | 80 | 515.9 | 8.1 | 996 |
| comp | 100 | 73.7 | 1.0 | 136 |
| unbalanced | 5 | 47.7 | 9.8 | 425 |
| powerup_low | 5 | 46.0 | 10.0 | 331 |
| cal_offsets | 15 | 45.1 | 3.2 | 320 |
| cal_offsets_ramp | 15 | 44.8 | 3.2 | 320 |
| powerup_ramp | 5 | 38.5 | 7.8 | 330 |
| powerup | 5 | 22.5 | 4.7 | 329 |
| drift | 5 | 21.6 | 4.5 | 322 |
| startup | 5 | 16.5 | 4.4 | 826 |
| amp | 5 | 9.8 | 2.0 | 281 |
| noise | 5 | 0.5 | 0.1 | 199 |
| loop | 5 | 0.4 | 0.1 | 217 |
| psrr | 5 | 0.4 | 0.1 | 276 |
<!-- end of bench times -->

This ngspice build reports elapsed time, not CPU time. Every run is single-threaded, so on a loaded machine the figure is an upper bound on its CPU time. The drift, unbalanced and powerup_low figures sum the decks that their commands ran.

## Layout

The PNP array, the core resistors and the input pair are drawn common-centroid by Magic Tcl scripts in layout/ from the kit's own devices, and every sign-off bench simulates their extracted netlists (capacitance only) in place of their schematics. The other blocks are simulated from their schematics with junction areas and estimated wire loads, and the kit's standard cells (the sequencer's transistor view, the buffers between the analog blocks and the sequencer, the reset gate) from signoff's capacitance-only extraction of the kit's own layouts, listed in benches/kit_cells.toml.

| core_pnp | core_res | amp_pair |
|---|---|---|
| ![core_pnp](doc/core_pnp.png) | ![core_res](doc/core_res.png) | ![amp_pair](doc/amp_pair.png) |

Each leaf has a sign-off configuration of its own, which runs the kit's KLayout DRC deck and Magic's full rules, netgen LVS against the cell's SPICE, the LEF check and one row of the block alone on its extracted netlist at tt, slow_cold and fast_hot:

<!-- leaves: written by scripts/summary.tcl -->
| leaf | verdict | DRC | LVS | LEF | area (um²) | wiring (fF) | row | worst |
|---|---|---|---|---|---|---|---|---|
| amp_pair | PASS | pass: no violation | pass: 6 devices and 5 ports match | pass: 0 pieces of metal under no PIN or OBS, 5 pins, 34.8 by 26.3 um | 915.2 | 185.02 | pair_offset | 5.5471e-10 |
| core_pnp | PASS | pass: no violation | pass: 9 devices and 3 ports match | pass: 0 pieces of metal under no PIN or OBS, 3 pins, 22.18 by 22.18 um | 503.1 | 12.45 | area_ratio | 8.2247 |
| core_res | PASS | pass: no violation | pass: 90 devices and 6 ports match | pass: 0 pieces of metal under no PIN or OBS, 6 pins, 27.35 by 26.31 um | 733.1 | 158.84 | r2b_r3 | 5.5991 |
<!-- end of leaves -->

The table is written by `make summary` from each leaf's last sign-off run (build/signoff/LEAF/report.json), here the CI run of commit 9d8c7c4. Every figure in it is from the leaf's extracted layout. The core_pnp configuration also plants a layout slip, one outer unit's emitter strapped to E1 (tests/faults/pnp_unit_on_e1.patch), which its row must catch. The design notes give each leaf's drawing, its failures on the way and how the drift testbench still steps the resistors' temperature coefficient on the extracted cell.

## Tools

The project needs these tools on the machine: ngspice 45 with d_cosim, Yosys with read_slang, Icarus Verilog (iverilog and vvp), Magic 8.3, Netgen, KLayout, tclsh 8.6 with tcllib, GNU make and the SKY130 PDK under $PDK_ROOT (sky130A). Sign-off uses `signoff`, the project's sign-off command, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending.

`.ci/run` installs Tcl from Debian in its shell preamble when tclsh is missing, then installs the Debian packages tcl and make where they are missing, and nothing else. It checks that signoff, ngspice, yosys, iverilog, vvp, make, magic, netgen and klayout are on the path and that $PDK_ROOT holds sky130A, runs `make check`, draws the leaves and writes the core resistors' extraction (`make layout extracted`), runs `signoff run` on every configuration in signoff/ with every core, prints each bench's run time and peak memory as ngspice reported them, and prints signoff/pending.

## Use

Run these commands from the repository's root:

| command | what it does | cost |
|---|---|---|
| `make check` | synthesises the sequencer, builds its two views, runs the measurement tests, compares the generated cells with their scripts and lints the RTL, ending with a line `check: N passed, N failed` | under a minute |
| `make` | draws the three leaves and extracts the core resistors where they are out of date, then powers up at typical from EN and from a 100 us supply ramp, printing each verdict with its reasons and figures | about 4 CPU minutes |
| `make BENCH CORNER=C` | runs one testbench at one corner (tt, slow_cold or fast_hot), for example `make drift CORNER=slow_cold`, after drawing the leaves as `make` does, and prints what its measurement said | seconds to a few minutes |
| `make cal-rails` | calibrates at typical with bench copies of the input pair about 11 mV off in each direction, so the search starts from each end of the DAC range | about 10 CPU minutes |
| `make powerup-transistor` | repeats the power-up from EN at typical with the sequencer as the kit's transistors, logged at every clock edge | about 13 CPU minutes |
| `make crossings` | signs off benches/crossings.toml, which runs each block's shortest testbench at fast_hot_high_rc (ff, 1.98 V, 125 °C, high passives) and the locked rows' testbenches at the three sign-off corners too, then writes the table of the three crossings into the design notes, the other two from the last sign-off run | about an hour of CPU time, estimated from the bench times above |
| `make layout` | draws core_pnp, core_res and amp_pair with Magic into build/layout (GDS, LEF and .mag) | seconds |
| `make extracted` | extracts the core resistors and writes their netlist with each unit's length in body_scale, which the drift testbench steps | seconds |
| `make layout-pictures` | redraws doc/core_pnp.png, doc/core_res.png and doc/amp_pair.png from the drawn leaves | seconds |
| `make summary` | writes the README's results, crossing and leaf tables and the design review's margins table from the last runs in build/signoff | seconds |
| `.ci/run` | the whole sign-off at every corner, with the 20 mismatch draws of the calibration | see the bench times below the results |

The testbenches are BENCH = powerup, powerup_ramp, powerup_low, cal, cal_offsets, drift, unbalanced, noise, psrr, loop, startup, amp, dac, comp, xhigh_unit and seq_bench. Each run's deck, log and raw files are kept in build/sim/BENCH_CORNER. The dac bench (each bit's current) and the xhigh_unit bench (one res_xhigh_po unit from 1 to 60 V) carry no row, so signoff runs them only when you name them.

If you run a deck outside signoff, set `ngbehavior=hsa` in ngspice's .spiceinit as signoff does. Without it ngspice picks the kit's model bins by a fingered device's total width, and the DAC's small bits come out 15 to 22% low.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; cal_dac and core_res are generated by scripts/ |
| rtl/ | the calibration sequencer in SystemVerilog |
| benches/ | ngspice decks, one a testbench, the sequencer's Icarus testbench and replay testbench, the generated transistor-view clock and the generated list of kit cells that the configurations simulate from their layouts |
| meas/ | Tcl measurement procedures and the scripts that turn each testbench's raw file into figures |
| scripts/ | synthesis of the sequencer and its digital view, the generators of the regular netlists, and the check, summary and run-time scripts |
| layout/ | the Magic Tcl scripts of the drawn leaves |
| signoff/ | the sign-off configurations of the whole circuit and of each drawn leaf, the locked limits and the pending list |
| tests/ | tcltest tests of the measurement procedures; tests/cases/generate.tcl writes the raw-file cases into build/tests/cases when the tests run |
| doc/ | design notes, the design review, the layout pictures and the worst figures of the last run on the schematic alone |

# maycalref

maycalref is a 1.0 V bandgap voltage reference IP on SKY130 for the ADC and clock blocks of a microcontroller. At every enable it measures its error amplifier's offset with the loop held, cancels it with a 6-bit current DAC and a half unit, and then runs fully static with the code held. The core is a resistor-split pnp_05v5 pair in a 1:8 emitter ratio with res_xhigh_po resistors, scaled to 1.0 V and filtered into a 10 pF load.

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
| VREF | output | analog, 0 to VDD | 1.0 V reference into 10 pF |
| RDY | output | VDD | high once the calibration is done and VREF has settled |

## Operation

When EN rises, the bias block starts and asserts BIAS_OK once its current is near nominal and VDD is above about 1.45 V. The sequencer leaves reset two clocks later and counts its phases on CLK:

| phase | clocks | what happens |
|---|---|---|
| start | 32 | the loop settles uncalibrated with the DAC at mid-scale |
| hold | 2 | the hold switch opens between D2 and the second-stage gate, whose Miller capacitor keeps VBG |
| search | 24 | the mux ties both amplifier inputs to E1; per bit from the MSB, the trial is set with EQ shorting D2 to D1 for one clock, D2 develops for 2 us, and the comparator is strobed for half a clock |
| release | 2 | HALF is set, the mux returns the inputs, and the hold switch closes |
| run | 64 | the loop and the output filter settle, then RDY rises and the sequencer's clock stops |

A supply ramp with EN tied high calibrates the same way, because the sequencer waits for BIAS_OK. Without a clock the output still comes up, uncalibrated, and RDY stays low. If VDD falls below the BIAS_OK trip after RDY (the trip rises at 1.386 to 1.494 V over the corners in powerup_low in the last CI run, and falls about 30 mV lower, by the design review's hand estimate), BIAS_OK resets the sequencer at once, so the code returns to mid-scale and RDY falls. The part then calibrates again when VDD recovers, but only if CLK runs, so a system that stops CLK after RDY must restart it when RDY falls.

## Results

<!-- results: written by scripts/summary.tcl -->
| row | unit | limit | target | tt | slow_cold | fast_hot | slow_cold_low_rc | fast_hot_low_supply | worst | netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | 1 when met | at least 1 | none | 1 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | 1 (tt) | schematic |
| function | 1 when met | at least 1 | none | 1 | 1 | 1 | 1 | 1 | 1 (tt) | schematic |
| settling | us | at most 200 | 140 | 126.5 | 127.5 | 125.5 | 126.5 | 125.5 | 127.5 (slow_cold) | schematic |
| supply_current | uA | at most 60 | 30 | 30.14 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | 30.14 (tt) | schematic |
| drift | ppm/C | at most 60 | 45 | 17.07 | 18.21 | 15.96 | 16.33 | 16.38 | 18.21 (slow_cold) | schematic |
| drift_stretch | ppm/C | at most 30 (stretch) | 30 | 17.07 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | 17.07 (tt) | schematic |
| offset_after_cal | mV | at most 0.4 | 0.3 | 0.2204 (worst of 20) | 0.2507 (worst of 20) | 0.2152 (worst of 20) | not a corner of the row | not a corner of the row | 0.2507 (slow_cold) | schematic |
| noise | uVrms | at most 120 | 95 | 85.32 | 96.11 | 88.07 | 97.51 | 88.33 | 97.51 (slow_cold_low_rc) | schematic |
| psrr_1k | dB | at least 45 | 50 | 79.8 | 75.17 | 91.06 | 66.73 | 74.74 | 66.73 (slow_cold_low_rc) | schematic |
| phase_margin | deg | at least 55 | 60 | 72.46 | 69.21 | 70.02 | 63.1 | 70.07 | 63.1 (slow_cold_low_rc) | schematic |
| bias_startup | 1 when met | at least 1 | none | 1 | 1 | 1 | 1 | 1 | 1 (tt) | schematic |
| core_startup | 1 when met | at least 1 | none | 1 | 1 | 1 | 1 | 1 | 1 (tt) | schematic |
| model_agreement | mV | at most 1.5 | none | not run | not run | not run | not run | not run | not run | not built |
| seq_bench_failures | count | at most 0 | none | 0 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | 0 (tt) | configured |
| seq_ends_converged | count | at least 2 | none | 2 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | 2 (tt) | configured |
| seq_reset_unknowns | count | at most 0 | none | 0 | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | 0 (tt) | configured |
| seq_route_violations | count | at most 0 | none | not run | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | not run | not built |
| seq_setup_slack_slow | ns | at least 0 | none | not run | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | not run | not built |
| seq_hold_slack_slow | ns | at least 0 | none | not run | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | not run | not built |
| seq_setup_slack_fast | ns | at least 0 | none | not run | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | not run | not built |
| seq_hold_slack_fast | ns | at least 0 | none | not run | not a corner of the row | not a corner of the row | not a corner of the row | not a corner of the row | not run | not built |
| function_ramp | 1 when met | at least 1 | none | 1 | 1 | 1 | 1 | 1 | 1 (tt) | schematic |
| function_low_supply | 1 when met | at least 1 | none | 1 | 1 | 1 | 1 | 1 | 1 (tt) | schematic |
| unbalanced_drift | ppm/C | at most 60 | 45 | 30.24 | 32 | 29.78 | 37.29 | 28.25 | 37.29 (slow_cold_low_rc) | schematic |
| unbalanced_psrr_1k | dB | at least 45 | 50 | 57.46 | 37.55 | 58.28 | 31.13 | 57.4 | 31.13 (slow_cold_low_rc) | schematic |
| unbalanced_noise | uVrms | at most 120 | 95 | 90.65 | 103.8 | 89.07 | 104.4 | 89.28 | 104.4 (slow_cold_low_rc) | schematic |
| comp_offset | mV | at most 3 | 3 | 2.384 | not run | not run | not run | not run | 2.384 (tt) | schematic |
| strobe_gain | V/V | at least 100 | 100 | 175.6 | 164.8 | 106.2 | 188 | 105.4 | 105.4 (fast_hot_low_supply) | schematic |
| offset_after_cal_crossings | mV | at most 0.4 | 0.3 | not a corner of the row | not a corner of the row | not a corner of the row | 0.1026 (worst of 10) | 0.1257 (worst of 10) | 0.1257 (fast_hot_low_supply) | schematic |
<!-- end of results -->

The table is written by `make summary` from the last sign-off run's spec/values.csv and gives the worst value of each row at each corner, the plan's design target and the worst over the corners. Every figure comes from the schematic in ngspice 45 with the kit's models, in the sign-off run of `.ci/run` on a clean clone of commit 1423644 on 8 cores, which ended SIGNOFF OPEN with every failing row on the pending list. No layout exists yet, so no figure is extracted.

Note that in that run comp_offset was judged at tt only, because the configuration named no corners for it and signoff then drew its samples at tt alone. The configuration now names all five corners. The 80 draws at slow_cold, fast_hot, slow_cold_low_rc and fast_hot_low_supply were run afterwards with `signoff sim` and gave a spread of 2.427, 2.332, 2.429 and 2.357 mV (sigma of 20), all within 3 mV, so the table above shows the row at tt alone.

The offset after calibration is taken over 20 fixed-seed mismatch draws of the whole circuit at each corner of the specification and 10 at each added corner, with the sequencer as the kit's transistors, from offsets of up to 2.49 mV before calibration. The worst draw is seed 19 at slow_cold with 0.2507 mV. The comparator's row is the spread of 20 draws of the comparator alone at its pins. The rows function_ramp, function_low_supply, the three unbalanced rows, comp_offset, strobe_gain and offset_after_cal_crossings belong to the project's own configuration. The unbalanced PSRR misses at slow_cold and slow_cold_low_rc, and the Verilog-A model and the sequencer's OpenROAD flow are not built yet, so their rows are listed in signoff/pending, with every other open item.

As ngspice reads the kit, without the restored res_xhigh_po temperature coefficient, the drift would be 40.27, 41.97 and 38.65 ppm/°C at tt, slow_cold and fast_hot. The supply current after calibration is 22.0 uA at slow_cold and 43.5 uA at fast_hot, where no row binds it. The gain from the amplifier's input to VREF is 5.95.

The sign-off run took 4892 s (82 minutes) on 8 cores, over the 30-minute aim, which signoff/pending records. ngspice's own elapsed times of its runs were:

| bench | runs | minutes in all | longest run, minutes | peak memory a run, MB |
|---|---|---|---|---|
| cal | 80 | 480.2 | 8.5 | 952 |
| drift | 5 | 74.8 | 15.4 | 1082 |
| unbalanced | 5 | 19.1 | 3.9 | 412 |
| powerup_low | 5 | 14.6 | 3.1 | 315 |
| powerup_ramp | 5 | 12.7 | 2.6 | 315 |
| powerup | 5 | 11.9 | 2.5 | 314 |
| comp | 20 | 7.0 | 0.4 | 136 |
| startup | 5 | 5.5 | 1.9 | 699 |
| amp | 5 | 3.1 | 0.7 | 261 |
| loop, noise, psrr | 15 | 0.6 | under 0.1 | 259 |

This ngspice build reports elapsed time, not CPU time. Every run is single-threaded, so on a loaded machine the figure is an upper bound on its CPU time. The unbalanced and powerup_low figures sum the decks that their commands ran.

## Layout

The PNP array, the core resistors and the input pair are drawn common-centroid by Magic Tcl scripts in layout/ from the kit's own devices, and every sign-off bench simulates their extracted netlists (capacitance only) in place of their schematics. The other blocks are simulated from their schematics with junction areas and estimated wire loads.

| core_pnp | core_res | amp_pair |
|---|---|---|
| ![core_pnp](doc/core_pnp.png) | ![core_res](doc/core_res.png) | ![amp_pair](doc/amp_pair.png) |

Each leaf has a sign-off configuration of its own, which runs the kit's KLayout DRC deck and Magic's full rules, netgen LVS against the cell's SPICE, the LEF check and one row of the block alone on its extracted netlist at tt, slow_cold and fast_hot:

<!-- leaves: written by scripts/summary.tcl -->
<!-- end of leaves -->

The table is written by `make summary` from each leaf's last sign-off run (build/signoff/LEAF/report.json). The core_pnp configuration also plants a layout slip, one outer unit's emitter strapped to E1 (tests/faults/pnp_unit_on_e1.patch), which its row must catch. The design notes give each leaf's drawing, its failures on the way and how the drift testbench still steps the resistors' temperature coefficient on the extracted cell.

## Tools

The project needs these tools on the machine: ngspice 45 with d_cosim, Yosys with read_slang, Icarus Verilog (iverilog and vvp), Magic 8.3, Netgen, KLayout, tclsh 8.6 with tcllib, GNU make and the SKY130 PDK under $PDK_ROOT (sky130A). Sign-off uses `signoff`, the project's sign-off command, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending.

`.ci/run` installs Tcl from Debian in its shell preamble when tclsh is missing, then installs the Debian packages tcl and make where they are missing, and nothing else. It checks that signoff, ngspice, yosys, iverilog, vvp, make, magic, netgen and klayout are on the path and that $PDK_ROOT holds sky130A, runs `make check`, draws the leaves and writes the core resistors' extraction (`make layout extracted`), runs `signoff run` on every configuration in signoff/ with every core, prints each bench's run time and peak memory as ngspice reported them, and prints signoff/pending.

## Use

Run these commands from the repository's root:

| command | what it does | cost |
|---|---|---|
| `make check` | synthesises the sequencer, builds its two views, runs the measurement tests, compares the generated cells with their scripts and lints the RTL, ending with a line `check: N passed, N failed` | under a minute |
| `make` | powers up at typical from EN and from a 100 us supply ramp, printing each verdict with its reasons and figures | about 4 CPU minutes |
| `make BENCH CORNER=C` | runs one testbench at one corner (tt, slow_cold or fast_hot), for example `make drift CORNER=slow_cold`, and prints what its measurement said | seconds to a few minutes |
| `make cal-rails` | calibrates at typical with bench copies of the input pair about 11 mV off in each direction, so the search starts from each end of the DAC range | about 10 CPU minutes |
| `make powerup-transistor` | repeats the power-up from EN at typical with the sequencer as the kit's transistors, logged at every clock edge | about 13 CPU minutes |
| `make crossings` | runs each block's shortest testbench once at the crossings of the specification's ranges (fast and hot at 1.62 V, slow and cold with low passives, fast and hot with high passives) and writes their table into the design notes | about 30 minutes on two cores |
| `make layout` | draws core_pnp, core_res and amp_pair with Magic into build/layout (GDS, LEF and .mag) | seconds |
| `make extracted` | extracts the core resistors and writes their netlist with each unit's length in body_scale, which the drift testbench steps | seconds |
| `make layout-pictures` | redraws doc/core_pnp.png, doc/core_res.png and doc/amp_pair.png from the drawn leaves | seconds |
| `make summary` | writes the README's results and leaf tables and the design review's margins table from the last runs in build/signoff | seconds |
| `.ci/run` | the whole sign-off at every corner, with the 20 mismatch draws of the calibration | see the bench times below the results |

The testbenches are BENCH = powerup, powerup_ramp, powerup_low, cal, drift, unbalanced, noise, psrr, loop, startup, amp, dac, comp, xhigh_unit and seq_bench. Each run's deck, log and raw files are kept in build/sim/BENCH_CORNER. The dac bench (each bit's current) and the xhigh_unit bench (one res_xhigh_po unit from 1 to 60 V) carry no row, so signoff runs them only when you name them.

If you run a deck outside signoff, set `ngbehavior=hsa` in ngspice's .spiceinit as signoff does. Without it ngspice picks the kit's model bins by a fingered device's total width, and the DAC's small bits come out 15 to 22% low.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; cal_dac and core_res are generated by scripts/ |
| rtl/ | the calibration sequencer in SystemVerilog |
| benches/ | ngspice decks, one a testbench, the sequencer's Icarus testbench and the generated transistor-view clock |
| meas/ | Tcl measurement procedures and the scripts that turn each testbench's raw file into figures |
| scripts/ | synthesis of the sequencer and its digital view, the generators of the regular netlists, and the check, summary and run-time scripts |
| layout/ | the Magic Tcl scripts of the drawn leaves |
| signoff/ | the sign-off configurations of the whole circuit and of each drawn leaf, the locked limits and the pending list |
| tests/ | tcltest tests of the measurement procedures; tests/cases/generate.tcl writes the raw-file cases into build/tests/cases when the tests run |
| doc/ | design notes, the design review, the layout pictures and the worst figures of the last run on the schematic alone |

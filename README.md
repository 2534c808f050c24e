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
| CLK | input | VDD | 1 MHz clock, which must run from EN until RDY |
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

A supply ramp with EN tied high calibrates the same way, because the sequencer waits for BIAS_OK. Without a clock the output still comes up, uncalibrated, and RDY stays low.

## Results

<!-- results: written by scripts/summary.tcl -->
<!-- end of results -->

The table is written by `make summary` from the last sign-off run's spec/values.csv, with the worst value of each row at each corner. The run and what it simulated are named below the table.

## Tools

The project needs these tools on the machine: ngspice 45 with d_cosim, Yosys with read_slang, Icarus Verilog (iverilog and vvp), tclsh 8.6, GNU make and the SKY130 PDK under $PDK_ROOT (sky130A). Sign-off uses `signoff`, the project's sign-off command, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending.

`.ci/run` installs Tcl from Debian in its shell preamble when tclsh is missing, then installs the Debian packages tcl and make where they are missing, and nothing else. It checks that signoff, ngspice, yosys, iverilog, vvp and make are on the path and that $PDK_ROOT holds sky130A, runs `make check`, runs `signoff run` on every configuration in signoff/ with every core, prints each bench's run time and peak memory as ngspice reported them, and prints signoff/pending.

## Use

Run these commands from the repository's root:

| command | what it does | cost |
|---|---|---|
| `make check` | synthesises the sequencer, builds its two views, runs the measurement tests, compares the generated cells with their scripts and lints the RTL, ending with a line `check: N passed, N failed` | under a minute |
| `make` | powers up at typical from EN and from a 100 us supply ramp, printing each verdict with its reasons and figures | about 4 CPU minutes |
| `make BENCH CORNER=C` | runs one testbench at one corner (tt, slow_cold or fast_hot), for example `make drift CORNER=slow_cold`, and prints what its measurement said | seconds to a few minutes |
| `make cal-rails` | calibrates at typical with bench copies of the input pair about 11 mV off in each direction, so the search starts from each end of the DAC range | about 10 CPU minutes |
| `make powerup-transistor` | repeats the power-up from EN at typical with the sequencer as the kit's transistors, logged at every clock edge | about 13 CPU minutes |
| `make summary` | writes the README's results table from build/signoff/maycalref | seconds |
| `.ci/run` | the whole sign-off at every corner, with the 20 mismatch draws of the calibration | see the bench times below the results |

The testbenches are BENCH = powerup, powerup_ramp, cal, drift, noise, psrr, loop, startup, amp, dac, comp, xhigh_unit and seq_bench. Each run's deck, log and raw files are kept in build/sim/BENCH_CORNER. The dac bench (each bit's current) and the xhigh_unit bench (one res_xhigh_po unit from 1 to 60 V) carry no row, so signoff runs them only when you name them.

If you run a deck outside signoff, set `ngbehavior=hsa` in ngspice's .spiceinit as signoff does. Without it ngspice picks the kit's model bins by a fingered device's total width, and the DAC's small bits come out 15 to 22% low.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; cal_dac and core_res are generated by scripts/ |
| rtl/ | the calibration sequencer in SystemVerilog |
| benches/ | ngspice decks, one a testbench, the sequencer's Icarus testbench and the generated transistor-view clock |
| meas/ | Tcl measurement procedures and the scripts that turn each testbench's raw file into figures |
| scripts/ | synthesis of the sequencer and its digital view, the generators of the regular netlists, and the check, summary and run-time scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest tests of the measurement procedures; tests/cases/generate.tcl writes the raw-file cases into build/tests/cases when the tests run |
| doc/ | design notes and the design review |

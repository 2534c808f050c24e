# maycalref

maycalref is a 1.0 V bandgap voltage reference IP on SKY130 for the ADC and clock blocks of a microcontroller. At every enable it measures its error amplifier's offset with the loop held, cancels it with a 6-bit current DAC and a half unit, and then runs fully static with the code held. The core is a resistor-split pnp_05v5 pair in a 1:8 emitter ratio with res_xhigh_po resistors, scaled to 1.0 V and filtered into a 10 pF load.

```
 VDD ─┬──────────────┬──────────────────────────────────────┐
      │              │                                      │
    bias ─IBP,IBN─► amp ◄────────── cal_dac ◄── CODE[5:0], HALF
  (beta multiplier, (lvt pair, NMOS     (offset-binary,      │
   start-up, IDAC,   mirror, NMOS CS     flat unit current)  │
   BIAS_OK)          stage, Cc, hold)                        │
      │          INP   INN   D2, D1 ──► comp ──CMP──► cal_seq ◄── CLK, EN, BIAS_OK
      │           ▲     ▲            (PMOS-input        │   └──► RDY
      │         cal_mux ◄── CAL       StrongARM) ◄── CMP_CLK
      │           ▲     ▲                               │
      │           E1    Y                          CAL, HOLD, CODE, HALF
      │      core (R2a, R2b, R3, Q1 x1, Q8 x8) ◄── VBG ◄── amp
      │                       │
      │      divider Ra/Rb ── VOUT_RAW ── out_filter ── VREF ── 10 pF
  loop_start ──► VBG, G2 (kicks the core out of its low state)
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| EN | input | high enables the reference and starts a calibration; low powers it down and resets the sequencer |
| CLK | input | 1 MHz clock, which must run from EN until RDY |
| VREF | output | 1.0 V reference into 10 pF |
| RDY | output | high once the calibration is done and VREF has settled |

## Operation

When EN rises, the bias block starts and asserts BIAS_OK once its current is near nominal and VDD is above about 1.45 V. The sequencer leaves reset two clocks later. It lets the loop settle for 32 clocks at mid-scale, opens the hold switch for 2 clocks, and then ties both amplifier inputs to E1 and runs a successive-approximation search from the MSB, 4 clocks a bit, deciding each bit with the comparator. After the sixth decision it always adds the half unit, returns the inputs, closes the hold switch 2 clocks later, and raises RDY 64 clocks after that. Its clock is then gated off. A supply ramp with EN tied high calibrates the same way, because the sequencer waits for BIAS_OK.

## Results

Every figure below is from the schematic in ngspice 45 with the kit's models (no layout exists yet). The run that made each figure is named in the last column.

| row | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| function (calibrated) | 1 | 0: case 1 calibrated (code 31, offset 0.097 mV, RDY at 131.5 us), case 2 ended with VREF at −1100 V, a false transient solution | 1: both cases calibrated (code 31, offset 0.106 mV) | 0: case 1 calibrated (code 31, offset 0.071 mV), case 2 ended in a false solution | powerup bench, CI run |
| enable to settled | 200 us | 126.5 us | 124.5 us | 133.5 us | powerup bench case 1, CI run |
| supply current | 60 uA | 22.2 uA | (16.3 uA) | (33.1 uA) | powerup bench case 1, CI run |
| offset after calibration | 0.4 mV | 0.02 to 0.78 mV over 18 draws, one at 5.2 mV | not finished | not finished | cal bench, CI run |
| offset without mismatch | | 0.097 mV | 0.106 mV | 0.071 mV | cal bench, signoff sim --samples 0 |
| drift, coefficient restored | 60 ppm/°C | 18.45 (40.16 as ngspice reads the kit) | 19.23 (41.48) | 18.71 (39.04) | drift bench, CI run |
| noise, 10 Hz to 1 MHz | 120 uVrms | 92.6 | 102.1 | 97.7 | noise bench, signoff sim |
| PSRR at 1 kHz | 45 dB | 73.8 | 72.1 | 89.0 | psrr bench, signoff sim |
| phase margin | 55° | 70.6 | 69.9 | 69.6 | loop bench, signoff sim |
| bias and core start-up | 1 | 1 and 1 | 1 and 1 | 1 and 1 | startup bench, signoff sim |
| sequencer bench | 0 failures, 2 ends | 0 failures, 2 ends, 0 unknowns | | | seq_bench, Icarus, signoff sim |

Every figure is schematic. Other figures: the DAC's LSB is 0.379 mV at the input at 27 °C and moves +6.4% by 125 °C at tt (drift bench, CI run), the gain from the amplifier's input to VREF is 5.9 (noise bench, signoff sim at tt), and the smallest Vds − Vdsat of any amplifier device is 60 mV at fast_hot (loop bench, signoff sim at fast_hot). "CI run" means the first full CI run on a clean clone, of commit 111bc28, which ended SIGNOFF OPEN; its figures were read from its run folders. The benches have not changed since, only the measurement scripts' arithmetic, which reproduces the same figures from those raw files.

The sequencer is simulated as the kit's transistors. In whole-circuit transients ngspice can flip the kit's flip-flops in a single Newton step, and res_xhigh_po can fall into false solutions, which corrupt a run. The bench clock's dense points around mid-swing fix the sequencer run alone but not yet every whole-circuit run.

The rows not met yet, and the parts not built yet, are listed in signoff/pending, which CI prints.

## Tools

The project needs these tools on the machine: ngspice 45, Yosys with read_slang, Icarus Verilog, tclsh 8.6 with tcllib, GNU make and the SKY130 kit under /opt/pdk/sky130A. Sign-off uses `signoff`, the project's sign-off command, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Use

Run these two commands from the repository's root:

```
make          # synthesise the sequencer and power up at typical, printing VREF, the code and the time to RDY
make check    # build, run the measurement tests, check the generated cells and compile the RTL
```

`.ci/run` installs what it uses from Debian, runs `make check`, runs `signoff run` on every configuration in signoff/ with every core, and prints each bench's time and the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block; cal_dac and core_res are generated by scripts/ |
| rtl/ | the calibration sequencer in SystemVerilog |
| benches/ | ngspice decks, one a bench |
| meas/ | Tcl measurement procedures and the scripts that turn each bench's raw file into figures |
| scripts/ | synthesis of the sequencer and the generators of the regular netlists |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest tests of the measurement procedures, with their inputs in tests/cases/ |
| doc/ | design notes and the design review |

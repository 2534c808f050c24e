* maycalref calibration from enable

* netlist, with the sequencer as the kit's transistors
.include cells/core_pnp.spice
.include cells/core_res.spice
.include cells/core.spice
.include cells/amp_pair.spice
.include cells/amp.spice
.include cells/bias.spice
.include cells/loop_start.spice
.include cells/cal_mux.spice
.include cells/comp.spice
.include cells/cal_dac.spice
.include cells/out_filter.spice
.include cells/maycalref_analog.spice
.include cells/maycalref.spice
.include build/cal_seq/cal_seq.spice

* supply, enable at 5 us
Vdd vdd 0 {vdd}
Ven en_src 0 pulse(0 {vdd} 5u 5n 5n 1 2)
Ren en_src en 50

* 1 MHz clock through 50 ohm
* The clock is one PWL without a repeat, because a repeated PWL loses breakpoints and lets ngspice
* step across whole edges, which miscounts the transistor-level flip-flops.
.include benches/clock_pwl.inc
Rclk clk_src clk 50

* reference with its load
X1 vdd 0 en clk vref rdy maycalref
Cload vref 0 10p
Crdy rdy 0 10f

* Use KLU, which speeds the long transients (the noise bench keeps the default solver, since KLU breaks .noise)
.option klu

.control
set num_threads=1
set filetype=binary
save v(vdd) v(vref) v(x1.hold) v(x1.cal) v(x1.cmp_clk) v(x1.eq) v(x1.xanalog.inp) v(x1.xanalog.inn) v(x1.xanalog.d1) v(x1.xanalog.d2) v(x1.xanalog.vbg) v(x1.xanalog.vout_raw) v(x1.xanalog.xcomp.tail) v(x1.dac5) v(x1.dac4) v(x1.dac3) v(x1.dac2) v(x1.dac1) v(x1.dac0) v(x1.half)
echo "cal: EN rises at 5 us, sequencer as transistors, 78 us"
tran 10n 78u 0 200n
write cal.raw
rusage all
.endc
.end

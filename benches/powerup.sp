* maycalref power-up from enable and from a supply ramp

* netlist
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
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/maycalref.spice
.include build/cal_seq/cal_seq.spice

* 1 MHz bench clock, 5 ns edges, 50 ohm source
.include benches/clock.inc

* case 1: settled supply, EN rises at 5 us
Vdd1 vdd1 0 {vdd}
Ven1 en1_src 0 pulse(0 {vdd} 5u 5n 5n 1 2)
Ren1 en1_src en1 50
Rclk1 clk_src clk1 50
X1 vdd1 0 en1 clk1 vref1 rdy1 maycalref
Cload1 vref1 0 10p
Crdy1 rdy1 0 10f

* case 2: supply ramps in 100 us with EN tied high
* Drive the clock from a buffer on the ramped supply, so its swing follows VDD.
Vdd2 vdd2 0 pwl(0 0 100u {vdd})
Ren2 vdd2 en2 50
Xclk2 clk_src 0 0 vdd2 vdd2 clk2_buf sky130_fd_sc_hd__clkbuf_2
Rclk2 clk2_buf clk2 50
X2 vdd2 0 en2 clk2 vref2 rdy2 maycalref
Cload2 vref2 0 10p
Crdy2 rdy2 0 10f

* Use KLU, which speeds the long transients (the noise bench keeps the default solver, since KLU breaks .noise)
.option klu

.control
set num_threads=1
tran 10n 230u 0 200n
set filetype=binary
write powerup.raw v(en1) v(vref1) v(rdy1) v(x1.xanalog.inp) v(x1.xanalog.inn) i(vdd1) v(x1.dac5) v(x1.dac4) v(x1.dac3) v(x1.dac2) v(x1.dac1) v(x1.dac0) v(x1.half) v(x1.bias_ok) v(x1.hold) v(vdd2) v(vref2) v(rdy2) v(x2.xanalog.inp) v(x2.xanalog.inn) v(x2.dac5) v(x2.dac4) v(x2.dac3) v(x2.dac2) v(x2.dac1) v(x2.dac0) v(x2.half) v(x2.bias_ok)
.endc
.end

* maycalref power-up on a supply ramp with EN tied high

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
.include cells/maycalref.spice
.include build/cal_seq/cal_seq_digital.spice

* supply ramps in 100 us, EN tied to it
Vdd vdd 0 pwl(0 0 100u {vdd})
Ren vdd en 50

* 1 MHz clock with 5 ns edges through 50 ohm
* Buffer it on a copy of the ramp, so its swing follows VDD and its current stays out of the IP's.
Vdd_clock vdd_clock 0 pwl(0 0 100u {vdd})
Vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Xclk clk_src 0 0 vdd_clock vdd_clock clk_buf sky130_fd_sc_hd__clkbuf_2
Rclk clk_buf clk 50

* reference with its load
X1 vdd 0 en clk vref rdy maycalref
Cload vref 0 10p
Crdy rdy 0 10f

* Use KLU, which speeds the long transients (the noise bench keeps the default solver, since KLU breaks .noise)
.option klu

.control
set num_threads=1
set filetype=binary
save v(vdd) v(en) v(vref) v(rdy) i(vdd) v(x1.xanalog.inp) v(x1.xanalog.inn) v(x1.xanalog.vbg) v(x1.xanalog.vout_raw) v(x1.xanalog.xcomp.tail) v(x1.dac5) v(x1.dac4) v(x1.dac3) v(x1.dac2) v(x1.dac1) v(x1.dac0) v(x1.half) v(x1.bias_ok) v(x1.hold)
echo "powerup_ramp: VDD ramps in 100 us with EN tied high, until 22 us after RDY rises"

* Stop 22 us after RDY rises: 20 us of settled output and a margin
* A run whose RDY never rises goes on to 245 us, and the measurement fails it.
stop when v(rdy) > 0.9
tran 10n 245u 0 200n
let t_rdy = time[length(time) - 1]
let t_stop = t_rdy + 22u
delete all
if t_rdy < 244u
  stop when time > $&t_stop
  resume
end
write powerup.raw
rusage all
.endc
.end

* maycalref start-up on fast and slow supply ramps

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

* supplies ramping in 1 us and in 1 ms, EN tied high, no clock
Vfast fast 0 pwl(0 0 1u {vdd})
Vslow slow 0 pwl(0 0 1m {vdd})

* fast ramp, DAC at code 0 and at code 63
Xf0 fast 0 en_f0 low_f0 cal_b_f0 low_f0 cal_b_f0 low_f0 low_f0 low_f0 low_f0 low_f0 low_f0 low_f0 low_f0 low_f0 cmp_f0 ok_f0 vref_f0 maycalref_analog
Ren_f0 fast en_f0 50
Rlow_f0 0 low_f0 1k
Rhigh_f0 fast cal_b_f0 1k
Cload_f0 vref_f0 0 10p
Xf63 fast 0 en_f63 low_f63 cal_b_f63 low_f63 cal_b_f63 low_f63 low_f63 cal_b_f63 cal_b_f63 cal_b_f63 cal_b_f63 cal_b_f63 cal_b_f63 cal_b_f63 cmp_f63 ok_f63 vref_f63 maycalref_analog
Ren_f63 fast en_f63 50
Rlow_f63 0 low_f63 1k
Rhigh_f63 fast cal_b_f63 1k
Cload_f63 vref_f63 0 10p

* slow ramp, DAC at code 0 and at code 63
Xs0 slow 0 en_s0 low_s0 cal_b_s0 low_s0 cal_b_s0 low_s0 low_s0 low_s0 low_s0 low_s0 low_s0 low_s0 low_s0 low_s0 cmp_s0 ok_s0 vref_s0 maycalref_analog
Ren_s0 slow en_s0 50
Rlow_s0 0 low_s0 1k
Rhigh_s0 slow cal_b_s0 1k
Cload_s0 vref_s0 0 10p
Xs63 slow 0 en_s63 low_s63 cal_b_s63 low_s63 cal_b_s63 low_s63 low_s63 cal_b_s63 cal_b_s63 cal_b_s63 cal_b_s63 cal_b_s63 cal_b_s63 cal_b_s63 cmp_s63 ok_s63 vref_s63 maycalref_analog
Ren_s63 slow en_s63 50
Rlow_s63 0 low_s63 1k
Rhigh_s63 slow cal_b_s63 1k
Cload_s63 vref_s63 0 10p

* Use KLU, which speeds the long transients (the noise bench keeps the default solver, since KLU breaks .noise)
.option klu

.control
set num_threads=1
* Keep steps at 0.5 us, because a 2 us step once let a res_xhigh_po body reach its false state.
tran 20n 1.2m 0 0.5u
set filetype=binary
write startup.raw v(fast) v(slow) v(ok_f0) v(ok_f63) v(ok_s0) v(ok_s63) v(vref_f0) v(vref_f63) v(vref_s0) v(vref_s63) v(xf0.ibn) v(xf63.ibn) v(xs0.ibn) v(xs63.ibn) v(xf0.vbg) v(xf63.vbg) v(xs0.vbg) v(xs63.vbg)
rusage all
.endc
.end

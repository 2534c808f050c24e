* maycalref calibration of a pair with a set offset, powered up from 0 V

* netlist, with a bench copy of the input pair offset by pair_offset
.include cells/core_pnp.spice
.include cells/core_res.spice
.include cells/core.spice
.include cells/bias.spice
.include cells/loop_start.spice
.include cells/cal_mux.spice
.include cells/comp.spice
.include cells/cal_dac.spice
.include cells/out_filter.spice
.include build/unbalanced/maycalref_offset_set.spice
.include build/cal_seq/cal_seq_digital.spice
.param pair_offset=0

* supply ramped from 0 V in 2 us with no operating point, EN rises at 3 us
Vdd vdd 0 pwl(0 0 2u {vdd})
Ven en_src 0 pulse(0 {vdd} 3u 5n 5n 1 2)
Ren en_src en 50

* 1 MHz clock with 5 ns edges through 50 ohm, buffered on its own copy of the supply
Vdd_clock vdd_clock 0 pwl(0 0 2u {vdd})
Vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Xclk clk_src 0 0 vdd_clock vdd_clock clk_buf sky130_fd_sc_hd__clkbuf_2
Rclk clk_buf clk 50

* reference with its load
X1 vdd 0 en clk vref rdy maycalref_offset_set
Cload vref 0 10p
Crdy rdy 0 10f

.option klu

.control
set num_threads=1
set filetype=binary
save v(vdd) v(vref) v(x1.hold) v(x1.cmp_clk) v(x1.xanalog.inp) v(x1.xanalog.inn) v(x1.xanalog.d1) v(x1.xanalog.d2) v(x1.xanalog.vbg) v(x1.xanalog.vout_raw) v(x1.xanalog.xcomp.tail) v(x1.xanalog.xcomp.mid_p) v(x1.xanalog.xcomp.mid_n) v(x1.dac5) v(x1.dac4) v(x1.dac3) v(x1.dac2) v(x1.dac1) v(x1.dac0) v(x1.half) v(x1.xanalog.idac)
echo "cal_offsets_ramp: supply ramped from 0 V in 2 us, EN rises at 3 us, until 6 us after HALF rises"

* Stop 6 us after HALF rises, which is 4 us after the hold switch closes
* The loop settles within about 2 us of release, and the offset is read over the last 2 us.
stop when v(x1.half) > 0.8
tran 10n 100u 0 200n uic
let t_half = time[length(time) - 1]
let t_stop = t_half + 6u
delete all
if t_half < 99u
  stop when time > $&t_stop
  resume
end
write cal_offsets_ramp.raw
rusage all
.endc
.end

* maycalref calibration with an 11 mV offset on the SIDE side of the input pair

* meas/unbalanced.tcl puts the header, the netlist and the levels ahead of these lines.

* supply settled, EN rises at 5 us
Vdd vdd 0 {vdd}
Ven en_src 0 pulse(0 {vdd} 5u 5n 5n 1 2)
Ren en_src en 50

* 1 MHz clock with 5 ns edges through 50 ohm, buffered on its own copy of the supply
Vdd_clock vdd_clock 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Xclk clk_src 0 0 vdd_clock vdd_clock clk_buf sky130_fd_sc_hd__clkbuf_2
Rclk clk_buf clk 50

* reference with its load
X1 vdd 0 en clk vref rdy maycalref_offset_SIDE
Cload vref 0 10p
Crdy rdy 0 10f

.option klu

.control
set num_threads=1
set filetype=binary
save v(vdd) v(vref) v(x1.xanalog.vbg) v(x1.xanalog.vout_raw) v(x1.xanalog.xcomp.tail) v(x1.dac5) v(x1.dac4) v(x1.dac3) v(x1.dac2) v(x1.dac1) v(x1.dac0) v(x1.half) v(x1.hold)
echo "unbalanced: calibrating the copy offset on the SIDE side at 27 C, until 3 us after HALF rises"
option temp=27
* Stop 3 us after HALF rises, when the code is final
* A copy that never sets HALF runs to 100 us, and the measurement fails it.
stop when v(x1.half) > 0.8
tran 10n 100u 0 200n
let t_half = time[length(time) - 1]
let t_stop = t_half + 3u
delete all
if t_half < 99u
  stop when time > $&t_stop
  resume
end
write unbalanced_cal_SIDE.raw
rusage all
.endc
.end

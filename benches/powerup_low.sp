* maycalref power-up with the supply held just above the BIAS_OK trip

* meas/powerup_low.tcl puts the header, the netlist and vdd_hold ahead of these lines.

* supply held at vdd_hold until 150 us, then raised to the corner's supply in 5 us
Vdd vdd 0 pwl(0 {vdd_hold} 150u {vdd_hold} 155u {vdd})

* EN rises at 5 us and follows the supply
Ven en_src 0 pwl(0 0 5u 0 5.005u {vdd_hold} 150u {vdd_hold} 155u {vdd})
Ren en_src en 50

* 1 MHz clock with 5 ns edges through 50 ohm, buffered on a copy of the supply
Vdd_clock vdd_clock 0 pwl(0 {vdd_hold} 150u {vdd_hold} 155u {vdd})
Vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Xclk clk_src 0 0 vdd_clock vdd_clock clk_buf sky130_fd_sc_hd__clkbuf_2
Rclk clk_buf clk 50

* reference with its load
X1 vdd 0 en clk vref rdy maycalref
Cload vref 0 10p
Crdy rdy 0 10f

.option klu

.control
set num_threads=1
set filetype=binary
save v(vdd) v(en) v(vref) v(rdy) v(x1.xanalog.inp) v(x1.xanalog.inn) v(x1.xanalog.vbg) v(x1.xanalog.vout_raw) v(x1.xanalog.xcomp.tail) v(x1.dac5) v(x1.dac4) v(x1.dac3) v(x1.dac2) v(x1.dac1) v(x1.dac0) v(x1.half) v(x1.bias_ok) v(x1.rst_n) v(x1.hold) v(x1.cal)
echo "powerup_low: EN at 5 us on the held supply, raised at 150 us, 230 us"
tran 10n 230u 0 200n
write powerup_low.raw
rusage all
.endc
.end

* maycalref BIAS_OK trip on a slow supply ramp

* meas/powerup_low.tcl puts the header and the netlist ahead of these lines.

* supply ramps to 0.8 V in 20 us, then to the corner's supply in 800 us, EN tied to it
Vdd vdd 0 pwl(0 0 20u 0.8 820u {vdd})
Ren vdd en 50

* Hold the clock low, so the sequencer stays in reset after BIAS_OK rises and draws no current.
Rclk clk 0 50

* reference with its load
X1 vdd 0 en clk vref rdy maycalref
Cload vref 0 10p
Crdy rdy 0 10f

.option klu

.control
set num_threads=1
set filetype=binary
save v(vdd) v(x1.bias_ok)
echo "powerup_low: BIAS_OK trip on a supply ramp of 800 us from 0.8 V, 830 us"
tran 20n 830u 0 500n
write trip.raw
rusage all
.endc
.end

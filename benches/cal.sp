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

* supply, enable on the clock's first falling edge
* With EN at 0.1 us, before the first clock edge, two of 20 draws at fast_hot ran the core away in
* one time step of its start-up, so EN waits for the clock's first cycle.
Vdd vdd 0 {vdd}
Ven en_src 0 pulse(0 {vdd} 1u 5n 5n 1 2)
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

* Skip devices whose terminals have not moved, since most of the sequencer is idle between clock edges
* The start-up runaway once seen with bypass came with EN at 0.1 us, before EN waited for the clock's first cycle.
.option bypass=1

.control
set num_threads=1
set filetype=binary
save v(vdd) v(vref) v(clk) v(x1.rst_n) v(x1.seq_cmp) v(rdy) v(x1.hold) v(x1.cal) v(x1.cmp_clk) v(x1.eq) v(x1.xanalog.inp) v(x1.xanalog.inn) v(x1.xanalog.d1) v(x1.xanalog.d2) v(x1.xanalog.vbg) v(x1.xanalog.vout_raw) v(x1.xanalog.xcomp.tail) v(x1.xanalog.xcomp.mid_p) v(x1.xanalog.xcomp.mid_n) v(x1.dac5) v(x1.dac4) v(x1.dac3) v(x1.dac2) v(x1.dac1) v(x1.dac0) v(x1.half)
echo "cal: EN rises at 1 us, sequencer as transistors, until 6 us after HALF rises"

* Stop 6 us after HALF rises, which is 4 us after the hold switch closes
* The loop settles within about 2 us of release, and the offset is read over the last 2 us.
* A draw that never sets HALF runs to 100 us, so that its sequence can still be checked.
stop when v(x1.half) > 0.8
tran 10n 100u 0 200n
let t_half = time[length(time) - 1]
let t_stop = t_half + 6u
delete all
if t_half < 99u
  stop when time > $&t_stop
  resume
end
write cal.raw
rusage all
.endc
.end

* maycalref drift, calibrated at 27 C with the code held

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
.include build/cal_seq/cal_seq.spice

* code that the sweep holds with alterparam
.param cal_supply=1
.param code5_v=0 code4_v=0 code3_v=0 code2_v=0 code1_v=0 code0_v=0 half_v=0

* one res_xhigh_po unit at 1 uA, body scaled like the core's, to show the coefficient in use
.param probe_scale=1
Iprobe 0 probe 1u
XRprobe probe 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+3.2108*probe_scale}

* calibrating copy: supply, enable just after the operating point, 1 MHz clock through 50 ohm
* The sequencer is the kit's transistors here, because the sweeps below reset the circuit and the
* digital view's co-simulation cannot be reset. Its clock is one PWL without a repeat.
Vdd vdd 0 {vdd*cal_supply}
Ven en_src 0 pulse(0 {vdd} 0.1u 5n 5n 1 2)
Ren en_src en 50
.include benches/clock_pwl.inc
Rclk clk_src clk 50
X1 vdd 0 en clk vref_cal rdy maycalref
Cload_cal vref_cal 0 10p

* held copy: the code from the calibration through 1 kohm
Vdd2 vdd2 0 {vdd}
Ren2 vdd2 en2 50
Rcal2 0 cal2 1k
Rcal_b2 vdd2 cal_b2 1k
Rhold2 0 hold2 1k
Rhold_b2 vdd2 hold_b2 1k
Req2 0 eq2 1k
Rcmp_clk2 0 cmp_clk2 1k
Vcode5 c5 0 {code5_v}
Vcode4 c4 0 {code4_v}
Vcode3 c3 0 {code3_v}
Vcode2 c2 0 {code2_v}
Vcode1 c1 0 {code1_v}
Vcode0 c0 0 {code0_v}
Vhalf ch 0 {half_v}
Rc5 c5 code5 1k
Rc4 c4 code4 1k
Rc3 c3 code3 1k
Rc2 c2 code2 1k
Rc1 c1 code1 1k
Rc0 c0 code0 1k
Rch ch half 1k
X2 vdd2 0 en2 cal2 cal_b2 hold2 hold_b2 eq2 cmp_clk2 code5 code4 code3 code2 code1 code0 half cmp2 bias_ok2 vref2 maycalref_analog
Ccmp2 cmp2 0 10f
Cload2 vref2 0 10p

* Set the held copy's comparator latch, which an operating point leaves metastable with a crowbar current.
.nodeset v(x2.xcomp.q)=0 v(x2.xcomp.q_b)={vdd}

* Use KLU, which speeds the long transients (the noise bench keeps the default solver, since KLU breaks .noise)
.option klu

.control
set num_threads=1
set filetype=binary
save v(vdd) v(clk) v(x1.rst_n) v(x1.seq_cmp) v(rdy) v(x1.hold) v(x1.cal) v(x1.cmp_clk) v(x1.eq) v(x1.dac5) v(x1.dac4) v(x1.dac3) v(x1.dac2) v(x1.dac1) v(x1.dac0) v(x1.half) v(x2.vbg) v(x2.inp) v(x2.inn) v(vref2) v(probe)

* Restore the body coefficient by scaling the body length, because ngspice reports the kit's sheet
* parameter as not found in alterparam. body_scale of core_res and probe_scale follow 1+tc1*dT+tc2*dT^2
* about 25 C. An operating point with VBG or VREF out of its range is a false state, which is solved
* again from a raised gmin and then, if still false, by source stepping.
let tc1 = -1.47e-3
let tc2 = 2.7e-6
let vbg_low = 1.0
let vbg_high = 1.4
let vref_low = 0.8
let vref_high = 1.2

* calibrate at 27 C with the coefficient restored
let factor = 1 + tc1*2 + tc2*4
set factor = "$&factor"
alterparam core_res body_scale = $factor
alterparam probe_scale = $factor
reset
option temp=27

* Stop 3 us after HALF rises, 1 us after the hold switch closes, and read the code at the last point
* A draw that never sets HALF runs to 100 us, so that its sequence can still be checked.
stop when v(x1.half) > 0.8
tran 10n 100u 0 200n
let t_half = time[length(time) - 1]
let t_stop = t_half + 3u
delete all
if t_half < 99u
  stop when time > $&t_stop
  resume
end
let c5 = v(x1.dac5)[length(time) - 1]
let c4 = v(x1.dac4)[length(time) - 1]
let c3 = v(x1.dac3)[length(time) - 1]
let c2 = v(x1.dac2)[length(time) - 1]
let c1 = v(x1.dac1)[length(time) - 1]
let c0 = v(x1.dac0)[length(time) - 1]
let ch = v(x1.half)[length(time) - 1]
let t_code = time[length(time) - 1]
echo "cal_code $&c5 $&c4 $&c3 $&c2 $&c1 $&c0 $&ch"
echo "cal_code_time $&t_code"
write drift_cal.raw v(vdd) v(clk) v(x1.rst_n) v(x1.seq_cmp) v(rdy) v(x1.hold) v(x1.cal) v(x1.cmp_clk) v(x1.eq) v(x1.dac5) v(x1.dac4) v(x1.dac3) v(x1.dac2) v(x1.dac1) v(x1.dac0) v(x1.half)
set c3v = "$&c3"
let c3flip = vecmax(v(vdd)) - c3
set c3flip = "$&c3flip"

* hold the code on the second copy
* Take the calibrating copy's supply away for the sweeps. Unpowered, its nodes have a clear operating point,
* while with EN low they float and can send Newton's first steps out of range.
alterparam code5_v = $&c5
alterparam code4_v = $&c4
alterparam code3_v = $&c3
alterparam code2_v = $&c2
alterparam code1_v = $&c1
alterparam code0_v = $&c0
alterparam half_v = $&ch
alterparam cal_supply = 0

* sweep as ngspice reads the kit
alterparam core_res body_scale = 1
alterparam probe_scale = 1
reset
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$t
  op
  let vbg = v(x2.vbg)
  let low = vbg lt vbg_low
  let high = vbg gt vbg_high
  let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  if false_state > 0
    echo "retry $t: the operating point fell into a false state, solving again from a raised gmin"
    option gmin=1e-10
    op
    option gmin=1e-12
    let vbg = v(x2.vbg)
    let low = vbg lt vbg_low
    let high = vbg gt vbg_high
    let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  end
  if false_state > 0
    echo "retry $t: still a false state, solving again by source stepping"
    option gminsteps=0
    op
    option gminsteps=1
  end
  let rprobe = v(probe)/1u
  let vr = v(vref2)
  let vbg = v(x2.vbg)
  let dvin = v(x2.inp) - v(x2.inn)
  echo "asread $t $&vr $&rprobe $&vbg $&dvin"
end

* sweep with the body coefficient restored
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  let celsius = $t
  let factor = 1 + tc1*(celsius-25) + tc2*(celsius-25)*(celsius-25)
  set factor = "$&factor"
  alterparam core_res body_scale = $factor
  alterparam probe_scale = $factor
  reset
  option temp=$t
  op
  let vbg = v(x2.vbg)
  let low = vbg lt vbg_low
  let high = vbg gt vbg_high
  let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  if false_state > 0
    echo "retry $t: the operating point fell into a false state, solving again from a raised gmin"
    option gmin=1e-10
    op
    option gmin=1e-12
    let vbg = v(x2.vbg)
    let low = vbg lt vbg_low
    let high = vbg gt vbg_high
    let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  end
  if false_state > 0
    echo "retry $t: still a false state, solving again by source stepping"
    option gminsteps=0
    op
    option gminsteps=1
  end
  let rprobe = v(probe)/1u
  let vr = v(vref2)
  let vbg = v(x2.vbg)
  let dvin = v(x2.inp) - v(x2.inn)
  echo "restored $t $&vr $&rprobe $&vbg $&dvin"
end

* DAC weight: the pin offset change when bit 3 flips (8 codes), at three temperatures
foreach t -40 27 125
  let celsius = $t
  let factor = 1 + tc1*(celsius-25) + tc2*(celsius-25)*(celsius-25)
  set factor = "$&factor"
  alterparam core_res body_scale = $factor
  alterparam probe_scale = $factor
  alterparam code3_v = $c3v
  reset
  option temp=$t
  op
  let vbg = v(x2.vbg)
  let low = vbg lt vbg_low
  let high = vbg gt vbg_high
  let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  if false_state > 0
    echo "retry $t: the operating point fell into a false state, solving again from a raised gmin"
    option gmin=1e-10
    op
    option gmin=1e-12
    let vbg = v(x2.vbg)
    let low = vbg lt vbg_low
    let high = vbg gt vbg_high
    let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  end
  if false_state > 0
    echo "retry $t: still a false state, solving again by source stepping"
    option gminsteps=0
    op
    option gminsteps=1
  end
  let d0 = v(x2.inp) - v(x2.inn)
  set d0 = "$&d0"
  alterparam code3_v = $c3flip
  reset
  option temp=$t
  op
  let vbg = v(x2.vbg)
  let low = vbg lt vbg_low
  let high = vbg gt vbg_high
  let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  if false_state > 0
    echo "retry $t: the operating point fell into a false state, solving again from a raised gmin"
    option gmin=1e-10
    op
    option gmin=1e-12
    let vbg = v(x2.vbg)
    let low = vbg lt vbg_low
    let high = vbg gt vbg_high
    let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  end
  if false_state > 0
    echo "retry $t: still a false state, solving again by source stepping"
    option gminsteps=0
    op
    option gminsteps=1
  end
  let d1 = v(x2.inp) - v(x2.inn)
  echo "weight $t $d0 $&d1 $c3v"
end
rusage all
.endc
.end

* maycalref drift, calibrated at 27 C with the code held

* meas/drift.tcl puts the header, the netlist, the levels, the core chains' node sets
* (benches/drift_nodeset.inc) and the held code (code5_held to code0_held and half_held, each 0 or
* VDD) ahead of these lines. It calibrates on the digital view in a run of its own
* (benches/drift_cal.sp), because the sweeps below reset the circuit and a d_cosim instance cannot
* be reset.

* code that the sweep holds, which the weight runs change with alterparam
.param code5_v={code5_held} code4_v={code4_held} code3_v={code3_held} code2_v={code2_held}
.param code1_v={code1_held} code0_v={code0_held} half_v={half_held}

* one res_xhigh_po unit at 1 uA, body scaled like the core's, to show the coefficient in use
.param probe_scale=1
Iprobe 0 probe 1u
XRprobe probe 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+3.2108*probe_scale}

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

* Try Newton from the node sets before gmin stepping, against the configuration's noopiter
* With noopiter, dynamic gmin stepping from an all-zero start drove a res_xhigh_po body out of range
* at fast_hot_low_supply (10 C, restored sweep), an error that voids the run although ngspice then
* converged. The core chains' node sets (benches/drift_nodeset.inc) alone did not clear it.
.option noopiter=0

.control
set num_threads=1
set filetype=binary

* Restore the body coefficient by scaling the body length, because ngspice reports the kit's sheet
* parameter as not found in alterparam. body_scale of core_res and probe_scale follow 1+tc1*dT+tc2*dT^2
* about 25 C. An operating point with VBG or VREF out of its range is a false state, which is solved
* again by source stepping and then, if still false, from a raised gmin, whose solution keeps the
* raised gmin's currents (VREF 0.15 to 0.39 mV above its neighbours when it was tried first).
let tc1 = -1.47e-3
let tc2 = 2.7e-6
let vbg_low = 1.0
let vbg_high = 1.4
let vref_low = 0.8
let vref_high = 1.2

* sweep as ngspice reads the kit, with body_scale and probe_scale at 1
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$t
  op
  let vbg = v(x2.vbg)
  let low = vbg lt vbg_low
  let high = vbg gt vbg_high
  let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  if false_state > 0
    echo "retry $t: the operating point fell into a false state, solving again by source stepping"
    option gminsteps=0
    op
    option gminsteps=1
    let vbg = v(x2.vbg)
    let low = vbg lt vbg_low
    let high = vbg gt vbg_high
    let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  end
  if false_state > 0
    echo "retry $t: still a false state, solving again from a raised gmin"
    option gmin=1e-10
    op
    option gmin=1e-12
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
    echo "retry $t: the operating point fell into a false state, solving again by source stepping"
    option gminsteps=0
    op
    option gminsteps=1
    let vbg = v(x2.vbg)
    let low = vbg lt vbg_low
    let high = vbg gt vbg_high
    let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  end
  if false_state > 0
    echo "retry $t: still a false state, solving again from a raised gmin"
    option gmin=1e-10
    op
    option gmin=1e-12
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
  alterparam code3_v = {code3_held}
  reset
  option temp=$t
  op
  let vbg = v(x2.vbg)
  let low = vbg lt vbg_low
  let high = vbg gt vbg_high
  let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  if false_state > 0
    echo "retry $t: the operating point fell into a false state, solving again by source stepping"
    option gminsteps=0
    op
    option gminsteps=1
    let vbg = v(x2.vbg)
    let low = vbg lt vbg_low
    let high = vbg gt vbg_high
    let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  end
  if false_state > 0
    echo "retry $t: still a false state, solving again from a raised gmin"
    option gmin=1e-10
    op
    option gmin=1e-12
  end
  let d0 = v(x2.inp) - v(x2.inn)
  set d0 = "$&d0"
  alterparam code3_v = {vdd-code3_held}
  reset
  option temp=$t
  op
  let vbg = v(x2.vbg)
  let low = vbg lt vbg_low
  let high = vbg gt vbg_high
  let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  if false_state > 0
    echo "retry $t: the operating point fell into a false state, solving again by source stepping"
    option gminsteps=0
    op
    option gminsteps=1
    let vbg = v(x2.vbg)
    let low = vbg lt vbg_low
    let high = vbg gt vbg_high
    let false_state = low + high + (v(vref2) lt vref_low) + (v(vref2) gt vref_high)
  end
  if false_state > 0
    echo "retry $t: still a false state, solving again from a raised gmin"
    option gmin=1e-10
    op
    option gmin=1e-12
  end
  let d1 = v(x2.inp) - v(x2.inn)
  echo "weight $t $d0 $&d1"
end
rusage all
.endc
.end

* maycalref with the input pair unbalanced both ways

* meas/unbalanced.tcl puts the header, the netlist, the levels and the calibrated codes ahead of these lines.

* one res_xhigh_po unit at 1 uA, body scaled like the core's, and the temperature
.param probe_scale=1
Iprobe 0 probe 1u
XRprobe probe 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+3.2108*probe_scale}
Btemp celsius 0 v=temper

* references on the AC supply, each holding the code that it calibrated to
Vdd2 vdd2 0 {vdd} ac 1
Ven2 en2_src 0 {vdd}
Ren2 en2_src en2 50

* control lines from kit cells on the held supply, as the sequencer's boundary cells drive them
* The tie cell and buffers sit on the rippled supply, so the ripple reaches every switch gate.
Xtie 0 0 vdd2 vdd2 high low sky130_fd_sc_hd__conb_1
Xcal low 0 0 vdd2 vdd2 cal2 sky130_fd_sc_hd__buf_2
Xcal_b high 0 0 vdd2 vdd2 cal_b2 sky130_fd_sc_hd__buf_2
Xhold low 0 0 vdd2 vdd2 hold2 sky130_fd_sc_hd__buf_2
Xhold_b high 0 0 vdd2 vdd2 hold_b2 sky130_fd_sc_hd__buf_2
Xeq low 0 0 vdd2 vdd2 eq2 sky130_fd_sc_hd__buf_2
Xcmp_clk low 0 0 vdd2 vdd2 cmp_clk2 sky130_fd_sc_hd__buf_2

* held codes through kit buffers on the held supply
Vinp_code5 inp_c5 0 {inp_code5}
Vinp_code4 inp_c4 0 {inp_code4}
Vinp_code3 inp_c3 0 {inp_code3}
Vinp_code2 inp_c2 0 {inp_code2}
Vinp_code1 inp_c1 0 {inp_code1}
Vinp_code0 inp_c0 0 {inp_code0}
Vinp_half inp_ch 0 {inp_half}
Xinp_code5 inp_c5 0 0 vdd2 vdd2 inp_code5 sky130_fd_sc_hd__buf_2
Xinp_code4 inp_c4 0 0 vdd2 vdd2 inp_code4 sky130_fd_sc_hd__buf_2
Xinp_code3 inp_c3 0 0 vdd2 vdd2 inp_code3 sky130_fd_sc_hd__buf_2
Xinp_code2 inp_c2 0 0 vdd2 vdd2 inp_code2 sky130_fd_sc_hd__buf_2
Xinp_code1 inp_c1 0 0 vdd2 vdd2 inp_code1 sky130_fd_sc_hd__buf_2
Xinp_code0 inp_c0 0 0 vdd2 vdd2 inp_code0 sky130_fd_sc_hd__buf_2
Xinp_half inp_ch 0 0 vdd2 vdd2 inp_half sky130_fd_sc_hd__buf_2
Vinn_code5 inn_c5 0 {inn_code5}
Vinn_code4 inn_c4 0 {inn_code4}
Vinn_code3 inn_c3 0 {inn_code3}
Vinn_code2 inn_c2 0 {inn_code2}
Vinn_code1 inn_c1 0 {inn_code1}
Vinn_code0 inn_c0 0 {inn_code0}
Vinn_half inn_ch 0 {inn_half}
Xinn_code5 inn_c5 0 0 vdd2 vdd2 inn_code5 sky130_fd_sc_hd__buf_2
Xinn_code4 inn_c4 0 0 vdd2 vdd2 inn_code4 sky130_fd_sc_hd__buf_2
Xinn_code3 inn_c3 0 0 vdd2 vdd2 inn_code3 sky130_fd_sc_hd__buf_2
Xinn_code2 inn_c2 0 0 vdd2 vdd2 inn_code2 sky130_fd_sc_hd__buf_2
Xinn_code1 inn_c1 0 0 vdd2 vdd2 inn_code1 sky130_fd_sc_hd__buf_2
Xinn_code0 inn_c0 0 0 vdd2 vdd2 inn_code0 sky130_fd_sc_hd__buf_2
Xinn_half inn_ch 0 0 vdd2 vdd2 inn_half sky130_fd_sc_hd__buf_2

* references with their loads
X2inp vdd2 0 en2 cal2 cal_b2 hold2 hold_b2 eq2 cmp_clk2 inp_code5 inp_code4 inp_code3 inp_code2 inp_code1 inp_code0 inp_half cmp_inp bias_ok_inp vref_inp maycalref_analog_offset_inp
Xcmp_load_inp cmp_inp 0 0 vdd2 vdd2 cmp_seq_inp sky130_fd_sc_hd__buf_1
Cbias_ok_inp bias_ok_inp 0 10f
Cload_inp vref_inp 0 10p
X2inn vdd2 0 en2 cal2 cal_b2 hold2 hold_b2 eq2 cmp_clk2 inn_code5 inn_code4 inn_code3 inn_code2 inn_code1 inn_code0 inn_half cmp_inn bias_ok_inn vref_inn maycalref_analog_offset_inn
Xcmp_load_inn cmp_inn 0 0 vdd2 vdd2 cmp_seq_inn sky130_fd_sc_hd__buf_1
Cbias_ok_inn bias_ok_inn 0 10f
Cload_inn vref_inn 0 10p

* lost body noise of the held copies' core resistors (R2a 7, R2b 28, R3 5, Ra 7 1/6 and Rb 33 units)
* Each plain resistor's short-circuit noise current is copied by a noiseless current-controlled
* source across the resistor that lost its noise. The sources carry no current at DC.
.param runit=1e5
Rn_inp_r2a n_inp_r2a 0 {runit*7}
Vn_inp_r2a n_inp_r2a 0 0
Fn_inp_r2a x2inp.vbg x2inp.e1 Vn_inp_r2a 1
Rn_inp_r2b n_inp_r2b 0 {runit*28}
Vn_inp_r2b n_inp_r2b 0 0
Fn_inp_r2b x2inp.vbg x2inp.y Vn_inp_r2b 1
Rn_inp_r3 n_inp_r3 0 {runit*5}
Vn_inp_r3 n_inp_r3 0 0
Fn_inp_r3 x2inp.y x2inp.xcore.e8 Vn_inp_r3 1
Rn_inp_ra n_inp_ra 0 {runit*(7+1/6)}
Vn_inp_ra n_inp_ra 0 0
Fn_inp_ra x2inp.vbg x2inp.vout_raw Vn_inp_ra 1
Rn_inp_rb n_inp_rb 0 {runit*33}
Vn_inp_rb n_inp_rb 0 0
Fn_inp_rb x2inp.vout_raw 0 Vn_inp_rb 1
Rn_inn_r2a n_inn_r2a 0 {runit*7}
Vn_inn_r2a n_inn_r2a 0 0
Fn_inn_r2a x2inn.vbg x2inn.e1 Vn_inn_r2a 1
Rn_inn_r2b n_inn_r2b 0 {runit*28}
Vn_inn_r2b n_inn_r2b 0 0
Fn_inn_r2b x2inn.vbg x2inn.y Vn_inn_r2b 1
Rn_inn_r3 n_inn_r3 0 {runit*5}
Vn_inn_r3 n_inn_r3 0 0
Fn_inn_r3 x2inn.y x2inn.xcore.e8 Vn_inn_r3 1
Rn_inn_ra n_inn_ra 0 {runit*(7+1/6)}
Vn_inn_ra n_inn_ra 0 0
Fn_inn_ra x2inn.vbg x2inn.vout_raw Vn_inn_ra 1
Rn_inn_rb n_inn_rb 0 {runit*33}
Vn_inn_rb n_inn_rb 0 0
Fn_inn_rb x2inn.vout_raw 0 Vn_inn_rb 1

* Set the comparator latches, which an operating point leaves metastable with a crowbar current.
.nodeset v(x2inp.xcomp.q)=0 v(x2inp.xcomp.q_b)={vdd} v(x2inn.xcomp.q)=0 v(x2inn.xcomp.q_b)={vdd}

* Start every operating point near the live core with the IDAC boost off, since a first Newton step far
* from it can drive a res_xhigh_po body expression out of range. The chains' inner nets start in benches/unbalanced_nodeset.inc,
* which meas/unbalanced.tcl includes.
.nodeset v(x2inp.vbg)=1.218 v(x2inn.vbg)=1.218 v(x2inp.vout_raw)=1.0 v(x2inn.vout_raw)=1.0
.nodeset v(x2inp.xbias.det)=0 v(x2inn.xbias.det)=0 v(x2inp.xbias.det_b)={vdd} v(x2inn.xbias.det_b)={vdd} v(x2inp.xbias.boost)={vdd} v(x2inn.xbias.boost)={vdd}
.nodeset v(x2inp.e1)=0.65 v(x2inn.e1)=0.65 v(x2inp.y)=0.65 v(x2inn.y)=0.65 v(x2inp.xcore.e8)=0.6 v(x2inn.xcore.e8)=0.6

* Keep the default solver. With KLU one operating point of the sweep at fast_hot printed the
* res_xhigh_po body expression out of range, and KLU breaks .noise.

.control
set num_threads=1
set filetype=binary

* Restore the body coefficient by scaling the body length, as the drift bench does.
* An operating point with VBG or VREF out of its range is a false state. In the sweep it is solved
* again by source stepping and then, if still false, from a raised gmin, whose solution keeps the raised
* gmin's currents; a raised gmin alone also left one point at 110 C false at slow_cold_low_rc.
let tc1 = -1.47e-3
let tc2 = 2.7e-6
let vbg_low = 1.0
let vbg_high = 1.4
let vref_low = 0.8
let vref_high = 1.2

* sweep with the body coefficient restored and the codes held
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  let celsius = $t
  let factor = 1 + tc1*(celsius-25) + tc2*(celsius-25)*(celsius-25)
  set factor = "$&factor"
  alterparam core_res body_scale = $factor
  alterparam probe_scale = $factor
  reset
  option temp=$t
  op
  let false_state = (v(x2inp.vbg) lt vbg_low) + (v(x2inn.vbg) lt vbg_low) + (v(x2inp.vbg) gt vbg_high) + (v(x2inn.vbg) gt vbg_high) + (v(vref_inp) lt vref_low) + (v(vref_inn) lt vref_low) + (v(vref_inp) gt vref_high) + (v(vref_inn) gt vref_high)
  if false_state > 0
    echo "retry $t: the operating point fell into a false state, solving again by source stepping"
    option gminsteps=0
    op
    option gminsteps=1
    let false_state = (v(x2inp.vbg) lt vbg_low) + (v(x2inn.vbg) lt vbg_low) + (v(x2inp.vbg) gt vbg_high) + (v(x2inn.vbg) gt vbg_high) + (v(vref_inp) lt vref_low) + (v(vref_inn) lt vref_low) + (v(vref_inp) gt vref_high) + (v(vref_inn) gt vref_high)
  end
  if false_state > 0
    echo "retry $t: still a false state, solving again from a raised gmin"
    option gmin=1e-10
    op
    option gmin=1e-12
  end
  foreach side inp inn
    let vr = v(vref_{$side})
    let vbg = v(x2{$side}.vbg)
    let dvin = v(x2{$side}.inp) - v(x2{$side}.inn)
    echo "sweep $side $t $&vr $&vbg $&dvin"
  end
end

* Read the corner's own temperature, which a reset restores
alterparam core_res body_scale = 1
alterparam probe_scale = 1
reset
op
let celsius = v(celsius)
let factor = 1 + tc1*(celsius-25) + tc2*(celsius-25)*(celsius-25)
let runit = v(probe)/1u*factor
set factor = "$&factor"
set runit = "$&runit"
echo "corner temperature $&celsius C, res_xhigh_po unit $runit ohm with the coefficient restored"

* supply rejection and noise at the corner's temperature
alterparam core_res body_scale = $factor
alterparam probe_scale = $factor
alterparam runit = $runit
reset
op
let false_state = (v(x2inp.vbg) lt vbg_low) + (v(x2inn.vbg) lt vbg_low) + (v(x2inp.vbg) gt vbg_high) + (v(x2inn.vbg) gt vbg_high) + (v(vref_inp) lt vref_low) + (v(vref_inn) lt vref_low) + (v(vref_inp) gt vref_high) + (v(vref_inn) gt vref_high)

* Keep any retry's option for .ac and .noise, which solve their own operating points the same way.
if false_state > 0
  echo "retry at the corner's temperature: the operating point fell into a false state, solving again from a raised gmin"
  option gmin=1e-10
  op
  let false_state = (v(x2inp.vbg) lt vbg_low) + (v(x2inn.vbg) lt vbg_low) + (v(x2inp.vbg) gt vbg_high) + (v(x2inn.vbg) gt vbg_high) + (v(vref_inp) lt vref_low) + (v(vref_inn) lt vref_low) + (v(vref_inp) gt vref_high) + (v(vref_inn) gt vref_high)
end
if false_state > 0
  echo "retry at the corner's temperature: still a false state, solving again by source stepping"
  option gminsteps=0
  op
end
write unbalanced_op.raw v(vref_inp) v(vref_inn) v(x2inp.vbg) v(x2inn.vbg) v(x2inp.inp) v(x2inp.inn) v(x2inn.inp) v(x2inn.inn) v(celsius)
ac dec 20 10 10meg
write unbalanced_ac.raw v(vref_inp) v(vref_inn)
op
noise v(vref_inp) vdd2 dec 20 10 1meg
setplot previous
write unbalanced_noise_inp.raw onoise_spectrum
op
noise v(vref_inn) vdd2 dec 20 10 1meg
setplot previous
write unbalanced_noise_inn.raw onoise_spectrum
rusage all
.endc
.end

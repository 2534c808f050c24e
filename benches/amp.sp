* maycalref amplifier gain and gain at the strobe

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

.param bit3=1
.param code5_v=0 code4_v={vdd} code3_v={vdd*bit3} code2_v={vdd} code1_v={vdd} code0_v={vdd} half_v={vdd}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 50

* sequencer lines through kit buffers on VDD, 5 ns edges at their inputs
* Hold opens at 2 us and the mux goes to calibration at 3 us. Three trials start at 3, 43 and
* 83 us with +0.5 mV, none and -0.5 mV at the pins. EQ is closed for the first 1 us of each,
* so the strobe falls 2 us after EQ opens, as in a calibration trial, and D2 then settles.
Vhold_src hold_src 0 pwl(0 0 2u 0 2.005u {vdd})
Vhold_b_src hold_b_src 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
Vcal_src cal_src 0 pwl(0 0 3u 0 3.005u {vdd})
Vcal_b_src cal_b_src 0 pwl(0 {vdd} 3u {vdd} 3.005u 0)
Veq_src eq_src 0 pwl(0 0 3u 0 3.005u {vdd} 4u {vdd} 4.005u 0 43u 0 43.005u {vdd} 44u {vdd} 44.005u 0 83u 0 83.005u {vdd} 84u {vdd} 84.005u 0)
Xhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Xhold_b hold_b_src 0 0 vdd vdd hold_b sky130_fd_sc_hd__buf_2
Xcal cal_src 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
Xcal_b cal_b_src 0 0 vdd vdd cal_b sky130_fd_sc_hd__buf_2
Xeq eq_src 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2
Rcmp_clk 0 cmp_clk 1k

* code through 1 kohm, 31 with half set (the nearest to balance)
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
Ccmp cmp 0 10f

* maycalref_analog laid out at the top, with the test input between the mux and INP
Xen_inv en 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
Xbias en en_b ibp ibn idac bias_ok vdd 0 bias
Xstart en vbg g2 ibn vdd 0 loop_start
Xcore vbg e1 y vout_raw 0 core
Xmux e1 y inp_mux inn cal cal_b 0 cal_mux
Vin inp inp_mux pwl(0 0 3u 0 3.005u 0.5m 43u 0.5m 43.005u 0 83u 0 83.005u -0.5m)
Xamp inp inn vbg d1 d2 g2 ibp hold hold_b eq vdd 0 amp
Xdac d1 d2 idac code5 code4 code3 code2 code1 code0 half vdd 0 cal_dac
* The comparator has its own supply source, so that its latch, which an operating point leaves
* metastable, stays out of the supply current.
Vdd_comp vdd_comp 0 {vdd}
Xcomp d2 d1 cmp_clk cmp ibp vdd_comp 0 comp
Xfilter vout_raw vref 0 out_filter
Cload vref 0 10p
Cbias_ok bias_ok 0 10f

* estimated wire loads of the levels
Cw_vbg vbg 0 30f
Cw_e1 e1 0 8f
Cw_y y 0 8f
Cw_inp inp 0 5f
Cw_inn inn 0 5f
Cw_d1 d1 0 10f
Cw_d2 d2 0 10f
Cw_g2 g2 0 5f
Cw_ibp ibp 0 20f
Cw_ibn ibn 0 10f
Cw_idac idac 0 10f
Cw_raw vout_raw 0 10f
Cw_vref vref 0 10f

* Set the comparator's latch, which an operating point leaves metastable with a crowbar current.
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}

* Start every operating point near the live state, because the loop also has a false one near VDD.
.nodeset v(vbg)=1.2 v(vout_raw)=1.0 v(e1)=0.65 v(y)=0.65 v(g2)=0.4 v(d1)=0.4 v(d2)=0.4

.control
set num_threads=1
set filetype=binary

* run-mode operating point
op
write amp_op.raw v(vref) v(vbg) v(e1) v(y) v(d1) v(d2) v(g2) v(inp) v(inn)

* three calibration trials in one run, so that one operating point serves them all
tran 5n 123u 0 20n
write amp_trials.raw v(d1) v(d2) v(g2) v(vbg) v(inp) v(inn) i(vdd)

* DAC weight in run mode: the pin offset change when bit 3 flips (8 codes)
* The core's res_xhigh_po units keep ngspice's reading here, which moves E1 a little but not the
* weight, since that is set by the bias block, the pair and the DAC.
foreach t -40 27 125
  alterparam bit3=1
  reset
  option temp=$t
  op
  let vbg_bad = (v(vbg) lt 1.0) + (v(vbg) gt 1.4)
  if vbg_bad > 0
    echo "retry $t: the operating point fell into a false state, solving again from a raised gmin"
    option gmin=1e-10
    op
    option gmin=1e-12
  end
  let high = v(inp) - v(inn)
  set high = "$&high"
  let vbg_high = v(vbg)
  set vbg_high = "$&vbg_high"
  alterparam bit3=0
  reset
  option temp=$t
  op
  let vbg_bad = (v(vbg) lt 1.0) + (v(vbg) gt 1.4)
  if vbg_bad > 0
    echo "retry $t: the operating point fell into a false state, solving again from a raised gmin"
    option gmin=1e-10
    op
    option gmin=1e-12
  end
  let low = v(inp) - v(inn)
  echo "weight $t $high $&low $vbg_high $&v(vbg)"
end
rusage all
.endc
.end

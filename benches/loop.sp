* maycalref loop gain at VBG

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

Vdd vdd 0 {vdd}

* enable, control lines and code through a real source impedance
Ven en_src 0 {vdd}
Ren en_src en 50
Vhigh high 0 {vdd}
Vlow low 0 0
Rcal low cal 1k
Rcal_b high cal_b 1k
Rhold low hold 1k
Rhold_b high hold_b 1k
Req low eq 1k
Rcmp_clk low cmp_clk 1k
Rcode5 high code5 1k
Rcode4 low code4 1k
Rcode3 low code3 1k
Rcode2 low code2 1k
Rcode1 low code1 1k
Rcode0 low code0 1k
Rhalf high half 1k
Ccmp cmp 0 10f
Cbias_ok bias_ok 0 10f

* maycalref_analog laid out at the top, with the loop broken at VBG
Xen_inv en 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
Xbias en en_b ibp ibn idac bias_ok vdd 0 bias
Xstart en vbg g2 ibn vdd 0 loop_start
Xcore vbg e1 y vout_raw 0 core
Xmux e1 y inp inn cal cal_b 0 cal_mux
Xamp inp inn vbg_amp d1 d2 g2 ibp hold hold_b eq vdd 0 amp
Xdac d1 d2 idac code5 code4 code3 code2 code1 code0 half vdd 0 cal_dac
Xcomp d2 d1 cmp_clk cmp ibp vdd 0 comp
Xfilter vout_raw vref 0 out_filter
Cload vref 0 10p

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

* probe between the amplifier's output and its real load: voltage run, then current run
.param probe_v=1 probe_i=0
Vprobe vbg_amp vbg dc 0 ac {probe_v}
Iprobe 0 vbg_amp dc 0 ac {probe_i}

* Set the comparator's latch, which an operating point leaves metastable with a crowbar current.
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}

.control
set num_threads=1
op
set filetype=binary
write loop_op.raw v(vref) v(vbg) v(e1) v(y) v(d1) v(d2) v(g2) v(inp) v(inn) v(vdd) v(ibp)
* headroom of every amplifier device: Vds and Vdsat at the operating point
* The drawn pair's devices are renumbered by extraction and can't be probed, so only its Vds is
* read, across its nets.
let vds = v(xamp.tail) - v(xamp.pair_d2)
echo "pair_vds pair_inp $&vds"
let vds = v(xamp.tail) - v(xamp.pair_d1)
echo "pair_vds pair_inn $&vds"
let vds = abs(@m.xamp.xcascode_d1.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xamp.xcascode_d1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom cascode_d1 $&vds $&vdsat"
let vds = abs(@m.xamp.xcascode_d2.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xamp.xcascode_d2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom cascode_d2 $&vds $&vdsat"
let vds = abs(@m.xamp.xtail_1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xamp.xtail_1.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom tail $&vds $&vdsat"
let vds = abs(@m.xamp.xmirror_d1_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xamp.xmirror_d1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "headroom mirror_d1 $&vds $&vdsat"
let vds = abs(@m.xamp.xmirror_d2_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xamp.xmirror_d2_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "headroom mirror_d2 $&vds $&vdsat"
let vds = abs(@m.xamp.xstage2_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xamp.xstage2_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "headroom stage2 $&vds $&vdsat"
let vds = abs(@m.xamp.xload_1.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xamp.xload_1.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom load $&vds $&vdsat"
let vds = abs(@m.xamp.xbleed_d1.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xamp.xbleed_d1.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom bleed_d1 $&vds $&vdsat"
let vds = abs(@m.xamp.xbleed_d2.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xamp.xbleed_d2.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom bleed_d2 $&vds $&vdsat"
let vds = abs(@m.xamp.xbleed_ref.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xamp.xbleed_ref.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom bleed_ref $&vds $&vdsat"
ac dec 20 10 1g
write loop_v.raw v(vbg_amp) i(vprobe)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 20 10 1g
write loop_i.raw v(vbg_amp) i(vprobe)
rusage all
.endc
.end

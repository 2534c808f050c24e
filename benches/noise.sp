* maycalref output noise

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

* maycalref_analog laid out at the top, core included, so the added noise reaches the core nets
Xen_inv en 0 0 vdd vdd en_b sky130_fd_sc_hd__inv_1
Xbias en en_b ibp ibn idac bias_ok vdd 0 bias
Xstart en vbg g2 ibn vdd 0 loop_start
Xcore_pnp e1 e8 0 core_pnp
Xcore_res vbg e1 y e8 vout_raw 0 core_res
Cw_core_vbg vbg 0 5f
Cw_core_e1 e1 0 3f
Cw_core_y y 0 3f
Cw_core_e8 e8 0 3f
Cw_core_raw vout_raw 0 3f
Xmux e1 y inp inn cal cal_b 0 cal_mux
Xamp inp_amp inn vbg d1 d2 g2 ibp hold hold_b eq vdd 0 amp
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

* zero-volt source at the amplifier's INP, for the gain from INP to VREF
Vin inp inp_amp dc 0 ac 1

* res_xhigh_po unit at 1 uA and the temperature, read at the operating point
Iprobe 0 probe 1u
XRprobe probe 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.27
Btemp celsius 0 v=temper

* lost body noise of the core resistors (R2a 7, R2b 28, R3 5, Ra 7 1/6 and Rb 33 units)
* Each plain resistor's short-circuit noise current is copied by a noiseless current-controlled
* source across the resistor that lost its noise.
.param runit=1e5
Rn_r2a n_r2a 0 {runit*7}
Vn_r2a n_r2a 0 0
Fn_r2a vbg e1 Vn_r2a 1
Rn_r2b n_r2b 0 {runit*28}
Vn_r2b n_r2b 0 0
Fn_r2b vbg y Vn_r2b 1
Rn_r3 n_r3 0 {runit*5}
Vn_r3 n_r3 0 0
Fn_r3 y e8 Vn_r3 1
Rn_ra n_ra 0 {runit*(7+1/6)}
Vn_ra n_ra 0 0
Fn_ra vbg vout_raw Vn_ra 1
Rn_rb n_rb 0 {runit*33}
Vn_rb n_rb 0 0
Fn_rb vout_raw 0 Vn_rb 1

* Set the comparator's latch, which an operating point leaves metastable with a crowbar current.
.nodeset v(xcomp.q)=0 v(xcomp.q_b)={vdd}

.control
set num_threads=1
op
let celsius = v(celsius)
let factor = 1 - 1.47e-3*(celsius-25) + 2.7e-6*(celsius-25)*(celsius-25)
let runit = v(probe)/1u*factor
set runit = "$&runit"
set filetype=binary
write noise_op.raw v(vref) v(celsius) v(probe)
echo "adding res_xhigh_po body noise, unit $runit ohm at $&celsius C"
alterparam runit = $runit
reset

* Solve the operating point again before .noise, which fails to converge on its own after reset.
op
noise v(vref) vin dec 20 10 1meg
setplot previous
write noise.raw onoise_spectrum inoise_spectrum
rusage all
.endc
.end

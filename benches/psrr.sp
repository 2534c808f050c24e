* maycalref supply rejection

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
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply with the AC drive
Vdd vdd 0 {vdd} ac 1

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

* reference held at mid-scale with its load
Xdut vdd 0 en cal cal_b hold hold_b eq cmp_clk code5 code4 code3 code2 code1 code0 half cmp bias_ok vref maycalref_analog
Cload vref 0 10p

.control
set num_threads=1
op
set filetype=binary
write psrr_op.raw v(vref) v(bias_ok) v(xdut.inp) v(xdut.inn)
ac dec 20 10 10meg
write psrr.raw v(vref)
.endc
.end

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

* supply with the AC drive
Vdd vdd 0 {vdd} ac 1

* enable through 50 ohm
Ven en_src 0 {vdd}
Ren en_src en 50

* control lines and mid-scale code from kit cells on VDD, as the sequencer's boundary cells drive them
* The tie cell and buffers sit on the rippled supply, so the ripple reaches every switch gate and DAC line.
Xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
Xcal low 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
Xcal_b high 0 0 vdd vdd cal_b sky130_fd_sc_hd__buf_2
Xhold low 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Xhold_b high 0 0 vdd vdd hold_b sky130_fd_sc_hd__buf_2
Xeq low 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2
Xcmp_clk low 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
Xcode5 high 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
Xcode4 low 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xcode3 low 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xcode2 low 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xcode1 low 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xcode0 low 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xhalf high 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
Xcmp_load cmp 0 0 vdd vdd cmp_seq sky130_fd_sc_hd__buf_2
Cbias_ok bias_ok 0 10f

* reference held at mid-scale with its load
Xdut vdd 0 en cal cal_b hold hold_b eq cmp_clk code5 code4 code3 code2 code1 code0 half cmp bias_ok vref maycalref_analog
Cload vref 0 10p

* Set the comparator's latch, which an operating point leaves metastable with a crowbar current.
.nodeset v(xdut.xcomp.q)=0 v(xdut.xcomp.q_b)={vdd}

.control
set num_threads=1

* Solve again when the operating point fell into a false state, first from a raised gmin, then by source stepping
* Keep the retry's option for .ac, which solves its own operating point the same way.
op
let false_state = (v(xdut.vbg) lt 1.0) + (v(xdut.vbg) gt 1.4) + (v(vref) lt 0.8) + (v(vref) gt 1.2)
if false_state > 0
  echo "retry: the operating point fell into a false state, solving again from a raised gmin"
  option gmin=1e-10
  op
  let false_state = (v(xdut.vbg) lt 1.0) + (v(xdut.vbg) gt 1.4) + (v(vref) lt 0.8) + (v(vref) gt 1.2)
end
if false_state > 0
  echo "retry: still a false state, solving again by source stepping"
  option gminsteps=0
  op
end
set filetype=binary
write psrr_op.raw v(vref) v(bias_ok) v(xdut.inp) v(xdut.inn) v(xdut.xcomp.q) v(xdut.xcomp.q_b)
ac dec 20 10 10meg
write psrr.raw v(vref)
rusage all
.endc
.end

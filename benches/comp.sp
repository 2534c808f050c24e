* maycalref comparator offset and kickback

.include cells/comp.spice

.param tseg=312u

* Tighten reltol, because at the default 1e-3 some decisions next to the trip came out wrong
* (2 of 234 at tt).
.option method=gear reltol=1e-4

* supplies, the comparator on its own source for its current
Vdd vdd 0 {vdd}
Vdd_comp vdd_comp 0 {vdd}

* bias line, one IBP unit on 1 uA as in the bias block
XMbias ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibias ibp 0 1u
Cw_ibp ibp 0 20f

* strobe, high 0.5 us every 4 us, through the kit buffer that drives CMP_CLK
Vstrobe strobe 0 pulse(0 {vdd} 3.5u 5n 5n 0.495u 4u)
Xstrobe strobe 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
Cw_clk clk 0 10f

* common mode, 0.3, 0.5 and 0.7 V, one ramp each
* The operating point takes the DC value of 0.5 V, so the input capacitance is read at mid-range.
* The steps go up, so INP lags below INN after each one and never reads a false 1.
Vcm cm 0 dc 0.5 pwl(
+ 0 0.3
+ {tseg+1u} 0.3 {tseg+1.1u} 0.5
+ {2*tseg+1u} 0.5 {2*tseg+1.1u} 0.7
+ )

* differential ramp, 0.5 mV a strobe from -15 mV, 0.05 mV a strobe across -0.5 to 0.5 mV
Vdiff inp_src cm pwl(
+ 0 -15m {116u} -0.5m {196u} 0.5m {tseg+1u} 15m
+ {tseg+1.1u} -15m {tseg+116u} -0.5m {tseg+196u} 0.5m {2*tseg+1u} 15m
+ {2*tseg+1.1u} -15m {2*tseg+116u} -0.5m {2*tseg+196u} 0.5m {3*tseg} 15m
+ ) ac 1

* D2 through its 3.7 Mohm and 0.4 pF
Rinp inp_src inp 3.7Meg
Vinp_cap inp inp_cap 0
Cinp inp_cap 0 0.4p

* D1 through the diode's 30 kohm, with 2 pF for the mirror gates on it
* A large capacitance holds D1 still at an edge, so the D2 - D1 kick is not understated.
Rinn cm inn 30k
Cinn inn 0 2p

* comparator into one flop input
Xdut inp inn clk out ibp vdd_comp 0 comp
Xload out 0 0 vdd vdd cmp_seq sky130_fd_sc_hd__buf_1

* Set the NAND latch, which an operating point leaves metastable.
.nodeset v(xdut.q)=0 v(xdut.q_b)={vdd}

.control
set num_threads=1
set filetype=binary
op
write comp_op.raw v(inp) v(inn) v(xdut.tail) i(vdd_comp)
ac lin 1 100k 100k
write comp_ac.raw v(inp) i(vdiff) i(vinp_cap)
tran 2n 936u 0 100n
write comp.raw v(vdd) v(inp) v(inn) v(clk) v(out) v(xdut.tail) i(vdd_comp)
rusage all
.endc
.end

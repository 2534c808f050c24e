* strobed comparator
.subckt comp INP INN CLK OUT IBP VDD VSS

* first stage tail, 2 bias units for 2 uA
XMpre_tail_1 PRE_TAIL IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpre_tail_2 PRE_TAIL IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first stage pair, body on its own tail
* The pair sets the comparator's offset, 60 um2 a device for about 2.3 mV rms. Its gates
* never switch, so INP sees a fixed load.
XMpre_inp PRE_N INP PRE_TAIL PRE_TAIL sky130_fd_pr__pfet_01v8_lvt W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; weak inversion for gm at 1 uA
XMpre_inn PRE_P INN PRE_TAIL PRE_TAIL sky130_fd_pr__pfet_01v8_lvt W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; weak inversion for gm at 1 uA

* first stage loads
* Plain diodes would need about 0.36 V of overdrive for a gain of 5, which lifts PRE_P and
* PRE_N above the pair's sources at a 0.3 V input. Diodes in weak inversion with a
* cross-coupled pair at 0.85 of their width give a gain of 7 to 8 at about one low Vgs.
XMpre_diode_n PRE_N PRE_N VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; area so the loads add little offset
XMpre_diode_p PRE_P PRE_P VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; area so the loads add little offset
XMpre_cross_n PRE_N PRE_P VSS VSS sky130_fd_pr__nfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58 ; 0.85 of the diode, below 1 to avoid hysteresis
XMpre_cross_p PRE_P PRE_N VSS VSS sky130_fd_pr__nfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58 ; 0.85 of the diode, below 1 to avoid hysteresis

* second stage, one bias unit
* The strobe's kick lands on MID_P and MID_N. With the StrongARM straight on PRE_P and PRE_N,
* each reset pulled both down by 25 mV and moved D2 by 0.6 mV through the first pair's Cgd.
XMmid_tail MID_TAIL IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmid_inp MID_N PRE_P MID_TAIL MID_TAIL sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; narrow for little Cgd back onto PRE_P
XMmid_inn MID_P PRE_N MID_TAIL MID_TAIL sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; narrow for little Cgd back onto PRE_N
XMmid_diode_n MID_N MID_N VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMmid_diode_p MID_P MID_P VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMmid_cross_n MID_N MID_P VSS VSS sky130_fd_pr__nfet_01v8 W=6.8 L=2 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 ; 0.85 of the diode
XMmid_cross_p MID_P MID_N VSS VSS sky130_fd_pr__nfet_01v8 W=6.8 L=2 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 ; 0.85 of the diode

* second stage output capacitors, about 100 fF each
* They halve the reset's 0.2 V step on MID_P and MID_N, which reached D2 at 70 uV at fast_hot.
XCmid_p MID_P VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCmid_n MID_N VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* clock inverter
XMclkp CLK_B CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclkn CLK_B CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail
XMtail TAIL CLK_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, so the pair stays saturated and integrates longer at 0.3 V inputs

* tail capacitor, a PMOS gate that inverts only while TAIL sits low
* With a saturated input one gate of the pair is near VSS, so TAIL leaks to about 0 V in
* reset, and the falling CLK_B then kicked it to -0.47 V at fast_hot.
XMtail_cap VDD TAIL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair on the preamplifier outputs
* MID_P rises with INP and starves the X_N branch, so OUT_P wins when INP is above INN.
* Simulate with method=gear, because trapezoidal ringing drove the floating tail
* to about -1.7 V at reset and corrupted sub-millivolt decisions.
XMinp X_N MID_P TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset divided by both stages' gain
XMinn X_P MID_N TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset divided by both stages' gain

* cross-coupled latch
XMlp_n OUT_N OUT_P X_N VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlp_p OUT_P OUT_N X_P VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMln_n OUT_N OUT_P VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMln_p OUT_P OUT_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches
XMrx_n X_N CLK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrx_p X_P CLK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMro_n OUT_N CLK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMro_p OUT_P CLK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set and reset inverters
* Both latch outputs rest low, so they are inverted into the active-low inputs of
* the NAND latch, and the two loads are kept equal.
XMsp SET_B OUT_P VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsn SET_B OUT_P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrp RESET_B OUT_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMrn RESET_B OUT_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NAND latch, Q side
XMqp1 Q SET_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMqp2 Q Q_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMqn1 Q SET_B QS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMqn2 QS Q_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NAND latch, Q_B side
XMbp1 Q_B RESET_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbp2 Q_B Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbn1 Q_B RESET_B QBS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbn2 QBS Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffer
XMop OUT Q_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMon OUT Q_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends comp

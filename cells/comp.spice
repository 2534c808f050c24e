* strobed comparator
.subckt comp INP INN CLK OUT VDD VSS

* clock inverter
XMclkp CLK_B CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast edge into the tail and reset gates
XMclkn CLK_B CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast edge into the tail and reset gates

* tail
XMtail TAIL CLK_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, so the pair stays saturated and integrates longer at 0.3 V inputs

* input pair
* A higher INP starves its own branch, so OUT_P wins when INP is above INN. The
* lvt devices keep their overdrive with the inputs at 0.7 V and VDD at 1.62 V.
* Simulate with method=gear, because trapezoidal ringing drove the floating tail
* to about -1.7 V at reset and corrupted sub-millivolt decisions.
XMinp X_N INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; area for offset well under 1 mV after the amplifier gain
XMinn X_P INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; area for offset well under 1 mV after the amplifier gain

* cross-coupled latch
XMlp_n OUT_N OUT_P X_N VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration
XMlp_p OUT_P OUT_N X_P VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration
XMln_n OUT_N OUT_P VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration
XMln_p OUT_P OUT_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration

* reset switches
XMrx_n X_N CLK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; discharge within the low phase
XMrx_p X_P CLK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; discharge within the low phase
XMro_n OUT_N CLK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; discharge within the low phase
XMro_p OUT_P CLK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; discharge within the low phase

* set and reset inverters
* Both latch outputs rest low, so they are inverted into the active-low inputs of
* the NAND latch, and the two loads are kept equal.
XMsp SET_B OUT_P VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum load on the latch
XMsn SET_B OUT_P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum load on the latch
XMrp RESET_B OUT_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum load on the latch
XMrn RESET_B OUT_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum load on the latch

* NAND latch, Q side
XMqp1 Q SET_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic size
XMqp2 Q Q_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic size
XMqn1 Q SET_B QS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; stacked pull-down
XMqn2 QS Q_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; stacked pull-down

* NAND latch, Q_B side
XMbp1 Q_B RESET_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic size
XMbp2 Q_B Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic size
XMbn1 Q_B RESET_B QBS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; stacked pull-down
XMbn2 QBS Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; stacked pull-down

* output buffer
XMop OUT Q_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives one flop input
XMon OUT Q_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives one flop input

.ends comp

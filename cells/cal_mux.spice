* calibration input mux
.subckt cal_mux E1 Y INP INN CAL CAL_B VSS

* INP to E1 in both modes
* One switch is on in either mode, so INP sees the same channel charge and
* resistance during calibration as in run mode.
XMp_run E1 CAL_B INP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; settles 0.2 pF at 0.8 V and 1.62 V gate drive
XMp_cal E1 CAL INP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INN to Y in run mode, to E1 in calibration
XMn_run Y CAL_B INN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn_cal E1 CAL INN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cal_mux

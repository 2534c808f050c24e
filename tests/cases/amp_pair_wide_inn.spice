* Input pair with a sized offset, a bench copy for the calibration from a rail
.subckt amp_pair INP INN D1 D2 S
* The INN halves are 1.22 times as wide, which gives about 11 mV of offset in weak inversion.
* order dummy, INP, INN, INN, INP, dummy so the two sides share one centroid
XDUMMY_LEFT S S S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XINP_A D2 INP S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XINN_A D1 INN S S sky130_fd_pr__pfet_01v8_lvt W=91.5 L=1 nf=1 ad=26.535 as=26.535 pd=183.58 ps=183.58
XINN_B D1 INN S S sky130_fd_pr__pfet_01v8_lvt W=91.5 L=1 nf=1 ad=26.535 as=26.535 pd=183.58 ps=183.58
XINP_B D2 INP S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XDUMMY_RIGHT S S S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
.ends amp_pair

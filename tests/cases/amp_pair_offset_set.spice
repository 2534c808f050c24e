* Input pair with a threshold offset of pair_offset, a bench copy for the calibration of set offsets
.subckt amp_pair INP INN D1 D2 S
* The INP halves see their gate pair_offset below INP, as a threshold shift of that size in the
* kit's mismatch model would. A positive offset calibrates to a code below mid-scale.
VOFFSET INP INP_SHIFTED dc {pair_offset}
* order dummy, INP, INN, INN, INP, dummy so the two sides share one centroid
XDUMMY_LEFT S S S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XINP_A D2 INP_SHIFTED S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XINN_A D1 INN S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XINN_B D1 INN S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XINP_B D2 INP_SHIFTED S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XDUMMY_RIGHT S S S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
.ends amp_pair

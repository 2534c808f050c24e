* Error amplifier input pair
.subckt amp_pair INP INN D1 D2 S
* lvt halves in weak inversion at 2 uA, short so the tail keeps 50 mV at 1.62 V and -40 C
* order dummy, INP, INN, INN, INP, dummy so the two sides share one centroid
XDUMMY_LEFT S S S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XINP_A D2 INP S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XINN_A D1 INN S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XINN_B D1 INN S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XINP_B D2 INP S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XDUMMY_RIGHT S S S S sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
.ends amp_pair

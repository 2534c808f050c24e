* Loop start-up injector
.subckt loop_start EN VBG G2 IBN VDD VSS
* replica bias, 1 uA from one IBN unit mirrored into the replica PNP
XREPLICA_SINK BIAS_P IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPLICA_DIODE BIAS_P BIAS_P VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREPLICA_SOURCE THRESHOLD BIAS_P VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold, one VBE plus 0.2 V (215 kohm at 1 uA)
XOFFSET THRESHOLD REPLICA_E VSS sky130_fd_pr__res_high_po_0p35 l=215
XREPLICA VSS VSS REPLICA_E sky130_fd_pr__pnp_05v5_W3p40L3p40

* comparator, NMOS pair on one IBN unit with a PMOS mirror load
XTAIL COMMON IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSENSE SENSE_D VBG COMMON VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREFERENCE KICK_B THRESHOLD COMMON VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLOAD_DIODE SENSE_D SENSE_D VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD_MIRROR KICK_B SENSE_D VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* disable, holds KICK_B at VDD while EN is low
XDISABLE KICK_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector, strong enough to lift VBG against the second stage from the low state
XINJECT VBG KICK_B VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull G2 down while injecting
* A wrong-sign offset turns the second stage fully on in the low state, and it then sinks far more than any injector
* can source, so VBG alone cannot be lifted on a slow ramp.
XKICK_P KICK KICK_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small inverter, KICK_B is slow anyway
XKICK_N KICK KICK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG2_PULL G2 KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; beats the pair's few uA into D2, L=1 keeps its leakage off the held G2
.ends loop_start

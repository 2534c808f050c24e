* Bias and flat DAC current
.subckt bias EN EN_B IBP IBN IDAC BIAS_OK VDD VSS

* mirror, same unit as every IBP consumer
XMP1 VN IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak-inversion pair, K = 8 units; W=8 L=1 keeps the 1 uA side near weak inversion
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2_0 IBP VN SR VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2_1 IBP VN SR VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2_2 IBP VN SR VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2_3 IBP VN SR VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2_4 IBP VN SR VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2_5 IBP VN SR VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2_6 IBP VN SR VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2_7 IBP VN SR VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB SR VSS VSS sky130_fd_pr__res_high_po_0p35 L=70 ; about 70 mV at 1.0 uA

* IBN diode, same unit as every IBN consumer
XMP3 IBN IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up latch, minimum and long devices
* X is set high by EN low, by the VDD ramp through XCS, or by the leakage of XMSK, and
* XMSU then pulls IBP down. IBN clears X once the loop runs, so no start-up current flows after.
XMSU IBP X SU VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSE SU EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSY X IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL0 X XB SL1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak stack, so that XMSY always clears X
XMSL1 SL1 XB SL2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL2 SL2 XB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSK X VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR X EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP XB X VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXN XB X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS VDD X sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; 50 fF, enough to lift X on a 1 us ramp

* enable, minimum size
XMEP IBP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN1 VN EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2 IBN EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN4 G EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP2 DF EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VBE branch, fed from the flat current
* The PNP is fed from DF rather than IBP to keep XMR and XMF at similar currents over
* temperature, so their Vgs difference adds little curvature to the VBE current.
XMQ0 G DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ1 G DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR G G E VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Vgs replica of XMF
XQ VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40

* VBE over R2, 3.4 Mohm for about 190 nA
XMF DF G S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2_0 S R2_1 VSS sky130_fd_pr__res_high_po_0p35 L=425
XR2_1 R2_1 R2_2 VSS sky130_fd_pr__res_high_po_0p35 L=425
XR2_2 R2_2 R2_3 VSS sky130_fd_pr__res_high_po_0p35 L=425
XR2_3 R2_3 R2_4 VSS sky130_fd_pr__res_high_po_0p35 L=425
XR2_4 R2_4 R2_5 VSS sky130_fd_pr__res_high_po_0p35 L=425
XR2_5 R2_5 R2_6 VSS sky130_fd_pr__res_high_po_0p35 L=425
XR2_6 R2_6 R2_7 VSS sky130_fd_pr__res_high_po_0p35 L=425
XR2_7 R2_7 VSS VSS sky130_fd_pr__res_high_po_0p35 L=425

* PTAT share, two stacks of three IBN units (about 300 nA each)
* The 3:1 ratio of PTAT to VBE current cancels the rise of gm1 with temperature.
XMT0_0 DF IBN T0_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_1 T0_1 IBN T0_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0_2 T0_2 IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1_0 DF IBN T1_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1_1 T1_1 IBN T1_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1_2 T1_2 IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flat current mirror, 9 units in and 4 out for 352 nA
* lvt with L=8 leaves XMF headroom over VBE at slow_cold and keeps IDAC within 1% of its diode side.
XMPD0 DF DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD1 DF DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD2 DF DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD3 DF DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD4 DF DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD5 DF DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD6 DF DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD7 DF DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD8 DF DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO0 IDAC DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO1 IDAC DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO2 IDAC DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO3 IDAC DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* supply sense string, two IBP units in series for 0.5 uA
* The string voltage is PTAT, so the tap offsets the falling VSG of XMK with temperature.
XMPV0 V1 IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV1 M IBP V1 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS_0 M RS_1 VSS sky130_fd_pr__res_high_po_0p35 L=216
XRS_1 RS_1 RS_2 VSS sky130_fd_pr__res_high_po_0p35 L=216
XRS_2 RS_2 RS_3 VSS sky130_fd_pr__res_high_po_0p35 L=216
XRS_3 RS_3 RS_4 VSS sky130_fd_pr__res_high_po_0p35 L=216
XRS_4 RS_4 RS_5 VSS sky130_fd_pr__res_high_po_0p35 L=216
XRS_5 RS_5 RS_6 VSS sky130_fd_pr__res_high_po_0p35 L=216
XRS_6 RS_6 RS_7 VSS sky130_fd_pr__res_high_po_0p35 L=216
XRS_7 RS_7 RS_8 VSS sky130_fd_pr__res_high_po_0p35 L=216
XRS_8 RS_8 RS_9 VSS sky130_fd_pr__res_high_po_0p35 L=216
XRS_9 RS_9 RH VSS sky130_fd_pr__res_high_po_0p35 L=216

* hysteresis, about 30 mV at the tap
XRS_10 RH VSS VSS sky130_fd_pr__res_high_po_0p35 L=60
XMH RH BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply comparator, IBP unit against a 0.25 uA stack of four IBN units
XMK K RS_6 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKN0 K IBN K1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN1 K1 IBN K2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN2 K2 IBN K3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN3 K3 IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current check on the top of the string, 0.25 uA pull-up
* The supply comparator alone reads high on a starved bias at low VDD, so Q must also be low.
XMQ Q M VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQP0 Q0 IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQP1 Q1 IBP Q0 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQP2 Q2 IBP Q1 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQP3 Q IBP Q2 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output NOR of KB, Q, X and EN_B, minimum length
XMIP KB K VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN KB K VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP1 O1 KB VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMOP2 O2 Q O1 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMOP3 O3 X O2 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMOP4 BIAS_OK EN_B O3 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMON1 BIAS_OK KB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON2 BIAS_OK Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON3 BIAS_OK EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON4 BIAS_OK X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias

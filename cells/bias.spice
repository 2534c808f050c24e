* Bias and flat DAC current
.subckt bias EN EN_B IBP IBN IDAC BIAS_OK VDD VSS

* mirror, same unit as every IBP consumer
XMP1 VN IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak-inversion pair, K = 8 units, short enough that the 1 uA side stays near weak inversion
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

* start-up latch
* STARTUP is set high by EN low, by the VDD ramp through the capacitor, or by the leakage device, and
* the pull device then pulls IBP down. IBN clears STARTUP once the loop runs, so no start-up current flows after.
XSTARTUP_PULL IBP STARTUP STARTUP_SOURCE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTARTUP_ENABLE STARTUP_SOURCE EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTARTUP_CLEAR STARTUP IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARTUP_KEEP_0 STARTUP STARTUP_B STARTUP_KEEP_1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak stack, so that the clear device always wins
XSTARTUP_KEEP_1 STARTUP_KEEP_1 STARTUP_B STARTUP_KEEP_2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTARTUP_KEEP_2 STARTUP_KEEP_2 STARTUP_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTARTUP_LEAK STARTUP VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTARTUP_RESET STARTUP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTARTUP_INV_P STARTUP_B STARTUP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSTARTUP_INV_N STARTUP_B STARTUP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTARTUP_CAP VDD STARTUP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; 50 fF, enough to lift STARTUP on a 1 us ramp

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
XMR G G E VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Vgs replica of XMF below
XQ VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40

* VBE over R2, 3.3 Mohm for about 195 nA
* R2 sits 3.5% below 3.4 Mohm, which trades the DAC weight's rise at 125 C against its rise
* at -40 C at slow_cold.
XMF DF G S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2_0 S R2_1 VSS sky130_fd_pr__res_high_po_0p35 L=410
XR2_1 R2_1 R2_2 VSS sky130_fd_pr__res_high_po_0p35 L=410
XR2_2 R2_2 R2_3 VSS sky130_fd_pr__res_high_po_0p35 L=410
XR2_3 R2_3 R2_4 VSS sky130_fd_pr__res_high_po_0p35 L=410
XR2_4 R2_4 R2_5 VSS sky130_fd_pr__res_high_po_0p35 L=410
XR2_5 R2_5 R2_6 VSS sky130_fd_pr__res_high_po_0p35 L=410
XR2_6 R2_6 R2_7 VSS sky130_fd_pr__res_high_po_0p35 L=410
XR2_7 R2_7 VSS VSS sky130_fd_pr__res_high_po_0p35 L=410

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

* IDAC precharge
* From 0 V the mirror's 352 nA alone took about 35 us to charge the DAC's 5,700 um2 of gate at
* slow_cold, so the first trials weighed the DAC light. Four IBP units now charge IDAC until the
* detector outsinks its load, 25 to 44 mV below the settled IDAC over the corners, and the
* start phase leaves IDAC time to settle on the DAC's diode.
XIDAC_DETECT DET IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=14 L=16 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; seven DAC unit fingers, 45 nA at the settled IDAC
XIDAC_LOAD_0 DET DF IDAC_LOAD_1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIDAC_LOAD_1 IDAC_LOAD_1 DF IDAC_LOAD_2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIDAC_LOAD_2 IDAC_LOAD_2 DF IDAC_LOAD_3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIDAC_LOAD_3 IDAC_LOAD_3 DF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four flat units in series for a quarter unit, 22 nA

* preset DET high while the start-up latch is set, so the boost runs from the start
* L=1 keeps its leakage into DET far below the load at fast_hot.
XIDAC_DETECT_PRESET DET STARTUP_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost, four IBP units switched by DET
XIDAC_INV_P DET_B DET VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIDAC_INV_N DET_B DET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIDAC_BOOST_0 BOOST IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDAC_BOOST_1 BOOST IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDAC_BOOST_2 BOOST IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDAC_BOOST_3 BOOST IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDAC_BOOST_SWITCH IDAC DET_B BOOST VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L=0.5 keeps its leakage into IDAC small at fast_hot

* supply sense string, two IBP units in series for 0.5 uA
* The string voltage is PTAT, so the tap offsets the falling VSG of the supply comparator with temperature.
XSENSE_SOURCE_0 SENSE_MID IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSENSE_SOURCE_1 SENSE_TOP IBP SENSE_MID VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSENSE_R_0 SENSE_TOP SENSE_1 VSS sky130_fd_pr__res_high_po_0p35 L=216
XSENSE_R_1 SENSE_1 SENSE_2 VSS sky130_fd_pr__res_high_po_0p35 L=216
XSENSE_R_2 SENSE_2 SENSE_3 VSS sky130_fd_pr__res_high_po_0p35 L=216
XSENSE_R_3 SENSE_3 SENSE_4 VSS sky130_fd_pr__res_high_po_0p35 L=216
XSENSE_R_4 SENSE_4 SENSE_5 VSS sky130_fd_pr__res_high_po_0p35 L=216
XSENSE_R_5 SENSE_5 SENSE_6 VSS sky130_fd_pr__res_high_po_0p35 L=216
XSENSE_R_6 SENSE_6 SENSE_7 VSS sky130_fd_pr__res_high_po_0p35 L=216
XSENSE_R_7 SENSE_7 SENSE_8 VSS sky130_fd_pr__res_high_po_0p35 L=216
XSENSE_R_8 SENSE_8 SENSE_9 VSS sky130_fd_pr__res_high_po_0p35 L=216
XSENSE_R_9 SENSE_9 HYSTERESIS VSS sky130_fd_pr__res_high_po_0p35 L=216

* hysteresis, about 30 mV at the tap
XSENSE_R_10 HYSTERESIS VSS VSS sky130_fd_pr__res_high_po_0p35 L=60
XHYSTERESIS HYSTERESIS BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply comparator, IBP unit against a 0.25 uA stack of four IBN units
XSUPPLY_COMPARE SUPPLY_HIGH SENSE_6 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSUPPLY_SINK_0 SUPPLY_HIGH IBN SUPPLY_SINK_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUPPLY_SINK_1 SUPPLY_SINK_1 IBN SUPPLY_SINK_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUPPLY_SINK_2 SUPPLY_SINK_2 IBN SUPPLY_SINK_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUPPLY_SINK_3 SUPPLY_SINK_3 IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current check on the top of the string, 0.25 uA pull-up
* The supply comparator alone reads high on a starved bias at low VDD, so CURRENT_LOW must also be low.
XCURRENT_CHECK CURRENT_LOW SENSE_TOP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCURRENT_SOURCE_0 CURRENT_SOURCE_1 IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCURRENT_SOURCE_1 CURRENT_SOURCE_2 IBP CURRENT_SOURCE_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCURRENT_SOURCE_2 CURRENT_SOURCE_3 IBP CURRENT_SOURCE_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCURRENT_SOURCE_3 CURRENT_LOW IBP CURRENT_SOURCE_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supply check inverter
XSUPPLY_INV_P SUPPLY_HIGH_B SUPPLY_HIGH VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSUPPLY_INV_N SUPPLY_HIGH_B SUPPLY_HIGH SUPPLY_DELAY_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slow assertion of the supply check, about 0.6 us
* SUPPLY_HIGH rests high while the bias is off and stays high for some 20 ns after STARTUP clears, which
* pulsed BIAS_OK. SUPPLY_HIGH_B is therefore held high until STARTUP clears and then falls only through
* a 0.25 uA sink into 200 fF, while its rise, which drops BIAS_OK, keeps the inverter's full pull-up.
XSUPPLY_DELAY_0 SUPPLY_DELAY_1 IBN SUPPLY_DELAY_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUPPLY_DELAY_1 SUPPLY_DELAY_2 IBN SUPPLY_DELAY_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUPPLY_DELAY_2 SUPPLY_DELAY_3 IBN SUPPLY_DELAY_4 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUPPLY_DELAY_3 SUPPLY_DELAY_4 IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUPPLY_DELAY_CAP SUPPLY_HIGH_B VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XSUPPLY_HOLD SUPPLY_HIGH_B STARTUP_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output NOR of SUPPLY_HIGH_B, CURRENT_LOW, STARTUP and EN_B
XNOR_P_1 NOR_1 SUPPLY_HIGH_B VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNOR_P_2 NOR_2 CURRENT_LOW NOR_1 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNOR_P_3 NOR_3 STARTUP NOR_2 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNOR_P_4 BIAS_OK EN_B NOR_3 VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNOR_N_1 BIAS_OK SUPPLY_HIGH_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOR_N_2 BIAS_OK CURRENT_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOR_N_3 BIAS_OK EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOR_N_4 BIAS_OK STARTUP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias

* maycalref analog level

.subckt maycalref_analog VDD VSS EN CAL CAL_B HOLD HOLD_B EQ CMP_CLK CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF CMP BIAS_OK VREF

* enable complement
Xen_inv EN VSS VSS VDD VDD EN_B sky130_fd_sc_hd__inv_1

* bias, loop start and core
Xbias EN EN_B IBP IBN IDAC BIAS_OK VDD VSS bias
Xstart EN VBG G2 IBN VDD VSS loop_start
Xcore VBG E1 Y VOUT_RAW VSS core

* amplifier with its calibration parts
Xmux E1 Y INP INN CAL CAL_B VSS cal_mux
Xamp INP INN VBG D1 D2 G2 IBP HOLD HOLD_B EQ VDD VSS amp
Xdac D1 D2 IDAC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VDD VSS cal_dac
Xcomp D2 D1 CMP_CLK CMP IBP VDD VSS comp

* output filter
Xfilter VOUT_RAW VREF VSS out_filter

* estimated wire loads, about 0.1 fF/um of route
Cw_vbg VBG VSS 30f
Cw_e1 E1 VSS 8f
Cw_y Y VSS 8f
Cw_inp INP VSS 5f
Cw_inn INN VSS 5f
Cw_d1 D1 VSS 10f
Cw_d2 D2 VSS 10f
Cw_g2 G2 VSS 5f
Cw_ibp IBP VSS 20f
Cw_ibn IBN VSS 10f
Cw_idac IDAC VSS 10f
Cw_raw VOUT_RAW VSS 10f
Cw_vref VREF VSS 10f

.ends maycalref_analog

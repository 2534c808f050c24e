* maycalref top

.subckt maycalref VDD VSS EN CLK VREF RDY

* sequencer reset from enable and bias
Xrst EN BIAS_OK VSS VSS VDD VDD RST_N sky130_fd_sc_hd__and2_1

Xanalog VDD VSS EN CAL CAL_B HOLD HOLD_B EQ CMP_CLK DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 HALF CMP BIAS_OK VREF maycalref_analog
Xseq CLK RST_N CMP CAL CAL_B HOLD HOLD_B EQ CMP_CLK DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 HALF RDY VDD VSS cal_seq

* estimated wire loads between analog and logic, about 0.1 fF/um
Cw_cal CAL VSS 10f
Cw_cal_b CAL_B VSS 10f
Cw_hold HOLD VSS 10f
Cw_hold_b HOLD_B VSS 10f
Cw_eq EQ VSS 10f
Cw_cmp_clk CMP_CLK VSS 10f
Cw_cmp CMP VSS 10f
Cw_dac5 DAC5 VSS 10f
Cw_dac4 DAC4 VSS 10f
Cw_dac3 DAC3 VSS 10f
Cw_dac2 DAC2 VSS 10f
Cw_dac1 DAC1 VSS 10f
Cw_dac0 DAC0 VSS 10f
Cw_half HALF VSS 10f
Cw_bias_ok BIAS_OK VSS 10f
Cw_rst RST_N VSS 5f

.ends maycalref

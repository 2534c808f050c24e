* maycalref top

.subckt maycalref VDD VSS EN CLK VREF RDY

* sequencer reset from enable and bias
Xrst EN BIAS_OK VSS VSS VDD VDD RST_N sky130_fd_sc_hd__and2_1

Xanalog VDD VSS EN CAL CAL_B HOLD HOLD_B EQ CMP_CLK DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 HALF CMP BIAS_OK VREF maycalref_analog
Xseq CLK RST_N SEQ_CMP SEQ_CAL SEQ_CAL_B SEQ_HOLD SEQ_HOLD_B SEQ_EQ SEQ_CMP_CLK SEQ_DAC5 SEQ_DAC4 SEQ_DAC3 SEQ_DAC2 SEQ_DAC1 SEQ_DAC0 SEQ_HALF RDY VDD VSS cal_seq

* Buffer every line between analog and logic
* Each line passes through a kit cell on VDD, so the digital
* view of cal_seq drives and loads the analog blocks as its transistors do.
Xbuf_cmp CMP VSS VSS VDD VDD SEQ_CMP sky130_fd_sc_hd__buf_1
Xbuf_cal SEQ_CAL VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_1
Xbuf_cal_b SEQ_CAL_B VSS VSS VDD VDD CAL_B sky130_fd_sc_hd__buf_1
Xbuf_hold SEQ_HOLD VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_1
Xbuf_hold_b SEQ_HOLD_B VSS VSS VDD VDD HOLD_B sky130_fd_sc_hd__buf_1
Xbuf_eq SEQ_EQ VSS VSS VDD VDD EQ sky130_fd_sc_hd__buf_1
Xbuf_cmp_clk SEQ_CMP_CLK VSS VSS VDD VDD CMP_CLK sky130_fd_sc_hd__buf_1
Xbuf_dac5 SEQ_DAC5 VSS VSS VDD VDD DAC5 sky130_fd_sc_hd__buf_1
Xbuf_dac4 SEQ_DAC4 VSS VSS VDD VDD DAC4 sky130_fd_sc_hd__buf_1
Xbuf_dac3 SEQ_DAC3 VSS VSS VDD VDD DAC3 sky130_fd_sc_hd__buf_1
Xbuf_dac2 SEQ_DAC2 VSS VSS VDD VDD DAC2 sky130_fd_sc_hd__buf_1
Xbuf_dac1 SEQ_DAC1 VSS VSS VDD VDD DAC1 sky130_fd_sc_hd__buf_1
Xbuf_dac0 SEQ_DAC0 VSS VSS VDD VDD DAC0 sky130_fd_sc_hd__buf_1
Xbuf_half SEQ_HALF VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_1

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

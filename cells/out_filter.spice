* Output RC filter
.subckt out_filter VOUT_RAW VREF VSS
* 4 x 165 kohm res_high_po, about 10 us with the divider source (140 kohm), the 2.5 pF below and the 10 pF load
XR_1 VOUT_RAW FILTER_1 VSS sky130_fd_pr__res_high_po_0p35 l=165
XR_2 FILTER_1 FILTER_2 VSS sky130_fd_pr__res_high_po_0p35 l=165
XR_3 FILTER_2 FILTER_3 VSS sky130_fd_pr__res_high_po_0p35 l=165
XR_4 FILTER_3 VREF VSS sky130_fd_pr__res_high_po_0p35 l=165
* on-chip part of the filter capacitance, about 2.5 pF
XC VREF VSS sky130_fd_pr__cap_mim_m3_1 W=35 L=35
.ends out_filter

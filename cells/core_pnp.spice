* Core PNP array
.subckt core_pnp E1 E8 VSS
* 3 x 3 array of pnp_05v5 units, Q1 in the centre and Q8 around it for an 8:1 area ratio
XQ8_1 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_2 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_3 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_4 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1 VSS VSS E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_5 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_6 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_7 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_8 VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends core_pnp

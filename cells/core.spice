* Bandgap core
.subckt core VBG E1 Y VOUT_RAW VSS
XPNP E1 E8 VSS core_pnp
XRES VBG E1 Y E8 VOUT_RAW VSS core_res

* estimated wire loads
CW_VBG VBG VSS 5f
CW_E1 E1 VSS 3f
CW_Y Y VSS 3f
CW_E8 E8 VSS 3f
CW_VOUT_RAW VOUT_RAW VSS 3f
.ends core

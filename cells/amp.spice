* Two-stage error amplifier
.subckt amp INP INN VBG D1 D2 G2 IBP HOLD HOLD_B EQ VDD VSS
XPAIR INP INN PAIR_D1 PAIR_D2 TAIL amp_pair

* cascodes gated by the diode node D1
* The cascodes keep the mirror and the pair apart, so D2 sees only their drains. L=1 leaves the
* pair saturated at 125 C, where a longer cascode moved the DAC weight by 14%.
XCASCODE_D1 D1 D1 PAIR_D1 PAIR_D1 sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XCASCODE_D2 D2 D1 PAIR_D2 PAIR_D2 sky130_fd_pr__pfet_01v8_lvt W=75 L=1 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58

* tail, 8 bias units for 8 uA
* gm1 of about 67 uA/V over 0.35 to 0.45 pF on D2 gives a gain of 110 to 170 at the strobe.
XTAIL_1 TAIL IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_2 TAIL IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_3 TAIL IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_4 TAIL IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_5 TAIL IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_6 TAIL IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_7 TAIL IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL_8 TAIL IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bleed, 2 uA a side taken at the cascode sources
* The mirror and cascodes then carry about 2 uA a side less the DAC, which doubles their output
* resistance and lowers D1 without costing gm1. W=16 L=16 keeps the sinks' flicker under the mirror's.
XBLEED_REF BLEED_BIAS IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBLEED_DIODE BLEED_BIAS BLEED_BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBLEED_D1 PAIR_D1 BLEED_BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBLEED_D2 PAIR_D2 BLEED_BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load, 2 lvt units a side
* lvt holds D1 near 0.32 V at fast_hot, which leaves the pair and cascode saturated, with a
* quarter of the drain width of the former nfet_01v8 load on D2.
XMIRROR_D1_1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIRROR_D1_2 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIRROR_D2_1 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIRROR_D2_2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* second stage, 5 mirror units for the 5 uA left after core and divider, so G2 sits near D1
* Five units run about 20% denser than the mirror, which offsets the drain-induced shift of
* their Vgs at VBG and keeps G2 - D1 within 2 to 9 mV at the corners.
XSTAGE2_1 VBG G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSTAGE2_2 VBG G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSTAGE2_3 VBG G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSTAGE2_4 VBG G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSTAGE2_5 VBG G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* output load, 10 bias units for 10 uA into VBG
XLOAD_1 VBG IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD_2 VBG IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD_3 VBG IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD_4 VBG IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD_5 VBG IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD_6 VBG IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD_7 VBG IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD_8 VBG IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD_9 VBG IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOAD_10 VBG IBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller capacitor, about 3.2 pF
XCC G2 VBG sky130_fd_pr__cap_mim_m3_1 W=40 L=40 ; 60 degrees of margin at ss, 1.62 V and -40 C with low passives

* hold switch, on in run, and a half-size dummy on G2 to cancel its charge
XHOLD D2 HOLD_B G2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLD_DUMMY G2 HOLD G2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* equalising switch, closed while each trial is set
XEQ D2 EQ D1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
CW_TAIL TAIL VSS 5f
CW_PAIR_D1 PAIR_D1 VSS 3f
CW_PAIR_D2 PAIR_D2 VSS 3f
CW_D1 D1 VSS 5f
CW_D2 D2 VSS 5f
CW_G2 G2 VSS 5f
CW_VBG VBG VSS 10f
CW_BLEED_BIAS BLEED_BIAS VSS 3f
.ends amp

* maycalref calibration DAC bit currents and carry steps

* netlist
.include cells/core_pnp.spice
.include cells/core_res.spice
.include cells/core.spice
.include cells/amp_pair.spice
.include cells/amp.spice
.include cells/bias.spice
.include cells/loop_start.spice
.include cells/cal_mux.spice
.include cells/comp.spice
.include cells/cal_dac.spice
.include cells/out_filter.spice
.include cells/maycalref_analog.spice

.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 ch=0

Vdd vdd 0 {vdd}

* flat current at the bias block's nominal 352 nA
Iidac vdd idac 352n

* D1 and D2 held near the amplifier's level
Vd1 d1_src 0 0.4
Vd2 d2_src 0 0.4
Vmeas_d1 d1_src d1 0
Vmeas_d2 d2_src d2 0

* code through 1 kohm
Vcode5 s5 0 {c5*vdd}
Vcode4 s4 0 {c4*vdd}
Vcode3 s3 0 {c3*vdd}
Vcode2 s2 0 {c2*vdd}
Vcode1 s1 0 {c1*vdd}
Vcode0 s0 0 {c0*vdd}
Vhalf sh 0 {ch*vdd}
Rc5 s5 code5 1k
Rc4 s4 code4 1k
Rc3 s3 code3 1k
Rc2 s2 code2 1k
Rc1 s1 code1 1k
Rc0 s0 code0 1k
Rch sh half 1k

Xdac d1 d2 idac code5 code4 code3 code2 code1 code0 half vdd 0 cal_dac

* analog level in run mode, for the weight at the input
* EN rises at 1 us, so the lone DAC's operating points see the level powered down and the level
* starts as the product does. Its code is 31 with half set, and bit 3 clears at 60 us.
Ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
Ren en_src en 50
Vhigh high 0 {vdd}
Vlow low 0 0
Vrun_code3 run_code3_src 0 pwl(0 {vdd} 60u {vdd} 60.005u 0)
Rcal low cal 1k
Rcal_b high cal_b 1k
Rhold low hold 1k
Rhold_b high hold_b 1k
Req low eq 1k
Rcmp_clk low cmp_clk 1k
Rrun_code5 low run_code5 1k
Rrun_code4 high run_code4 1k
Rrun_code3 run_code3_src run_code3 1k
Rrun_code2 high run_code2 1k
Rrun_code1 high run_code1 1k
Rrun_code0 high run_code0 1k
Rrun_half high run_half 1k
Xanalog vdd 0 en cal cal_b hold hold_b eq cmp_clk run_code5 run_code4 run_code3 run_code2 run_code1 run_code0 run_half cmp bias_ok vref maycalref_analog
Cload vref 0 10p
Ccmp cmp 0 10f
Cbias_ok bias_ok 0 10f

* Set the comparator's latch, which an operating point leaves metastable.
.nodeset v(xanalog.xcomp.q)=0 v(xanalog.xcomp.q_b)={vdd}

.control
set num_threads=1

* all off: every sink on D2
op
let total = i(vmeas_d2)
echo "dac total $&total"
let vdiode = v(idac)
echo "dac diode $&vdiode"

* one line at a time on D1
foreach line c5 c4 c3 c2 c1 c0 ch
  alterparam $line=1
  reset
  op
  let current = i(vmeas_d1)
  echo "dac $line $&current"
  alterparam $line=0
end

* weight at the input: the pin offset on each side of the bit-3 flip
reset
save v(vdd) v(vref) v(xanalog.inp) v(xanalog.inn) v(xanalog.vbg) v(xanalog.vout_raw) v(xanalog.xcomp.tail)
tran 10n 90u 0 100n
write dac_run.raw
rusage all
.endc
.end

* maycalref calibration DAC bit currents

* netlist
.include cells/cal_dac.spice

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
rusage all
.endc
.end

* amp_pair systematic input offset at the amplifier's bias

.include cells/amp_pair.spice

* Feed 8 uA of tail into S, and hold the drains equal and the gates near E1 and Y
Vdd vdd 0 {vdd}
Itail vdd s 8u
Vinn inn 0 0.65
Vdiff inp inn 0
Vd1 d1 0 0.4
Vd2 d2 0 0.4
Xpair inp inn d1 d2 s amp_pair

.control
set num_threads=1

* Sweep the gate difference and find where the drain currents balance
dc Vdiff -10m 10m 5u
let imbalance = i(vd2) - i(vd1)
let slope = deriv(imbalance)
let source = v(s)
meas dc offset_v when imbalance=0
meas dc gm find slope when imbalance=0
meas dc source_v find source when imbalance=0

* Print the offset as a magnitude, and the gain of each half at balance
let offset_mv = abs(offset_v) * 1000
let gm_ua_per_v = abs(gm) * 1e6
echo "offset_mv = $&offset_mv"
echo "gm_ua_per_v = $&gm_ua_per_v"
echo "source_v = $&source_v"
rusage all
.endc
.end

* core_res resistor ratios at the core's bias

* VBG, E1 and E8 held at their tt values in the closed loop (VBG 1.217 V, E1 = Y 0.709 V, E8 0.618 V).
* Y and VOUT_RAW are left to the array, as the amplifier's input and the filter draw no current.
Vbg vbg 0 1.217
Ve1 e1 0 0.7087
Ve8 e8 0 0.6180
Xdut vbg e1 y e8 vout_raw 0 core_res

.control
set num_threads=1
op

* Take each resistance from its own drop and current
let i1 = i(ve1)
let i8 = i(ve8)
let r2a = (v(vbg) - v(e1)) / i1
let r2b = (v(vbg) - v(y)) / i8
let r3 = (v(y) - v(e8)) / i8
let r2b_r3 = r2b / r3
let r2b_r2a = r2b / r2a
let rb_ra = v(vout_raw) / (v(vbg) - v(vout_raw))
let r3_kohm = r3 / 1000
echo "r2b_r3 = $&r2b_r3"
echo "r2b_r2a = $&r2b_r2a"
echo "rb_ra = $&rb_ra"
echo "r3_kohm = $&r3_kohm"
echo "vout_raw_v = $&v(vout_raw)"
rusage all
.endc
.end

* core_pnp emitter area ratio

* Equal emitter currents of 1.5 uA, the geometric mean of I1 (3.0 uA) and I8 (0.76 uA) at tt.
Ie1 0 e1 dc 1.5u
Ie8 0 e8 dc 1.5u
Xdut e1 e8 0 core_pnp

* temperature as a node voltage
Btemp celsius 0 v=temper

.control
set num_threads=1
op
let vt = 1.380649e-23 * (v(celsius) + 273.15) / 1.602176634e-19
let dvbe = v(e1) - v(e8)
let dvbe_mv = 1000 * dvbe
let ratio = exp(dvbe / vt)
echo "vbe1_v = $&v(e1)"
echo "dvbe_mv = $&dvbe_mv"
echo "area_ratio = $&ratio"
rusage all
.endc
.end

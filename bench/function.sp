* tsuga-quad four quadrants from power-up
.include spice/tsuga_quad.spice
.include bench/harness.spice

* supply ramp with the inputs present, then one quadrant a microsecond
Vdd vdd 0 pwl(0 0 10u {vdd})
Vxc xc 0 pwl(0 0 15u 0 15.002u 8 17u 8 17.002u -8)
Vyc yc 0 pwl(0 0 15u 0 15.002u 8 16u 8 16.002u -8 18u -8 18.002u 8)

.control
set num_threads=1
tran 2n 19u 0 5n
meas tran quadrant_pp avg i(vmeas) from=15.8u to=16u
meas tran quadrant_pn avg i(vmeas) from=16.8u to=17u
meas tran quadrant_nn avg i(vmeas) from=17.8u to=18u
meas tran quadrant_np avg i(vmeas) from=18.8u to=19u

* worst error against +-3.2 uA, as a magnitude
let fs = 3.2e-6
let error_pp = abs(quadrant_pp - fs)
let error_pn = abs(quadrant_pn + fs)
let error_nn = abs(quadrant_nn - fs)
let error_np = abs(quadrant_np + fs)
let worst = max(max(error_pp, error_pn), max(error_nn, error_np))
let quadrant_error_pct = worst/fs*100
echo "quadrant_error_pct = $&quadrant_error_pct"
.endc
.end

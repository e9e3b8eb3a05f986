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
let iout = i(vmeas)
settype notype iout
write function.raw iout
.endc
.end

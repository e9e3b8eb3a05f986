* tsuga-quad voltage-mode synchronous demodulation
.include spice/tsuga_quad.spice
.include spice/tsuga_quad_v.spice
.include bench/harness_v.spice

Vdd vdd 0 {vdd}
Vxc xc 0 dc 0 sin(0 0.4 1meg)
Vyc yc 0 dc 0 sin(0 0.4 1meg)
Vcmc cmc 0 0

.control
set num_threads=1

* DC gain and zero-input output at this corner, inputs in volts
dc Vxc -0.4 0.4 0.4 Vyc -0.4 0.4 0.4
let x = v(xc)
let y = v(yc)
let iout = i(vmeas)
settype notype x y iout
write demod_grid.raw x y iout

* in phase, then 90 degrees apart
tran 2n 6u 0 2n
let iout = i(vmeas)
settype notype iout
write demod_inphase.raw iout
alter @vyc[sin] = [ 0 0.4 1meg 0 0 90 ]
tran 2n 6u 0 2n
let iout = i(vmeas)
settype notype iout
write demod_quadrature.raw iout
.endc
.end

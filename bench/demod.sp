* tsuga-quad synchronous demodulation
.include spice/tsuga_quad.spice
.include bench/harness.spice

Vdd vdd 0 {vdd}
Vxc xc 0 dc 0 sin(0 8 1meg)
Vyc yc 0 dc 0 sin(0 8 1meg)

.control
set num_threads=1

* DC gain and zero-input output at this corner
dc Vxc -8 8 8 Vyc -8 8 8
let x = v(xc)*1e-6
let y = v(yc)*1e-6
let iout = i(vmeas)
settype notype iout
write demod_grid.raw x y iout

* in phase, then 90 degrees apart
tran 2n 6u 0 2n
let iout = i(vmeas)
settype notype iout
write demod_inphase.raw iout
alter @vyc[sin] = [ 0 8 1meg 0 0 90 ]
tran 2n 6u 0 2n
let iout = i(vmeas)
settype notype iout
write demod_quadrature.raw iout
.endc
.end

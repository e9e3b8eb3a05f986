* tsuga-quad linearity grid
.include spice/tsuga_quad.spice
.include bench/harness.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0
Vyc yc 0 0

.control
set num_threads=1
dc Vxc -8 8 2 Vyc -8 8 2
let x = v(xc)*1e-6
let y = v(yc)*1e-6
let iout = i(vmeas)
settype notype iout
write linearity.raw x y iout
.endc
.end

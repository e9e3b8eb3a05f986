* tsuga-quad distortion at 1 MHz
.include spice/tsuga_quad.spice
.include bench/harness.spice

Vdd vdd 0 {vdd}
Vxc xc 0 8
Vyc yc 0 sin(0 8 1meg)

.control
set num_threads=1
tran 1n 8u 0 1n
let iout = i(vmeas)
settype notype iout
write thd.raw iout
.endc
.end

* tsuga-quad voltage-mode distortion at 1 MHz
.include spice/tsuga_quad.spice
.include spice/tsuga_quad_v.spice
.include bench/harness_v.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0.4
Vyc yc 0 sin(0 0.4 1meg)
Vcmc cmc 0 0

.control
set num_threads=1
tran 1n 8u 0 1n
let iout = i(vmeas)
settype notype iout
write thd_v.raw iout
.endc
.end

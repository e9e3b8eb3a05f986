* tsuga-quad voltage-mode linearity grid
.include spice/tsuga_quad.spice
.include spice/tsuga_quad_v.spice
.include bench/harness_v.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0
Vyc yc 0 0
Vcmc cmc 0 0

* replica of the transconductors' input resistors, read at 1 V
Vrep rep 0 1
XRrep rep 0 0 sky130_fd_pr__res_high_po w=1.41 l=108.5

.control
set num_threads=1
dc Vxc -0.4 0.4 0.1 Vyc -0.4 0.4 0.1
let vx = v(xc)
let vy = v(yc)
let iout = i(vmeas)
let i1 = i(vi1)
let rrep = v(rep)/(-i(vrep))
settype notype vx vy iout i1 rrep
write linearity_v.raw vx vy iout i1 rrep
.endc
.end

* tsuga-quad voltage-mode four quadrants from power-up, and an input at vss
.include spice/tsuga_quad.spice
.include spice/tsuga_quad_v.spice
.include bench/harness_v.spice

* supply ramp with the inputs present at vcm, then one quadrant a microsecond
Vdd vdd 0 pwl(0 0 10u {vdd})
Vxc xc 0 pwl(0 0 15u 0 15.002u 0.4 17u 0.4 17.002u -0.4)
Vyc yc 0 pwl(0 0 15u 0 15.002u 0.4 16u 0.4 16.002u -0.4 18u -0.4 18.002u 0.4)
Vcmc cmc 0 0

* vxp's source to vss from 19 to 20 us
* Sinking v(vxps)/100 through the source's 100 Ohm moves its Thevenin voltage
* to (1 - pull) v(vxps), so pull ramps the source itself to 0 V in 2 ns.
Vpull pull 0 pwl(0 0 19u 0 19.002u 1 20u 1 20.002u 0)
Bpull vxp 0 I = v(pull)*v(vxps)/100

* replica of the transconductors' input resistors, read at 1 V
Vrep rep 0 1
XRrep rep 0 0 sky130_fd_pr__res_high_po w=1.41 l=108.5

.control
set num_threads=1
tran 2n 24u 0 5n
let iout = i(vmeas)
let i1 = i(vi1)
let rrep = v(rep)/(-i(vrep))
settype notype iout i1 rrep
write function_v.raw iout i1 rrep
.endc
.end

* tsuga-quad product law over input common mode
.include spice/tsuga_quad.spice
.include bench/harness.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0
Vyc yc 0 0

* common-mode shift of all four inputs
* Node cm carries the common mode per pin in uA. These sources add the shift
* from the harness's 8 uA, with the harness's supply scaling.
Vcm cm 0 8
Bcxp vdd xp I = min(1, max(0, v(vdd)/1.5))*(v(cm) - 8)*1u
Bcxn vdd xn I = min(1, max(0, v(vdd)/1.5))*(v(cm) - 8)*1u
Bcyp vdd yp I = min(1, max(0, v(vdd)/1.5))*(v(cm) - 8)*1u
Bcyn vdd yn I = min(1, max(0, v(vdd)/1.5))*(v(cm) - 8)*1u

.control
set num_threads=1
set appendwrite
foreach level 6 8 10
alter vcm dc = $level
dc Vxc -8 8 2 Vyc -8 8 2
let x = v(xc)*1e-6
let y = v(yc)*1e-6
let iout = i(vmeas)
let common_mode = v(cm)*1e-6
settype notype iout common_mode
write law_common_mode.raw x y iout common_mode
end
.endc
.end

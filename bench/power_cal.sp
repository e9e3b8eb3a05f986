* tsuga-quad with search blocks, power at full-scale inputs after the search
.include spice/tsuga_quad.spice
.include spice/tsuga_quad_cal.spice
.include bench/harness_cal.spice

Vdd vdd 0 {vdd}
Vxc xc 0 8
Vyc yc 0 8

.control
set num_threads=1
op
let power_uw = -i(vdd)*{vdd}*1e6
echo "power_uw = $&power_uw"
.endc
.end

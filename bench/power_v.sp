* tsuga-quad voltage-mode power at full-scale inputs
.include spice/tsuga_quad.spice
.include spice/tsuga_quad_v.spice
.include bench/harness_v.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0.4
Vyc yc 0 0.4
Vcmc cmc 0 0

.control
set num_threads=1
op
let power_v_uw = -i(vdd)*{vdd}*1e6
echo "power_v_uw = $&power_v_uw"
.endc
.end

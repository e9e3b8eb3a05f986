* tsuga-quad with search blocks, power at full-scale inputs after the search
.include spice/tsuga_quad.spice
.include spice/tsuga_quad_cal.spice
.include bench/harness_cal.spice

Vdd vdd 0 {vdd}
Vxc xc 0 8
Vyc yc 0 8

.control
set num_threads=1
* Read the power from a transient after the strobe has settled the latch
tran 1n 3u
let supply_power = -i(vdd)*{vdd}
meas tran power_w avg supply_power from=2u to=3u
let power_uw = power_w*1e6
echo "power_uw = $&power_uw"
.endc
.end

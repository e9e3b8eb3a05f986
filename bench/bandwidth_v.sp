* tsuga-quad voltage-mode bandwidth from vy
.include spice/tsuga_quad.spice
.include spice/tsuga_quad_v.spice
.include bench/harness_v.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0.4
Vyc yc 0 0 ac 1
Vcmc cmc 0 0

.control
set num_threads=1
ac dec 40 10k 2g
let gain_db = db(i(vmeas))
meas ac low_db find gain_db at=10k
let edge_db = low_db - 3
meas ac f3db when gain_db=edge_db fall=1
let bandwidth_mhz = f3db/1e6
echo "bandwidth_mhz = $&bandwidth_mhz"
let igain = i(vmeas)
write bandwidth_v.raw igain
.endc
.end

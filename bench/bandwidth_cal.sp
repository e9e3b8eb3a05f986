* tsuga-quad with search blocks, bandwidth from y through the steering switch
.include spice/tsuga_quad.spice
.include spice/tsuga_quad_cal.spice
.include bench/harness_cal.spice

Vdd vdd 0 {vdd}
Vxc xc 0 8
Vyc yc 0 0 ac 1

.control
set num_threads=1
ac dec 40 10k 2g
let gain_db = db(i(vmeas))
meas ac low_db find gain_db at=10k
let edge_db = low_db - 3
meas ac f3db when gain_db=edge_db fall=1
let bandwidth_mhz = f3db/1e6
echo "bandwidth_mhz = $&bandwidth_mhz"
.endc
.end

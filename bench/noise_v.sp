* tsuga-quad voltage-mode output noise
.include spice/tsuga_quad.spice
.include spice/tsuga_quad_v.spice
.include bench/harness_v.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0.4
Vyc yc 0 0 ac 1
Vcmc cmc 0 0

.control
set num_threads=1

* Take the load impedance from the device's own signal, as the current mode's
* noise bench does
ac dec 50 1k 1meg
let impedance = mag((v(load) - v(half))/i(vmeas))
let gain = mag(i(vmeas))
set signal = $curplot

* list every source's noise across the load
noise v(load, half) vyc dec 50 1k 1meg 1
setplot noise1

* divide by the load impedance for the current into the load
let current = onoise_spectrum/{$signal}.impedance*1e12
let load = sqrt(onoise_r.xrload.rbody^2 + onoise_r.xrload.rhead^2)/{$signal}.impedance*1e12
let multiplier = sqrt(current^2 - load^2)

* refer the output to vy, in nV/rtHz
let input_v = multiplier/({$signal}.gain*1e12)*1e9

* integrate from 1 kHz to 1 MHz by trapezoids
let last = length(frequency) - 1
set last = "$&last"
let width = frequency[1,$last] - frequency[0,$last - 1]
let power = current^2
let noise_v_total_na_rms = sqrt(mean(width*(power[1,$last] + power[0,$last - 1])/2)*$last)/1000

* read the decades
let noise_v_1khz_pa_per_rthz = current[0]
let noise_v_1mhz_pa_per_rthz = current[150]
let noise_v_input_1khz_nv_per_rthz = input_v[0]
let noise_v_input_1mhz_nv_per_rthz = input_v[150]
print noise_v_1khz_pa_per_rthz noise_v_1mhz_pa_per_rthz noise_v_total_na_rms
print noise_v_input_1khz_nv_per_rthz noise_v_input_1mhz_nv_per_rthz
.endc
.end

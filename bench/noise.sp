* tsuga-quad output noise
.include spice/tsuga_quad.spice
.include bench/harness.spice

Vdd vdd 0 {vdd}
Vxc xc 0 8
Vyc yc 0 0 ac 1

* circuit temperature in kelvin
Btemp kelvin 0 V = temper + 273.15

.control
set num_threads=1

* read the temperature for 4kT/R
op
let kelvin = v(kelvin)
set kelvin = "$&kelvin"

* Take the load impedance from the device's own signal. All of the current
* through Vmeas flows in the load, so the ratio holds the actual resistor and
* capacitors at this corner.
ac dec 50 1k 1meg
let impedance = mag((v(load) - v(half))/i(vmeas))
set signal = $curplot

* list every source's noise across the load
noise v(load, half) vyc dec 50 1k 1meg 1
setplot noise1

* Divide by the load impedance for the current into the load. The poly load's
* own noise is part of this figure, and is also taken out below.
let current = onoise_spectrum/{$signal}.impedance*1e12
let load = sqrt(onoise_r.xrload.rbody^2 + onoise_r.xrload.rhead^2)/{$signal}.impedance*1e12
let shunts = sqrt(onoise_rxp^2 + onoise_rxn^2 + onoise_ryp^2 + onoise_ryn^2)/{$signal}.impedance*1e12
let multiplier = sqrt(current^2 - load^2)

* integrate both from 1 kHz to 1 MHz by trapezoids
let last = length(frequency) - 1
set last = "$&last"
let width = frequency[1,$last] - frequency[0,$last - 1]
let power = current^2
let noise_total_na_rms = sqrt(mean(width*(power[1,$last] + power[0,$last - 1])/2)*$last)/1000
let power = multiplier^2
let multiplier_noise_total_na_rms = sqrt(mean(width*(power[1,$last] + power[0,$last - 1])/2)*$last)/1000

* read the decades
let noise_1khz_pa_per_rthz = current[0]
let noise_10khz_pa_per_rthz = current[50]
let noise_100khz_pa_per_rthz = current[100]
let noise_1mhz_pa_per_rthz = current[150]
let multiplier_noise_1khz_pa_per_rthz = multiplier[0]
let multiplier_noise_10khz_pa_per_rthz = multiplier[50]
let multiplier_noise_100khz_pa_per_rthz = multiplier[100]
let multiplier_noise_1mhz_pa_per_rthz = multiplier[150]

* compare the load's share with 4kT/R, and read the input shunts' share
let load_noise_pa_per_rthz = load[0]
let load_thermal_pa_per_rthz = sqrt(4*1.380649e-23*$kelvin/{$signal}.impedance[0])*1e12
let input_shunt_noise_pa_per_rthz = shunts[0]

print noise_1khz_pa_per_rthz noise_10khz_pa_per_rthz noise_100khz_pa_per_rthz noise_1mhz_pa_per_rthz
print noise_total_na_rms
print multiplier_noise_1khz_pa_per_rthz multiplier_noise_10khz_pa_per_rthz
print multiplier_noise_100khz_pa_per_rthz multiplier_noise_1mhz_pa_per_rthz
print multiplier_noise_total_na_rms
print load_noise_pa_per_rthz load_thermal_pa_per_rthz input_shunt_noise_pa_per_rthz
.endc
.end

* tsuga-quad output mirror gain
.include spice/bias.spice
.include spice/out_mirror.spice

Vdd vdd 0 {vdd}

* Bias the cell from a 10 uA reference, as the top level does
Ii1 vdd i1 10u
Ri1 vdd i1 1meg
Xbias vdd 0 i1 vsl vcp vbf vbcg idac vcn vck vbs bias
Vdac vdd idac 0

Xdut vdd 0 da db out vbf vbcg vck out_mirror

* Sink the summing nodes as the core does
* The core's sinks stay between 20 and 23 uA, under the 26 uA fold current.
Ia da 0 21u
Ra da 0 1meg
Ib db 0 21u
Rb db 0 1meg

* Load out as the next stage does
Vmeas out load 0
XRload load half 0 sky130_fd_pr__res_high_po w=1 l=29.6
XCload load half sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Ehalf half 0 vdd 0 0.5

* Probe the diode node fa with a small-signal current
Ifa xdut.fa 0 dc 0 ac 1

.control
set num_threads=1

* Step side A over the core's range with side B held, then side B
dc ia 19u 23u 4u
let step_a = i(vmeas)[1] - i(vmeas)[0]
set side_a = "$&step_a"
dc ib 19u 23u 4u
let step_b = i(vmeas)[1] - i(vmeas)[0]

* Divide the A-side step by the B-side step
* Both steps pass through equal common-gate devices, so the ratio is the
* A-side mirror's gain.
let mirror_gain = -$side_a/step_b
let side_a_gain = $side_a/4u
let side_b_gain = -step_b/4u
echo "mirror_gain = $&mirror_gain"
echo "side_a_gain = $&side_a_gain"
echo "side_b_gain = $&side_b_gain"

* Find the pole of the diode node from the output's response to the probe
ac dec 50 1meg 10g
let response = abs(i(vmeas))
let flat = response[0]
meas ac fa_pole_hz when response = flat*0.7071 fall=1
let fa_pole_mhz = fa_pole_hz/1e6
echo "fa_pole_mhz = $&fa_pole_mhz"
.endc
.end

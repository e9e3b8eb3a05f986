* tsuga-quad input pin voltages
.include spice/tsuga_quad.spice
.include bench/harness.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0
Vyc yc 0 0

.control
set num_threads=1

* sweep both inputs over full scale
dc vxc -8 8 2 vyc -8 8 2

* take the extremes of each pin
let xp_pin_min_v = vecmin(v(xp))
let xp_pin_max_v = vecmax(v(xp))
let xn_pin_min_v = vecmin(v(xn))
let xn_pin_max_v = vecmax(v(xn))
let yp_pin_min_v = vecmin(v(yp))
let yp_pin_max_v = vecmax(v(yp))
let yn_pin_min_v = vecmin(v(yn))
let yn_pin_max_v = vecmax(v(yn))
let i1_pin_min_v = vecmin(v(i1))
let i1_pin_max_v = vecmax(v(i1))

* combine the four signal pins
let lows = vector(4)
let lows[0] = xp_pin_min_v
let lows[1] = xn_pin_min_v
let lows[2] = yp_pin_min_v
let lows[3] = yn_pin_min_v
let highs = vector(4)
let highs[0] = xp_pin_max_v
let highs[1] = xn_pin_max_v
let highs[2] = yp_pin_max_v
let highs[3] = yn_pin_max_v
let input_pin_min_v = vecmin(lows)
let input_pin_max_v = vecmax(highs)

print input_pin_min_v input_pin_max_v i1_pin_min_v i1_pin_max_v
print xp_pin_min_v xp_pin_max_v xn_pin_min_v xn_pin_max_v
print yp_pin_min_v yp_pin_max_v yn_pin_min_v yn_pin_max_v
.endc
.end

* tsuga-quad output compliance
.include spice/tsuga_quad.spice

* The harness ties out to its own load at vdd/2, and a source on out would
* share the device's current with that load. This bench therefore takes only
* the harness's drive and holds out with Vout alone.
.include bench/drive.spice

Vdd vdd 0 {vdd}
Vxc xc 0 8
Vyc yc 0 8

* hold out, current from the device positive in Vout
Vout out 0 {vdd/2}

.control
set num_threads=1

* read the supply, and step it in 90 so that a point falls on vdd/2
op
let supply = v(vdd)
let step = supply/90
set top = "$&supply"
set step = "$&step"

* sweep out at x = +8 uA with y = -8 uA, then y = +8 uA
dc vout 0 $top $step vyc -8 8 16
let points = length(v(out))/2
let last = points - 1
let level = v(out)[0,last]
let negative = i(vout)[0,last]
let positive = i(vout)[points,2*points-1]
let gain = (positive - negative)/2/3.2u

* take the gain at mid-supply as reference
let middle = floor(last/2 + 0.5)
let deviation = abs(gain/gain[middle] - 1)
let compliance_gain_mid = gain[middle]

* walk up from mid-supply to the first point outside 1 %
let index = middle
while index < last
  if deviation[index + 1] > 0.01
    break
  end
  let index = index + 1
end
if index < last
  let share = (0.01 - deviation[index])/(deviation[index + 1] - deviation[index])
  let compliance_high_v = level[index] + share*(level[index + 1] - level[index])
else
  let compliance_high_v = level[last]
end

* walk down the same way
let index = middle
while index > 0
  if deviation[index - 1] > 0.01
    break
  end
  let index = index - 1
end
if index > 0
  let share = (0.01 - deviation[index])/(deviation[index - 1] - deviation[index])
  let compliance_low_v = level[index] + share*(level[index - 1] - level[index])
else
  let compliance_low_v = level[0]
end
set high = "$&compliance_high_v"
set low = "$&compliance_low_v"
set gain = "$&compliance_gain_mid"

* read offset and output resistance at x = y = 0, 50 mV either side of mid-supply
alter vxc dc = 0
alter vyc dc = 0
let below = $top/2 - 0.05
let above = $top/2 + 0.05
set below = "$&below"
set above = "$&above"
dc vout $below $above 50m
let offset = i(vout)
let compliance_offset_na = offset[1]*1e9
let output_resistance_mohm = (v(out)[2] - v(out)[0])/(offset[0] - offset[2])/1e6

echo "compliance_low_v = $low"
echo "compliance_high_v = $high"
echo "compliance_gain_mid = $gain"
echo "compliance_offset_na = $&compliance_offset_na"
echo "output_resistance_mohm = $&output_resistance_mohm"
.endc
.end

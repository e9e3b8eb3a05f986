* tsuga-quad supply dependence
.include spice/tsuga_quad.spice
.include bench/harness.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0
Vyc yc 0 0

.control
set num_threads=1
set ratio_min = 10
set ratio_max = 0

* both ends of the supply range at the corner's process and temperature
foreach supply 1.62 1.98
alter vdd dc = $supply
alter vcode4 dc = $supply
set total = 0

* four corners of the input range
foreach xv 8 -8
foreach yv 8 -8
alter vxc dc = $xv
alter vyc dc = $yv
op

* Sum the output with the sign of xy
let term = $total + $xv*$yv/64*i(vmeas)
set total = $&term

* Divide the stack feed by the current into the i1 pin, which all flows
* through the i1 diode's cascode
let ratio = @m.xdut.xbias.xmps.msky130_fd_pr__pfet_01v8[id] / @m.xdut.xbias.xmic.msky130_fd_pr__nfet_01v8_lvt[id]
if ratio < $ratio_min
set ratio_min = $&ratio
end
if ratio > $ratio_max
set ratio_max = $&ratio
end
end
end

* gain ratio against xy/(2 I1) = 3.2 uA at full scale
let gain = $total/4/3.2e-6
if $supply = 1.62
set gain_low = $&gain
else
set gain_high = $&gain
end
end

* collect the figures
let gain_1v62 = $gain_low
let gain_1v98 = $gain_high
let gain_supply_pct = 100*abs(gain_1v98 - gain_1v62)/(0.5*(gain_1v98 + gain_1v62))
let stack_current_min = $ratio_min
let stack_current_max = $ratio_max
echo "gain_1v62 = $&gain_1v62"
echo "gain_1v98 = $&gain_1v98"
echo "gain_supply_pct = $&gain_supply_pct"
echo "stack_current_min = $&stack_current_min"
echo "stack_current_max = $&stack_current_max"
.endc
.end

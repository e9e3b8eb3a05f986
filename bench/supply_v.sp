* tsuga-quad voltage-mode supply dependence
.include spice/tsuga_quad.spice
.include spice/tsuga_quad_v.spice
.include bench/harness_v.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0
Vyc yc 0 0
Vcmc cmc 0 0

* replica of the transconductors' input resistors, read at 1 V
Vrep rep 0 1
XRrep rep 0 0 sky130_fd_pr__res_high_po w=1.41 l=108.5

.control
set num_threads=1

* both ends of the supply range at the corner's process and temperature
foreach supply 1.62 1.98
alter vdd dc = $supply
alter vcode4 dc = $supply
set total = 0
set bias = 0

* four corners of the input range
foreach xv 0.4 -0.4
foreach yv 0.4 -0.4
alter vxc dc = $xv
alter vyc dc = $yv
op

* Sum the output with the sign of xy, and the current into the i1 pin
let term = $total + $xv*$yv/0.16*i(vmeas)
set total = $&term
let term = $bias + i(vi1)/4
set bias = $&term
let resistance = v(rep)/(-i(vrep))
end
end

* gain ratio against 1/(8 (R + 100 Ohm)^2 I1) at vx = vy = 0.4 V
let gain = $total/4/0.16*8*(resistance + 100)^2*$bias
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
let replica_kohm = resistance/1000
echo "gain_1v62 = $&gain_1v62"
echo "gain_1v98 = $&gain_1v98"
echo "gain_supply_pct = $&gain_supply_pct"
echo "replica_kohm = $&replica_kohm"
.endc
.end

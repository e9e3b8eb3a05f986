* tsuga-quad four quadrants from power-up
.include spice/tsuga_quad.spice
.include bench/harness.spice

* supply ramp with the inputs present, then one quadrant a microsecond
Vdd vdd 0 pwl(0 0 10u {vdd})
Vxc xc 0 pwl(0 0 15u 0 15.002u 8 17u 8 17.002u -8)
Vyc yc 0 pwl(0 0 15u 0 15.002u 8 16u 8 16.002u -8 18u -8 18.002u 8)

.control
set num_threads=1
tran 2n 19u 0 5n
let iout = i(vmeas)
settype notype iout
write function.raw iout

* servo error after start-up and in each quadrant, last 200 ns of each step
let servo_a = v(xdut.xcore.d5a) - v(xdut.a)
let servo_b = v(xdut.xcore.d5b) - v(xdut.b)
meas tran servo_a0 avg servo_a from=14.8u to=15u
meas tran servo_a1 avg servo_a from=15.8u to=16u
meas tran servo_a2 avg servo_a from=16.8u to=17u
meas tran servo_a3 avg servo_a from=17.8u to=18u
meas tran servo_a4 avg servo_a from=18.8u to=19u
meas tran servo_b0 avg servo_b from=14.8u to=15u
meas tran servo_b1 avg servo_b from=15.8u to=16u
meas tran servo_b2 avg servo_b from=16.8u to=17u
meas tran servo_b3 avg servo_b from=17.8u to=18u
meas tran servo_b4 avg servo_b from=18.8u to=19u
set worst = 0
foreach window servo_a0 servo_a1 servo_a2 servo_a3 servo_a4 servo_b0 servo_b1 servo_b2 servo_b3 servo_b4
  let size = abs($window)
  if size > $worst
    set worst = "$&size"
  end
end
let servo_error_mv = $worst * 1000
echo "servo_error_mv = $&servo_error_mv"
.endc
.end

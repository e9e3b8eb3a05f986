* Comparator offset and decision time

Xdut vdd 0 inp inn strobe cmp comparator

Vdd vdd 0 {vdd}

* differential input
* A slow ramp from -30 mV to +30 mV over 240 strobes, 0.25 mV a strobe,
* while vselect is 1; an offset-centred step pattern when it is 0.
Vselect select 0 1
Vcentre centre 0 0
Vramp ramp 0 pwl(0 -30m 120u 30m)
Vpattern pattern 0 pwl(0 -10m 520n -10m 530n 1m 1.02u 1m 1.03u 10m
+ 1.52u 10m 1.53u -1m)
Bdiff diff 0 V = v(select)*v(ramp) + (1 - v(select))*(v(centre) + v(pattern))

* input sources about vdd/2
* Each input sees 27 kOhm and 1 pF, like the integrator and the reference
* that drive it, so kickback settles within the reset half.
Bplus plus 0 V = v(vdd)/2 + v(diff)/2
Bminus minus 0 V = v(vdd)/2 - v(diff)/2
XRp plus inp 0 sky130_fd_pr__res_high_po w=0.35 l=27
XRn minus inn 0 sky130_fd_pr__res_high_po w=0.35 l=27
XCp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* strobe
* 2 MHz, high for the second half of each period, with 0.5 ns edges through
* 500 Ohm.
Vstrobe strobe_source 0 pulse(0 {vdd} 250n 0.5n 0.5n 240n 500n)
Rstrobe strobe_source strobe 500

* logic input load
Ccmp cmp 0 10f

.control
set num_threads=1

* Ramp through the strobes
tran 500n 120.001u 0 5n
let half = v(vdd)[0]/2
set threshold = $&half
linearize v(cmp)
let level = v(cmp)
let count = length(level) - 1
let ones = 0
let first = -1
let index = 1
while index <= count
  if level[index] > $threshold
    let ones = ones + 1
    if first < 0
      let first = index
    end
  end
  let index = index + 1
end

* Check for one clean crossing
* Decision k is read at the end of period k + 1, so the first 1 at index j
* saw the ramp at start + slope (j - 0.5) period.
let clean = 0
if first > 1
  if ones = count - first + 1
    let clean = 1
  end
end
if clean < 1
  echo "comparator ramp gave no single crossing: $&ones ones of $&count, first at $&first"
  quit 1
end
let offset = -30m + 0.25m*(first - 1)
let comparator_offset_mv = offset*1000
echo "comparator_offset_mv = $&comparator_offset_mv"

* Step 1 mV past the offset both ways
alter vselect dc = 0
alter vcentre dc = $&offset
tran 0.1n 2u
let half = v(vdd)[0]/2
meas tran strobe_rise when v(strobe) = $&half rise = 2
meas tran cmp_rise when v(cmp) = $&half rise = 1 td = 500n
meas tran strobe_fall when v(strobe) = $&half rise = 4
meas tran cmp_fall when v(cmp) = $&half fall = 1 td = 1.5u
let rise_ns = (cmp_rise - strobe_rise)*1e9
let fall_ns = (cmp_fall - strobe_fall)*1e9
echo "decision at +1 mV $&rise_ns ns, at -1 mV $&fall_ns ns"
if rise_ns < 0
  quit 1
end
if fall_ns < 0
  quit 1
end
let comparator_decision_ns = rise_ns
if fall_ns > rise_ns
  let comparator_decision_ns = fall_ns
end
echo "comparator_decision_ns = $&comparator_decision_ns"
.endc

.end

Trim DAC code sweep

* Place the cell under test
Xdac vdd 0 iref out c4 c3 c2 c1 c0 trim_dac

* Supply power and sink the reference current
Vdd vdd 0 {vdd}
Iref iref 0 1u

* Hold out at mid-supply. Current sourced into out reads positive in Vmeas.
Vmeas out mid 0
Vmid mid 0 {vdd/2}

* Drive the code pins
V4 c4 0 0
V3 c3 0 0
V2 c2 0 0
V1 c1 0 0
V0 c0 0 0

.control
set num_threads=1

* Read the output current at every code
op
let supply = v(vdd)
set high = $&supply
let current = vector(32)
set sweep = $curplot
let code = 0
while code < 32
  let bits = code
  foreach pin v0 v1 v2 v3 v4
    let bit = bits - 2 * floor(bits / 2)
    let bits = floor(bits / 2)
    if bit > 0.5
      alter $pin dc = $high
    else
      alter $pin dc = 0
    end
  end
  set index = $&code
  op
  let sample = i(vmeas)
  set sample = $&sample
  destroy $curplot
  setplot $sweep
  let current[$index] = $sample
  echo code $index: $sample A
  let code = code + 1
end

* Derive the figures
let step = current[1,31] - current[0,30]
let lsb = (current[31] - current[0]) / 31
let dnl = abs(step / lsb - 1)
let dac_lsb_na = lsb * 1e9
let dac_pos_range_ua = (current[31] - current[16]) * 1e6
let dac_neg_range_ua = (current[16] - current[0]) * 1e6
let dac_step_15_16_lsb = (current[16] - current[15]) / lsb
let dac_dnl_max_lsb = vecmax(dnl)
let dac_zero_na = current[16] * 1e9
let step_min_lsb = vecmin(step) / lsb
echo smallest step: $&step_min_lsb LSB
echo dac_lsb_na = $&dac_lsb_na
echo dac_pos_range_ua = $&dac_pos_range_ua
echo dac_neg_range_ua = $&dac_neg_range_ua
echo dac_step_15_16_lsb = $&dac_step_15_16_lsb
echo dac_dnl_max_lsb = $&dac_dnl_max_lsb
echo dac_zero_na = $&dac_zero_na
.endc

.end

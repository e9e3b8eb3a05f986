* tsuga-quad input copy ratio
.include spice/bias.spice
.include spice/input_mirrors.spice

Vdd vdd 0 {vdd}

* Bias the cell from a 10 uA reference, as the top level does
* The i1 pin is also the cascode gate of the input mirrors.
Ii1 vdd i1 10u
Ri1 vdd i1 1meg
Xbias vdd 0 i1 vsl vcp vbf vbcg idac vcn vck vbs bias
Vdac vdd idac 0

Xdut vdd 0 xp xn yp yn a b i1 vcp input_mirrors

* Feed the inputs as the bench sources do, at zero signal
Ixp vdd xp 8u
Rxp vdd xp 1meg
Ixn vdd xn 8u
Rxn vdd xn 1meg
Iyp vdd yp 8u
Ryp vdd yp 1meg
Iyn vdd yn 8u
Ryn vdd yn 1meg

* Hold nodes A and B where the core holds them
Va a 0 0.6
Vb b 0 0.6

.control
set num_threads=1

* Step xp alone over the input range
dc ixp 4u 12u 8u
let step_a = i(va)[1] - i(va)[0]
let step_b = i(vb)[1] - i(vb)[0]

* Divide the step into A by the step into B
* xp reaches A through XMB1 and the A return, and B through XMB3 and the B
* return, so the ratio holds both copies and both returns.
let copy_ratio = step_a/step_b
let step_a_ua = step_a*1e6
let step_b_ua = step_b*1e6
echo "copy_ratio = $&copy_ratio"
echo "step_a_ua = $&step_a_ua"
echo "step_b_ua = $&step_b_ua"
.endc
.end

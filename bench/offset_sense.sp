* Offset search sense blocks on the multiplier
.include spice/tsuga_quad.spice

* multiplier with its search blocks, as in the calibrated top level
Xdut vdd 0 i1 xp xn yp yn core_out code4 code3 code2 code1 code0 dac_ref stack_gate unit_gate tsuga_quad
* The search blocks draw from their own supply source, for their power.
Xsense vdd_sense 0 xp xn yp yn core_out out si ref dac_ref stack_gate zero sense int_rst half bias_ok offset_sense
Xcomparator vdd_sense 0 ref si strobe cmp comparator
Cwcore_out core_out 0 10f
Cwdac_ref dac_ref 0 10f
Cwstack_gate stack_gate 0 10f

* plain multiplier, the reference for what the search blocks take from out
Xplain vdd 0 i1_plain xp_plain xn_plain yp_plain yn_plain out_plain code4 code3 code2 code1 code0 dac_plain stack_plain unit_plain tsuga_quad

Vdd vdd 0 {vdd}
Vdd_sense vdd_sense 0 {vdd}

* bench currents
* As in the other benches, each source scales with the supply up to 1.5 V.
* The input sources also lose their current within 0.2 V of vdd, as real
* ones would, since without I1 the pins have nowhere else to go. i1on
* switches I1 for the absent case and for the start-up transient.
Vi1on i1on 0 dc 1 pwl(0 0 1u 0 1.002u 1)
Vxc xc 0 0
Vyc yc 0 0
Bi1 vdd i1 I = v(i1on)*10u*min(1, max(0, v(vdd)/1.5))
Bxp vdd xp I = min(1, max(0, v(vdd)/1.5))*(8u + 0.5u*v(xc))*min(1, max(0, (v(vdd) - v(xp))/0.2))
Bxn vdd xn I = min(1, max(0, v(vdd)/1.5))*(8u - 0.5u*v(xc))*min(1, max(0, (v(vdd) - v(xn))/0.2))
Byp vdd yp I = min(1, max(0, v(vdd)/1.5))*(8u + 0.5u*v(yc))*min(1, max(0, (v(vdd) - v(yp))/0.2))
Byn vdd yn I = min(1, max(0, v(vdd)/1.5))*(8u - 0.5u*v(yc))*min(1, max(0, (v(vdd) - v(yn))/0.2))
Rxp vdd xp 1meg
Rxn vdd xn 1meg
Ryp vdd yp 1meg
Ryn vdd yn 1meg
Bi1_plain vdd i1_plain I = 10u*min(1, max(0, v(vdd)/1.5))
Bxp_plain vdd xp_plain I = min(1, max(0, v(vdd)/1.5))*(8u + 0.5u*v(xc))*min(1, max(0, (v(vdd) - v(xp_plain))/0.2))
Bxn_plain vdd xn_plain I = min(1, max(0, v(vdd)/1.5))*(8u - 0.5u*v(xc))*min(1, max(0, (v(vdd) - v(xn_plain))/0.2))
Byp_plain vdd yp_plain I = min(1, max(0, v(vdd)/1.5))*(8u + 0.5u*v(yc))*min(1, max(0, (v(vdd) - v(yp_plain))/0.2))
Byn_plain vdd yn_plain I = min(1, max(0, v(vdd)/1.5))*(8u - 0.5u*v(yc))*min(1, max(0, (v(vdd) - v(yn_plain))/0.2))
Rxp_plain vdd xp_plain 1meg
Rxn_plain vdd xn_plain 1meg
Ryp_plain vdd yp_plain 1meg
Ryn_plain vdd yn_plain 1meg

* trim code, 16
Vcode4 code4 0 {vdd}
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

* controls in their normal states
Vzero zero 0 0
Vsense sense 0 0
Vint_rst int_rst 0 {vdd}
Vhalf half 0 0
* One strobe in the start-up transient settles the comparator's latch, which
* an operating point leaves metastable.
Vstrobe strobe 0 dc 0 pwl(0 0 100n 0 100.5n {vdd} 300n {vdd} 300.5n 0)

* si probe
* Rhold leaves si open until the half-LSB sink is measured, when it drops to
* 1 Ohm and Vsi holds si at the reference.
Rhold si si_probe 1e12
Vsi si_probe 0 {vdd/2}

* next-stage loads
* 10 kOhm res_high_po to vdd/2 with 0.2 pF, read through Vmeas and
* Vmeas_plain, positive into the load.
Vmeas out load 0
XRload load mid 0 sky130_fd_pr__res_high_po w=1 l=29.6
XCload load mid sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Vmeas_plain out_plain load_plain 0
XRload_plain load_plain mid 0 sky130_fd_pr__res_high_po w=1 l=29.6
XCload_plain load_plain mid sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Emid mid 0 vdd 0 0.5

.control
set num_threads=1

* Read the normal state at x = y = 0
op
let supply = v(vdd)
set supply = $&supply
let base = i(vmeas)
set base = $&base
let ref_v = v(ref) - supply/2
set ref_v = $&ref_v
let reference = v(ref)
set reference = $&reference
let off_leakage = abs(i(vmeas_plain) - i(vmeas))*1e9
set off_leakage_na = $&off_leakage
let level = v(bias_ok)/supply
set present_level = $&level
let node = v(xsense.bias_node)
echo "bias_ok with I1 at $&level of vdd, detector node at $&node V"

* Step the trim code from 16 to 17
alter vcode0 dc = $supply
op
let step = (i(vmeas) - $base)*1e9
set dac_lsb_na = $&step
alter vcode0 dc = 0

* Sink half an LSB into a held si
alter rhold resistance = 1
alter vsi dc = $reference
alter vint_rst dc = 0
op
let sink = i(vsi)
set sink_off = $&sink
alter vhalf dc = $supply
op
let sink = ($sink_off - i(vsi))*1e9
set half_lsb_na = $&sink
alter vhalf dc = 0
alter vint_rst dc = $supply
alter rhold resistance = 1e12

* Zero the inputs at x = +8 uA and y = -8 uA
alter vzero dc = $supply
alter vxc dc = 8
alter vyc dc = -8
op
let residual = (i(vmeas) - $base)*1e9
set zero_residual_na = $&residual
alter vzero dc = 0

* Compare the outputs at full scale
op
let difference = (i(vmeas_plain) - i(vmeas))*1e9
set fullscale_difference_na = $&difference
alter vxc dc = 0
alter vyc dc = 0

* Remove I1
alter vi1on dc = 0
op
let level = v(bias_ok)/$supply
set absent_level = $&level
let node = v(xsense.bias_node)
echo "bias_ok without I1 at $&level of vdd, detector node at $&node V"

* Switch I1 on at 1 us
tran 10n 40u
let threshold = $supply/2
meas tran bias_ok_rise when v(bias_ok) = $&threshold rise = 1
let bias_ok_delay_us = (bias_ok_rise - 1u)*1e6

* Read the search blocks' idle power after start-up
meas tran sense_current avg i(vdd_sense) from = 35u to = 40u
let sense_power_uw = -sense_current*$supply*1e6

* Report
let half_lsb_ratio = $half_lsb_na/$dac_lsb_na
let bias_ok_present = 0.5
if $present_level > 0.9
  let bias_ok_present = 1
end
if $present_level < 0.1
  let bias_ok_present = 0
end
let bias_ok_absent = 0.5
if $absent_level > 0.9
  let bias_ok_absent = 1
end
if $absent_level < 0.1
  let bias_ok_absent = 0
end
echo "dac_lsb_na = $dac_lsb_na"
echo "half_lsb_na = $half_lsb_na"
echo "half_lsb_ratio = $&half_lsb_ratio"
echo "zero_residual_na = $zero_residual_na"
echo "off_leakage_na = $off_leakage_na"
echo "fullscale_difference_na = $fullscale_difference_na"
echo "ref_v = $ref_v"
echo "sense_power_uw = $&sense_power_uw"
echo "bias_ok_present = $&bias_ok_present"
echo "bias_ok_absent = $&bias_ok_absent"
echo "bias_ok_delay_us = $&bias_ok_delay_us"
.endc
.end

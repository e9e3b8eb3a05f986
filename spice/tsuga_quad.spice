* tsuga-quad top level

.subckt tsuga_quad vdd vss i1 xp xn yp yn out code4 code3 code2 code1 code0 idac vbs vcn
* The i1 pin is also the cascode gate of the input mirrors. idac and vbs are
* brought out for the start-up search blocks only, and vcn, the gate of the
* bias block's 1 uA unit, for the voltage-input transconductors only; the
* current mode leaves all three open.
Xbias vdd vss i1 vsl vcp vbf vbcg idac vcn vck vbs bias
Xinput vdd vss xp xn yp yn a b i1 vcp input_mirrors
Xcore vdd vss vsl a b da db vbf mtl_core
Xout vdd vss da db out vbf vbcg vck out_mirror
Xtrim vdd vss idac out code4 code3 code2 code1 code0 trim_dac

* estimated wire loads between blocks
Cwa a vss 10f
Cwb b vss 10f
Cwda da vss 10f
Cwdb db vss 10f
Cwout out vss 15f
Cwsl vsl vss 10f
Cwi1 i1 vss 20f
Cwcp vcp vss 10f
Cwbf vbf vss 20f
Cwcg vbcg vss 10f
Cwdac idac vss 5f
Cwcn vcn vss 10f
Cwck vck vss 10f
.ends tsuga_quad

* tsuga-quad bench drive

* device under test
Xdut vdd 0 i1 xp xn yp yn out code4 code3 code2 code1 code0 dac_ref stack_gate unit_gate tsuga_quad

* bench currents
.include sources.spice

* trim code, 16 unless a bench alters it
Vcode4 code4 0 {vdd}
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

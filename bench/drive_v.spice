* tsuga-quad voltage-mode bench drive

* device under test
Xdut vdd 0 i1 vxp vxn vyp vyn vcm out code4 code3 code2 code1 code0 tsuga_quad_v

* bench sources
.include sources_v.spice

* trim code, 16 unless a bench alters it
Vcode4 code4 0 {vdd}
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

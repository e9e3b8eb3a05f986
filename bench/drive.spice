* tsuga-quad bench drive

* device under test
Xdut vdd 0 i1 xp xn yp yn out code4 code3 code2 code1 code0 dac_ref stack_gate tsuga_quad

* bench currents
* Every source scales with the supply until it reaches 1.5 V, as sources on
* the same supply would, and is independent of the supply above it. The control
* nodes xc and yc carry x and y in uA.
Bi1 vdd i1 I = 10u*min(1, max(0, v(vdd)/1.5))
Bxp vdd xp I = min(1, max(0, v(vdd)/1.5))*(8u + 0.5u*v(xc))
Bxn vdd xn I = min(1, max(0, v(vdd)/1.5))*(8u - 0.5u*v(xc))
Byp vdd yp I = min(1, max(0, v(vdd)/1.5))*(8u + 0.5u*v(yc))
Byn vdd yn I = min(1, max(0, v(vdd)/1.5))*(8u - 0.5u*v(yc))
Rxp vdd xp 1meg
Rxn vdd xn 1meg
Ryp vdd yp 1meg
Ryn vdd yn 1meg

* trim code, 16 unless a bench alters it
Vcode4 code4 0 {vdd}
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

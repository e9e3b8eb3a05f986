* tsuga-quad bench currents

* bench currents
* Every source scales with the supply until it reaches 1.5 V, as sources on
* the same supply would, and is independent of the supply above it. The control
* nodes xc and yc carry x and y in uA.
Bi1 vdd i1 I = {i1_on}*10u*min(1, max(0, v(vdd)/1.5))
Bxp vdd xp I = min(1, max(0, v(vdd)/1.5))*(8u + 0.5u*v(xc))
Bxn vdd xn I = min(1, max(0, v(vdd)/1.5))*(8u - 0.5u*v(xc))
Byp vdd yp I = min(1, max(0, v(vdd)/1.5))*(8u + 0.5u*v(yc))
Byn vdd yn I = min(1, max(0, v(vdd)/1.5))*(8u - 0.5u*v(yc))
Rxp vdd xp 1meg
Rxn vdd xn 1meg
Ryp vdd yp 1meg
Ryn vdd yn 1meg

* I1 switch
* A start-up case without bias sets i1_on to 0.
.param i1_on=1

* tsuga-quad voltage-mode bench sources

* I1 and the common mode
* I1 scales with the supply until it reaches 1.5 V, as a source on the same
* supply would, and is read through Vi1. vcm sits at vdd/2, from a source.
Bi1 vdd i1s I = {i1_on}*10u*min(1, max(0, v(vdd)/1.5))
Vi1 i1s i1 0
Ecm vcm 0 vdd 0 0.5

* input voltages
* Each input is driven from 100 Ohm about vcm. The control nodes xc and yc
* carry vx and vy in volts, and cmc the inputs' common mode against vcm.
Bxp vxps 0 V = v(vcm) + v(cmc) + 0.5*v(xc)
Bxn vxns 0 V = v(vcm) + v(cmc) - 0.5*v(xc)
Byp vyps 0 V = v(vcm) + v(cmc) + 0.5*v(yc)
Byn vyns 0 V = v(vcm) + v(cmc) - 0.5*v(yc)
Rsxp vxps vxp 100
Rsxn vxns vxn 100
Rsyp vyps vyp 100
Rsyn vyns vyn 100

* I1 switch
* A start-up case without bias sets i1_on to 0.
.param i1_on=1

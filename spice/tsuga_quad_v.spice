* tsuga-quad voltage-input mode

.subckt tsuga_quad_v vdd vss i1 vxp vxn vyp vyn vcm out code4 code3 code2 code1 code0
* One transconductor on each input turns vx = v(vxp) - v(vxn) into
* x = I(xp) - I(xn) = vx/(2R), and vy likewise; vcm must be driven. The
* transconductors' units copy I1 through the multiplier's vcn and i1.
Xquad vdd vss i1 xp xn yp yn out code4 code3 code2 code1 code0 idac vbs vcn tsuga_quad
Xgmx vdd vss vxp vxn vcm xp xn vcn i1 transconductor
Xgmy vdd vss vyp vyn vcm yp yn vcn i1 transconductor

* estimated wire loads on the new nets
Cwxp xp vss 10f
Cwxn xn vss 10f
Cwyp yp vss 10f
Cwyn yn vss 10f
Cwvcm vcm vss 20f
Cwvcn vcn vss 20f
.ends tsuga_quad_v

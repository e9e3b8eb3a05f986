* tsuga-quad bench harness with the search blocks

* device with the search blocks
* The load below already has a node named half, so the half-LSB control is
* half_sink here.
Xdut vdd 0 i1 xp xn yp yn out code4 code3 code2 code1 code0 zero sense int_rst half_sink strobe cmp bias_ok tsuga_quad_cal

* bench currents
.include sources.spice

* controls in their states after a search
* The reference stays on with int_rst high, so si is held near the out pin's
* level; the code is 16 unless a bench alters it.
Vzero zero 0 0
Vsense sense 0 0
Vint int_rst 0 {vdd}
Vhalf half_sink 0 0
* One strobe at 100 ns settles the comparator's latch in a transient, which an
* operating point leaves metastable; op and ac see the strobe low.
Vstrobe strobe 0 pulse(0 {vdd} 100n 1n 1n 200n 1)
Vcode4 code4 0 {vdd}
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

* next-stage load
.include load.spice

* tsuga-quad with start-up offset search

.subckt tsuga_quad_cal vdd vss i1 xp xn yp yn out code4 code3 code2 code1 code0
+ zero sense int_rst half strobe cmp bias_ok
* The logic drives the code pins and the five controls, and reads cmp and
* bias_ok. The multiplier's own output is core_out, steered to out or to si.
Xquad vdd vss i1 xp xn yp yn core_out code4 code3 code2 code1 code0 idac vbs vcn tsuga_quad
Xsense vdd vss xp xn yp yn core_out out si ref idac vbs zero sense int_rst half bias_ok offset_sense
Xcomparator vdd vss ref si strobe cmp comparator

* estimated wire loads on the new nets
Cwcore core_out vss 15f
Cwsi si vss 10f
Cwref ref vss 10f
Cwidac idac vss 10f
Cwvbs vbs vss 10f
.ends tsuga_quad_cal

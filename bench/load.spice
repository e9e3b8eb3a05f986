* tsuga-quad bench load

* next-stage load
* 10 kOhm res_high_po to vdd/2 with 0.2 pF; the output current is read through
* Vmeas, positive into the load.
Vmeas out load 0
XRload load half 0 sky130_fd_pr__res_high_po w=1 l=29.6
XCload load half sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Ehalf half 0 vdd 0 0.5

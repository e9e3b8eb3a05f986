* tsuga-quad bias

.subckt bias vdd vss i1 vsl vcp vbf vbcg idac vcn

* i1 diode
* Ten 0.84/8 units at 1 uA each: the unit of every nfet copy below. The pin
* sits one resistor drop (about 90 mV at tt) above the diode, and serves as the
* cascode gate of the input mirrors, whose strong-inversion bottoms need more
* drain than vcn leaves them. Building both in the i1 branch lets the pins
* sink as soon as I1 flows, before any pfet mirror is on.
XRc i1 vcn vss sky130_fd_pr__res_high_po w=0.35 l=8
XMi0 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi1 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi2 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi3 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi4 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi5 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi6 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi7 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi8 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi9 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwi vcn vss 10f

* nfet copies of I1
XMnf0 vbf vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf1 vbf vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf2 vbf vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf3 vbf vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf4 vbf vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf5 vbf vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf6 vbf vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf7 vbf vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf8 vbf vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf9 vbf vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnp0 vcp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnp1 vcp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnp2 vcp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnp3 vcp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnr0 vbcg vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnr1 vbcg vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnr2 vbcg vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnr3 vbcg vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnr4 vbcg vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnd idac vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fold reference
* 10/6 fingers: five here and thirteen in each fold source.
XMpf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=6 nf=5 ad=8.7 as=8.7 pd=61.7 ps=61.7
Cwf vbf vss 20f

* loop voltage stack
* Own 12-finger reference, so the copy runs at 0.83 uA a finger and keeps
* about 80 mV of saturation margin at ss and -40 C under the taller stack of
* the strong-inversion loops. Sharing the fold reference would tie its overdrive
* to the fold sources'.
XMns0 vbs vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns1 vbs vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns2 vbs vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns3 vbs vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns4 vbs vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns5 vbs vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns6 vbs vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns7 vbs vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns8 vbs vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns9 vbs vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpr vbs vbs vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=6 nf=12 ad=18.9 as=18.9 pd=134 ps=134
XMps vsl vbs vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=6 nf=12 ad=18.9 as=18.9 pd=134 ps=134
Cwbs vbs vss 20f
Cwsl vsl vss 20f

* pfet cascode gate
* XMnp0 to XMnp3 sink the 4 uA of the replica stack in the input mirrors,
* which sets vcp.
Cwp vcp vss 10f

* common-gate bias
* A replica of the common-gate devices at 5 uA hangs 0.35 V below vdd on a
* poly resistor, so the summing nodes follow vdd and leave
* the fold sources and the B-side drain their headroom at every corner.
XR1 vdd rr vss sky130_fd_pr__res_high_po w=0.35 l=74
XMr vbcg vbcg rr vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
Cwg vbcg vss 10f
.ends bias

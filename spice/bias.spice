* tsuga-quad bias

.subckt bias vdd vss i1 vsl vcp vbf vbcg idac

* i1 diode
* Ten 0.84/8 units at 1 uA each: the unit of every nfet copy below, and the
* input cascode gate. Building vcn in the i1 branch lets the pins sink as soon
* as I1 flows, before any pfet mirror is on.
XMi0 i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi1 i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi2 i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi3 i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi4 i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi5 i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi6 i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi7 i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi8 i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi9 i1 i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwi i1 vss 10f

* nfet copies of I1
XMnf0 vbf i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf1 vbf i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf2 vbf i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf3 vbf i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf4 vbf i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf5 vbf i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf6 vbf i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf7 vbf i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf8 vbf i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnf9 vbf i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnp0 vcp i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnp1 vcp i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnp2 vcp i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnp3 vcp i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnp4 vcp i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnr0 vbcg i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnr1 vbcg i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnr2 vbcg i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnr3 vbcg i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnr4 vbcg i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnd idac i1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fold reference
* 10/6 fingers: five here, five in the stack copy, thirteen in each fold source.
XMpf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=6 nf=5 ad=8.7 as=8.7 pd=61.7 ps=61.7
Cwf vbf vss 20f

* loop voltage stack
* Wide copy, so it saturates with 0.1 V at ss and -40 C under a 1.31 V stack.
XMps vsl vbf vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=6 nf=5 ad=8.7 as=8.7 pd=61.7 ps=61.7
* M1 and M2 equal the loop devices. M1 sits in its own p-well, bulk to source.
XM1 vsl vsl mid mid sky130_fd_pr__nfet_01v8_lvt w=8 l=3.5 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
XM2 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=3.5 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
Cwsl vsl vss 20f
* The p-well to deep n-well junction is lumped into this load, because the
* kit's pw2dn diode model leads ngspice to a false operating point.
Cwm mid vss 45f

* pfet cascode gate
* Weak diode at 5 uA: one overdrive above the return cascodes' own.
XMpp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwp vcp vss 10f

* common-gate bias
* A replica of the common-gate devices at 5 uA hangs 0.35 V below vdd on a
* poly resistor, so the summing nodes follow vdd and leave
* the fold sources and the B-side drain their headroom at every corner.
XR1 vdd rr vss sky130_fd_pr__res_high_po w=0.35 l=74
XMr vbcg vbcg rr vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
Cwg vbcg vss 10f
.ends bias

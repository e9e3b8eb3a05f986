* tsuga-quad translinear core

.subckt mtl_core vdd vss vsl a b da db

* loop voltage stack
* M1 and M2 set V_SL = 2 VGS(I1) and equal the loop devices. M1 sits in its own
* p-well, bulk to source. The pockets' junctions to the deep n-well come from
* the extracted layout as capacitance only, because the kit's pw2dn diode model
* leads ngspice to a false operating point.
XM1 vsl vsl mid mid sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
XM2 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4

* loop A
* M3 sits in its own p-well over the deep n-well, bulk to source, so VGS3 + VGS4
* equals VGS1 + VGS2 without body effect. W/L 1.2 keeps 110 mV of overdrive at
* the smallest loop current at ss and -40 C (a core-bench sweep from 2.3 down to
* 1.2 at equal area); 28 um2 sets the offset share.
XM3A da vsl a a sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
XM4A a a vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
* M5 copies I4 1:1 and M6 holds its drain near node A, because any ratio here
* would leave a linear y term on the output.
XM5A d5a a vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
XM6A da vsl d5a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=23.8 ps=23.8

* loop B
XM3B db vsl b b sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
XM4B b b vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
XM5B d5b b vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
XM6B db vsl d5b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=23.8 ps=23.8
.ends mtl_core

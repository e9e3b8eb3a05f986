* tsuga-quad translinear core

.subckt mtl_core vdd vss vsl a b da db

* loop A
* M3 sits in its own p-well over the deep n-well, bulk to source, so VGS3 + VGS4
* equals VGS1 + VGS2 without body effect. W/L near 2.3 keeps 100 mV of overdrive
* at the smallest loop current, ss and -40 C; 28 um2 sets the offset share.
XM3A da vsl a a sky130_fd_pr__nfet_01v8_lvt w=8 l=3.5 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
XM4A a a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=3.5 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
* M5 copies I4 1:1 and M6 holds its drain near node A, because any ratio here
* would leave a linear y term on the output.
XM5A d5a a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=3.5 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
XM6A da vsl d5a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=23.8 ps=23.8
* Wire load plus the p-well junction of M3A (about 40 fF).
Cwa a vss 55f
Cw5a d5a vss 5f

* loop B
XM3B db vsl b b sky130_fd_pr__nfet_01v8_lvt w=8 l=3.5 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
XM4B b b vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=3.5 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
XM5B d5b b vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=3.5 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
XM6B db vsl d5b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=23.8 ps=23.8
Cwb b vss 55f
Cw5b d5b vss 5f
.ends mtl_core

* tsuga-quad translinear core

.subckt mtl_core vdd vss vsl a b da db vbf

* loop voltage stack
* M1 and M2 set V_SL = 2 VGS(I1) and equal the loop devices. Each finger of M1
* sits in a p-well of its own, bulk to source, and ends its diffusion with its
* own drain strip. The pockets' junctions to the deep n-well come from the
* extracted layout as capacitance only, because the kit's pw2dn diode model
* leads ngspice to a false operating point.
XM1 vsl vsl mid mid sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.68 as=0.84 pd=12.76 ps=6.38
XM2 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4

* loop A
* Each finger of M3 sits in a p-well of its own over the deep n-well, bulk to
* source, so VGS3 + VGS4 equals VGS1 + VGS2 without body effect. W/L 1.2 keeps
* 110 mV of overdrive at the smallest loop current at ss and -40 C (a core-bench
* sweep from 2.3 down to 1.2 at equal area); 28 um2 sets the offset share.
XM3A da vsl a a sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.68 as=0.84 pd=12.76 ps=6.38
XM4A a a vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
* M5 copies I4 1:1 and M6 holds its drain at node A, because any ratio here
* would leave a linear y term on the output. M6 is wide so that its gate, a
* VGS above node A, leaves the servo's load pfet saturated at ss, 1.62 V.
XM5A d5a a vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
XM6A da g6a d5a vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* drain servo A
* Holds d5a at node A by driving M6's gate. Node A sits at 0.36 to 0.8 V,
* too low for an nfet pair, so the pair is pfet_01v8_lvt at W/L 8 for a low
* VSG at ss and -40 C. Its tail and the output load are single fingers of the
* fold reference unit, 2 uA each.
XM7A taila vbf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM8A sinka d5a taila vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9A mirrora a taila vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* L = 4 um keeps the mirror's copy error small although its output sits
* 0.6 to 0.9 V above the diode. The output device has two fingers, so at
* twice the 1 uA of its diode it balances the 2 uA load.
XM10A sinka sinka vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11A mirrora mirrora vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12A g6a mirrora vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM13A g6a vbf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Gate capacitance to vss sets the dominant pole on g6a, for about 65
* degrees of phase margin. g6a sits a VGS above d5a, so the channel stays
* inverted.
XM14A vss g6a vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* loop B
XM3B db vsl b b sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.68 as=0.84 pd=12.76 ps=6.38
XM4B b b vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
XM5B d5b b vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
XM6B db g6b d5b vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* drain servo B
* Same as servo A, on d5b and node B.
XM7B tailb vbf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM8B sinkb d5b tailb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9B mirrorb b tailb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM10B sinkb sinkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11B mirrorb mirrorb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12B g6b mirrorb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM13B g6b vbf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM14B vss g6b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends mtl_core

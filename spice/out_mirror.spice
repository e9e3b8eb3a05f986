* tsuga-quad output mirror

.subckt out_mirror vdd vss da db out vbf vbcg vck

* fold sources
* 13 fingers of the 10/6 unit give 2.6 I1. The large area keeps their mismatch
* small against the offset budget.
XMFA da vbf vdd vdd sky130_fd_pr__pfet_01v8 w=130 l=6 nf=13 ad=20.3 as=20.3 pd=144 ps=144
XMFB db vbf vdd vdd sky130_fd_pr__pfet_01v8 w=130 l=6 nf=13 ad=20.3 as=20.3 pd=144 ps=144

* common-gate devices
* Same geometry as the bias replica, which carries their mid-range current.
XMGA fa vbcg da vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
XMGB out vbcg db vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9

* A-side fold mirror
* Low-voltage cascode, so out can sit at vdd/2 with 0.4 V to spare. The
* cascode gate vck sits about 0.17 V above the 1 uA unit's gate, which keeps
* 50 mV or more of saturation margin on all four devices over the core's
* range of sink currents.
* The bottoms are drawn as two 1 um fingers each, interdigitated A O O A on one
* diffusion between end dummies.
XMKA fa vck ka vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XMBA ka fa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58
XMKO out vck ko vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XMBO ko fa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends out_mirror

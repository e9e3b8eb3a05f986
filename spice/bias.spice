* tsuga-quad bias

.subckt bias vdd vss i1 vsl vcp vbf vbcg idac vcn vck vbs

* i1 diode
* Ten 0.84/8 units at 1 uA each: the unit of every nfet copy below. The pin
* sits one resistor drop (about 90 mV at tt) above the diode, and serves as the
* cascode gate of the input mirrors, whose strong-inversion bottoms need more
* drain than vcn leaves them. Building both in the i1 branch lets the pins
* sink as soon as I1 flows, before any pfet mirror is on.
* Cascode the diode on i1 as well, so its units sit at the same drain voltage
* as the cascoded stack-feed units below.
XRc i1 vcn vss sky130_fd_pr__res_high_po w=0.35 l=8
XMic vcn i1 ni vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMi0 ni vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi1 ni vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi2 ni vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi3 ni vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi4 ni vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi5 ni vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi6 ni vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi7 ni vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi8 ni vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi9 ni vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwi vcn vss 10f
Cwni ni vss 5f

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
* 10/6 fingers: five here, thirteen in each fold source and one for the fold
* mirror's cascode gate.
XMpf vbf vbf vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=6 nf=5 ad=8.7 as=8.7 pd=61.7 ps=61.7
Cwf vbf vss 20f

* fold mirror cascode gate
* A fold-reference finger feeds two units' current into two units tied as a
* diode, which sits at vcn, through a poly resistor that lifts vck about
* 0.17 V above it. The fold mirror's bottoms then keep their drains clear of
* VDS(sat) at their largest current, fast and hot, and the step is small
* enough to leave the diode-side cascode its margin at the high resistor
* corner.
XMkf vck vbf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRk vck kd vss sky130_fd_pr__res_high_po w=0.35 l=80
XMkd0 kd kd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMkd1 kd kd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwck vck vss 10f
Cwkd kd vss 5f

* loop voltage stack
* Own 12-finger reference, so the copy runs at 0.83 uA a finger and keeps
* about 80 mV of saturation margin at ss and -40 C under the taller stack of
* the strong-inversion loops. Sharing the fold reference would tie its overdrive
* to the fold sources'.
XMps vsl vbs vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=6 nf=12 ad=18.9 as=18.9 pd=134 ps=134
Cwsl vsl vss 20f

* stack-feed reference
* The copy's drain sits only 0.2 V below vdd at 1.62 V and ss, -40 C, so the
* reference is cascoded to hold its drain at V_SL and see the copy's VSD at
* every supply. Its nfet units are cascoded on i1 exactly as the i1 diode is.
XMpr pr vbs vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=6 nf=12 ad=18.9 as=18.9 pd=134 ps=134
XMpc vbs vgs pr vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
XMnc vbs i1 ns vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMns0 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns1 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns2 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns3 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns4 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns5 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns6 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns7 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns8 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns9 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwbs vbs vss 20f
Cwpr pr vss 10f
Cwns ns vss 5f

* replica stack
* M1 and M2 of the core, fed by their own copy, give V_SL without loading vsl.
* Two extra fingers carry the 2 uA of the level shift below, so the replica
* runs near I1.
XMpx vsr vbs vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=6 nf=14 ad=21.8 as=21.8 pd=156 ps=156
XM1r vsr vsr mr mr sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
XM2r mr mr vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
Cwsr vsr vss 10f
Cwmr mr vss 5f

* reference cascode gate
* One VSG of the cascode below the replica, at the cascode's current density,
* so the reference drain lands on V_SL. Both pfets have their bulk at vdd and
* their sources near V_SL, so their body effect cancels.
XMpg vgs vgs vsr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMng0 vgs vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMng1 vgs vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwgs vgs vss 10f

* pfet cascode gate
* XMnp0 to XMnp3 sink the 4 uA of the replica stack in the input mirrors,
* which sets vcp.
Cwp vcp vss 10f

* common-gate bias
* A replica of the common-gate devices at 5 uA hangs from rr, which is
* referred to vss and so stays put when vdd moves. The summing nodes then hold
* M3's drain still, because its drain conductance turns every volt on that
* drain into about 3% of gain at ss and -40 C; the fold sources take the supply
* step instead. rr must land near 1.2 V at every corner, low enough to leave the
* fold sources their margin at 1.62 V and high enough to keep the B-side drain
* saturated over out at 1.98 V.
XMr vbcg vbcg rr vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
XMpl rr vbs vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=6 nf=6 ad=9.5 as=9.5 pd=67 ps=67
Cwg vbcg vss 10f
Cwrr rr vss 5f

* summing-node level
* rr is a tap on a poly divider across the VGS of a wide follower of a second
* copy of the loop stack, so the resistor corner drops out. The follower runs
* in weak inversion, where its VGS falls about 0.18 V from ss, -40 C to ff,
* 125 C while the stack falls 0.11 V, and the tap at 0.53 of it keeps rr
* within 35 mV of 1.2 V over the corners. The follower and XM1d sit in p-wells
* of their own, bulk to source. XMpl feeds the common-gate replica the 5 uA
* that XMnr0 to XMnr4 sink, so the divider carries only their difference.
XMpy vsd vbs vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=6 nf=14 ad=21.8 as=21.8 pd=156 ps=156
XM1d vsd vsd md md sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
XM2d md md vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=4.8 nf=2 ad=1.26 as=1.26 pd=10.4 ps=10.4
XMsf vdd vsd shift shift sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=10 ad=16 as=16 pd=114 ps=114
XRt vsd rr vss sky130_fd_pr__res_high_po w=0.35 l=230
XRb rr shift vss sky130_fd_pr__res_high_po w=0.35 l=200
XMnt0 shift vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnt1 shift vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnt2 shift vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwsd vsd vss 10f
Cwmd md vss 5f
Cwshift shift vss 5f
.ends bias

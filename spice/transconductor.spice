* tsuga-quad voltage-input transconductor

.subckt transconductor vdd vss vinp vinn vcm outp outn vcn vcs
* One per input. Each side is a regulated current conveyor: the input drives
* a resistor into a summing node that an amplifier holds at vcm, a fixed
* 16 uA sink pulls from it, and the amplifier's pfet sources the rest. A
* half-size pfet on the same gate copies 8 uA - (v(vin) - vcm)/(2R) to an
* output pin. The sides are crossed at the pins, so
* I(outp) - I(outn) = (v(vinp) - v(vinn))/(2R): 20 uA/V at R = 25 kOhm.
* vcn is the gate of the bias block's 1 uA unit and vcs, the i1 pin, the
* cascode gate that its units sit under, so every sink here copies I1 as the
* bias block's own units do.

* input resistors
* 1.41 um wide for matching (1.7 mV of input offset at 0.1 V of common mode);
* 108.5 um long for 25 kOhm at the typical corner.
XRp vinp spp vss sky130_fd_pr__res_high_po w=1.41 l=108.5
XRn vinn spn vss sky130_fd_pr__res_high_po w=1.41 l=108.5

* summing sinks
* Sixteen 1 uA units a side under one cascode on i1, which at 9.6 um for
* 16 uA runs at the density of the bias block's i1 cascode, so the units'
* drains sit where the i1 diode's do.
XMkp0 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp1 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp2 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp3 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp4 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp5 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp6 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp7 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp8 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp9 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp10 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp11 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp12 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp13 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp14 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkp15 kp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkpc spp vcs kp vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.5 nf=2 ad=2.088 as=2.088 pd=15.27 ps=15.27
XMkn0 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn1 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn2 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn3 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn4 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn5 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn6 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn7 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn8 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn9 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn10 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn11 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn12 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn13 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn14 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn15 kn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMknc spn vcs kn vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.5 nf=2 ad=2.088 as=2.088 pd=15.27 ps=15.27

* summing pfets and output copies
* Each summing pfet is two instances equal to its copy, because the kit's
* corner shift of the threshold follows an instance's total width, so one
* instance of two fingers would not copy 2:1 at ss or ff. W/L 5 keeps VDS(sat)
* near 0.3 V at 28 uA, fast and hot, within the 0.71 V that vcm + 0.1 V leaves
* on 1.62 V beside the cascode; 39 um2 a device holds the input offset at
* -40 C, where they run near weak inversion.
XMsp psp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2.8 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMsp2 psp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2.8 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMop pop gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2.8 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMsn psn gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2.8 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMsn2 psn gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2.8 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMon pon gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2.8 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* cascodes
* One gate, vc, for all four, scaled with their bottoms, so each copy's bottom
* follows its summing pfet's drain voltage whatever the pin does. W/L 48 keeps
* them near weak inversion for a low VDS(sat). L = 3 because at L = 2 the copy
* read 1.0033 at ff, -40 C, 1.98 V with the pin 0.6 V below the summing node,
* past its 0.3%; it reads 1.0022 there at L = 3. The sides cross here.
XMscp spp vc psp vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=3 nf=8 ad=23.49 as=23.49 pd=164.61 ps=164.61
XMocp outn vc pop vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=4 ad=13.05 as=13.05 pd=91.45 ps=91.45
XMscn spn vc psn vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=3 nf=8 ad=23.49 as=23.49 pd=164.61 ps=164.61
XMocn outp vc pon vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=3 nf=4 ad=13.05 as=13.05 pd=91.45 ps=91.45

* cascode gate
* A replica of the summing pfet at a higher density than its 28 uA largest
* current (2 uA in W/L 0.25) sets vc one VSG below vdd, so the summing pfets
* keep their VDS(sat) and a margin at every corner, and the cascodes the rest.
XMv vc vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMvu0 vu vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMvu1 vu vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMvc vc vcs vu vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=3.98 ps=3.98

* amplifiers
* nfet_01v8_lvt pairs, since the summing nodes sit at vcm down to 0.71 V on
* 1.62 V at ss, -40 C. sp drives the diode side, so a rising summing node
* raises the pfet gate and cuts the summing current. The loads are pfet_01v8,
* which matches better than the lvt device, at W/L 4 for a VSD(sat) near
* 0.13 V: the pfet gate must rise to 0.32 V below vdd at the smallest summing
* current on 1.98 V, ff, 125 C. L = 1.5 sets the mirror pole against the
* loads' share of the input offset.
XMap1 dp spp tp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMap2 gp vcm tp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlp1 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlp2 gp dp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtp tp vt vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XMan1 dn spn tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMan2 gn vcm tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMln1 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMln2 gn dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtn tn vt vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9

* compensation
* Each summing node feeds its pfet gate forward through about 1.8 pF, which
* adds a zero below the summing node's pole and a direct path from the input
* to the gate; a capacitor to vdd alone would cost the x bandwidth at 4 uA, ff,
* 125 C. The capacitor also closes a loop of its own through the pfet and the
* summing node. Bottom plates on the gates, away from the summing nodes; about
* 10 fF of bottom plate to substrate each.
XCfp spp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfn spn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cbgp gp vss 10f
Cbgn gn vss 10f

* tail bias
* The tails have about 0.16 V at vcm - 0.1 V on 1.62 V, ss, -40 C, so they
* run in moderate inversion at 0.25 uA/um: nine 2 um fingers copy 4.5 uA
* from a four-finger diode that two units feed through a pfet mirror. The
* tail current sets the pair's gm and with it the loop's crossover.
XMbu0 bu vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbu1 bu vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbc pb vcs bu vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=3.98 ps=3.98
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpt vt pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtd vt vt vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45

* estimated wire loads
Cwspp spp vss 10f
Cwspn spn vss 10f
Cwgp gp vss 10f
Cwgn gn vss 10f
Cwvc vc vss 10f
Cwkp kp vss 10f
Cwkn kn vss 10f
Cwpsp psp vss 5f
Cwpsn psn vss 5f
Cwpop pop vss 5f
Cwpon pon vss 5f
Cwdp dp vss 5f
Cwdn dn vss 5f
Cwtp tp vss 5f
Cwtn tn vss 5f
Cwvt vt vss 5f
Cwpb pb vss 5f
Cwbu bu vss 5f
Cwvu vu vss 5f
.ends transconductor

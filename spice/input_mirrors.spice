* tsuga-quad input mirrors

.subckt input_mirrors vdd vss xp xn yp yn a b vcn vcp

* input diodes
* High-swing cascode diodes of twenty-five 0.55 um fingers. The lvt cascodes leave the
* bottom devices 0.1 V or more of drain voltage under the common vcn.
XMCXP xp vcn sxp vss sky130_fd_pr__nfet_01v8_lvt w=13.75 l=0.5 nf=25 ad=2.07 as=2.07 pd=21.8 ps=21.8
XMBXP sxp xp vss vss sky130_fd_pr__nfet_01v8 w=13.75 l=1 nf=25 ad=2.07 as=2.07 pd=21.8 ps=21.8
XMCXN xn vcn sxn vss sky130_fd_pr__nfet_01v8_lvt w=13.75 l=0.5 nf=25 ad=2.07 as=2.07 pd=21.8 ps=21.8
XMBXN sxn xn vss vss sky130_fd_pr__nfet_01v8 w=13.75 l=1 nf=25 ad=2.07 as=2.07 pd=21.8 ps=21.8
XMCYP yp vcn syp vss sky130_fd_pr__nfet_01v8_lvt w=13.75 l=0.5 nf=25 ad=2.07 as=2.07 pd=21.8 ps=21.8
XMBYP syp yp vss vss sky130_fd_pr__nfet_01v8 w=13.75 l=1 nf=25 ad=2.07 as=2.07 pd=21.8 ps=21.8
XMCYN yn vcn syn vss sky130_fd_pr__nfet_01v8_lvt w=13.75 l=0.5 nf=25 ad=2.07 as=2.07 pd=21.8 ps=21.8
XMBYN syn yn vss vss sky130_fd_pr__nfet_01v8 w=13.75 l=1 nf=25 ad=2.07 as=2.07 pd=21.8 ps=21.8
Cwxp xp vss 15f
Cwxn xn vss 15f
Cwyp yp vss 15f
Cwyn yn vss 15f

* copies into the A return
* Twenty-four fingers against twenty-five set k = 0.96. It takes back the gain
* that moderate inversion adds to the square law, centred on the three corners.
XMC1 ra vcn s1 vss sky130_fd_pr__nfet_01v8_lvt w=13.2 l=0.5 nf=24 ad=1.99 as=1.99 pd=21 ps=21
XMB1 s1 xp vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=1 nf=24 ad=1.99 as=1.99 pd=21 ps=21
XMC2 ra vcn s2 vss sky130_fd_pr__nfet_01v8_lvt w=13.2 l=0.5 nf=24 ad=1.99 as=1.99 pd=21 ps=21
XMB2 s2 yp vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=1 nf=24 ad=1.99 as=1.99 pd=21 ps=21

* copies into the B return
XMC3 rb vcn s3 vss sky130_fd_pr__nfet_01v8_lvt w=13.2 l=0.5 nf=24 ad=1.99 as=1.99 pd=21 ps=21
XMB3 s3 xp vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=1 nf=24 ad=1.99 as=1.99 pd=21 ps=21
XMC4 rb vcn s4 vss sky130_fd_pr__nfet_01v8_lvt w=13.2 l=0.5 nf=24 ad=1.99 as=1.99 pd=21 ps=21
XMB4 s4 yn vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=1 nf=24 ad=1.99 as=1.99 pd=21 ps=21

* sinks from node A
XMC5 a vcn s5 vss sky130_fd_pr__nfet_01v8_lvt w=13.2 l=0.5 nf=24 ad=1.99 as=1.99 pd=21 ps=21
XMB5 s5 xn vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=1 nf=24 ad=1.99 as=1.99 pd=21 ps=21
XMC6 a vcn s6 vss sky130_fd_pr__nfet_01v8_lvt w=13.2 l=0.5 nf=24 ad=1.99 as=1.99 pd=21 ps=21
XMB6 s6 yn vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=1 nf=24 ad=1.99 as=1.99 pd=21 ps=21

* sinks from node B
XMC7 b vcn s7 vss sky130_fd_pr__nfet_01v8_lvt w=13.2 l=0.5 nf=24 ad=1.99 as=1.99 pd=21 ps=21
XMB7 s7 xn vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=1 nf=24 ad=1.99 as=1.99 pd=21 ps=21
XMC8 b vcn s8 vss sky130_fd_pr__nfet_01v8_lvt w=13.2 l=0.5 nf=24 ad=1.99 as=1.99 pd=21 ps=21
XMB8 s8 yp vss vss sky130_fd_pr__nfet_01v8 w=13.2 l=1 nf=24 ad=1.99 as=1.99 pd=21 ps=21

* A return
* High-swing pfet cascode mirror, 1:1, into node A.
XMRA pra ra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=5.07 as=5.07 pd=36.5 ps=36.5
XMRAC ra vcp pra vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=5.07 as=5.07 pd=36.5 ps=36.5
XMOA poa ra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=5.07 as=5.07 pd=36.5 ps=36.5
XMOAC a vcp poa vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=5.07 as=5.07 pd=36.5 ps=36.5
Cwra ra vss 15f

* B return
XMRB prb rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=5.07 as=5.07 pd=36.5 ps=36.5
XMRBC rb vcp prb vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=5.07 as=5.07 pd=36.5 ps=36.5
XMOB pob rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=5.07 as=5.07 pd=36.5 ps=36.5
XMOBC b vcp pob vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=5.07 as=5.07 pd=36.5 ps=36.5
Cwrb rb vss 15f
.ends input_mirrors

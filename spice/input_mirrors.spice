* tsuga-quad input mirrors

.subckt input_mirrors vdd vss xp xn yp yn a b vcs vcp

* input diodes
* Cascode diodes whose bottoms are exact copies of every sink and copy below
* (k = 1). The bottoms run in strong inversion (W/L 3), which cuts their
* current mismatch against the moderate inversion of a wide device of the
* same area. 7.7 um2 keeps the pole of each
* input node, which carries three of these gates, near 60 MHz. Their cascodes
* sit on the i1 pin, one resistor drop above vcn, because the bottoms need
* about 0.3 V of drain at ff and 125 C.
XMCXP xp vcs sxp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMBXP sxp xp vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07
XMCXN xn vcs sxn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMBXN sxn xn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07
XMCYP yp vcs syp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMBYP syp yp vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07
XMCYN yn vcs syn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMBYN syn yn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07

* copies into the A return
XMC1 ra vcs s1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMB1 s1 xp vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07
XMC2 ra vcs s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMB2 s2 yp vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07

* copies into the B return
XMC3 rb vcs s3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMB3 s3 xp vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07
XMC4 rb vcs s4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMB4 s4 yn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07

* sinks from node A
* Node A falls to about 0.53 V at x = y = -8 uA, ff and 125 C, which leaves
* the cascode and its bottom about 90 mV of margin each.
XMC5 a vcs s5 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMB5 s5 xn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07
XMC6 a vcs s6 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMB6 s6 yn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07

* sinks from node B
XMC7 b vcs s7 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMB7 s7 xn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07
XMC8 b vcs s8 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMB8 s8 yp vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07

* A return
* High-swing pfet cascode mirror, 1:1, into node A. The cascodes run near
* weak inversion at W/L 96 for a low VDS(sat); L = 1 rather than 0.5 halves
* the copy error that their drain voltage leaves at ff and 125 C, where node A
* sits 0.5 to 0.9 V below ra, for the same drain capacitance.
XMRA pra ra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45
XMRAC ra vcp pra vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=15.66 as=15.66 pd=110.61 ps=110.61
XMOA poa ra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45
XMOAC a ga poa vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=15.66 as=15.66 pd=110.61 ps=110.61

* B return
XMRB prb rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45
XMRBC rb vcp prb vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=15.66 as=15.66 pd=110.61 ps=110.61
XMOB pob rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45
XMOBC b gb pob vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=15.66 as=15.66 pd=110.61 ps=110.61

* output cascode servos
* Each output cascode's gate is driven so that the output bottom's drain sits
* at the diode bottom's drain, and both bottoms see one VSD. XMDA, a pfet diode
* from poa, sets gna one VSG below poa. XMSA, gated by gna from pra, fights its
* sink on ga, so ga falls when poa rises above pra. Both draw the same sink
* current, so each bottom carries the same 0.5 uA extra. Both sit in n-wells
* tied to their sources, since with body effect gna fell to 40 mV at ss, -40 C.
* W/L 2 at 0.5 uA keeps them in weak inversion, L = 2 for matching.
XMDA gna gna poa poa sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA ga gna pra pra sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB gnb gnb pob pob sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB gb gnb prb prb sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* servo sinks
* ga sits near 90 mV at ss, -40 C, so the sinks run in weak inversion (W/L 4),
* where they saturate at about 4kT/q; L = 4 keeps the drain effect between gna
* and ga sinks small.
XMKDA gna nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMKSA ga nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMKDB gnb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMKSB gb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* servo compensation
* 200 fF holds each cascode gate above the servo's 2 to 3 MHz unity gain,
* which gives back most of the bandwidth that a floating gate costs. Each is
* 12.5 by 8 um to fit over the return cascodes, clear of the lines around them.
XCA ga vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=8
XCB gb vdd sky130_fd_pr__cap_mim_m3_1 w=12.5 l=8

* sink bias
* A quarter of the replica's XMPB gives 1 uA into a diode twice the sink.
XMBP nb rcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=2 nf=1 ad=0.51 as=0.51 pd=4.08 ps=4.08
XMBN nb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* cascode gate
* A quarter-size replica of the diode-side stack at 4 uA, a quarter of the
* mean return current, sets vcp one level-shift VSG below its own gate node. The diode-side
* cascodes then sit near their VDS(sat) and leave the rest of VSG(XMRA) to the
* bottoms, which the output side copies. XMPS sits in an n-well of its own, tied
* to its source, so no body effect enters the shift. The 4 uA leaves through
* the vcp pin into the bias block. XMPS at W = 9 rather than 12 lowers vcp by
* 16 mV at ff, 125 C, which keeps 50 mV on XMOA once its drain follows XMRA's.
XMPB pcp rcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMPC rcp vcp pcp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
XMPS vcp vcp rcp rcp sky130_fd_pr__pfet_01v8_lvt w=9 l=1 nf=2 ad=1.305 as=1.305 pd=10.16 ps=10.16
.ends input_mirrors

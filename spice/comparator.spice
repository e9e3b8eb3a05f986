* Clocked latch comparator

.subckt comparator vdd vss inp inn strobe cmp

* strobe buffer
XMsp1 strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsn1 strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp2 clock strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four precharge gates
XMsn2 clock strobe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
XMtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak tail, so the pair integrates longer at a high gm/I before the latch fires

* input pair
* 12 um^2 each for about 1.6 mV of threshold sigma. nfet_01v8_lvt still
* conducts well at the 0.81 V common mode at ss and -40 C.
XMinp fall_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=8 ad=3.915 as=3.915 pd=29.61 ps=29.61
XMinn fall_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=8 ad=3.915 as=3.915 pd=29.61 ps=29.61

* cross-coupled latch
* The output on the inp side falls when v(inp) > v(inn).
XMlnp latch_p latch_n fall_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long for matching, the input pair's gain divides it
XMlnn latch_n latch_p fall_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMlpp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMlpn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* precharge
* Precharge the pair's drains as well, so no charge of the last decision
* remains to bias the next one.
XMrp latch_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn latch_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfp fall_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfn fall_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch output inverters
* Buffer both latch outputs with equal inverters. A NAND latch on them loads
* each side by a state-dependent gate charge, which made the comparator repeat
* its last decision by about 4 mV.
XMip set latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMin set latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMjp reset latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMjn reset latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch
* Two NOR gates hold the decision while set and reset sit low in reset.
XMap1 stack_a reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMap2 decided decided_b stack_a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMan1 decided reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMan2 decided decided_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp1 stack_b set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMbp2 decided_b decided stack_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMbn1 decided_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbn2 decided_b decided vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
XMop cmp decided_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMon cmp decided_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
Cwstrobe_b strobe_b vss 2f
Cwclock clock vss 5f
Cwtail tail vss 3f
Cwfall_p fall_p vss 2f
Cwfall_n fall_n vss 2f
Cwlatch_p latch_p vss 3f
Cwlatch_n latch_n vss 3f
Cwset set vss 2f
Cwreset reset vss 2f
Cwdecided decided vss 2f
Cwdecided_b decided_b vss 2f
Cwstack_a stack_a vss 1f
Cwstack_b stack_b vss 1f
.ends comparator

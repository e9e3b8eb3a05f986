* Offset trim DAC

.subckt trim_dac vdd vss iref out code4 code3 code2 code1 code0

* Set one LSB per unit with a 14-unit reference diode
XMR0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, 0.2 V overdrive at one LSB, 0.08 LSB sigma on the 15 to 16 step
XMR1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR6 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR7 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR8 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR9 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR10 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR11 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR12 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR13 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Steer bit 4, 16 units, to out or to vss
XMU4_0 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_1 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_2 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_3 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_4 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_5 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_6 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_7 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_8 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_9 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_10 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_11 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_12 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_13 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_14 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU4_15 drain4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSO4 out code4_b drain4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow for a light load on out, L=0.5 saturates it at tt and ss to hide the unit drains
XMSD4 vss code4 drain4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the out switch, so the unit drain stays put in both states
XMIP4 code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, static code
XMIN4 code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Steer bit 3, 8 units, to out or to vss
XMU3_0 drain3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_1 drain3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_2 drain3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_3 drain3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_4 drain3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_5 drain3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_6 drain3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3_7 drain3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSO3 out code3_b drain3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD3 vss code3 drain3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP3 code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN3 code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Steer bit 2, 4 units, to out or to vss
XMU2_0 drain2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_1 drain2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_2 drain2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2_3 drain2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSO2 out code2_b drain2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD2 vss code2 drain2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN2 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Steer bit 1, 2 units, to out or to vss
XMU1_0 drain1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1_1 drain1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSO1 out code1_b drain1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD1 vss code1 drain1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1 code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN1 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Steer bit 0, 1 unit, to out or to vss
XMU0_0 drain0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSO0 out code0_b drain0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD0 vss code0 drain0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP0 code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sink half scale, 16 units through a 1:1 nfet mirror
XMH0 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH1 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH3 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH4 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH5 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH6 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH7 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH8 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH9 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH10 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH11 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH12 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH13 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH14 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH15 half iref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHS sink vss half vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, copies the bit 4 switch
XMND sink sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L, 0.3 V overdrive, saturated down to out = 0.6 V at ss_cold
XMNC out sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
Cwr iref vss 10f
Cw4 drain4 vss 8f
Cw3 drain3 vss 5f
Cw2 drain2 vss 3f
Cw1 drain1 vss 2f
Cw0 drain0 vss 2f
Cwh half vss 8f
Cws sink vss 3f

.ends trim_dac

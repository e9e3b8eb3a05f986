* Offset search sense blocks

.subckt offset_sense vdd vss xp xn yp yn core_out out si ref idac vbs zero sense int_rst half bias_ok

* gate drivers
XMzp1 zero_b zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMzn1 zero_b zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzp2 zero_on zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMzn2 zero_on zero_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp1 sense_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsn1 sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp2 sense_on sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsn2 sense_on sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp1 int_rst_b int_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrn1 int_rst_b int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp2 int_rst_on int_rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrn2 int_rst_on int_rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhp1 half_b half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhn1 half_b half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhp2 half_on half_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhn2 half_on half_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input zero switches
* nfet_01v8_lvt, since nfet_01v8 and pfet_01v8 switches do not conduct at the
* pins' 0.73 to 0.80 V on 1.62 V at ss and -40 C. W/L = 20 measured 3 kOhm
* there, which left 1.4 uA of x inside at x = 8 uA and a residual product near
* 110 nA, so W/L is 67.
XMzx xp zero_on xn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.812 as=1.812 pd=13.95 ps=13.95
XMzy yp zero_on yn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.812 as=1.812 pd=13.95 ps=13.95

* output steering
* Transmission gates of low-threshold devices, so one of the pair conducts
* over out's whole range of 0.33 to 1.44 V at 1.62 V.
XMon_n core_out sense_b out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMon_p core_out sense_on out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin_n core_out sense_on si vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin_p core_out sense_b si vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator and its reset
XCint si vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1.02 pF
XMreset_n si int_rst_on ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, for little charge on si
XMreset_p si int_rst_b ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference
* Two 121 kOhm arms keep the divider near 8 uA at 1.98 V. ref carries a
* capacitor equal to the integrator's, so the comparator's kickback moves
* both of its inputs alike.
XRtop vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=130
XRbottom ref vss vss sky130_fd_pr__res_high_po w=0.35 l=130
XCref ref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* half-LSB sink
* Two DAC units in series, one unit at twice its L, copy half an LSB into a
* 1:1 nfet mirror, which sinks it from si while half is set. The kit has no
* pfet_01v8 model at L = 32 um.
XMhalf_top half_mid idac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhalf_bottom half_diode idac half_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhalf_diode half_diode half_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L, as the DAC's own sink
XMhalf_mirror half_drain half_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhalf_switch si half_on half_drain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias detector
* Copies of the stack feed and of the DAC reference in series pull bias_node
* up against a 1.1 MOhm res_high_po, which holds it low without either
* current. A long nfet as the weak sink stopped the operating point from
* converging at ss and -40 C.
XMsense_stack sense_mid vbs vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45 $ 2 uA, a fifth of the stack feed
XMsense_dac bias_node idac sense_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64 LSB at full VSG, short for a light load on idac
XRweak bias_node vss vss sky130_fd_pr__res_high_po w=0.35 l=1200 $ trips near 0.8 uA, 40 % of the copies' current
XMok_p1 bias_low bias_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMok_n1 bias_low bias_node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMok_p2 bias_ok bias_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMok_n2 bias_ok bias_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
Cwzero_b zero_b vss 2f
Cwzero_on zero_on vss 10f
Cwsense_b sense_b vss 5f
Cwsense_on sense_on vss 5f
Cwint_rst_b int_rst_b vss 3f
Cwint_rst_on int_rst_on vss 3f
Cwhalf_b half_b vss 2f
Cwhalf_on half_on vss 3f
Cwsi si vss 10f
Cwref ref vss 10f
Cwhalf_mid half_mid vss 1f
Cwhalf_diode half_diode vss 3f
Cwhalf_drain half_drain vss 2f
Cwsense_mid sense_mid vss 2f
Cwbias_node bias_node vss 3f
Cwbias_low bias_low vss 2f
.ends offset_sense

* tsuga-quad core headroom
.include spice/tsuga_quad.spice
.include bench/harness.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0
Vyc yc 0 0

* loop device replicas
* The core is simulated from its extracted layout, whose devices are
* renumbered, so each loop finger's threshold is read from a replica finger
* held at the same terminal voltages. The replicas draw their current from
* these sources, never from the circuit.
Eg3a g3a 0 xdut.vsl xdut.a 1
Ed3a d3a 0 xdut.da xdut.a 1
XMr3a d3a g3a 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.9 l=4.8 nf=1 ad=0.42 as=0.42 pd=3.19 ps=3.19
Ea4a a4a 0 xdut.a 0 1
XMr4a a4a a4a 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.9 l=4.8 nf=1 ad=0.42 as=0.42 pd=3.19 ps=3.19
Eg3b g3b 0 xdut.vsl xdut.b 1
Ed3b d3b 0 xdut.db xdut.b 1
XMr3b d3b g3b 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.9 l=4.8 nf=1 ad=0.42 as=0.42 pd=3.19 ps=3.19
Eb4b b4b 0 xdut.b 0 1
XMr4b b4b b4b 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.9 l=4.8 nf=1 ad=0.42 as=0.42 pd=3.19 ps=3.19

* sink replicas
* The input mirrors are simulated from their extracted layout too, so each
* node A and B sink, cascode and bottom, is read from a replica of the same
* size held at its terminal voltages.
Ecs held_vcs 0 i1 0 1
Ea held_a 0 xdut.a 0 1
Eb held_b 0 xdut.b 0 1
Es5 held_s5 0 xdut.xinput.s5 0 1
Es6 held_s6 0 xdut.xinput.s6 0 1
Es7 held_s7 0 xdut.xinput.s7 0 1
Es8 held_s8 0 xdut.xinput.s8 0 1
XMc5 held_a held_vcs held_s5 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMb5 held_s5 xn 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07
XMc6 held_a held_vcs held_s6 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMb6 held_s6 yn 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07
XMc7 held_b held_vcs held_s7 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMb7 held_s7 xn 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07
XMc8 held_b held_vcs held_s8 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMb8 held_s8 yp 0 0 sky130_fd_pr__nfet_01v8 w=4.8 l=1.6 nf=2 ad=1.044 as=1.044 pd=8.07 ps=8.07

.control
set num_threads=1
set overdrive = 10
set sink = 10
set stack = 10
set drain = 0

* worst margins over the four corners of the input range
foreach xv 8 -8
foreach yv 8 -8
alter vxc dc = $xv
alter vyc dc = $yv
op

* loop overdrive, smallest loop current included
foreach dev xmr3a xmr4a xmr3b xmr4b
let od = @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vth]
if od < $overdrive
set overdrive = $&od
end
end

* saturation margin of the node A and B sinks
foreach dev xmc5 xmc6 xmc7 xmc8
let sm = @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
if sm < $sink
set sink = $&sm
end
end
foreach dev xmb5 xmb6 xmb7 xmb8
let sm = @m.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
if sm < $sink
set sink = $&sm
end
end

* drain servo error, M5's drain against its node
let dm = abs(v(xdut.xcore.d5a) - v(xdut.a))
if dm > $drain
set drain = $&dm
end
let dm = abs(v(xdut.xcore.d5b) - v(xdut.b))
if dm > $drain
set drain = $&dm
end

* saturation margin of the I1 copy over the stack
* the kit reports pfet vds and vdsat as magnitudes
let cm = @m.xdut.xbias.xmps.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbias.xmps.msky130_fd_pr__pfet_01v8[vdsat]
if cm < $stack
set stack = $&cm
end
end
end

let core_overdrive_min_mv = $overdrive*1000
let core_sink_margin_mv = $sink*1000
let core_stack_margin_mv = $stack*1000
echo "core_overdrive_min_mv = $&core_overdrive_min_mv"
echo "core_sink_margin_mv = $&core_sink_margin_mv"
echo "core_stack_margin_mv = $&core_stack_margin_mv"
let core_drain_error_mv = $drain*1000
echo "core_drain_error_mv = $&core_drain_error_mv"
.endc
.end

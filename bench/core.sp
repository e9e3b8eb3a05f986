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
let sm = @m.xdut.xinput.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xinput.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
if sm < $sink
set sink = $&sm
end
end
foreach dev xmb5 xmb6 xmb7 xmb8
let sm = @m.xdut.xinput.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xinput.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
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

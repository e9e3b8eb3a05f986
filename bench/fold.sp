* tsuga-quad fold mirror headroom
.include spice/tsuga_quad.spice
.include bench/harness.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0
Vyc yc 0 0

* fold mirror replicas
* The output mirror is simulated from its extracted layout, whose devices are
* renumbered, so each mirror device is read from a replica finger held at the
* terminal voltages of its labelled nets. The replicas draw their current from
* these sources, never from the circuit.
Egba gba 0 xdut.xout.fa 0 1
Edba dba 0 xdut.xout.ka 0 1
XMrba dba gba 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Edbo dbo 0 xdut.xout.ko 0 1
XMrbo dbo gba 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold each cascode's source at ground and move its gate, drain and bulk
Egka gka 0 xdut.vck xdut.xout.ka 1
Edka dka 0 xdut.xout.fa xdut.xout.ka 1
Ebka bka 0 0 xdut.xout.ka 1
XMrka dka gka 0 bka sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Egko gko 0 xdut.vck xdut.xout.ko 1
Edko dko 0 out xdut.xout.ko 1
Ebko bko 0 0 xdut.xout.ko 1
XMrko dko gko 0 bko sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set margin = 10

* worst margin over the four corners of the input range
foreach xv 8 -8
foreach yv 8 -8
alter vxc dc = $xv
alter vyc dc = $yv
op
foreach dev xmrba xmrbo
let sm = @m.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
if sm < $margin
set margin = $&sm
end
end
foreach dev xmrka xmrko
let sm = @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
if sm < $margin
set margin = $&sm
end
end
end
end

let fold_margin_mv = $margin*1000
echo "fold_margin_mv = $&fold_margin_mv"
.endc
.end

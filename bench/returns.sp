* tsuga-quad pfet return copy
.include spice/tsuga_quad.spice
.include bench/harness.spice

Vdd vdd 0 {vdd}
Vxc xc 0 0
Vyc yc 0 0

* return device replicas
* input_mirrors is simulated from its extracted layout, whose devices are
* renumbered, so each return device is read from a replica of the same size
* held at the same terminal voltages. The replicas draw their current from
* these sources, never from the circuit.
Esupply held_vdd 0 vdd 0 1
Evcp held_vcp 0 xdut.vcp 0 1
Era held_ra 0 xdut.xinput.ra 0 1
Epra held_pra 0 xdut.xinput.pra 0 1
Epoa held_poa 0 xdut.xinput.poa 0 1
Ea held_a 0 xdut.a 0 1
Erb held_rb 0 xdut.xinput.rb 0 1
Eprb held_prb 0 xdut.xinput.prb 0 1
Epob held_pob 0 xdut.xinput.pob 0 1
Eb held_b 0 xdut.b 0 1
Ega held_ga 0 xdut.xinput.ga 0 1
Egb held_gb 0 xdut.xinput.gb 0 1

* A return
XMra held_pra held_ra held_vdd held_vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45
XMrac held_ra held_vcp held_pra held_vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=15.66 as=15.66 pd=110.61 ps=110.61
XMoa held_poa held_ra held_vdd held_vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45
XMoac held_a held_ga held_poa held_vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=15.66 as=15.66 pd=110.61 ps=110.61

* B return
XMrb held_prb held_rb held_vdd held_vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45
XMrbc held_rb held_vcp held_prb held_vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=15.66 as=15.66 pd=110.61 ps=110.61
XMob held_pob held_rb held_vdd held_vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45
XMobc held_b held_gb held_pob held_vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=15.66 as=15.66 pd=110.61 ps=110.61

.control
set num_threads=1
set copy_min = 10
set copy_max = 0
set margin = 10

* worst figures over the four corners of the input range
foreach xv 8 -8
foreach yv 8 -8
alter vxc dc = $xv
alter vyc dc = $yv
op

* copy ratio, output side over diode side
* Each pair's bottom and cascode carry one current, so the copy is taken as
* the mean of the two replicas on each side.
let copy_a = (@m.xmoa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xmoac.msky130_fd_pr__pfet_01v8_lvt[id]) / (@m.xmra.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xmrac.msky130_fd_pr__pfet_01v8_lvt[id])
let copy_b = (@m.xmob.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xmobc.msky130_fd_pr__pfet_01v8_lvt[id]) / (@m.xmrb.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xmrbc.msky130_fd_pr__pfet_01v8_lvt[id])
if copy_a < $copy_min
set copy_min = $&copy_a
end
if copy_b < $copy_min
set copy_min = $&copy_b
end
if copy_a > $copy_max
set copy_max = $&copy_a
end
if copy_b > $copy_max
set copy_max = $&copy_b
end

* saturation margin of the output-side devices
* the kit reports pfet vds and vdsat as magnitudes
foreach dev xmoa xmoac xmob xmobc
let sm = @m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if sm < $margin
set margin = $&sm
end
end
end
end

let return_copy_min = $copy_min
let return_copy_max = $copy_max
let return_margin_mv = $margin*1000
echo "return_copy_min = $&return_copy_min"
echo "return_copy_max = $&return_copy_max"
echo "return_margin_mv = $&return_margin_mv"
.endc
.end

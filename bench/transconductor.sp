* tsuga-quad voltage-input transconductor

* bias and block
* The transconductor's vdd comes through Vblock, so its own supply current is
* read apart from the bias block's.
Vdd vdd 0 {vdd}
Vblock vdd vdd_block 0
Ii1 vdd i1 10u
Xbias vdd 0 i1 vsl vcp vbf vbcg idac vcn vck vbs bias
Xdut vdd_block 0 vinp vinn vcm outp outn vcn i1 transconductor

* common modes
* vcm sits at vdd/2 plus vcm_shift, the inputs' common mode at vcm plus
* input_cm.
Vvcm_shift vcm_shift 0 0
Bvcm vcm 0 V = v(vdd)/2 + v(vcm_shift)
Vinput_cm input_cm 0 0

* input voltages
* vx in volts on the node vx, each input driven from 100 Ohm.
Vvx vx 0 0 ac 1
Bsource_p source_p 0 V = v(vcm) + v(input_cm) + 0.5*v(vx)
Bsource_n source_n 0 V = v(vcm) + v(input_cm) - 0.5*v(vx)
Rsource_p source_p vinp 100
Rsource_n source_n vinn 100

* output pins
* Both pins are held at one voltage inside the multiplier's input range and
* read through their own 0 V sources.
Vpin pin 0 0.65
Voutp outp pin 0
Voutn outn pin 0

* resistor replica
* Same geometry as the input resistors, 0.2 V across it, so the corner's own
* R is read in the same run.
Vreplica replica_top 0 0.2
XRreplica replica_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=108.5

.control
set num_threads=1
save v(vx) i(voutp) i(voutn) i(vblock) i(vreplica)
save @m.xdut.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmsn.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmsp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmsn2.msky130_fd_pr__pfet_01v8_lvt[id]

* read the replica resistor
op
let r_replica = -0.2/i(vreplica)
set r_replica = $&r_replica
echo "r_replica_ohm = $r_replica"

* sweep vx at each input common mode
* Gm is the slope of the least-squares line of x against vx. The kit's
* res_high_po model leaves its voltage coefficients (p2, q2, p3, q3)
* commented out, so ngspice's resistor is linear and gm_linearity holds the
* circuit's own nonlinearity only.
set accuracy_min = 10
set accuracy_max = 0
set linearity_max = 0
foreach cm -0.1 0 0.1
  alter vinput_cm dc = $cm
  dc vvx -0.4 0.4 0.05
  let x = i(voutp) - i(voutn)
  let v = v(vx)
  let slope = (mean(v*x) - mean(v)*mean(x)) / (mean(v*v) - mean(v)*mean(v))
  let intercept = mean(x) - slope*mean(v)
  let accuracy = slope*2*($r_replica + 100)
  let linearity = vecmax(abs(x - slope*v - intercept))/8u*100
  if $cm < 0
    set label = low
  else
    if $cm > 0
      set label = high
    else
      set label = mid
    end
  end
  echo "gm_accuracy_cm_$label = $&accuracy"
  echo "gm_linearity_cm_{$label}_pct = $&linearity"
  if accuracy < $accuracy_min
    set accuracy_min = $&accuracy
  end
  if accuracy > $accuracy_max
    set accuracy_max = $&accuracy
  end
  if linearity > $linearity_max
    set linearity_max = $&linearity
  end

  * read offset and common-mode current at the centre
  * Point 8 of the sweep is vx = 0.
  if $cm = 0
    if abs(v[8]) > 1u
      echo "sweep point 8 is not vx = 0"
      quit 1
    end
    meas dc offset_v when x=0
    let offset_mv = offset_v*1000
    let common_mode_ua = (i(voutp)[8] + i(voutn)[8])/2*1e6
    set offset_mv = $&offset_mv
    set common_mode_ua = $&common_mode_ua
  end

  * read the supply current at the low common-mode edge
  if $cm < 0
    let supply_ua = vecmax(i(vblock))*1e6
    set supply_ua = $&supply_ua
  end
end
echo "gm_accuracy_min = $accuracy_min"
echo "gm_accuracy_max = $accuracy_max"
echo "gm_linearity_pct = $linearity_max"
echo "offset_mv = $offset_mv"
echo "common_mode_ua = $common_mode_ua"
echo "supply_ua = $supply_ua"

* bandwidth at the smallest summing current
* At vcm + 0.1 V of input common mode and vx at +-0.4 V one side's summing
* pfet carries about 4 uA; the lower bandwidth of the two edges is taken.
alter vinput_cm dc = 0.1
set bandwidth_min = 1e12
foreach edge 0.4 -0.4
  alter vvx dc = $edge
  if $edge > 0
    set side = p
  else
    set side = n
  end
  op
  let summing_ua = (abs(@m.xdut.xms{$side}.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xms{$side}2.msky130_fd_pr__pfet_01v8_lvt[id]))*1e6
  echo "bandwidth_summing_side_{$side}_ua = $&summing_ua"
  ac dec 20 1e4 1e10
  let xm = mag(i(voutp) - i(voutn))
  let xlim = xm[0]/sqrt(2)
  meas ac bandwidth_side_{$side}_hz when xm=xlim fall=1
  let bandwidth_mhz = bandwidth_side_{$side}_hz/1e6
  if bandwidth_mhz < $bandwidth_min
    set bandwidth_min = $&bandwidth_mhz
  end
end
echo "bandwidth_mhz = $bandwidth_min"

* copy ratio over vcm, input range, pin voltage and supply
* Each pin's current over half its summing pfet's, with both pins at 0.5 and
* 0.85 V; the outp pin copies the n side's summing pfet.
set copy_min = 10
set copy_max = 0
foreach supply 1.62 1.98
  alter vdd dc = $supply
  foreach shift -0.1 0 0.1
    alter vvcm_shift dc = $shift
    foreach cm -0.1 0 0.1
      alter vinput_cm dc = $cm
      dc vvx -0.4 0.4 0.4 vpin 0.5 0.85 0.35
      let copy_p = i(voutp)/(0.5*(abs(@m.xdut.xmsn.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xmsn2.msky130_fd_pr__pfet_01v8_lvt[id])))
      let copy_n = i(voutn)/(0.5*(abs(@m.xdut.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xmsp2.msky130_fd_pr__pfet_01v8_lvt[id])))
      foreach copy copy_p copy_n
        let low = vecmin({$copy})
        let high = vecmax({$copy})
        if low < $copy_min
          set copy_min = $&low
        end
        if high > $copy_max
          set copy_max = $&high
        end
      end
    end
  end
end
echo "copy_ratio_min = $copy_min"
echo "copy_ratio_max = $copy_max"
.endc
.end

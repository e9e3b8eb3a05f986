* tsuga-quad squarer error of the translinear core
.include spice/bias.spice
.include spice/mtl_core.spice

Vdd vdd 0 {vdd}

* bias block from a 10 uA reference; Vsl reads the stack current
Ii1 vdd i1 10u
Ri1 vdd i1 1meg
Xbias vdd 0 i1 vsl_copy vcp vbf vbcg idac vcn vck vbs bias
Vdac vdd idac 0
Vsl vsl_copy vsl 0

* J into node a; Vj reads what reaches the node past the 1 MOhm shunt
Ij vdd j_in 0
Rj vdd j_in 1meg
Vj j_in a 0

* summing nodes held where the fold sources hold them at full scale, about
* 0.4 V under vdd; Vda reads F
Vda da 0 {vdd - 0.4}
Vdb db 0 {vdd - 0.4}

* cell under test, node b idle
Xdut vdd 0 vsl a b da db vbf mtl_core

.control
set num_threads=1
set worst = 0

foreach target 16 -16
  * trim the source until the current reaching node a is the target
  set drive = $target
  repeat 3
    let amps = $drive * 1e-6
    alter ij dc = $&amps
    op
    let next = $drive + $target - i(vj) * 1e6
    set drive = "$&next"
  end

  * error against the square law, with the stack current as I1
  let i1 = i(vsl)
  let j = i(vj)
  let f = -i(vda)
  let error = 100 * (f - 2 * i1 - j * j / (8 * i1)) / 3.2e-6
  let size = abs(error)
  if $target > 0
    set positive = "$&error"
  else
    set negative = "$&error"
  end
  if size > $worst
    set worst = "$&size"
  end
end

let stack = i(vsl) * 1e6
echo "stack_current_ua = $&stack"
echo "squarer_error_positive_pct_fs = $positive"
echo "squarer_error_negative_pct_fs = $negative"
echo "squarer_error_pct_fs = $worst"
.endc
.end

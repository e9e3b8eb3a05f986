* tsuga-quad synchronous demodulation
.include spice/tsuga_quad.spice
.include bench/harness.spice

Vdd vdd 0 {vdd}
Vxc xc 0 dc 0 sin(0 8 1meg)
Vyc yc 0 dc 0 sin(0 8 1meg)

.control
set num_threads=1

* measure the DC gain at this corner
op
let now = i(vmeas)
set zero = $&now
alter vxc dc = 8
alter vyc dc = 8
op
let now = i(vmeas)
set ipp = $&now
alter vyc dc = -8
op
let now = i(vmeas)
set ipn = $&now
alter vxc dc = -8
op
let now = i(vmeas)
set inn = $&now
alter vyc dc = 8
op
let now = i(vmeas)
set inp = $&now
alter vxc dc = 0
alter vyc dc = 0

* average four whole cycles after two of settling
tran 2n 6u 0 2n
meas tran inphase_avg avg i(vmeas) from=2u to=6u
set inphase = $&inphase_avg
alter @vyc[sin] = [ 0 8 1meg 0 0 90 ]
tran 2n 6u 0 2n
meas tran quadrature_avg avg i(vmeas) from=2u to=6u

* results from the earlier plots, kept in variables
let gain_ratio = ($ipp - $ipn - $inp + $inn)/4/3.2e-6
let inphase_ratio = $inphase/(1.6e-6*gain_ratio)
let quadrature_pct_fs = abs(quadrature_avg - $zero)/3.2e-6*100
echo "inphase_ratio = $&inphase_ratio"
echo "quadrature_pct_fs = $&quadrature_pct_fs"
.endc
.end

* tsuga-quad supply rejection
.include spice/tsuga_quad.spice
.include bench/harness.spice

Vdd vdd 0 {vdd} ac 1
Vxc xc 0 0
Vyc yc 0 0

* copy the ripple, held at zero until the bench's own paths are cancelled
Vripple ripple 0 0 ac 0

* Sink the ripple current that the 1 MOhm input shunts inject. The shunts
* stand for the sources' output resistance, which a front end ties to its own
* reference rather than to this supply.
Gxp xp 0 ripple 0 1u
Gxn xn 0 ripple 0 1u
Gyp yp 0 ripple 0 1u
Gyn yn 0 ripple 0 1u

* Copy the bench currents' supply factor into Vfactor. Its AC current must be
* zero above 1.5 V, which shows that the bench currents carry no ripple.
Bfactor vdd factor I = 10u*min(1, max(0, v(vdd)/1.5))
Vfactor factor 0 0

.control
set num_threads=1

* Drive the high code bit with the supply, as a register on vdd would
alter vcode4 acmag = 1

* harness as it stands, x = y = 0, read at 1 kHz and 1 MHz
ac dec 1 1k 1meg
let ripple = mag(i(vmeas))*1e6
let factor = mag(i(vfactor))*1e6
set harness = $curplot

* Cancel the bench's own paths. The load returns to the half node, which
* follows vdd/2, and its current would be read as the device's own. Vmeas
* therefore carries half the ripple in antiphase, so that the load sees only
* what the device sends.
alter vripple acmag = 1
alter vmeas acmag = 0.5
alter vmeas acphase = 180

* multiplier alone, x = y = 0
ac dec 1 1k 1meg
let ripple = mag(i(vmeas))*1e6
let residue = mag(v(load) - v(half) - v(out))*1e6
set zero = $curplot

* multiplier alone, x = 8 uA, y = 0
alter vxc dc = 8
ac dec 1 1k 1meg
let ripple = mag(i(vmeas))*1e6
set single = $curplot

* multiplier alone, x = y = 8 uA
alter vyc dc = 8
ac dec 1 1k 1meg
let ripple = mag(i(vmeas))*1e6
set full = $curplot

* collect the figures
let psr_1khz_ua_per_v = {$zero}.ripple[0]
let psr_1mhz_ua_per_v = {$zero}.ripple[3]
let psr_1khz_db_fs = 20*log10(psr_1khz_ua_per_v/3.2)
let psr_1mhz_db_fs = 20*log10(psr_1mhz_ua_per_v/3.2)
let psr_x8_1khz_ua_per_v = {$single}.ripple[0]
let psr_x8_1mhz_ua_per_v = {$single}.ripple[3]
let psr_full_1khz_ua_per_v = {$full}.ripple[0]
let psr_full_1mhz_ua_per_v = {$full}.ripple[3]
let psr_harness_1khz_ua_per_v = {$harness}.ripple[0]
let psr_harness_1mhz_ua_per_v = {$harness}.ripple[3]
let bench_source_ac_ua_per_v = {$harness}.factor[0]
let load_ripple_residue_uv = {$zero}.residue[0]
print psr_1khz_ua_per_v psr_1mhz_ua_per_v psr_1khz_db_fs psr_1mhz_db_fs
print psr_x8_1khz_ua_per_v psr_x8_1mhz_ua_per_v psr_full_1khz_ua_per_v psr_full_1mhz_ua_per_v
print psr_harness_1khz_ua_per_v psr_harness_1mhz_ua_per_v
print bench_source_ac_ua_per_v load_ripple_residue_uv
.endc
.end

# tsuga-quad

tsuga-quad is a four-quadrant current-mode multiplier for the analog front end
of a SKY130 microcontroller. It forms Iout = xy / (2 I1) from two differential
current inputs of up to ±8 uA with a 10 uA bias current I1, so full scale is
3.2 uA. Two saturation-region MOS-translinear (MTL) squarers take x + y and
x - y, and their difference is the product. It is meant for synchronous
demodulation of sensor excitation up to 1 MHz and for instantaneous power in
metering. A 5-bit trim DAC on the output cancels the offset, with a code held
on five pins or, in the search mode (tsuga_quad_cal), a code that the part
finds itself each time it leaves reset. A voltage-input mode (tsuga_quad_v)
puts a transconductor of 20 uA/V in front of each input, so that the part
multiplies two differential voltages of up to ±0.4 V. The circuit is
hand-written SPICE on the kit's device models (sky130A), one block a file. The
input mirrors (input_mirrors), the translinear core (mtl_core) and the output
mirrors (out_mirror) are drawn by Magic scripts and simulated from their
extracted layouts. The search mode adds two analog blocks on transistors
(offset_sense, comparator) and search logic in SystemVerilog
(rtl/offset_search.sv), placed and routed by the kit's stock OpenROAD flow.

## Block diagram

```
 xp xn yp yn                          i1
   |  |  |  |                          |
 +-v--v--v--v-------+   vcp, i1   +----v------------------+
 | input_mirrors    |<------------| bias                  |
 | (drawn) cascode  |             | I1 units, stack feed, |
 | nfet copies,     |             | fold, cascode and DAC |
 | pfet returns     |             | references            |
 +--+-----------+---+             +--+--------+-------+---+
    | J_A=k(x+y)| J_B=k(x-y)         | I1     | vbf,  | idac
 +--v-----------v---+                | copy   | vbcg, |
 | mtl_core (drawn) |<---------------+        | vck   |
 | stack M1, M2,    |                         |       |
 | loops M3..M6,    |                         |       |
 | M5 drain servos  |                         |       |
 +--+-----------+---+                         |       |
    | F_A       | F_B                         |       |
 +--v-----------v---+                         |       |
 | out_mirror       |<------------------------+       |
 | (drawn) fold     |                                 |
 | sources, common  |    +----------------------+     |
 | gates, nfet fold |    | trim_dac             |<----+
 | mirror           |    | 5-bit pfet DAC,      |<--- code[4:0]
 +--------+---------+    | half-scale sink      |
          |              +----------+-----------+
          +------+------------------+
                 v
                out  (F_A - F_B, into the next stage at vdd/2)
```

In the search mode, tsuga_quad_cal wraps the multiplier:

```
 xp xn yp yn ----+---------------------> tsuga_quad ---- core_out --+
                 |  zero switches             ^ code[4:0]           |
 +---------------v--------------------+       |      +--------------v-------+
 | offset_sense                        |       |      | steering: out pin,   |--> out
 | zero switches, bias_ok detector,   |       |      | or si (1 pF) against |
 | half-LSB sink, vdd/2 reference      |       |      | ref, reset to ref    |
 +---+------------------------+-------+       |      +---+----------+-------+
     | bias_ok                ^ zero, sense,  |          | si       | ref
     |                        | int_rst, half |      +---v----------v---+
 +---v------------------------+---------------+--+   | comparator       |
 | offset_search (rtl/, OpenROAD sky130hd)       |<--| StrongARM + SR   |
 | sync, 16 settle cycles, 5-step SAR, hold      |-->| latch            |
 +---^----------^--------^---------------^-------+   +------------------+
     clk       rst_n    cal        code_pin[4:0]        strobe -> / <- cmp
```

In the voltage-input mode, tsuga_quad_v drives the same multiplier from two
transconductors:

```
 vxp vxn  vcm  vyp vyn
   |   |   |    |   |
 +-v---v---v-+ +v---v---v-+      each side: R into a summing node held at vcm
 | transcon- | | transcon- |      by an amplifier, a 16 uA sink, a summing pfet
 | ductor x  | | ductor y  |      and a half-size copy into the pin;
 +--+-----+--+ +--+-----+--+      x = vx / (2R), y = vy / (2R)
    |xp   |xn     |yp   |yn
 +--v-----v-------v-----v--+
 | tsuga_quad              |---> out = vx vy / (8 R^2 I1)
 +---------^----------+----+
           i1         vcn (1 uA unit gate, to the transconductors' sinks)
```

## Results

Figures from the rows of the sign-off run
`signoff run signoff/tsuga_quad.toml --only spec` on 25 December 2026 at
commit 8c69ba2 (build/signoff/tsuga_quad/spec/table.md), whose spec section
ended OPEN with 74 of 75 items met: every row is met except
offset_untrimmed_spread, which signoff/pending lists with its figure and cause
(marked missed below). Analysis and three recorded attempts (doc/attempts/)
show that row out of reach by sizing, so its configuration names the three
records under out_of_reach, and it stays printed as unmet. The current-mode figures are the same as those of the
runs at commits 3f831ad and aac8a56, whose current-mode circuit it keeps.
Every figure comes from the
whole circuit with input_mirrors, mtl_core and out_mirror simulated from their
extracted layouts (capacitance only), and bias and trim_dac from their
schematics with junction areas and estimated wire loads. signoff's own table
calls such a figure "met on the schematic", because two blocks are not drawn.
The model rows compare the Verilog-A model, fitted at each corner, with those
transistors. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and
ff_hot (ff, 1.98 V, 125 C). Rows with samples hold over 20 mismatch samples at
each corner. The datasheet, doc/datasheet.md, gives the typical figures and
more.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Supply power, full-scale inputs, 1.8 V, 27 C | at most 600 | 486.7 | uW | tt | met |
| Linearity error, worst residual of the a*xy+b*x+c*y+d fit on a 9x9 grid | at most 4 | 0.70 | % FS | ff_hot | met |
| Gain at x = y = +-8 uA, relative to xy/(2 I1) | 0.85 to 1.15 | 0.933 | | ff_hot | met |
| Output offset after trim, code found at 27 C and 1.8 V on each sample | at most 250 | 122.0 | nA | ff_hot sample 8 | met |
| Bandwidth (-3 dB) from y to the output, x = 8 uA DC | at least 20 | 21.9 | MHz | ff_hot | met |
| THD, x = 8 uA DC, y 8 uA peak at 1 MHz | at most 2 | 0.45 | % | ff_hot | met |
| Model DC transfer against the transistors at the same corner | at most 3 | 0.12 | % FS | ss_cold | met |
| In-phase demodulation average over 1.6 uA scaled by the DC gain | 0.9 to 1.1 | 0.975 | | ff_hot | met |
| Quadrature demodulation average less the zero-input output | at most 5 | 0.061 | % FS | ff_hot | met |
| Four-quadrant product of the whole circuit at the typical corner | at most 15 | 0.46 | % | tt | met |
| Four-quadrant product of the whole circuit at every corner | at most 15 | 7.6 | % | ff_hot | met |
| Output offset before trim, mid-scale code, largest of 60 | no limit | 664.9 | nA | 60 samples | measured (stretch) |
| Bandwidth (-3 dB) from y to the output, stretch | at least 50 | 21.9 | MHz | ff_hot | missed (stretch) |
| Linearity error at the typical corner, stretch | at most 2 | 0.20 | % FS | tt | met (stretch) |
| Trim current from code 16 down to code 0 | at least 1 | 1.115 | uA | ss_cold sample 11 | met |
| Trim current from code 16 up to code 31 | at least 1 | 1.049 | uA | ss_cold sample 4 | met |
| Trim DAC step from code 15 to 16, in LSB | 0.75 to 1.25 | 0.869 | | ss_cold sample 16 | met |
| Signed offset before trim, 3 sigma about the mean of 20 samples | -520 to 520 | -923.0 | nA | ss_cold | missed, pending |
| Linear x and y terms of the fit at 8 uA, the larger | at most 1 | 0.47 | % FS | ff_hot | met |
| Linearity error over mismatch samples, for A-to-B matching | at most 3 | 2.73 | % FS | ss_cold sample 7 | met |
| Gain at x = y = +-8 uA over mismatch samples | 0.85 to 1.15 | 0.904 to 1.059 | | ff_hot sample 1 | met |
| Saturation margin of the node A and B sinks over the four input corners | at least 50 | 84 | mV | ff_hot | met |
| Saturation margin of the I1 copy over the loop stack | at least 50 | 64 | mV | ss_cold | met |
| Saturation margin of the A-side fold mirror over the four input corners | at least 50 | 138 | mV | ff_hot | met |
| Stack feed current over the current into the i1 pin, 1.62 and 1.98 V | 0.99 to 1.01 | 0.9964 to 1.0010 | | ss_cold, ff_hot | met |
| Gain change from 1.62 to 1.98 V at the corner's process and temperature | at most 1 | 0.47 | % | ff_hot | met |
| Loop overdrive at the smallest loop current | at least 100 | 115 | mV | ss_cold | met |
| M5's drain against its node, over the four input corners | at most 15 | 4.7 | mV | tt | met |
| Phase margin of the drain servos of M5 | at least 60 | 64.5 | degrees | ss_cold | met |
| Copy ratio of the pfet returns, output over diode current | 0.997 to 1.003 | 0.9985 to 0.9998 | | ff_hot, tt | met |
| Phase margin of the return cascode servos | at least 60 | 84.1 | degrees | tt | met |
| Saturation margin of the output-side return devices | at least 50 | 62 | mV | ff_hot | met |
| Pole of the fitted model, from y with x = 8 uA DC | at least 20 | 23.5 | MHz | ff_hot | met |
| Gain of the model fitted to the transistors | 0.85 to 1.15 | 0.929 | | ff_hot | met |

The three drawn cells also have configurations of their own, each with zero
DRC errors (Magic's full rules and the kit's KLayout deck), an LVS match and
one row on the extracted cell, from `signoff run signoff/mtl_core.toml`,
`signoff run signoff/out_mirror.toml` and `signoff run
signoff/input_mirrors.toml` on the same day, each ending SIGNOFF PASS:

| Cell | Size | Row | Limit | Worst | Where |
|---|---|---|---|---|---|
| mtl_core | 154.8 x 40.4 um | squarer error F(J) - 2 I1 - J^2/(8 I1) at J = +-16 uA | at most 5% FS | 2.08% FS | ff_hot |
| out_mirror | 188.5 x 28.5 um | A-side fold mirror gain against side B | 0.99 to 1.01 | 0.9992 | ss_cold |
| input_mirrors | 98.8 x 39.1 um | A-to-B copy ratio of input xp through both returns | 0.99 to 1.01 | 1.000 | every corner |

The start-up search's logic (rtl/offset_search.sv) has rows of its own at one
corner, from `signoff sim signoff/tsuga_quad.toml logic logic_reset flow
--corner tt` on 24 December 2026 at commit b5c0344 (the logic's own bench in
Icarus around a behavioural model of the analog side, its reset test, and the
kit's stock OpenROAD flow on sky130hd):

| Row | Limit | Figure | Unit |
|---|---|---|---|
| Searches more than half an LSB from the best code, or done raised wrongly, of 323 | at most 0 | 0 | |
| Output samples with X or Z after reset | at most 0 | 0 | |
| Clock cycles from rst_n rising to done, bias up from the start | at most 48 | 35 | |
| Route and DRC violations of the routed logic | at most 0 | 0 and 0 | |
| Setup and hold slack, ss, -40 C, 1.60 V Liberty, 5% derate, 50 ns clock | at least 0 | 12.08 and 1.40 | ns |
| Setup and hold slack, ff, -40 C, 1.95 V Liberty, 5% derate | at least 0 | 13.74 and 0.11 | ns |

The search mode's rows come from these runs on 24 December 2026, each with the
same netlists as the sign-off run above plus offset_sense and comparator from
their schematics: `signoff sim signoff/tsuga_quad.toml search --corner
tt,ss_cold,ff_hot` at commit d870a1f (20 samples a corner, the logic through
Icarus in ngspice's d_cosim, 2 MHz clock, from a supply ramp with rst_n rising
with it), `... search_without_i1 bandwidth_cal` and `... power_cal` at commit
f532ad2, and `... comparator offset_sense` at commit 12ea1ae:

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Output offset at x = y = 0 after the search, inputs at +8 and -8 uA during it | at most 100 | 41.1 | nA | ff_hot sample 11 | met |
| Clock cycles from rst_n rising with the supply to done | at most 48 | 40 | | ss_cold | met |
| done raised with I1 absent | at most 0 | 0 | | every corner | met |
| Supply power after a search, full-scale inputs, reference on | at most 600 | 501.6 | uW | tt | met |
| Bandwidth from y through the steering switch | at least 20 | 21.4 | MHz | ff_hot | met |
| Comparator input offset, 3 sigma about the mean of 20 samples | -11.25 to 11.25 | 8.77 | mV | tt | met |
| Comparator decision time at 1 mV of overdrive | at most 50 | 2.91 | ns | ss_cold | met |
| Half-LSB search sink over the DAC's 16 to 17 step | 0.47 to 0.53 | 0.491 | | ss_cold | met |
| Output current lost to the off switches after the search | at most 5 | 0.061 | nA | ff_hot | met |
| bias_ok with I1 present, and with I1 absent | 1, and 0 | 1 and 0 | | every corner | met |

The voltage mode's rows come from the same sign-off run (8c69ba2), with
tsuga_quad_v on transistors: the multiplier as above and the two
transconductors from their schematics with junction areas and estimated wire
loads (they are not drawn). The transconductor's own rows come from a bench of
one transconductor fed by the bias block. The gain is judged against
1/(8 (R + 100 Ohm)^2 I1), with R read in the same run from a replica
res_high_po and I1 the current into the i1 pin:

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Supply power, full-scale inputs, 1.8 V, 27 C | at most 750 | 633.7 | uW | tt | met |
| Linearity error, 9x9 grid over vx, vy = +-0.4 V | at most 4 | 0.96 | % FS | ff_hot | met |
| Linearity error over 20 mismatch samples | at most 4 | 2.69 | % FS | ff_hot sample 2 | met |
| Gain at vx = vy = +-0.4 V against the law | 0.85 to 1.15 | 0.951 to 1.041 | | ff_hot, ss_cold | met |
| Gain against the law over 20 mismatch samples | 0.85 to 1.15 | 0.917 to 1.074 | | ff_hot | met |
| Gain change from 1.62 to 1.98 V | at most 1 | 0.49 | % | ff_hot | met |
| Bandwidth (-3 dB) from vy, vx = 0.4 V DC | at least 5 | 22.7 | MHz | ff_hot | met |
| THD, vx = 0.4 V DC, vy 0.4 V peak at 1 MHz | at most 2 | 0.60 | % | ff_hot | met |
| In-phase demodulation of 0.4 V sines, scaled by the DC gain | 0.9 to 1.1 | 0.949 | | ff_hot | met |
| Quadrature demodulation | at most 5 | 0.071 | % FS | ff_hot | met |
| Four-quadrant product from a supply ramp, against the law | at most 15 | 5.7 | % | ff_hot | met |
| Recovery after vxp at vss, to 15% of full scale | at most 0.5 | 0.108 | us | ff_hot | met |
| Gm 2 (R + 100 Ohm), inputs' common mode at vcm and vcm +- 0.1 V | 0.99 to 1.01 | 0.9944 to 0.9984 | | ff_hot, ss_cold | met |
| Gm linearity, worst residual of a line over +-0.4 V | at most 0.3 | 0.040 | % of 8 uA | ff_hot | met |
| Copy ratio, pin over its share of the summing current | 0.997 to 1.003 | 0.9995 to 1.0016 | | ff_hot | met |
| Pin current at vx = 0 | 7.76 to 8.24 | 8.07 to 8.12 | uA | ss_cold, ff_hot | met |
| Input offset, 3 sigma about the mean of 20 samples | -50 to 50 | -44.7 | mV | ss_cold | met |
| Bandwidth of x from vx, summing pfet near 4 uA | at least 10 | 15.6 | MHz | ff_hot | met |
| Phase margin of the amplifier loops with the feed-forward capacitor's loop left closed, at rest and at both current ends | at least 60 | 62.0 | degrees | tt | met |
| Supply current of one transconductor, inputs' common mode at vcm - 0.1 V | at most 80 | 76.5 | uA | ff_hot | met |

The kit's res_high_po model has its voltage coefficients commented out, so
the input resistors are linear in these runs. `make range-v` records how far
past +-0.4 V the product law holds and the inputs' common-mode range
(doc/runs/range_v.txt, 25 December 2026 at commit 8c69ba2, schematic): the
grid stays within 4% FS to +-0.55 V at ff_hot and +-0.575 V at tt and
ss_cold, and at +-0.4 V the inputs' common mode may sit from 0.4 V below vcm
to 0.15 V (ff_hot), 0.2 V (tt) or 0.25 V (ss_cold) above it.

Rows that are not met yet are listed in signoff/pending, which CI prints on
every run. Two rows of the crossings of the supply, temperature and passive
ranges, recorded by `make crossings` in doc/runs/crossings.txt on 25 December
2026 at commit 8c69ba2, are listed there as rows of the project's own: the
mtl_core squarer row and the gain's supply change at ss and 125 C. The
transconductor's copy ratio, which read 1.0033 at ff and -40 C at commit
aac8a56, reads 1.0022 there with the L = 3 cascodes, against 1.003.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | deep n-well tied to vdd |
| i1 | current in | 10 uA into the pin | sits at 0.89 to 0.98 V (one nfet VGS and a resistor drop) |
| xp, xn | current in | 8 uA ± x/2 each | x = I(xp) - I(xn), ±8 uA full scale |
| yp, yn | current in | 8 uA ± y/2 each | y = I(yp) - I(yn), ±8 uA full scale |
| out | current out | 3.2 uA full scale | positive into a load at vdd/2 |
| code4 to code0 | static digital | vss or vdd | offset-binary trim code, 16 is zero |

tsuga_quad also brings out idac and vbs for the search blocks and vcn for the
transconductors; leave them open in the current mode.

tsuga_quad_v, the voltage-input mode, has vdd, vss, i1, out and code4 to code0
as above, and these in place of the current inputs:

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vxp, vxn | voltage in | vcm ± 0.3 V each | vx = v(vxp) - v(vxn), ±0.4 V full scale |
| vyp, vyn | voltage in | vcm ± 0.3 V each | vy = v(vyp) - v(vyn), ±0.4 V full scale |
| vcm | voltage in | vdd/2 ± 0.1 V | the inputs' common mode; must be driven, draws no DC current |

tsuga_quad_cal, the search mode, has the pins above (out after its steering
switch, code4 to code0 as the held code for cal = 0) and these:

| Pin | Direction | Level | Notes |
|---|---|---|---|
| clk | digital in | vss or vdd | 0.5 to 2 MHz; the search counts cycles |
| rst_n | digital in | vss or vdd | low holds the logic in reset; the search starts when it rises and bias_ok is high |
| cal | digital in, static | vss or vdd | 1: search after each reset; 0: code4 to code0 drive the DAC, no clock needed |
| done | digital out | vss or vdd | high once the code is valid, and then until the next reset even if the bias is lost; low while a search runs or waits for the bias; high at once for cal = 0 |

## Use

You need the sign-off command `signoff`, which this project relies on and does
not contain. Its last line is the verdict, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list in signoff/pending. You also need ngspice 45 with its shared
library (libngspice) and its Icarus bridge (ivlng), Magic, Netgen, KLayout,
OpenVAF, Icarus Verilog, Yosys and OpenROAD with the stock OpenROAD flow
scripts under $FLOW_HOME, Python 3.11 with the packages of requirements.txt
(numpy, pytest, and matplotlib for the plots), and the sky130A PDK under
$PDK_ROOT.

On a fresh machine, run the whole circuit at the typical corner, bench by bench,
which prints every figure and the rows they feed:

    make typical

It runs every bench even when one misses a row, keeps each bench's log in
build/typical/, and fails only when a bench crashes, a tool is missing, or a
row is missed that is neither a stretch row nor listed in signoff/pending.

and the tests of the measurement code:

    make test

`make layout` builds the GDS of the drawn cells from their scripts into
build/gds/, and `make model` compiles the Verilog-A model into
build/tsuga_quad.osdi. `make signoff` builds both and runs every row at every
corner as CI does. The CI run on a clean clone at commit 640663c, with an
empty HOME on 8 cores, took 41 minutes in all and exited 0: the whole
circuit's rows took 38 minutes and its four planted faults 112 s. It ended
SIGNOFF OPEN for the whole circuit (74 of 75 rows met, the miss being
offset_untrimmed_spread) and SIGNOFF PASS for each drawn cell. `make typical`
in a clean clone at commit 88d3cc5 with an empty HOME took 18 minutes and
exited 0, its one missed row being offset_untrimmed_spread.

These targets record runs that CI does not make, failures too, each in
doc/runs/ under its own name:

| Target | Run |
|---|---|
| `make mismatch` | the linearity grid over 20 mismatch samples at each corner |
| `make crossings` | the shortest bench of each block at the crossings of the supply, temperature and passive ranges |
| `make records` | `make surface`, `make spectrum` and `make demodulation`: the 33 x 33 linearity surface, a 200-cycle spectrum at 1 MHz and demodulation from 10 kHz to 1 MHz, on the model fitted at each corner, each against one transistor point |
| `make characterise` | output compliance, input pin voltage, supply rejection and output noise (both modes) at each corner |
| `make law-range` | the input range over which the product law holds, for I1 from 5 to 20 uA and for other input common modes |
| `make range-v` | the voltage mode's input range (how far past ±0.4 V the product law holds) and its inputs' common-mode range, at each corner |
| `make search-records` | the start-up search on the whole circuit at 0.5 and 1 MHz at each corner (the search bench itself runs at 2 MHz) |

`make plots` draws the datasheet's plots into doc/plots/ from runs of its own.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top levels tsuga_quad.spice, tsuga_quad_cal.spice (search mode) and tsuga_quad_v.spice (voltage mode) |
| bench/ | ngspice decks, one a figure group, the bench harnesses of the current and voltage modes, and the logic's Icarus benches (logic/) |
| layout/ | Magic scripts that draw input_mirrors, mtl_core and out_mirror |
| rtl/ | the search logic in SystemVerilog, and its wrapper for ngspice's d_cosim |
| flow/ | the stock OpenROAD flow's configuration and the script that runs it |
| measure/ | Python measurement code: raw files, surface fit, THD, trim search, model fit and records |
| model/ | the Verilog-A model |
| signoff/ | sign-off configurations (the whole circuit, and each drawn cell), the locked limits and the pending list |
| tests/ | pytest cases, their inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review table, design failures, recorded runs (runs/), plots and their script (plots/) |

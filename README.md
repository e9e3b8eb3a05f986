# tsuga-quad

tsuga-quad is a four-quadrant current-mode multiplier for the analog front end
of a SKY130 microcontroller. It forms Iout = xy / (2 I1) from two differential
current inputs of up to ±8 uA with a 10 uA bias current I1, so full scale is
3.2 uA. Two saturation-region MOS-translinear (MTL) squarers take x + y and
x - y, and their difference is the product. It is meant for synchronous
demodulation of sensor excitation up to 1 MHz and for instantaneous power in
metering. A 5-bit trim DAC on the output cancels the offset. The circuit is
hand-written SPICE on the kit's device models (sky130A), one block a file. The
translinear core (mtl_core) and the output mirrors (out_mirror) are drawn by
Magic scripts and simulated from their extracted layouts.

## Block diagram

```
 xp xn yp yn                          i1
   |  |  |  |                          |
 +-v--v--v--v-------+   vcp, i1   +----v------------------+
 | input_mirrors    |<------------| bias                  |
 | cascode nfet     |             | I1 units, stack feed, |
 | copies (k = 1),  |             | fold, cascode and DAC |
 | pfet returns     |             | references            |
 +--+-----------+---+             +--+--------+-------+---+
    | J_A=k(x+y)| J_B=k(x-y)         | I1     | vbf,  | idac
 +--v-----------v---+                | copy   | vbcg, |
 | mtl_core (drawn) |<---------------+        | vcn   |
 | stack M1, M2,    |                         |       |
 | loops M3..M6,    |                         |       |
 | A and B          |                         |       |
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

## Results

Figures from the sign-off run `signoff run signoff/tsuga_quad.toml` on
24 December 2026 (build/signoff/tsuga_quad/spec/table.md), made before the
feedthrough and offset_untrimmed_spread rows were added; that run ended in
SIGNOFF PASS. With those two rows the same circuit ends SIGNOFF OPEN: both are
missed (feedthrough 1.70% FS at ss_cold against 1% FS, and a 3 sigma signed
untrimmed spread of 701 nA at tt against 520 nA) and both are listed in
signoff/pending. Every figure comes from the whole circuit with mtl_core and
out_mirror simulated from their extracted layouts (capacitance only), and
bias, input_mirrors and trim_dac from their schematics with junction areas and
estimated wire loads. signoff's own table calls such a figure "met on the
schematic", because three blocks are not drawn. The model rows compare the
Verilog-A model, fitted at each corner, with those transistors. Corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 125 C).
Rows with samples hold over 20 mismatch samples at each corner. The datasheet,
doc/datasheet.md, gives the typical figures and more.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Supply power, full-scale inputs, 1.8 V, 27 C | at most 600 | 413.6 | uW | tt | met |
| Linearity error, worst residual of the a*xy+b*x+c*y+d fit on a 9x9 grid | at most 4 | 0.90 | % FS | ff_hot | met |
| Gain at x = y = +-8 uA, relative to xy/(2 I1) | 0.85 to 1.15 | 0.918 | | ff_hot | met |
| Output offset after trim, code found at 27 C and 1.8 V on each sample | at most 250 | 125.7 | nA | ss_cold sample 1 | met |
| Bandwidth (-3 dB) from y to the output, x = 8 uA DC | at least 20 | 22.8 | MHz | ff_hot | met |
| THD, x = 8 uA DC, y 8 uA peak at 1 MHz | at most 2 | 0.49 | % | ff_hot | met |
| Model DC transfer against the transistors at the same corner | at most 3 | 0.32 | % FS | ff_hot | met |
| In-phase demodulation average over 1.6 uA scaled by the DC gain | 0.9 to 1.1 | 0.982 | | ff_hot | met |
| Quadrature demodulation average less the zero-input output | at most 5 | 0.082 | % FS | ff_hot | met |
| Four-quadrant product of the whole circuit at the typical corner | at most 15 | 2.0 | % | tt | met |
| Four-quadrant product of the whole circuit at every corner | at most 15 | 10.1 | % | ff_hot | met |
| Output offset before trim, mid-scale code, largest of 60 | no limit | 581.5 | nA | 60 samples | measured (stretch) |
| Bandwidth (-3 dB) from y to the output, stretch | at least 50 | 22.8 | MHz | ff_hot | missed (stretch) |
| Linearity error at the typical corner, stretch | at most 2 | 0.19 | % FS | tt | met (stretch) |
| Trim current from code 16 down to code 0 | at least 1 | 1.095 | uA | ss_cold sample 11 | met |
| Trim current from code 16 up to code 31 | at least 1 | 1.027 | uA | ss_cold sample 12 | met |
| Trim DAC step from code 15 to 16, in LSB | 0.75 to 1.25 | 0.869 | | ss_cold sample 16 | met |
| Linearity error over mismatch samples, for A-to-B matching | at most 3 | 2.07 | % FS | ss_cold sample 4 | met |
| Gain at x = y = +-8 uA over mismatch samples | 0.85 to 1.15 | 1.115 | | ss_cold sample 17 | met |
| Saturation margin of the node A and B sinks over the four input corners | at least 50 | 92 | mV | ff_hot | met |
| Saturation margin of the I1 copy over the loop stack | at least 50 | 79 | mV | ss_cold | met |
| Loop overdrive at the smallest loop current | at least 100 | 106 | mV | ss_cold | met |
| Pole of the fitted model, from y with x = 8 uA DC | at least 20 | 23.7 | MHz | ff_hot | met |

The two drawn cells also have configurations of their own, each with zero DRC
errors (Magic's full rules and the kit's KLayout deck), an LVS match and one
row on the extracted cell, from `signoff run signoff/mtl_core.toml` and
`signoff run signoff/out_mirror.toml` on the same day:

| Cell | Size | Row | Limit | Worst | Where |
|---|---|---|---|---|---|
| mtl_core | 79.5 x 21.5 um | squarer error F(J) - 2 I1 - J^2/(8 I1) at J = +-16 uA | at most 5% FS | 3.96% FS | tt |
| out_mirror | 188.5 x 28.5 um | A-side fold mirror gain against side B | 0.99 to 1.01 | 1.0025 | ff_hot |

Rows that are not met yet, and parts that are not built, are listed in
signoff/pending, which CI prints on every run. The squarer row of mtl_core is
met at the three corners but not at four crossings of the supply and
temperature ranges, recorded by `make crossings` in doc/runs/crossings.txt,
and that miss is listed there as a row of the project's own.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | deep n-well tied to vdd |
| i1 | current in | 10 uA into the pin | sits at 0.89 to 0.98 V (one nfet VGS and a resistor drop) |
| xp, xn | current in | 8 uA ± x/2 each | x = I(xp) - I(xn), ±8 uA full scale |
| yp, yn | current in | 8 uA ± y/2 each | y = I(yp) - I(yn), ±8 uA full scale |
| out | current out | 3.2 uA full scale | positive into a load at vdd/2 |
| code4 to code0 | static digital | vss or vdd | offset-binary trim code, 16 is zero |

## Use

You need the sign-off command `signoff`, which this project relies on and does
not contain. Its last line is the verdict, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list in signoff/pending. You also need ngspice 45 with its shared
library (libngspice), Magic, Netgen, KLayout, OpenVAF, Python 3.11 with the
packages of requirements.txt (numpy, pytest, and matplotlib for the plots),
and the sky130A PDK under $PDK_ROOT.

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
corner as CI does (about 7 minutes on 8 cores).

These targets record runs that CI does not make, failures too, each in
doc/runs/ under its own name:

| Target | Run |
|---|---|
| `make mismatch` | the linearity grid over 20 mismatch samples at each corner |
| `make crossings` | the shortest bench of each block at the crossings of the supply, temperature and passive ranges |
| `make records` | `make surface`, `make spectrum` and `make demodulation`: the 33 x 33 linearity surface, a 200-cycle spectrum at 1 MHz and demodulation from 10 kHz to 1 MHz, on the model fitted at each corner, each against one transistor point |
| `make characterise` | output compliance, input pin voltage, supply rejection and output noise at each corner |
| `make law-range` | the input range over which the product law holds, for I1 from 5 to 20 uA and for other input common modes |

`make plots` draws the datasheet's plots into doc/plots/ from runs of its own.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top level tsuga_quad.spice |
| bench/ | ngspice decks, one a figure group, and the common bench harness |
| layout/ | Magic scripts that draw mtl_core and out_mirror |
| measure/ | Python measurement code: raw files, surface fit, THD, trim search, model fit and records |
| model/ | the Verilog-A model |
| signoff/ | sign-off configurations (the whole circuit, and each drawn cell), the locked limits and the pending list |
| tests/ | pytest cases, their inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review table, design failures, recorded runs (runs/), plots and their script (plots/) |

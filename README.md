# tsuga-quad

tsuga-quad is a four-quadrant current-mode multiplier for the analog front end
of a SKY130 microcontroller. It forms Iout = xy / (2 I1) from two differential
current inputs of up to ±8 uA with a 10 uA bias current I1, so full scale is
3.2 uA. Two saturation-region MOS-translinear (MTL) squarers take x + y and
x - y, and their difference is the product. It is meant for synchronous
demodulation of sensor excitation up to 1 MHz and for instantaneous power in
metering. A 5-bit trim DAC on the output cancels the offset. The circuit is
hand-written SPICE on the kit's device models (sky130A), one block a file.

## Block diagram

```
 xp xn yp yn                          i1
   |  |  |  |                          |
 +-v--v--v--v-------+   vcp, i1   +----v------------------+
 | input_mirrors    |<------------| bias                  |
 | cascode nfet     |             | I1 units, loop stack  |
 | copies, pfet     |             | V_SL, fold and DAC    |
 | returns          |             | references            |
 +--+-----------+---+             +--+--------+-------+---+
    | J_A=k(x+y)| J_B=k(x-y)         | V_SL   | vbf,  | idac
 +--v-----------v---+                |        | vbcg  |
 | mtl_core         |<---------------+        |       |
 | loops M1..M6,    |                         |       |
 | A and B          |                         |       |
 +--+-----------+---+                         |       |
    | F_A       | F_B                         |       |
 +--v-----------v---+                         |       |
 | out_mirror       |<------------------------+       |
 | fold sources,    |                                 |
 | common gates,    |    +----------------------+     |
 | nfet fold mirror |    | trim_dac             |<----+
 +--------+---------+    | 5-bit pfet DAC,      |<--- code[4:0]
          |              | half-scale sink      |
          +------+-------+----------+-----------+
                 v
                out  (F_A - F_B, into the next stage at vdd/2)
```

## Results

Figures from the sign-off run `signoff run signoff/tsuga_quad.toml` on
24 December 2026 (build/signoff/tsuga_quad/spec/table.md). Every figure is
from the schematic, that is the transistors with junction areas and estimated
wire loads; no block is drawn or extracted yet, and there is no model yet.
Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff,
1.98 V, 125 C). Offset and trim rows hold over 20 mismatch samples at each
corner.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Supply power, full-scale inputs, 1.8 V, 27 C (transistors) | at most 600 | 391.27 | uW | tt | met on the schematic |
| Linearity error, worst residual of the a*xy+b*x+c*y+d fit on a 9x9 grid (extracted) | at most 4 | 0.47834 | % FS | ss_cold | met on the schematic |
| Gain at x = y = +-8 uA, relative to xy/(2 I1) (schematic) | at least 0.85, at most 1.15 | 1.0686 |  | ss_cold | met on the schematic |
| Output offset after trim, code found at 27 C and 1.8 V on each sample (transistors) | at most 250 | 96.624 | nA | ff_hot sample 13 | met on the schematic |
| Bandwidth (-3 dB) from y to the output, x = 8 uA DC (extracted) | at least 20 | 25.582 | MHz | ff_hot | met on the schematic |
| THD, x = 8 uA DC, y 8 uA peak at 1 MHz (transistors) | at most 2 | 0.42308 | % | ff_hot | met on the schematic |
| Model DC transfer against the transistors at the same corner | at most 3 | - | % FS | - | not measured |
| In-phase demodulation average over 1.6 uA scaled by the DC gain (transistors) | at least 0.9, at most 1.1 | 0.98664 |  | ff_hot | met on the schematic |
| Quadrature demodulation average less the zero-input output (transistors) | at most 5 | 0.053413 | % FS | ff_hot | met on the schematic |
| Four-quadrant product of the whole circuit at the typical corner (transistors) | at most 15 | 1.8044 | % | tt | met on the schematic |
| Four-quadrant product of the whole circuit at every corner (transistors) | at most 15 | 9.1335 | % | ss_cold | met on the schematic |
| Output offset before trim, mid-scale code (transistors), largest of 60 | no limit | 580.41 | nA | 60 samples | measured on the schematic (stretch) |
| Bandwidth (-3 dB) from y to the output, stretch (extracted) | at least 50 | 25.582 | MHz | ff_hot | missed on the schematic (stretch) |
| Linearity error at the typical corner, stretch (extracted) | at most 2 | 0.27209 | % FS | tt | met on the schematic (stretch) |
| Trim current from code 16 down to code 0, code search at 27 C and 1.8 V (transistors) | at least 1 | 1.0986 | uA | ss_cold sample 5 | met on the schematic |
| Trim current from code 16 up to code 31 (transistors) | at least 1 | 1.022 | uA | ss_cold sample 10 | met on the schematic |
| Trim DAC step from code 15 to 16, in LSB (transistors) | at least 0.75, at most 1.25 | 0.86877 |  | ss_cold sample 16 | met on the schematic |
| Linearity error over mismatch samples, for A-to-B mirror matching (transistors) | at most 4 | 3.5808 | % FS | ss_cold sample 9 | met on the schematic |
| Saturation margin of the node A and B sinks over the four input corners (transistors) | at least 50 | 82.061 | mV | ff_hot | met on the schematic |
| Saturation margin of the I1 copy over the loop stack (transistors) | at least 50 | 156.84 | mV | ss_cold | met on the schematic |
| Loop overdrive at the smallest loop current, against the plan's 100 mV (transistors) | at least 100 | 71.564 | mV | ss_cold | missed on the schematic (stretch) |

Rows that are not met yet, and parts that are not built, are listed in
signoff/pending, which CI prints on every run.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | deep n-well tied to vdd |
| i1 | current in | 10 uA into the pin | sits one nfet VGS above vss |
| xp, xn | current in | 8 uA ± x/2 each | x = I(xp) - I(xn), ±8 uA full scale |
| yp, yn | current in | 8 uA ± y/2 each | y = I(yp) - I(yn), ±8 uA full scale |
| out | current out | 3.2 uA full scale | positive into a load at vdd/2 |
| code4 to code0 | static digital | vss or vdd | offset-binary trim code, 16 is zero |

## Use

You need the sign-off command `signoff`, which this project relies on and does
not contain. Its last line is the verdict, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the list in signoff/pending. You also need ngspice 45 with its shared
library (libngspice), Python 3.11 with numpy and pytest, and the sky130A PDK
under $PDK_ROOT.

On a fresh machine, run the whole circuit at the typical corner, bench by bench,
which prints every figure and the rows they feed:

    make typical

and the tests of the measurement code:

    make test

`make signoff` runs every row at every corner as CI does (about 4 minutes on
8 cores), and `make mismatch` records the linearity grid over 20 mismatch
samples at each corner in doc/runs/.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top level tsuga_quad.spice |
| bench/ | ngspice decks, one a figure group, and the common bench harness |
| measure/ | Python measurement code: raw files, surface fit, THD, trim search |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs (cases/) and planted faults (faults/) |
| doc/ | design review table, design failures |

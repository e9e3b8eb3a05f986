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

RESULTS_TABLE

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

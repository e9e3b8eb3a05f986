# tsuga-quad four-quadrant current multiplier

tsuga-quad multiplies two differential input currents and delivers the product
as a current, Iout = x y / (2 I1). With the 10 uA bias current I1 and inputs of
up to ±8 uA, full scale (FS) is 3.2 uA. You can use it to demodulate sensor
excitation synchronously up to 1 MHz, or to form instantaneous power in
metering. Two saturation-region MOS-translinear (MTL) squarers take x + y and
x - y, and their difference is the product. A 5-bit trim DAC on the output
cancels the offset. A voltage-input mode (tsuga_quad_v) puts a
transconductor of 20 uA/V in front of each input. The part is built on SKY130
(sky130A) from the kit's own devices and runs from one supply of 1.62 to
1.98 V over -40 to 125 C.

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

The input mirrors copy each input pin current 1:1 and form J_A = x + y into
node A and J_B = x - y into node B. Each MTL loop in mtl_core squares its
current, F(J) = 2 I1 + J^2 / (8 I1), against the loop voltage set by the M1,
M2 stack from a copy of I1. The output mirrors subtract the two squares, which
leaves F_A - F_B = x y / (2 I1) on out. Every bias is derived from the current
that you feed into i1, so the part has no start-up circuit.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | deep n-well is tied to vdd |
| i1 | current in | 10 uA into the pin | the pin sits at 0.89 to 0.98 V |
| xp, xn | current in | 8 uA ± x/2 each | x = I(xp) - I(xn) |
| yp, yn | current in | 8 uA ± y/2 each | y = I(yp) - I(yn) |
| out | current out | ±3.2 uA full scale | positive into the load |
| code4 to code0 | static digital input | vss or vdd | offset-binary trim code, 16 is zero trim |
| idac, vbs, vcn | bias nodes | | for the search blocks (idac, vbs) and the transconductors (vcn) only; leave them open otherwise |

## Conditions of use

| Condition | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Bias current I1 into i1 | 10 uA (see below for other values) |
| Input common-mode current | 8 uA into each of xp, xn, yp and yn |
| Differential input range | \|x\| and \|y\| up to 8 uA |
| Output node | within the compliance range below; characterised into 10 kOhm to vdd/2 with 0.2 pF |
| Trim code | static, set after the trim search described below |

Drive each input pin from a current source. The pins are diode inputs, so they
sink current only. Each of the four input currents must stay positive, which
the common mode of 8 uA guarantees for |x| and |y| up to 16 uA, but the
product law holds over a narrower range. Each squarer works over |J| up to
about 4 I1, and J reaches |x| + |y|, so the law needs |x| + |y| well inside
4 I1.

### Where the product law holds

The table gives, for other bias currents, the largest input scale s for which
a 9 x 9 grid over ±s still meets the linearity limit of 4% of its own full
scale, s^2 / (2 I1), and the gain at x = y = ±s against s^2 / (2 I1) (run L,
transistors). The search stops at 16 uA, where one input source of the 8 uA
common mode reaches zero, so a figure of 16 means at least 16.

| I1 | s at tt | s at ss_cold | s at ff_hot | Gain at s, least to greatest |
|---|---|---|---|---|
| 5 uA | 5.5 uA | 5.0 uA | 5.5 uA | 1.031 to 1.095 |
| 7.5 uA | 8.5 uA | 8.0 uA | 9.0 uA | 0.964 to 1.021 |
| 10 uA | 11.0 uA | 10.5 uA | 12.0 uA | 0.933 to 1.005 |
| 15 uA | 16 uA | 16 uA | 16 uA | 0.582 to 0.965 |
| 20 uA | 16 uA | 16 uA | 16 uA | 0.436 to 0.939 |

From 5 to 10 uA the law holds for |x| and |y| up to about I1 at every corner,
that is |x| + |y| up to about 2 I1, and the gain stays inside ±15%. Above
10 uA the grid stays linear, but the gain at ss_cold falls to 0.58 at 15 uA
and 0.44 at 20 uA (0.62 already on the ±15.5 uA grid at 15 uA), while tt and
ff_hot keep 0.89 or more. At 1.62 V and -40 C the taller loop stack (1.545 V
at 15 uA) leaves the stack-feed pfets in triode, the copy that feeds the
summing-node level then runs high and lifts it by about 0.26 V, and the fold
sources leave saturation, so their drain conductance takes about 40% of the
signal at 15 uA and 60% at 20 uA. Keep I1 at 10 uA or below if the part must
run at 1.62 V and -40 C. Past the edge of
the range the error rises from under 3% to 4.4 to 12% FS within 0.5 uA of
input. The search assumes a single such edge, and the error below it was
checked at a few lower scales at tt only.

The input common mode matters little. Between 6 and 10 uA per pin, with
I1 = 10 uA and ±8 uA inputs, the gain moves by less than 1% and the
linearity error stays below 1% FS at every corner (run L).

## Electrical characteristics

The figures below hold over the three corners of the table that follows, and
over 20 mismatch samples at each corner where a row says so. Typical is the
tt corner without mismatch. Source names the run that made the figure, and the
netlist it simulated:

- T: the transistors, with input_mirrors, mtl_core and out_mirror simulated
  from their extracted layouts (capacitance only) and bias and trim_dac from
  their schematics with junction areas and estimated wire loads.
- M: the Verilog-A model, fitted to T at the same corner.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_hot | fast | 1.98 V | 125 C | low |

Runs:

| Run | Command | Date |
|---|---|---|
| S | `signoff run signoff/tsuga_quad.toml --only spec` | 25 December 2026, at commit 8c69ba2; its current-mode figures equal those of the runs at commits 3f831ad and aac8a56, whose current-mode circuit it keeps |
| C | `make characterise` (doc/runs/characterise.txt) | 25 December 2026, at commit 8c69ba2, with the voltage mode's noise; its current-mode figures equal those of the run at commit 3f831ad |
| L | `make law-range` (doc/runs/law_range.txt) | 25 December 2026, at commit 8c69ba2 |
| Q | `signoff sim signoff/tsuga_quad.toml search --corner tt,ss_cold,ff_hot` at commit d870a1f; `search_without_i1 bandwidth_cal power_cal` at commit f532ad2; `comparator offset_sense` at commit 12ea1ae | 24 December 2026 |
| W | `make range-v` (doc/runs/range_v.txt) | 25 December 2026, at commit 8c69ba2 |
| X | `make crossings` (doc/runs/crossings.txt) | 25 December 2026, at commit 8c69ba2 |
| R | `make records`: `make surface`, `make spectrum` and `make demodulation` (doc/runs/) | 25 December 2026, at commit 8c69ba2 |

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply power | 1.8 V, 27 C, x = y = 8 uA, bench currents included | | 486.7 | | uW | S, T, tt only |
| Supply current of the part | x = y = 0, bench currents excluded | 200.6 | 208.2 | 212.5 | uA | S, T (model bench) |
| Gain against x y / (2 I1) | x = y = ±8 uA | 0.933 | 1.000 | 1.028 | | S, T |
| Gain over mismatch | x = y = ±8 uA, 20 samples a corner | 0.904 | | 1.059 | | S, T |
| Gain change with the supply | 1.62 to 1.98 V at the corner's process and temperature | | 0.44 | 0.47 | % | S, T |
| Stack feed over the i1 pin current | 1.62 and 1.98 V | 0.9964 | | 1.0010 | | S, T |
| Linearity error | worst residual of a x y + b x + c y + d, 9 x 9 grid | | 0.20 | 0.70 | % FS | S, T |
| Linear x and y terms of the fit | at 8 uA, the larger | | 0.27 | 0.47 | % FS | S, T |
| Linearity error over mismatch | 20 samples a corner | | | 2.73 | % FS | S, T |
| Linearity error, fine grid | 33 x 33 grid | 0.003 | 0.28 | 0.91 | % FS | R, M |
| Bandwidth (-3 dB) from y | x = 8 uA DC | 21.9 | 26.9 | 30.1 | MHz | S, T |
| Model pole Fp | fitted to the AC response from y | 23.5 | 28.6 | 31.6 | MHz | S, M |
| THD | x = 8 uA DC, y = 8 uA peak at 1 MHz | 0.33 | 0.33 | 0.45 | % | S, T |
| Four-quadrant product error | supply ramp, then the four quadrants in 1 us steps | | 0.46 | 7.6 | % | S, T |
| Demodulation, in phase | x, y 8 uA peak at 1 MHz, average over 1.6 uA times the gain | 0.975 | 0.992 | 0.999 | | S, T |
| Demodulation, quadrature | 90 degrees, average less the zero-input output | | 0.043 | 0.061 | % FS | S, T |
| Output offset, code 16 | 20 samples a corner | | | 664.9 | nA | S, T |
| Output offset, code 16, signed spread | 3 sigma about the mean of 20 samples | | | 923.0 | nA | S, T |
| Output offset after trim | code found at 27 C and 1.8 V, 20 samples a corner | | | 122.0 | nA | S, T |
| Trim range below code 16 | code 0 against code 16 | 1.115 | | 1.204 | uA | S, T |
| Trim range above code 16 | code 31 against code 16 | 1.049 | | 1.126 | uA | S, T |
| Trim step, code 15 to 16 | in LSB, 20 samples a corner | 0.869 | | 1.115 | LSB | S, T |
| Trim LSB | (code 31 - code 0) / 31 | 71.5 | 72.7 | 73.9 | nA | S, T (model bench) |
| Model DC error | worst model against transistors, 9 x 9 grid | | 0.065 | 0.12 | % FS | S, M and T |
| Output compliance, low edge | gain within 1% of its value at vdd/2 | | 0.31 | 0.37 | V | C, T |
| Output compliance, high edge | gain within 1% of its value at vdd/2 | 1.44 | 1.60 | | V | C, T |
| Output resistance | out at vdd/2 | 12.1 | 19.4 | 19.4 | MOhm | C, T |
| Input pin voltage | x, y over ±8 uA | 0.62 | 0.68 to 0.76 | 0.80 | V | C, T |
| i1 pin voltage | I1 = 10 uA | 0.90 | 0.94 | 0.98 | V | C, T |
| Supply rejection, x = y = 0 | output current per volt on vdd, 1 kHz | | 0.0014 | 0.0023 | uA/V | C, T |
| Supply rejection, x = y = 0 | 1 MHz | | 0.048 | 0.063 | uA/V | C, T |
| Supply rejection, x = y = 8 uA | 1 kHz | | 0.038 | 0.114 | uA/V | C, T |
| Supply rejection, x = y = 8 uA | 1 MHz | | 0.099 | 3.17 | uA/V | C, T |
| Output noise density | x = 8 uA, y = 0, at 1 kHz | 45.1 | 49.5 | 52.6 | pA/√Hz | C, T, ngspice .noise |
| Output noise density | at 1 MHz | 5.4 | 5.7 | 6.0 | pA/√Hz | C, T, ngspice .noise |
| Output noise, 1 kHz to 1 MHz | integrated | 7.2 | 7.2 | 7.3 | nA rms | C, T, ngspice .noise |

The bandwidth is set mainly by the pfet return mirrors and the summing nodes,
and it is lowest at ff_hot. The output offset is a magnitude, and the worst
untrimmed part of 60 is 664.9 nA, so every part needs the trim. Over 100
samples at ss_cold the signed untrimmed offset has a sigma near 263 nA, so
about 1 part in 300 lies beyond the trim range of about ±1.05 uA; the row that
asks for 6 sigma inside it is not met (doc/attempts, offset_untrimmed_spread).
The linear x and y terms are the input-referred feedthrough that the fit
removes, given without mismatch. Mismatch raises them: over 20 samples at
ss_cold the larger term is 1.5 to 14.2% FS, 5.8% FS in the median (`signoff sim
signoff/tsuga_quad.toml linearity --corner ss_cold --samples 20`, 24 December
2026, at commit 3f831ad), and the trim removes only the offset, so a system
that needs less feedthrough must calibrate it.

Supply rejection is measured with the bench's 1 MOhm input shunts compensated
and the load's far end held still, so it is the part's own. The loop stack is
fed by a cascoded copy of I1 and the summing nodes sit at a level referred to
vss, so at full-scale inputs the rejection at 1 kHz is 0.114 uA/V worst
(ss_cold), and the gain moves at most 0.47% from 1.62 to 1.98 V. At 1 MHz and
ss_cold it is 3.17 uA/V, because the stack reference's loop no longer follows
the ripple there. If your supply carries ripple near 1 MHz at low temperature,
filter it. The noise figures are ngspice estimates from .noise, and they
include the 10 kOhm load's own thermal noise (1.3 to 1.6 pA/√Hz), which is
small beside the part's noise.

## Plots

The plots are in doc/plots/ beside the script that drew them
(doc/plots/plots.py, run by `make plots`, which also names the run behind each
plot in doc/plots/plots.log). Each comes from the transistors, with
input_mirrors, mtl_core and out_mirror extracted.

| Plot | Content |
|---|---|
| dc_transfer.png | out against y for x = -8, -4, 0, 4 and 8 uA at tt |
| linearity_residual.png | the residual of the bilinear fit over the 9 x 9 grid at tt and ff_hot |
| ac_response.png | the response from y, x = 8 uA DC, at the three corners |
| thd_spectrum.png | the harmonics of out at 1 MHz at tt |
| trim_offset.png | the output offset at code 16 and after trim, 20 samples at each corner |
| input_mirrors_layout.png, mtl_core_layout.png, out_mirror_layout.png | the drawn cells |

![DC transfer at tt](plots/dc_transfer.png)

![Linearity residual](plots/linearity_residual.png)

![AC response](plots/ac_response.png)

![THD spectrum at 1 MHz](plots/thd_spectrum.png)

![Offset before and after trim](plots/trim_offset.png)

## Trim procedure

Each part must be trimmed once, at 27 C and 1.8 V, with x = y = 0 and the
load in place. Then the code is held at every supply and temperature.

1. Set the code by successive approximation from the MSB. For each bit, set
   it and keep it if the output is at or below zero, because the output rises
   with the code.
2. Measure the two neighbours of the code found, because a major carry can be
   non-monotonic, and keep the code with the smallest output of all that were
   measured.
3. Store the code and hold it on code4 to code0.

The trim bench does exactly this on each mismatch sample (measure/trim.py) and
then moves the same sample, with the code held, to the corner's temperature and
supply. Over 20 samples at each corner, the trimmed offset is at most 35.3 nA
at tt, 108.7 nA at ss_cold and 122.0 nA at ff_hot (run S), against 561.8,
664.9 and 475.2 nA at code 16. The trim range is 1.04 uA or more on each
side of code 16, and one LSB is about 72 nA.

## Start-up offset search

tsuga_quad_cal is tsuga_quad with two analog blocks and a controller that find
the trim code on the part itself, at its own supply and temperature, each time
it leaves reset, with its inputs live. The static mode (cal = 0) is the
multiplier above with its code on code4 to code0, and needs no clock.

| Pin | Direction | Level | Notes |
|---|---|---|---|
| the pins of tsuga_quad | | | out is the pin after the steering switch; code4 to code0 are the held code for cal = 0 |
| clk | digital in | vss or vdd | 0.5 to 2 MHz; every wait counts cycles |
| rst_n | digital in | vss or vdd | low holds the logic in reset |
| cal | digital in, static | vss or vdd | 1: search after each reset; 0: the held code, done high |
| done | digital out | vss or vdd | high once the code is valid, and then until the next reset even if the bias is lost; low while a search runs or waits for the bias; high at once for cal = 0 |

Sequence, one clock a step, from rst_n rising with cal = 1:

1. The logic reads cal once its two-flop synchroniser is full, then waits for
   bias_ok, which offset_sense raises once copies of the stack feed and of
   the DAC reference both carry current (2.6 to 2.8 us after I1 appears).
2. zero shorts xp to xn and yp to yn, so x = y = 0 inside the part whatever
   the sources do; sense steers the core's output from out to the integrator
   node si (1 pF); int_rst holds si at a vdd/2 reference; the code is 16.
   Sixteen cycles let the inputs, the core and the DAC reference settle.
3. For each bit from 4 down to 0: one cycle with si reset and the trial code,
   then two integrating cycles in which the residual, less a half-LSB current
   sunk from si, charges the capacitor. The comparator is strobed at the
   middle of the second, and the next rising edge keeps the bit when si
   stayed below the reference.
4. done rises, zero and sense return to normal, the half-LSB sink turns off,
   and the code is held until the next reset. The reference stays on with si
   held at it, so the off steering switch sees almost no voltage.

A reset during a search aborts it with done low; cal falling aborts it for
good, and cal rising without a reset starts nothing. A bias lost before done
restarts the search from code 16.

The whole-circuit bench starts from a supply ramp of 5 us with the bench
currents ramping with it and rst_n rising with the supply, before the bias has
settled; it runs clk at 2 MHz, holds x = +8 uA and y = -8 uA during the
search, then sets both to zero and reads the output over 2 us. Over 20
samples at each corner (run Q):

| Corner | Searched offset, worst of 20 | Offset with the code held from 27 C, 1.8 V (run S) | Cycles from rst_n to done |
|---|---|---|---|
| tt | 39.0 nA | 35.3 nA | 39 |
| ss_cold | 39.8 nA | 108.7 nA | 40 |
| ff_hot | 41.1 nA | 122.0 nA | 38 |

The searched offset stays within about half an LSB at every corner, where the
code held from 27 C drifts to 122 nA at the hot corner. With I1 absent, done
stays low at every corner. After a search, tsuga_quad_cal draws 501.6 uW at
tt with full-scale inputs (486.7 uW without the search blocks), and its
bandwidth through the steering switch is 21.4 MHz at ff_hot (run Q). The
comparator's input offset has a sigma of 2.8 mV over 20 samples, and it
decides within 2.9 ns at 1 mV of overdrive. `make search-records` records the
search at 0.5 and 1 MHz at each corner in doc/runs/search.txt.

## Voltage-input mode

tsuga_quad_v puts a transconductor in front of each current input of
tsuga_quad, so that the part multiplies two differential voltages, for
sensors and metering channels that deliver voltages. Each input drives a
res_high_po resistor R (25.3 kOhm at tt) into a summing node that an amplifier
holds at vcm. A fixed 16 uA sink pulls from the node, and the amplifier's pfet
sources the rest; a pfet of half its size on the same gate copies
8 uA - (v(vin) - vcm)/(2R) into the multiplier's pin. The two sides of an input
are crossed at the pins, so x = vx/(2R), 20 uA/V at 25 kOhm, and ±0.4 V is
full scale. The sinks and tails copy I1 through the multiplier's vcn, so the
mode needs nothing but I1 and vcm. The current mode and its figures are
unchanged.

| Pin of tsuga_quad_v | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss, i1, out, code4 to code0 | | | as tsuga_quad |
| vxp, vxn | voltage in | vcm ± 0.3 V each | vx = v(vxp) - v(vxn), ±0.4 V full scale |
| vyp, vyn | voltage in | vcm ± 0.3 V each | vy = v(vyp) - v(vyn), ±0.4 V full scale |
| vcm | voltage in | vdd/2 ± 0.1 V | the inputs' common mode; it draws no DC current |

You must drive vcm, for example from the signal chain's mid-supply
reference. Left open, the summing nodes float and the mode does not work.
Each input sinks or sources its own current, (v(vin) - vcm)/R, so drive it
from a source of low impedance; the benches use 100 Ohm. The inputs' common
mode may sit up to 0.1 V from vcm; it moves both pins of an input together by
(v_cm,in - vcm)/(2R), 2 uA at 0.1 V, inside the pins' tested range.

### Gain law

The mode's gain is

    Iout / (vx vy) = 1 / (8 R^2 I1)

which is 20 uA/V^2, or 3.2 uA at vx = vy = 0.4 V, at 25 kOhm and 10 uA.
Gm follows the resistor alone while the amplifiers' loop gain is high, so the
gain moves as 1/R^2. R follows both its process corner and the temperature, so
over the kit's resistor corners and -40 to 125 C the gain moves by more than
±25% about 20 uA/V^2. The replica of the input resistors read 20.8 kOhm at the
low resistor corner and -40 C and 30.8 kOhm at the high corner and 125 C (run
X), where 1/(8 (R + 100 Ohm)^2 I1) at I1 = 10 uA is 28.7 and 13.1 uA/V^2. At
the three corners of the table, each of which pairs a resistor corner with the
temperature that partly offsets it, it read 25.3 kOhm at tt, 27.7 kOhm at
ss_cold and 23.0 kOhm at ff_hot (run W), 19.4, 16.1 and 23.4 uA/V^2. The rows
judge the gain against 1/(8 (R + 100 Ohm)^2 I1), with R read in the same run
from a replica resistor of the same geometry and I1 the current into the i1
pin, and the gain against that law is 0.951 to 1.041 over the three corners
(run S). If you make I1 from a reference voltage across a resistor of the same
poly, I1 = V_ref / (k R), one R cancels and the gain becomes k / (8 R V_ref).
If the output also meets a load of the same poly, the product of the two is
free of the resistor corner.

### Characteristics

Figures from run S, with the transconductors simulated from their
schematics (T). The transconductor's own rows come from a bench of one
transconductor fed by the bias block, with its pins held at 0.65 V.

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| Gm 2 (R + 100 Ohm), least over inputs' common mode vcm, vcm ± 0.1 V | R read from a replica | 0.9965 | 0.9974 | 0.9944 | 0.99 to 1.01 | |
| Gm linearity, worst residual of a line over ±0.4 V | | 0.011 | 0.005 | 0.040 | at most 0.3 | % of 8 uA |
| Copy ratio, pin over its share of the summing current | vcm, input range, pins 0.5 to 0.85 V, 1.62 and 1.98 V | 0.9996 to 1.0013 | 0.9997 to 1.0012 | 0.9995 to 1.0016 | 0.997 to 1.003 | |
| Pin current at vx = 0 | | 8.09 | 8.07 | 8.12 | 7.76 to 8.24 | uA |
| Input offset, farther end of mean ± 3 sigma of 20 samples | | 34.0 | 44.7 | 27.2 | at most 50 | mV |
| Bandwidth of x from vx | smallest summing current, about 4 uA | 35.9 | 48.8 | 15.6 | at least 10 | MHz |
| Loop phase margin, worst of rest, largest and smallest current | feed-forward capacitor's loop left closed | 62.0 | 65.0 | 62.8 | at least 60 | degrees |
| Supply current of one transconductor | inputs' common mode vcm - 0.1 V | 74.8 | 72.5 | 76.5 | at most 80 | uA |
| Linearity error, 9 x 9 grid over ±0.4 V | | 0.21 | 0.05 | 0.96 | at most 4 | % FS |
| Linearity error, worst of 20 samples | | 2.02 | 2.13 | 2.69 | at most 4 | % FS |
| Gain against 1/(8 (R + 100 Ohm)^2 I1) | vx = vy = ±0.4 V | 1.014 | 1.041 | 0.951 | 0.85 to 1.15 | |
| Gain change from 1.62 to 1.98 V | | 0.48 | 0.28 | 0.49 | at most 1 | % |
| Bandwidth from vy | vx = 0.4 V DC | 29.7 | 32.0 | 22.7 | at least 5 | MHz |
| THD | vx = 0.4 V DC, vy 0.4 V peak at 1 MHz | 0.39 | 0.34 | 0.60 | at most 2 | % |
| In-phase demodulation over the expected average | 0.4 V sines at 1 MHz | 0.992 | 1.009 | 0.949 | 0.9 to 1.1 | |
| Quadrature demodulation | | 0.043 | 0.022 | 0.071 | at most 5 | % FS |
| Four-quadrant product against the law | from a supply ramp | 1.8 | 4.2 | 5.7 | at most 15 | % |
| Recovery after vxp at vss, to 15% of full scale | | 0.070 | 0.057 | 0.108 | at most 0.5 | us |
| Supply power, full-scale inputs | 1.8 V, 27 C | 633.7 | | | at most 750 | uW |

With the feed-forward capacitor's loop left closed, the amplifiers' loops
cross unity gain at only 1.3 to 2.4 MHz. Each summing node also feeds its
pfet gate forward through 1.8 pF, and above that crossover the capacitor
carries the signal, which is what gives x its bandwidth. Broken at the summing
pfets' gates, which includes the loop through the feed-forward capacitor, the
margin is below 60 degrees at tt, and a step on the input rings before it
settles.
The kit's res_high_po model has its voltage coefficients commented out, so
ngspice's resistor is linear, and the Gm linearity above holds the circuit's
own nonlinearity only.

The input offset of the transconductors, up to 45 mV at 3 sigma, is a linear
term on the output: an x offset of 20 mV is 5% FS at full-scale vy. Over 20
samples the linear terms of the fit reach 11.9% FS (run S); a fit or a
whole-cycle average removes them, as it does in demodulation, and an input
offset trim, searched at start-up like the output offset, is the way below it.
Driving vxp to vss pushes 8 uA + vcm/(2R), 22.6 to 29.4 uA over the three
corners, into one multiplier pin, past the fold current, and the output is back within 15% of full scale 57 to 108 ns
after the input returns.

Output noise with vx = 0.4 V DC is 48.6 pA/√Hz at 1 kHz and 5.7 pA/√Hz at
1 MHz at tt (50.5 and 5.4 at ss_cold, 45.1 and 6.1 at ff_hot), nearly all of
it the multiplier's own; referred to vy it is 6.2 uV/√Hz at 1 kHz and
0.71 uV/√Hz at 1 MHz at tt (7.5 and 0.78 at ss_cold, 5.1 and 0.68 at ff_hot;
ngspice .noise, an estimate; run C).

`make range-v` widens the input grid in 25 mV steps, and then walks the
inputs' common mode away from vcm in 50 mV steps at ±0.4 V, each until the
fit's linearity error passes 4% FS, the limit of the current mode's law range
(run W, schematic, no mismatch):

| Corner | Widest grid within 4% FS | Its error | Common mode below vcm | Common mode above vcm | Gain at the common-mode ends |
|---|---|---|---|---|---|
| tt | ±0.575 V | 3.43% FS | 0.4 V (the walk's end) | 0.20 V | 1.015, 1.006 |
| ss_cold | ±0.575 V | 1.20% FS | 0.4 V (the walk's end) | 0.25 V | 1.040, 1.030 |
| ff_hot | ±0.55 V | 0.98% FS | 0.4 V (the walk's end) | 0.15 V | 0.951, 0.941 |

The common-mode range is narrower above vcm than below it; the rows' own
±0.1 V about vcm lies within it at every corner.

## Behavioural model

model/tsuga_quad.va is a Verilog-A model with the pins of the circuit. `make
model` compiles it with OpenVAF into build/tsuga_quad.osdi. It gives

    Iout = G (x + Xos)(y + Yos)(1 + Kq ((x + Xos)^2 + (y + Yos)^2) / (8 uA)^2) / (2 I1) + Ioff

through one pole at Fp, plus the trim current (code - 16) LSB. x, y and I1 are
the currents that reach the pins. Each input pin is a resistor rin from a
voltage vin, and i1 is a resistor rbias from vbias, which is how the model
senses each current. The code pins are read against vdd/2 with a smooth
threshold, and the part's own supply current idd flows from vdd to vss. The
model is continuous-time only. Load it in ngspice with `pre_osdi
build/tsuga_quad.osdi` in .spiceinit (or `osdi` in a .control section before
the circuit), and instantiate it as

    N1 vdd vss i1 xp xn yp yn out code4 code3 code2 code1 code0 tq
    .model tq tsuga_quad g=1.012 kq=0.0039 xos=21.0n yos=0.10n ioff=-4.6n fp=28.6meg ...

The model bench (`signoff sim signoff/tsuga_quad.toml model --corner C`)
simulates the transistors of a corner over the 9 x 9 DC grid, an AC sweep from
y with x = 8 uA DC and codes 0 and 31. It fits G, Kq, Xos, Yos and Ioff by
least squares to the grid, and Fp to the response up to its -3 dB point. It
then runs the compiled model over the same grid. These are the fitted values
of run S:

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| g (G) | 1.0124 | 1.0460 | 0.9293 | |
| kq (Kq) | 0.00392 | -0.00003 | 0.01394 | |
| xos (Xos) | 21.0 | -3.2 | 40.2 | nA |
| yos (Yos) | 0.10 | -0.01 | 0.50 | nA |
| ioff (Ioff) | -4.58 | 1.39 | -12.08 | nA |
| fp (Fp) | 28.57 | 31.62 | 23.49 | MHz |
| lsb | 72.67 | 71.47 | 73.95 | nA |
| vin | 0.633 | 0.693 | 0.561 | V |
| rin | 9.76 | 8.66 | 11.32 | kOhm |
| vbias (rbias = 5 kOhm) | 0.888 | 0.927 | 0.846 | V |
| idd | 208.2 | 200.6 | 212.5 | uA |
| Model DC error against the transistors | 0.065 | 0.117 | 0.096 | % FS |

G is the gain against the pin currents. It reads 1.2% above the gain row at
tt and 1.8% above it at ss_cold, because the bench's 1 MOhm shunts divert part
of each input, and 0.4% below it at ff_hot, a difference that has not been
traced further.

The model holds the DC transfer, the offsets, the cubic compression of the
squarers, one pole and the trim. It has no even-order distortion, no supply
dependence, no output compliance or output resistance, no noise and no
mismatch, and its input pins are linear. Use the transistors, or the figures in
this datasheet, for those.

## Long records on the model

These runs use the model fitted at each corner, and each compares one point
with the transistors of the same corner (run R).

| Record | Model | Transistors at one point |
|---|---|---|
| Linearity surface, 33 x 33 grid over ±8 uA (`make surface`) | 0.28% FS at tt, 0.003% at ss_cold and 0.91% at ff_hot, each worst at a corner of the grid | at x = 7 uA, y = -5 uA, off the 9 x 9 grid, the model is within 0.014, 0.013 and 0.012% FS of the transistors |
| Spectrum at 1 MHz, x = 8 uA DC, y = 8 uA peak, 200 cycles (`make spectrum`) | THD of 0.095% at tt, 0.001% at ss_cold and 0.33% at ff_hot, all from the third harmonic | the transistors give 0.33, 0.39 and 0.45% over 5 cycles, so the model reads 0.12 to 0.39 points low |
| Demodulation from 10 kHz to 1 MHz, 8 and 4 uA peak, 12 cycles at each frequency (`make demodulation`) | in-phase ratio at 8 uA of 0.995 at tt, 1.001 at ss_cold and 0.985 at ff_hot, and at 4 uA of 0.982, 1.003 and 0.946, flat with frequency within 0.01% | at 1 MHz and 8 uA in phase the model reads 0.003 to 0.010 above the transistors (0.9952 against 0.9920 at tt, 0.9852 against 0.9754 at ff_hot) |

The in-phase ratio is the average over whole cycles divided by 1.6 uA times
(peak / 8 uA)^2 and the full-scale DC gain. It includes the output offset at
code 16, as the demodulation row does, and that offset weighs four times as
much at 4 uA, which is why the ratio falls to 0.946 at ff_hot there. The model's
quadrature average stays at or below 0.0011% FS at every frequency, where the
transistors give 0.027 to 0.061% FS at 1 MHz (run S). The model has one pole
on the output and no delay between its x and y paths, so it cannot show that
leakage, and it has no distortion but the cubic term. Use the transistor
figures for THD and quadrature.

## Layout

input_mirrors, mtl_core and out_mirror are drawn by the Magic scripts
layout/input_mirrors.tcl, layout/mtl_core.tcl and layout/out_mirror.tcl, which
`make layout` runs. All three cells have zero DRC errors under Magic's full
rules and the kit's KLayout deck, and match their schematics in netgen.

| Cell | Size | Arrangement |
|---|---|---|
| input_mirrors | 98.8 x 39.1 um | each input's diode and its A and B copies as finger pairs A B, D D, B A with end dummies; pfet returns as pairs A B B A A B B A with end dummies; ra, a, b, rb on four mirrored tracks |
| mtl_core | 154.8 x 40.4 um | the vss-row devices M4A M5B M2 M5A M4B mirrored in common centroid with end dummies; M3A, M1 and M3B each split into two one-finger pockets over deep n-well, cross-coupled on two rows about the vss row (M3A M1 M3B above, M3B M1 M3A below); M6A and M6B with their drain servos at the sides |
| out_mirror | 188.5 x 28.5 um | fold sources interdigitated in finger pairs (A BB AA BB ... AA B) with island dummies at both ends, common-gate devices beside them, A-side fold mirror bottoms interdigitated A O O A with island dummies |

Each of M3A, M1 and M3B is drawn as two one-finger pockets. A pocket is a
p-well of its own over deep n-well, with its bulk and tap tied to its source
and a dummy finger on its source side. An n-well ring to vdd surrounds each
row of three pockets, with n-well strips between them. The upper row is
M3A M1 M3B and the lower row is its mirror image, M3B M1 M3A, 13 um above and
below the vss row. All eight loop devices therefore share one centroid, and a
linear threshold gradient in either direction leaves no difference between the
two loops. The routing of A and B is mirrored: the extracted wiring is 53.0 and
54.0 fF on a and b, and 18.9 and 18.8 fF on da and db.

M5's drain is held at its loop node by a small servo per loop, drawn beside M6:
a pfet_01v8_lvt input pair on d5 and the node drives M6's gate, biased from
the fold reference, with a gate capacitor for its dominant pole.

The A-side fold mirror is a low-voltage cascode nfet mirror. Its bottoms XMBA
and XMBO (nfet_01v8, W/L 2/2) are each drawn as two 1 um fingers that share
one diffusion as A O O A, so the two centroids coincide, with a dummy finger
tied to vss on an island of its own at each end. The cascodes XMKA and XMKO
form a mirrored pair on the row above, between island dummies. Their gate vck
comes from the bias block, about 0.17 V above the unit gate vcn.

Each input's three bottom devices (its diode and the copies into the A and B
paths) share one gate. They are drawn as three source-sharing finger pairs,
A B, D D, B A, so the three centroids coincide, with a dummy finger tied to vss
at both ends of every group. Each cascode finger sits directly over its bottom
finger, and the four groups sit in one row in the order xp, yp, yn, xn. The
pfet returns use eight source-sharing pairs in the order A B B A A B B A, each
pair holding one diode and one output finger, so the diode and output of both
returns share one centroid, with a vdd dummy at each end of the row. The nets
ra, a, b and rb run on four metal3 tracks of equal length, 1.1 um apart, in a
mirrored order. Each return's output cascode has its gate driven by a small
servo that holds the output bottom's drain at the diode bottom's; the two
servos sit in one column beside the returns, A and B mirrored, and their
200 fF compensation capacitors lie over the cascodes.

![input_mirrors](plots/input_mirrors_layout.png)

![mtl_core](plots/mtl_core_layout.png)

![out_mirror](plots/out_mirror_layout.png)

## SKY130 design choices

The loop devices are nfet_01v8_lvt, each finger of M1, M3A and M3B in a p-well
of its own over deep n-well with its bulk tied to its source. The translinear loop
equation holds only if every gate-source voltage in it has the same threshold,
and a shared p-well would give M1 and the M3 devices a body effect that
differs with the current. The low-threshold device leaves enough room for the
two stacked gate-source voltages at 1.62 V in ss and -40 C, where the loop
still needs 100 mV of overdrive to stay in strong inversion (115 mV is
measured there).

The core is not flipped onto pfets. pfet_01v8 above L = 0.5 um has a threshold
near 1 V, so two stacked gate-source voltages would not fit under 1.62 V, and
pfet_01v8_lvt matches about twice as badly as nfet_01v8_lvt (A_VT of 10.9
against 5.5 mV um), which the matching of the A and B paths cannot afford.

The input copies use k = 1. Each bottom device is an exact copy of its diode
(nfet_01v8, W/L 3, 7.7 um^2, in strong inversion), so the copies match the
diodes without a ratio error and their current mismatch stays low. With the
loop devices at W/L 1.2 the squarer gain then sits near 1 at tt and spreads to
0.93 at ff_hot and 1.03 at ss_cold, centred in the ±15% band. A scaled copy
would only move that spread.

The trim DAC units are long pfet_01v8 devices (W/L 1/16) in strong inversion.
pfet_01v8_lvt conducts about 100 nA at a gate-source voltage of 50 mV at ff
and 125 C, which would leak into the output from units that are off, and the
long regular device matches twice as well. The step from code 15 to 16 stays
within 0.87 to 1.11 LSB over 60 samples (run S).

## What is not verified

- Noise is an estimate from ngspice's .noise, which has no periodic noise
  analysis, and its devices are silent in transient.
- The search mode's transients are noiseless, so the searched offset holds no
  output noise over a decision (about 12 nA at 3 sigma by .noise, in the
  plan's budget); the search blocks and the logic are not drawn, and the
  logic is simulated from its RTL, not from the routed netlist.
- offset_sense and the comparator draw 14.9 uW at tt and 38.5 uW at ff_hot
  when idle; the ff_hot figure has not been accounted device by device.
- The input zero switches leave a residual of 9.9 nA at ss_cold with
  x = +8 and y = -8 uA during the search (offset_sense bench), against
  0.3 nA at tt.
- bias and trim_dac are not drawn. They are simulated from their schematics
  with junction areas and estimated wire loads, so their wiring is an
  estimate.
- The transconductors of the voltage mode are not drawn; their figures are
  from the schematic with junction areas and estimated wire loads. The
  kit's res_high_po voltage coefficients are not in its model, so the input
  resistors are linear in simulation. The voltage mode has no start-up
  search and no input offset trim.
- The extraction is capacitance only, with no wire resistance or inductance.
- Mismatch is run as 20 fixed-seed samples at each corner, which shows the
  spread but not a yield.
- The mtl_core squarer row of the cell's own configuration (at most 5% FS)
  misses at four crossings of the supply and temperature ranges (8.09% FS
  worst at ff, 1.98 V, -40 C, in doc/runs/crossings.txt). At the crossings the
  whole circuit's shortest benches meet their rows but for the gain's supply
  change at ss and 125 C (1.29% against 1%), where the fold sources keep only
  0.14 V of margin at 1.62 V and their drain conductance takes part of the
  signal.
- The model is compared with the transistors on the DC grid at each corner,
  and at one point of each long record. Its transient behaviour is checked
  only at those points.
- Supply rejection, compliance, input pin voltage and the law range are
  measured at the three corners only, without mismatch.

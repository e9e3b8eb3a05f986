Design failures
===============

Each entry gives what failed, its cause and the fix now in the design.

Model bins chosen by total width
--------------------------------

The first bias netlist stopped in ngspice with ``Fatal: Pclm is not positive``
for an nfet_01v8 of w=5.5, l=4, nf=10, although the same finger alone
(w=0.55, nf=1) simulates. The kit's ngspice models pick their bin from the
total width, so a multi-finger device can land in a bin whose parameters are
broken, and a 0.42/4 unit carried twice the per-finger current of a ten-finger
device of the same fingers. Every ratioed nfet in the bias is now a repeated
unit instance (0.84/8, nf=1), and every device geometry in the netlists has
been simulated once on its own to confirm that its bin is valid.

False operating point from the p-well diode
-------------------------------------------

With the kit's pw2dn diode on the isolated p-well of M1, the operating point
put 15 uA into M2 and 9.7 uA into M1, which share one branch. ngspice accepted
a point that breaks Kirchhoff's current law by 5 uA. No diode element is
placed. The schematic first lumped the junctions of M1, M3A and M3B into the
estimated load on their nodes (about 40 fF), and the drawn core now takes them
from its extracted layout, which Magic writes as capacitance only (about
18 fF on each of a, b and mid).

Unconnected cascode gate
------------------------

The bias cell first had a ``vcn`` port that nothing inside drove, and the
whole circuit gave a singular matrix at that node. The i1 pin itself is the
cascode gate, so the port was removed and the top level wires i1 to the input
and fold cascodes.

Distortion from the A-side fold mirror
--------------------------------------

THD at 1 MHz was 1.36% at tt, three times what the DC transfer predicts, with
a second harmonic of 41 nA. Side A reaches the output through the nfet fold
mirror and side B does not, so the y-squared terms of the two squarers were
subtracted about 8 ns apart. The fold mirror devices went from 8/4 (two
fingers) to 2/2, which moved their pole up by about four times. THD fell to
0.45% and the bandwidth rose from 21 to 28 MHz at tt.

Return mirror in triode and low gain
------------------------------------

At ff_hot the four-quadrant error reached 13.9%, mostly from a y feedthrough of
3% of y. The pfet return mirrors' lower devices had 0.21 V across them against
0.22 V of saturation voltage, so the A and B returns gained about 4.6% over the
nfet sinks, which turns the input common mode into a y term. A weaker vcp diode
(1/1.5) gives them saturation margin. With the returns exact, the gain fell to
0.89 to 1.00 over the corners, so the input copy ratio k went from 14/15 to
24/25, which centres it (0.94 to 1.07).

Linearity under mismatch
------------------------

Over 20 mismatch samples the linearity error reached 3.58% FS at ss_cold
against 0.48% without mismatch. A fit with x squared and y squared terms shows
independent x and y coefficients of up to 90 nA, so the mismatch between the
A-side and B-side nfet copies of one input dominates. Quadrupling the area of
the pfet return mirrors only brought the worst sample to 3.19% and cut the
bandwidth at ff_hot from 25.6 to 11.3 MHz, so it was not kept. The row is met
with 0.4% FS to spare and stays in the configuration over 20 samples at every
corner.

Loop devices in moderate inversion
----------------------------------

At ss, -40 C and 1.62 V the loop devices kept only 72 mV of overdrive at the
smallest loop current, so the squarers left the strong inversion that the
translinear law needs. The core bench at ss_cold
(``signoff sim signoff/tsuga_quad.toml core --corner ss_cold``), run once on a
copy of the project for each loop W/L at equal gate area (28 um^2), gave 72,
85, 92, 101, 105 and 110 mV for W/L of 2.3, 1.8, 1.6, 1.4, 1.3 and 1.2, on
the schematic with k = 0.96.
W/L 1.2 (5.8/4.8) was kept. It raises the loop stack by about 0.13 V, which
the first-cut stack copy could not carry at 1.62 V, so the copy now has a
12-finger reference of its own and saturates with about 80 mV to spare.

Input copies in moderate inversion
----------------------------------

The nfet copies of each input were 24 fingers of 0.55/1 um at about 0.3 uA a
finger, where their current mismatch goes as a large gm/I. They are now exact
copies of their input diodes (k = 1) at W/L 3 and 7.7 um^2, in strong
inversion, and the worst linearity of 20 mismatch samples at ss_cold fell from
3.58% to 2.43% FS on the schematic (``signoff sim signoff/tsuga_quad.toml
linearity --corner ss_cold --samples 20``, before the cells were drawn). The strong-inversion bottoms need about
0.3 V of drain, so their cascodes moved from vcn to the i1 pin, one
res_high_po drop above vcn. With a 12 um resistor the sink cascodes kept only
60 mV at ff_hot while their bottoms kept 126 mV, so the resistor was cut to
8 um, which leaves both about 90 mV.

Smaller pfet returns for bandwidth
----------------------------------

Halving the area of the pfet return mirrors (14/1 in place of 28/2) raised the
bandwidth at ff_hot from 25.2 to 30.4 MHz on the schematic, but the worst
linearity of 20 mismatch samples at ss_cold rose from 2.43% to 3.57% FS. The
returns carry half of each J, so their mismatch weighs as much as the copies'.
The change was not kept.

Device probes on an extracted cell
----------------------------------

Once mtl_core was simulated from its extracted layout, the core bench stopped
with ``no such device or model name m.xdut.xcore.xm3a...``, because the
extracted devices are renumbered fingers. Each loop finger's threshold is now
read from a replica finger in the bench, held at the same terminal voltages by
controlled sources that draw nothing from the circuit.

Dummies that LVS kept
---------------------

The first out_mirror layout ended the fold row with dummies that shared the
end drain diffusion, so their drain and source sat on da while the gate sat on
vdd, and LVS counted four pfets against two. LVS drops a dummy only when its
drain, gate and source share one net. The fold dummies now stand on their own
diffusion 0.3 um from the row, tied wholly to vdd.

Metal3 track short of its via
-----------------------------

The first mtl_core layout failed Magic's met3.4 rule because the d5b track
started at x = -5.98 um while the drop from the d5b drain landed at
x = -16.45 um. The track now starts at -16.75 um.

Plain ngspice runs of the loop fingers
--------------------------------------

A deck run through ngspice without the kit's compatibility setting
(``set ngbehavior=hsa``) stops with ``Pclm is not positive`` on a loop finger
(w=2.9, l=4.8). Every bench runs under signoff's start-up file, which sets it,
and a deck that you run by hand needs the same line in its .spiceinit.

Model fitted to the bench's input values
----------------------------------------

The first model fit used x and y as the bench sets them, and the compiled model
then missed the transistors by 1.98% FS at tt (the model bench, run with
``signoff sim``), against 0.07% FS for the fit itself. The bench's 1 MOhm shunts divert about 1% of x and y, because the two
pins of a pair sit at different voltages, while the model senses the current
that reaches its pins. The fit now takes x and y as the pin currents, the bench
value less the current through each shunt, and the model then agrees with the
transistors to 0.09% FS at tt in the same bench and in the sign-off run.

Stack-feed cascodes too narrow
------------------------------

The first cascode of the i1 diode and of the stack reference units was a
nfet_01v8_lvt 2/1. Its VDS(sat) rose as fast as its source fell, so it kept
3 mV of margin at ss_cold, the unit bottoms went 5 to 99 mV into triode and
the stack current fell to 0.987 of the pin current at 1.62 V. The cascodes are
now the input mirrors' 6/0.5 device (run: ``signoff sim signoff/tsuga_quad.toml
supply --corner ss_cold``, 0.9964 after the change).

Supply rejection at 1 MHz after the stack-feed repair
-----------------------------------------------------

With the cascoded stack reference the full-scale supply rejection at 1 kHz fell
from 1.01 to 0.19 uA/V at ss_cold, but at 1 MHz it rose from 1.71 to 2.37 uA/V
there. The reference loop that sets the copy's VSG lags at 1 MHz, so the stack
ripples 157 mV/V against 107 before. MIM capacitors of 0.8 and 3.2 pF from vbs
to vdd, and 1.8 pF on the replica top, changed the 1 MHz ripple by less than
2%, so none is kept, and no fix is in the design yet (runs: the
supply_rejection bench of ``make characterise`` at tt, ss_cold and ff_hot,
before and after the change).

Drain servo mirror at L = 1
---------------------------

The first servo's nfet mirror was drawn at L = 1. Its output sits 0.7 to
0.9 V above its diode, and the mirror's drain-voltage difference left -12 to
-28 mV of offset between M5's drain and node A at ss_cold. The mirror is now
2/4 (servo bench and core bench at ss_cold).

M6 too narrow for the servo
---------------------------

With M6 at W/L 16 the servo's load pfet left saturation at x = y = 8 uA,
which left -15 mV of drain error on the schematic at ss_cold and -22.4 mV
extracted at ss, 1.62 V, 125 C. M6 at W/L 32 lowers its gate by 36 mV and
gives 2.7 and 12.7 mV. M6 at L = 0.5 did not lower its VGS and was dropped.

Servo input pair at L = 0.5
---------------------------

At L = 0.5 the gate drop between the input pair's contact strips broke the
metal-2 spacing (0.095 um against 0.14 um). The pair is drawn at L = 1.

Sign of the current ratio in the loop-gain measurement
------------------------------------------------------

The first loop-gain formula (two injections, Tian's method) had the current
ratio's sign inverted and gave a loop gain near -2e4. The known-loop cases of
the servo tests caught it before any figure was read.

Fold cascode gate step too large
--------------------------------

The first gate of the fold mirror's own cascodes sat 0.217 V above vcn on a
res_high_po 0.35/100. It met the fold margin row at the three corners (98 mV
worst at ff_hot), but at the ff, 1.98 V, 125 C crossing with high resistors
the larger step left the diode-side cascode XMKA 41 mV. The resistor is now
0.35/80, a step of 0.17 V in the middle of the window of about 0.10 to 0.26 V
that the fast corner allows: 85.2 mV at that crossing and 131.7 mV at ff_hot
(fold bench).

Return cascode gate from a diode-connected replica
--------------------------------------------------

The first replica of the diode-side return stack had both of its gates at vcp.
That hands VSG of the cascode to the cascode and starves the bottoms: at ff_hot
the returns copied 1.018 to 1.039 with -77 mV of margin on the output side, and
at tt -46 mV. A level-shift pfet below the replica fixed it. A wide level-shift
device (96/0.5, then 48/1) shifted too little and left the bottoms in triode
(-10 and -24 mV at ff_hot), so it is 12/1.

Return copy at ff_hot
---------------------

With matched bottoms the returns still copy up to 1.1% high at ff_hot, because
the output cascode's drain is node A, 0.5 to 0.9 V below the diode side's, and
its channel-length modulation reaches the L = 2 bottoms near their saturation
edge. Tried on the schematic at ff_hot (returns bench): cascodes at W/L 96 and
L = 0.5 gave 1.0108 to 1.0132, L = 1 at the same width 1.0065 to 1.0092 (kept),
W = 192 at L = 0.5 1.0074; diode-side cascodes wider than the output side's
(144/96, 96/80, 96/64) shifted the spread over the four input corners without
narrowing it below 0.6%, and cost margin or bandwidth; regulated cascodes on
both sides copied 1.0001 but would need the diode-side gate below vss at
ss_cold. A regulated output cascode alone was the sixth attempt, and it holds:
each output cascode's gate is driven by a small servo that sets the output
bottom's drain at the diode bottom's, and the copy is 0.9985 to 0.9998 at the
three corners, extracted (returns bench).

Return servo, first cuts
------------------------

With the servo pfets' wells on vdd, body effect put their common gate 40 to
80 mV off at ss_cold and the copy stayed at 1.0071; each well is now tied to its
source. Sinks at L = 1 held the output bottom's drain 4 to 5 mV above the
diode's at ss_cold, because the two sinks' drains sit 0.16 V apart, and the copy
fell to 0.9986; they are L = 4. Matching the bottoms' drains handed the output
bottom the diode's VSD, and return_margin fell to 49 mV at ff_hot, so the
replica's level-shift pfet XMPS went from W = 12 to 9. Without a capacitor on
the servo's output the floating cascode gate cost 1.3 MHz of bandwidth at
ff_hot; 200 fF to vdd holds it (returns, bandwidth and return_servo benches,
schematic). In the layout, 10 x 10 um MIM capacitors broke the bottom plate's
spacing to the metal3 lines beside them, so they are 12.5 x 8 um of the same
area, and the first LVS found the generator's finger gates unjoined (24 nfets
against 17) until a metal1 strap joined them.

Summing-node level
------------------

The first level for the common-gate replica tracked V_SL less a resistor drop.
da is lowest at ff_hot, where the B-side common-gate device then fell into
triode at 1.98 V (-26 mV of margin with a 40 um resistor, -112 mV with
60 um). Raising the fold current by one or two I1 units made the gain's supply
change worse at ff_hot (0.85 and 1.09%). A resistor lift over a follower gave
0.64 to 0.67% at the three corners but 2.46% at ff with high resistors,
because the resistor corner moved the level 0.1 V, so it became a divider
across the follower, whose ratio cancels the corner. Taking that divider from
the stack feed's own replica loaded it and moved the stack copy from 0.9966 to
1.0017, so the divider has a stack copy of its own. Strong-inversion and
regular-threshold followers spread more over the process corners than the
weak-inversion one that is kept (supply bench at tt, ss_cold and ff_hot, and
at the crossings).

At the ss, 125 C crossing the gain still moves 1.29% from 1.62 to 1.98 V
(``make crossings`` at commit 8c69ba2). A fold reference whose gate is taken
below a replica of the common-gate devices, so that it sees the fold sources'
VSD, read 1.32% there (supply bench at that crossing, schematic) and was not
kept, because it fixes only the fold sources' DC current, which is equal on
both sides and drops out of the gain. The cause is the fold sources' drain
conductance on the signal swing at da and db, which are the common-gate
sources and move about 42 mV between the input corners. At that crossing rr
sits at 1.270 V, 70 mV above its aim, and the fold sources' VDS(sat) is at its
largest (0.200 V), so at 1.62 V they keep only 0.14 V of margin and about
1.4 uS of gds, which takes 1.95% of the core's signal, against 0.66% at
1.98 V. The core's own signal current moves by less than 0.01%. Diagnostic
runs of the supply bench's deck in plain ngspice on a scratch copy confirm
it: with the fold sources' drains held at a fixed voltage and their current
copied into da and db, the change falls to 0.03% (extracted netlists).
Lengthening the fold sources at equal W/L does not help in this kit (1.12% at
L = 12). Doubling the width of every fold-reference unit at L = 6, with all
ratios kept, gives 0.66% there and costs about 0.5 MHz of bandwidth at ff_hot
on the schematic, and an rr that falls about 60 mV at ss, 125 C gives 0.69%.
Both change out_mirror or the rr generator and are not made yet.

The law range (``make law-range`` at commit 8c69ba2) shows the gain at ss_cold
falling to 0.58 at I1 = 15 uA and 0.44 at 20 uA, outside the specified 10 uA.
The loop stack reaches 1.545 V at 15 uA on 1.62 V, so every pfet on vbs runs in
triode. XMpl, at a larger VSD than its reference XMpr, then delivers 9.18 uA
where the common-gate replica takes 7.59 uA, the surplus lifts rr from 1.23 to
1.49 V, and the fold sources fall into triode (VSD 0.147 V, gds 75 uS), which
diverts 41% of the signal at da and db. Diagnostic runs on a scratch copy
confirm it: with XMpl's current copied exactly, the gain at 15 uA returns to
1.002. A cascode on XMpl with its gate on vgs, as XMpr has, would hold the
range to 15 uA and leaves the figures at 10 uA within 14 mV of rr; at 20 uA
the stack feed itself falls to 0.80 of I1. The same cascode, tried on the
schematic at the ss, 125 C crossing, brings the gain's supply change there
from 1.29 to 1.04%, not under 1% on its own. It is not made yet.

Drawing the input mirrors
-------------------------

XMPS was first drawn with 12 um fingers, and LVS reported W = 24 against 12,
because the netlist's w is the total over its fingers. Vias on 0.23 um contact
columns gave 1304 via.5a errors in Magic, so each via now carries metal1
0.03 um beyond it on two sides. Without an n-well tap near the cascode row,
Magic's LU.3 rule failed 51 times, so a second vdd tap row sits under the pfet
cascodes. The core bench's replicas were first held from xdut.i1, a node that
does not exist in the top level, and the operating point failed; they hold the
bench's i1 node.

Untrimmed offset spread judged on 20 samples
--------------------------------------------

The extracted trim run at ss_cold gave a 3 sigma spread of 640 nA (sigma
189 nA) over 20 samples. Over 100 samples the extracted and schematic netlists
both give a sigma of 263 to 266 nA, a spread near 800 nA against 520. Three
sizing attempts on the schematic at ss_cold each missed (20 samples, where the
unchanged schematic gives 1098.9 nA): fold mirror bottoms doubled, 1070.6 nA,
fa pole 129.3 MHz; loop devices 1.46 times the area at equal W/L, 977.9 nA,
bandwidth 22.05 MHz at ff_hot on the schematic, under 20 MHz once drawn; fold
sources four times the area, 1062.7 nA, bandwidth 24.44 MHz. The loop devices
carry about 216 nA of the sigma, so the row stays open with its record of
attempts (runs: ``signoff sim signoff/tsuga_quad.toml trim --corner ss_cold
--samples 20|100``, with and without ``--schematic``).

Offset search logic, first cuts
-------------------------------

Icarus does not take ``inside`` expressions and ignores ``unique case`` with a
warning, so the state sets are plain comparisons and the case is plain. Arrays
of reals built from a literal in an automatic task made vvp crash at start;
the logic bench's arrays are fixed in size. The first reset test ran the static
mode and then the search on one instance, so a missing reset on the code
register went unseen: the static run had already defined it. Two instances
from power-up, one a mode, catch it (83 X samples with that reset removed). The
first logic bench passed a design that settled 4 cycles, because its model of
the DAC had already settled; it now fails any search with fewer than sixteen
settle cycles before the first integration. The kit's KLayout deck runs four
threads, so the flow runs a copy of it set to one under build/flow.

Search analog blocks, first cuts
--------------------------------

A NAND latch after the StrongArm latch loaded its two outputs by the held state
and gave 4 mV of offset with no mismatch; equal inverters and a NOR latch
replaced it. The first input pair (6 um^2, strong tail) gave 4.06 mV of sigma
at ss_cold, a 3 sigma of 12.6 mV against 11.25; the pair is now 12 um^2 with a
weak tail (2.82 mV). pfet_01v8 at L = 32 um has no model, so the half-LSB unit
is two DAC units of L = 16 in series. The bias detector against four long
nfets with their gates at vdd did not trip at tt, and once stronger its
operating point failed at ss_cold, so it is held by a 1.1 MOhm res_high_po.
Zero switches at W/L 20 measured 3 kOhm at ss_cold and left a zeroing residual
of -110 nA; at W/L 67 it is -9.9 nA (offset_sense and comparator benches).

Whole-circuit search bench, first cuts
--------------------------------------

The bench's operating point at vdd = 0 failed at ss_cold, so the search starts
every node at 0 V, as the part does at power-up. done read high 1.25 ns into
the run, before the logic's first evaluation, so done and bias_ok are read
from rst_n rising on. The logic's half-LSB control first shared the name half
with the load's vdd/2 node, and the two sources made the matrix singular. With
the first zero switches and bias detector the search at ss_cold kept codes 16
to 18 with 146 to 598 nA left, and bias_ok never rose in the nominal sample;
the blocks above fixed both (40 cycles, 39.8 nA worst of 20 samples).


Voltage-input transconductor, first cuts
----------------------------------------

The first summing pfets were pfet_01v8_lvt at W/L 0.75 and L = 4, for a low
gm/I. They needed 1.11 V of VSG at 16 uA and tt, which at 28 uA, ss, -40 C
would have put the pfet gate below the amplifier's output range; W/L 5 at L = 2
brings VDS(sat) near 0.3 V at 28 uA. A cascode gate one VSG of a long pfet
diode below vdd left the summing cascodes 152 mV short of saturation at ff,
125 C, 1.62 V with vcm at its top, and the summing pfets 192 mV short at their
largest current. A gate one nfet_01v8_lvt VGS below vcm, with the follower in
a p-well of its own, failed the other way at the same corner, because the
pfet_01v8_lvt cascodes conduct at a VSG near 0.1 V there while the follower's
VGS stays near 0.3 V. The gate now comes from a pfet_01v8_lvt diode of the
summing pfets' length at a higher current density than their largest, which
tracks them over the corners (smallest margins 50 mV on the summing pfets and
18 mV on the summing cascodes, at ff, 125 C, 1.62 V, operating points of the
first cut).

The first amplifier (pfet_01v8_lvt loads at W/L 1/8, no compensation) gave a
phase margin of 41.5 to 52.6 degrees, and its loads sat in triode with 0.33 V
across them at ff, 125 C, which held the loop gain to 17 dB there and cost Gm
about 5%. pfet_01v8 loads at W/L 4, tails at 3.5 uA and 0.6 pF from each
summing node to its pfet gate give 36.6 dB and 65.6 to 68.2 degrees. The first
loop-gain bench broke the loop at the pfet gates only and read 88 to 101
degrees; the bench now moves every capacitor on the gate node to the loop
side, which leaves the capacitor's own loop closed inside the measurement.

The block bench then showed the copy ratio at 0.9952 to 1.0073 against 0.997
to 1.003. The kit's corner shift of the threshold is written in the
instance's total width, not the width of one finger, so a summing pfet of two
fingers and a copy of one took different thresholds at ss and ff (-0.4% at
ss_cold, +0.2% at ff_hot, exact at tt). The L = 0.5 cascodes added about 0.02%
for each mV between the two bottoms' drains, up to 22 mV with the pin at 0.5 V.
Each summing pfet is now two instances equal to its copy, and the cascodes
are at L = 2 (0.9993 to 1.0020). The same bench showed an input offset of
57.5 mV (3 sigma of 20 samples) at ss_cold, because at -40 C the summing pfets
and copies run near weak inversion, at a gm/I of 20 to 38 per volt rather
than the 7 that the plan's budget took; doubling their area to 39 um^2 brought
it to 44.7 mV. The larger gates cut the x bandwidth at 3.3 uA, ff, 125 C to
8.5 MHz against 10. Tails of 4.5 uA with 1.8 pF of feedforward give 12.7 MHz
and 63.3 degrees; 4 uA with 0.6 pF gave 10.5 MHz and 60.8 degrees, and 4.5 uA
with 0.6 pF 12.4 MHz and 58.1 degrees.

``make crossings`` at commit aac8a56 then read a copy ratio of 1.0033 at ff,
-40 C and 1.98 V, with vcm 0.1 V above vdd/2, the inputs' common mode 0.1 V
below vcm, vx = -0.4 V and the pin at 0.5 V. There the summing pfet carries
its largest current, about 30 uA on the corner's low resistor (21.1 kOhm), and
the L = 2 cascodes, whose drains sit 0.6 V apart, let the two bottoms' drains
part. Cascodes at L = 3 with W/L 48 kept read 1.0022 at that crossing
(``make crossings`` at commit 8c69ba2), and at the three corners the copy
ratio is 0.9995 to 1.0016, the x bandwidth at ff_hot 15.6 MHz and the loop's
phase margin 62.0 degrees at worst (sign-off run at commit 8c69ba2).

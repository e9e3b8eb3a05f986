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
a point that breaks Kirchhoff's current law by 5 uA. The p-well to deep n-well
junctions of M1, M3A and M3B are now lumped into the estimated load on their
nodes (about 40 fF), so no diode element is placed.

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

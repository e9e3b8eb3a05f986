Design review
=============

The plan of tsuga-quad was reviewed by reading and arithmetic before design work began. Every finding below comes with a concrete failing case worked through the plan, and no requirement was eased to clear one. The last column names the bench figure or run that you can check each fix against.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With a pfet_01v8_lvt flip on the output (A_VT 10.9 mV um), the untrimmed offset sigma is 440 to 580 nA. The worst of 20 samples (1.0 to 1.2 uA) lies beyond the DAC end, and 60 to 90% of seed sets fail the trimmed row.
     - blocking
     - The flip is removed. B's common-gate drain drives out and A's folded current goes through an nfet_01v8 mirror. Fold sources (I_F = 2.6 I1) are pfet_01v8 of 780 um^2 each and loop devices are 28 um^2. The worst untrimmed offset over 60 samples is 580 nA, inside the trim range.
     - trim bench (offset_trimmed_na, offset_untrimmed_na), 20 mismatch samples at tt, ss_cold and ff_hot
   * - At x = y = ±8 uA the squarers reach an inversion coefficient of 4.9 at ff_hot, and gain_ratio is 1.19 to 1.24 (1.13 to 1.17 at tt). The mobility credit of 5% assumed in the plan is not in the kit's models.
     - blocking
     - The input copies are scaled by k near 0.93, since the gain goes as k^2. M5/M6 stay 1:1 because a ratio there leaves a linear y term on out.
     - linearity bench (gain_ratio) and function bench (quadrant_error_pct) at every corner
   * - At ff_hot with x = y = -8 uA, node A falls to about 0.36 V while its sink carries 24 uA and needs 0.42 V. Every 1% of sink current lost costs 3% FS of linearity.
     - blocking
     - The sinks are sized for k times 24 uA at a low VDS(sat) (the architecture, section Headroom at 1.62 V, ss, -40 C).
     - core bench (core_sink_margin_mv); linearity_pct_fs in extracted runs, not yet done (layout is pending)
   * - At ss_cold and 1.62 V with \|J\| = 16 uA, loops of W/L = 3 keep only 88 mV of overdrive at 3.6 uA. W/L = 2.3 restores 100 mV but raises V_SL to 1.37 V and leaves the I1 copy 0.10 V.
     - margin
     - Loops run near W/L = 2.3 with a wide pfet I1 copy (VSD(sat) near 0.1 V). The scale k = 0.93 lifts the smallest loop current to 3.9 uA.
     - core bench (core_overdrive_min_mv, core_stack_margin_mv) at ss_cold
   * - Extracted at ss_cold, the output flip and 20 um^2 mirrors put poles near 60 MHz, and the load adds a 50 MHz pole with a 66 MHz zero. The total is about 28 MHz before wiring, and no sizing reaches 50 MHz while the offset row holds.
     - margin
     - The flip is removed (one pole fewer) and only the loop devices are large, which puts node A near 50 MHz. The offset row takes precedence, and the 50 MHz stretch row is expected to stay unmet.
     - bandwidth bench (bandwidth_mhz) at every corner; extracted runs, not yet done (layout is pending)
   * - At 27 C and 1.8 V a search on the output sign alone can stop 1 LSB off. Weak-inversion pfet_01v8_lvt units make the step from code 15 to 16 non-monotonic in 9% of samples, and the DAC ends at +0.94 uA. Together this costs 30 to 90 nA of the 250 nA budget.
     - margin
     - The search ends by comparing codes c - 1, c and c + 1. DAC units are long pfet_01v8 or hvt devices in strong inversion. The LSB moved to I1/150 here and to I1/140 in the second review.
     - trim bench; trim_dac block bench (dac_step_15_16_lsb); pytest case of the search on a DAC with a non-monotonic 15 to 16 step (``tests/test_trim.py``)
   * - During a supply ramp at ss_cold, input cascode gates fed by pfet copies of I1 need vdd near 1 V. Below that the pins can't sink, and the ideal bench sources push them about 12 V above vdd through the 1 MOhm shunts.
     - minor
     - The input cascode bias is built in the i1 branch, so the pins sink at any supply. The bench's input and bias sources ramp with the supply.
     - function bench (quadrant_error_pct) from a supply ramp with inputs present, at every corner
   * - A swapped output mirror still gives inphase_ratio near 1, because that ratio divides by the signed gain.
     - minor
     - gain_ratio stays signed with a lower limit of 0.85, and the function row compares each signed output with its signed target.
     - linearity bench (gain_ratio); function bench (quadrant_error_pct)
   * - The current table left out the return mirrors (80 uA at x = y = 8 uA) and part of the i1 chain (30 uA). Power is about 410 uW, not the lower figure first listed.
     - minor
     - The table was corrected (the architecture, section Current and power). The 600 uW limit still holds.
     - power bench (power_uw)

A bench whose operating point converged only through ngspice's transient fallback is counted as failed, whatever figure it prints.

Second review
-------------

Three more cases were found by reading the plan against the specification. They are handled in the same way.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A gain mismatch between the A and B pfet return mirrors (eA, eB) adds (eA - eB)(x^2 + y^2) to the output, which the a xy + b x + c y + d fit can't remove. At eA - eB = 12% this is about 3.5% FS at the grid corners and a false DC output near 96 nA in demodulation. The linearity and demod rows run without mismatch samples, so neither sees it.
     - blocking
     - The linearity grid runs over 20 mismatch samples at every corner as a row of the project's configuration. A fit with squared terms shows that the A and B nfet copies of one input dominate, not the pfet returns, whose area is held by the bandwidth row.
     - row linearity_mismatch (linearity bench over 20 mismatch samples at every corner, worst 3.58% FS at ss_cold), and ``make mismatch``, which records the same grid
   * - The quadrature figure and the quadrant error are signed, but their rows set only an upper limit, so a large negative error would pass.
     - minor
     - quadrature_pct_fs and quadrant_error_pct are printed as magnitudes (the largest absolute value).
     - demod and function benches; pytest cases with errors of both signs and a wrong output sign
   * - With LSB = I1/150 the positive end of the trim range sat at +1.00 uA, with no margin against the ±1 uA of the specification, and no bench measured the end codes.
     - margin
     - The LSB is I1/140 (71.4 nA), giving -1.14 to +1.07 uA. The trim bench measures codes 0 and 31 against code 16 at each corner.
     - trim bench (trim_range_neg_ua, trim_range_pos_ua), project rows of at least 1.0 uA

Review of the first cut
-----------------------

The first cut was then read netlist by netlist and run at its corners, at four crossings of the supply and temperature ranges and over 60 mismatch samples, and the amended plan was reviewed by reading and single-device runs. Figures in the last column are from the sign-off run ``signoff run signoff/tsuga_quad.toml`` with mtl_core and out_mirror extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - At ss, -40 C and 1.62 V the loop devices keep 72 mV of overdrive at the smallest loop current (96 mV at tt, 73 mV at ff, -40 C, 1.98 V), short of the 100 mV that strong inversion needs.
     - blocking
     - The loop W/L was chosen from a core-bench sweep at ss_cold at equal area (72 mV at 2.3 up to 110 mV at 1.2). The loops are 5.8/4.8. The overdrive row is binding at every corner.
     - row core_overdrive (core bench), every corner, worst 106 mV at ss_cold
   * - The linearity grid over 20 mismatch samples reaches 3.58% FS at ss_cold and 3.70% at ff, -40 C, 1.98 V. The A-side and B-side nfet copies of one input run in moderate inversion and dominate.
     - margin
     - The input copies are exact strong-inversion copies of their diodes (W/L 3, 7.7 um^2, k = 1). The pfet returns keep their area, because halving it raised the worst sample to 3.57% (see the design failures). The project row is tightened from 4 to 3% FS.
     - row linearity_mismatch, 20 samples at every corner, worst 2.07% FS at ss_cold
   * - The gain ratio over 20 samples at ss_cold reaches 1.128 with a sigma near 2.8%, so a part a little further out leaves the band of ±15%.
     - margin
     - A project row holds the gain of every sample. With the W/L 1.2 loops, k = 1 centres the nominal gain over the corners (0.92 at ff_hot, 1.01 at tt, 1.08 at ss_cold).
     - row gain_mismatch, 20 samples at every corner, 0.896 to 1.115
   * - M1 and M2 sit in the bias block, away from the loop devices whose VGS they must match, so layout distance adds a gain error and an (x^2 + y^2) term between the loops.
     - margin
     - M1 and M2 are in mtl_core, in one common-centroid array with the six other loop devices. The bias block keeps the pfet copy that feeds vsl.
     - LVS of mtl_core (signoff/mtl_core.toml); row linearity_mismatch with the core extracted
   * - W/L 1.2 costs about 134 mV of stack at ss, -40 C, which would leave the first-cut I1 copy about 23 mV.
     - blocking
     - The stack copy has a 12-finger reference of its own (10/6 fingers, 0.83 uA each), so it no longer shares the fold reference's overdrive.
     - row core_stack_margin (core bench), worst 79 mV at ss_cold
   * - With the cascodes on vcn, a strong-inversion copy would lose saturation at ff, 125 C and x = y = -8 uA.
     - blocking
     - The input mirror cascodes sit on the i1 pin, one res_high_po drop (about 90 mV at tt) above vcn. The run showed node A at 0.53 V there, not 0.36 V, because the W/L 1.2 loops raise VGS4, so the sink cascode rather than its bottom was the limit. The resistor length balances the two.
     - row core_sink_margin (core bench), worst 92 mV at ff_hot; row linearity at ff_hot
   * - Copies of 52.8 um^2 at L = 7 um would put three 294 fF gates on each input node, a pole at 9 to 13 MHz.
     - blocking
     - The copies are 7.7 um^2. The phase of the input node at 20 MHz puts its pole near 115 MHz at ff_hot, and the pfet return and the summing nodes now set the bandwidth.
     - row bandwidth, extracted, worst 22.8 MHz at ff_hot
   * - A planted fault in the schematic of a drawn cell changes nothing, because that cell is simulated from its extracted layout.
     - blocking
     - The fault that must move a figure of the model goes in input_mirrors, which stays schematic. The patch draws the copy of yp into the A return at four times its length and width, whose gate loads the yp node. The model's fitted pole then falls below 20 MHz at every corner (14.6 to 19.0 MHz, against 23.7 to 34.1 MHz without the fault, in the sign-off run).
     - fault long_y_copy on row model_bandwidth (model bench), caught at every corner while input_mirrors stayed schematic; replaced by short_stack_copy (see the review of the drawn design)
   * - The A-to-B budget missed the square's factor 2, so the pfet returns alone give about 2.6% between A and B.
     - margin
     - The budget is shared out over the copies and the returns with the factor 2. The returns keep their 56 um^2 for that reason.
     - row linearity_mismatch, 20 samples at every corner
   * - The core bench read each loop device's threshold by its instance name, which an extracted cell does not keep.
     - minor
     - The bench reads the threshold of a replica finger held at the same terminal voltages.
     - core bench on the extracted core, every corner
   * - At the crossings of the supply and temperature ranges the squarer's gain follows the loops' inversion level, so the mtl_core cell row (squarer error at J = ±16 uA, at most 5% FS) reaches 10.2% FS at ff, 1.98 V, -40 C and 8.1% at ss, 1.62 V, 125 C.
     - margin
     - None in this design. At each crossing the whole circuit stays inside every limit that its shortest benches measure (gain 0.93 to 1.07, linearity 0.87% FS at most, bandwidth 22.6 MHz at least, loop overdrive 107 mV, sink margin 67 mV and stack margin 74 mV at least), and the miss is listed in signoff/pending.
     - ``make crossings`` (doc/runs/crossings.txt)

The extracted mtl_core holds its p-well pockets over deep n-well as capacitance, with no diode, so the false operating point of the kit's pw2dn model does not come back. This was checked once on the extracted cell in its bench at tt with J = +16 uA: the vsl feed, M1 and M2 each carry 10.572 uA, and the currents at nodes a, da and d5a close to within 4 pA.

Review of the drawn design
--------------------------

The drawn design was then read netlist by netlist and layout script by layout script, with operating points at ss_cold and ff_hot at the four input corners, held-out mismatch draws, the supply and temperature crossings and a 10 ns supply edge, and the project was run as a new user would run it from a fresh clone. Every locked row held. Each case below broke a claim of the plan, the datasheet or the README, and each now has a row or a run.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - At ss_cold with full-scale inputs the pfet copy that feeds the loop stack sat at 0.18 V of VSD against 1.25 V on its reference, so it gave 9.43 uA for 10 uA and moved 19%/V with the supply. The gain was 1.0816 at 1.62 V and 1.0392 at 1.98 V, and the full-scale supply rejection was 1.0 uA/V at 1 kHz.
     - blocking
     - The reference is cascoded by a pfet_01v8_lvt whose gate hangs one matched VSG below a replica M1, M2 stack of its own, so its drain sits within 18 mV of V_SL at every corner and supply, and the i1 diode and the reference units are cascoded on the i1 pin. The ss_cold gain is now 1.017 and the gain moves 0.66% at most from 1.62 to 1.98 V.
     - rows stack_current_min and stack_current_max (0.99 to 1.01, at 1.62 and 1.98 V) and gain_supply (1%), supply bench at every corner
   * - At ff_hot the diode-side return cascodes sat at 34 to 139 mV of VSD against a VDS(sat) of 0.21 to 0.24 V, so the returns copied 1.2 to 1.7% high and put a 103 nA (3.2% FS) y term on out.
     - blocking
     - The return cascodes are pfet_01v8_lvt 96/1, whose gate comes from a quarter-size replica of the diode-side stack at the mean return current with a level-shift pfet in an n-well of its own. The output cascode's drain at node A sits 0.5 to 0.9 V below the diode side's, which left the copy 0.52 to 0.97% high at ff_hot, so each output cascode's gate is driven by a servo: a pfet diode from the output bottom's drain against a pfet from the diode bottom's drain, each at 0.5 uA on nfet sinks, holds the two drains equal, compensated by 200 fF to vdd. The copy is 0.9985 to 0.9998 at the three corners and the output side keeps 62 mV of margin or more, extracted; the extracted bandwidth at ff_hot moves from 22.7 to 21.9 MHz and power at tt from 479.8 to 486.7 uW.
     - rows return_copy_low, return_copy_high (0.997 to 1.003) and return_margin (50 mV), returns bench over the four input corners at every corner; return_servo_phase_margin (60 degrees, Tian's method, 84.1 worst); row feedthrough (0.47% FS worst, ff_hot); DRC and LVS of input_mirrors
   * - At ff_hot, VSD(XMRA) + VSD(XMRAC) = VSG(XMRA) is 0.35 to 0.54 V against a VDS(sat) of 0.19 to 0.33 V for the bottom plus at least 0.08 V for any cascode, so 50 mV of margin on both diode-side devices cannot hold, and a wide diode for vcp would hand the whole sum to the cascode.
     - margin
     - The margin row covers the output-side devices only, whose drains are free, and the copy is held by rows of its own. The diode-side cascode sits at its VDS(sat) by design.
     - rows return_copy_low, return_copy_high and return_margin
   * - With the returns repaired, the gain at ss_cold moved 1.13% from 1.62 to 1.98 V. The summing nodes followed vdd, because the common-gate bias hung a fixed drop below vdd, so M3's drain rose 0.354 V with the supply and its drain conductance took about 1.0% off the gain; the stack feed took 0.31% more. The old returns' supply-dependent copy error had hidden part of it.
     - blocking
     - The common-gate replica hangs from a level referred to vss: a tap at 0.53 of a poly divider across the VGS of a weak-inversion follower on a second copy of the loop stack, so the resistor corner drops out and the level stays within 35 mV of 1.2 V over the corners. da now moves 11 mV over the supply, and the uncascoded fold sources take the step (about +0.4% of gain). Power at tt rises from 438 to 480 uW.
     - row gain_supply, 0.29 to 0.70% at the three corners; ``make crossings`` (1.29% at the ss, 125 C crossing, listed in signoff/pending)
   * - input_mirrors was not drawn, and its nodes carry most of the bandwidth and the A-to-B matching.
     - margin
     - layout/input_mirrors.tcl draws it: each input's diode and its two copies as source-sharing finger pairs A B, D D, B A with end dummies, so the three centroids coincide; the pfet returns as eight pairs A B B A A B B A, diode and output alike; ra, a, b and rb on four mirrored metal3 tracks 1.1 um apart. The drawn cell adds about 34 fF on ra and rb and 28 fF on a and b. With all three signal cells extracted the bandwidth is 22.7 MHz at ff_hot.
     - DRC, LVS and row copy_ratio of signoff/input_mirrors.toml; row bandwidth with input_mirrors extracted; row linearity_mismatch (2.23% FS worst, ss_cold)
   * - M6's gate sat on vsl, so M5's drain did not follow node A: d5a - a ran from -92 to +159 mV at ss_cold and up to +285 mV at ff_hot, M5 copied I4 with -0.4 to +1.4% error, and the linearity fit carried a y term of 1.70% FS at ss_cold (0.91% at tt).
     - blocking
     - A drain servo per loop drives M6's gate: a pfet_01v8_lvt input pair 8/1 on d5 and the node, 2 uA tail and load from vbf, an nfet_01v8 2/4 mirror and a 36 um^2 gate capacitor for the dominant pole, with M6 at W/L 32. The drain error is 2.7 to 4.7 mV at the three corners (12.7 mV at ss, 1.62 V, 125 C), and the y term falls to 0.18% FS at ss_cold and 0.73% at tt.
     - rows core_drain_error (15 mV, core bench) and servo_phase_margin (60 degrees, servo bench by Tian's method on the extracted core, 64.6 worst), every corner; servo_error_mv after the function bench's power-up; row feedthrough
   * - The core's three p-well pockets sat on one row as M3A, M1, M3B, with M3A and M3B 45.4 um apart, so a linear threshold gradient gave the two loops equal and opposite errors (60 to 95 nA of offset for each mV of VT3A - VT3B, drifting with temperature). That is not common centroid.
     - blocking
     - Each of M3A, M1 and M3B is split into two one-finger pockets, each a p-well of its own over deep n-well, and the pockets sit cross-coupled on two rows about the vss row (M3A M1 M3B above, M3B M1 M3A below). The two fingers of every loop device have their centroid at the same point, read from the extracted layout, and the A and B routing is mirrored (53.0 and 54.0 fF of wiring on a and b, 18.9 and 18.8 fF on da and db).
     - LVS of mtl_core and the fault pocket_to_vss (signoff/mtl_core.toml); the datasheet's layout plot; row bandwidth, extracted, 22.98 MHz worst at ff_hot
   * - The A-side fold mirror bottoms XMBA and XMBO (nfet_01v8 2/2, one finger each) sat side by side, not interdigitated as the datasheet said, with 29 to 40 mV of saturation margin (-31 mV at ff_hot with 19 uA in the core's sinks). By A_VT their current sigma is near 2%, against 35 nA of the offset budget.
     - margin
     - The mirror's cascodes have a gate of their own, vck, 0.17 V above vcn (a 2 uA fold-reference copy through a res_high_po into two unit diodes), and the bottoms are drawn as two 1 um fingers each, A O O A on one diffusion, with a dummy finger tied to vss on an island at each end. The smallest margin of the four devices is 132 mV at ff_hot and 85 mV at the ff, 1.98 V, 125 C crossing with high resistors.
     - row fold_margin (50 mV, fold bench over the four input corners, every corner, extracted); DRC and LVS of out_mirror; ``make crossings``
   * - A 35 nA offset share for the fold mirror needs its diode node's pole near 30 to 40 MHz, which would take the extracted bandwidth from 22.8 to about 20 MHz.
     - margin
     - The mirror keeps its area and its pole (124.5 MHz at ff_hot after the repair, 108.8 MHz before), and its sigma stays in the untrimmed offset, which the trim removes. The DAC's ends must stay beyond 6 sigma of that offset, which is not met yet.
     - out_mirror bench (fa_pole_mhz); row bandwidth; row offset_untrimmed_spread, listed in signoff/pending
   * - The planted fault that must move a figure of the model edits input_mirrors, which is being drawn; once its layout is simulated, the patch moves nothing.
     - blocking
     - The fault is now in the bias block, which stays schematic: the stack-feed copy drawn with 8 fingers for 12. The fitted model's gain rises to 1.44 to 1.61.
     - fault short_stack_copy on row model_gain (0.85 to 1.15, model bench), caught at every corner
   * - The offset budget put the loop devices near 150 nA of the untrimmed sigma. Over 100 samples at ss_cold the signed untrimmed offset has a sigma of 263 nA extracted and 266 nA on the schematic (3 sigma about the mean: 799 and 833 nA against 520), and paired runs put about 216 nA of it in the loop devices. The 640 nA of the 20-sample row was a low draw.
     - margin
     - None by sizing. Fold mirror bottoms doubled, loop devices 1.46 times the area at equal W/L, and fold sources four times the area each left the spread above 970 nA on the schematic, and the loop devices cost the bandwidth row (22.05 MHz on the schematic at ff_hot, under 20 once drawn). The loop offset needs a topology of its own; the row stays open with its record of attempts (doc/attempts, offset_untrimmed_spread).
     - row offset_untrimmed_spread, listed in signoff/pending; trim bench at ``--samples 100``
   * - The feedthrough row judges the fit's linear x and y terms without mismatch (0.47% FS worst). Over 20 mismatch samples at ss_cold the larger term is 1.5 to 14.2% FS, 5.8% FS in the median, from the A-to-B mismatch of the loops and mirrors.
     - margin
     - None in the circuit yet; the datasheet states the spread beside the nominal figure, and a part that needs less feedthrough needs a calibration of its own.
     - ``signoff sim signoff/tsuga_quad.toml linearity --corner ss_cold --samples 20`` at commit 3f831ad
   * - ``make typical`` in a fresh clone with an empty HOME printed 25 rows, then stopped with an error: the trim bench exits non-zero on offset_untrimmed_spread, a miss that signoff/pending lists, and the loop stopped at the first bench that missed a row, so every later figure went unprinted.
     - margin
     - ``make typical`` runs every bench, keeps each log in build/typical/, and fails only on a crash, a missing tool or a missed row that is neither a stretch row nor listed in signoff/pending.
     - ``make typical`` in a fresh clone with an empty HOME, exit 0 while the pending rows stand
   * - The README's results named a sign-off run that ended in SIGNOFF PASS, while the same circuit with the feedthrough and offset_untrimmed_spread rows ends SIGNOFF OPEN.
     - minor
     - The results say what the named run ended in and list the pending rows with their figures.
     - the README's results read against the last sign-off run's table

Review of the start-up search
-----------------------------

The plan's review of the start-up offset search (findings 24 and 25 and the
lesser points on the mode changes) is covered as follows. The logic bench
runs the search on 323 offsets (both trim-range ends and 0.3 LSB about them,
eight beyond the range, eight within half an LSB of each of the 31 code
boundaries, 60 at random) at 0.5, 1 and 2 MHz around a behavioural model of the
analog side whose DAC sign comes from the trim_dac bench and whose comparator
sign comes from the comparator's netlist. Each planted change below was made
to a copy of the logic or its bench and counted, then undone.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Finding 24: a half LSB added rather than sunk leaves the search one code low.
     - blocking
     - offset_sense sinks the half LSB from si (a DAC unit at twice its L into a 1:1 nfet mirror), and the logic bench's model sinks it too. Planted in the model, a half LSB added gives 208 failed searches, and none gives 60.
     - row logic_failures (0 of 323); row half_lsb_ratio (0.491 to 0.500 at the three corners); row offset_searched on the whole circuit (41.1 nA worst of 60 samples)
   * - Finding 25: a search that starts before the bias is up holds a wrong code with done high.
     - blocking
     - bias_ok from offset_sense, synchronised in two flip-flops; sixteen settle cycles at code 16; a bias lost before done restarts the search. Planted: no wait for bias, 244 failures; four settle cycles, 333.
     - row logic_failures, with bias absent, late and lost cases; rows bias_ok_present and bias_ok_absent at every corner; row search_done_without_i1 (0 at every corner) and row search_cycles (38 to 40) on the whole circuit from a supply ramp with rst_n rising with it, clk at 2 MHz
   * - cal = 0 must force the analog controls to their normal states without a clock, and cal rising without a reset must start nothing.
     - margin
     - The controls and done are gated by cal combinationally; cal is read once, when its synchroniser is full after reset. Planted: done not forced by cal, 21 failures; zero not gated, 1.
     - row logic_failures
   * - A reset during a search must abort it and hold done low, and no output may be unknown after reset.
     - margin
     - Every register has the asynchronous reset. Planted: no reset on the code register, 83 X samples; on the state, 140; on done, 3.
     - row reset_x_outputs (0 of 286 samples)
   * - The logic must close in the kit's stock flow at both Liberty corners.
     - margin
     - CORNERS = slow fast, 5% derate in the SDC, a 50 ns clock, a 0.1 ns hold margin. 213 cells; the worst path is the strobe, launched at the falling edge.
     - rows route_violations, drc_violations and the four slack rows (flow bench)
   * - A logic fault must be caught.
     - margin
     - The planted patch inverts the kept bit (329 failed searches).
     - fault inverted_kept_bit on row logic_failures
   * - The comparator's SR latch loaded its two inputs by an amount that depends on the held state: a NAND latch gave 4 mV of offset without mismatch, and the comparator repeated its last decision.
     - blocking
     - Equal inverters on both latch outputs, then a NOR latch; the input pair at 12 um^2 with a weak tail gives 2.8 mV of sigma.
     - rows comparator_offset (8.77 mV against 11.25, 3 sigma of 20 samples) and comparator_decision (2.91 ns against 50), every corner
   * - Zero switches at W/L 20 measured 3 kOhm at ss_cold, which left 1.4 uA of x inside the part during the search and a zeroing residual of -110 nA.
     - blocking
     - Zero switches of nfet_01v8_lvt at W/L 67, -9.9 nA at ss_cold.
     - offset_sense bench (zero_residual_na, printed, no row); row offset_searched
   * - The off steering switch and the held integrator could leak into out after the search at the hot corner.
     - margin
     - Low-threshold transmission gates, and si held at the reference after the search so the off switch sees almost no voltage.
     - row off_leakage (0.061 nA at ff_hot)
   * - An operating point leaves the comparator's latch metastable, which read 87 uW of idle power for the search blocks, and the whole circuit's operating point at vdd = 0 failed at ss_cold.
     - minor
     - The power after a search is read from a transient after one strobe; the search bench starts every node at 0 V.
     - row power_cal (501.6 uW at tt); rows offset_searched and search_cycles


Review of the voltage-input mode
--------------------------------

The plan's review of the voltage-input transconductor (findings 29 to 32 and
the lesser points after them) is covered as follows. The figures come from the
sign-off run of the whole circuit at commit 8c69ba2, with the transconductor
simulated from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Finding 29: the output copy sits outside the loop at another VSD, so with the kit's drain effect it would copy 2 to 4% off at ff, 125 C.
     - blocking
     - The summing pfet and its copy share one cascode gate, vc, with cascodes scaled like their bottoms. vc is one VSG of a pfet_01v8_lvt diode of the summing pfets' type and length below vdd, at a higher current density than their largest, so it tracks them over the corners. The cascodes are at L = 3, and each summing pfet is two instances equal to its copy, because the kit's corner threshold shift follows the total width of an instance.
     - rows copy_ratio_low and copy_ratio_high (0.9995 to 1.0016 over vcm, the input range, the pin voltage and both supply ends), gm_accuracy_low and gm_accuracy_high (0.9944 to 0.9984), gain_v_supply (0.49% worst), every corner; ``make crossings`` (copy_ratio_high 1.0022 at the ff, -40 C crossing, the worst of the six); planted fault uncascoded_copy (the copies' cascode gates on vss), which the whole mode's rows pass: on a patched copy of commit 8c69ba2, ``signoff sim signoff/tsuga_quad.toml transconductor linearity_v --corner tt,ff_hot --samples 0`` gave gain_v 1.143 at tt and linearity_v 1.83% FS at ff_hot, both met, while copy_ratio_high read 1.080, gm_accuracy_high 1.099 and pin_common_mode 8.43 uA, all missed
   * - Finding 30: a unit with its gate on the i1 pin copies about 1.7 I1.
     - blocking
     - tsuga_quad exports vcn. Every sink and tail bias in the transconductor is the bias block's 1 uA unit under a cascode on i1, at the density of the i1 diode's own cascode.
     - row pin_common_mode (8.07 to 8.12 uA), every corner
   * - Finding 31: an input offset of 5 mV is out of reach.
     - blocking
     - The budget is 50 mV (3 sigma). At -40 C the summing pfets and copies run near weak inversion (gm/I of 20 to 38 per volt), so they are 39 um^2 each. The datasheet states the feedthrough that the offset causes.
     - row gm_input_offset (44.7 mV at ss_cold, 3 sigma of 20 samples), every corner; the linear terms of linearity_v over 20 samples, printed (up to 11.9% FS)
   * - Finding 32: each side draws 1.5 (16 uA - i), 60 uA at the common-mode edge before the amplifiers.
     - margin
     - The budget is 80 uA a transconductor at the common-mode edge.
     - rows gm_supply_current (76.5 uA at ff_hot) and power_v (633.7 uW at tt)
   * - The amplifier loop must hold 60 degrees from 4 to 28 uA in the summing pfet, while the x bandwidth at 4 uA, ff, 125 C stays above 10 MHz.
     - margin
     - pfet_01v8 loads at W/L 4, tails of 4.5 uA, and 1.8 pF from each summing node forward to its pfet gate. The loop-gain bench leaves that capacitor's loop closed; the datasheet (Voltage-input mode, Characteristics) gives the margin with that loop counted.
     - rows gm_phase_margin (62.0 degrees worst with the feed-forward capacitor's loop left closed, at rest and at the largest and smallest summing currents) and gm_bandwidth (15.6 MHz at ff_hot), every corner
   * - gain_v must divide by the current into the i1 pin and use R + 100 Ohm, with the corner's own R.
     - minor
     - Every voltage-mode bench reads R from a replica res_high_po of the input resistors' geometry in the same run and I1 through a 0 V source in the i1 line.
     - rows gain_v (0.951 to 1.041), gain_v_mismatch, linearity_v and function_v
   * - An input driven to vss pushes past the fold current into one multiplier pin.
     - minor
     - No limit in the transconductor: the core recovers on its own.
     - row recovery_v (0.108 us worst to within 15% of full scale, against 0.5)
   * - The kit's res_high_po voltage coefficients may not be simulated.
     - minor
     - They are commented out in the kit's model, so ngspice's resistor is linear and gm_linearity holds the circuit's own nonlinearity only. The datasheet says so.
     - row gm_linearity (0.040% of 8 uA worst)
   * - vcm must be driven, and the amplifier's tail has about 0.16 V at vcm - 0.1 V on 1.62 V, ss, -40 C.
     - minor
     - The datasheet states that vcm must be driven. The tails are nine 2 um fingers in moderate inversion.
     - rows gm_accuracy_low and linearity_v at ss_cold; input common-mode range recorded by ``make range-v``

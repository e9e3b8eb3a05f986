# Untrimmed offset spread, attempt 2, larger loop devices

One of three attempts at row offset_untrimmed_spread (the signed offset at
code 16 within -520 to +520 nA as 3 sigma about the mean of 20 samples, at
every corner). The baseline, its commands and the analysis of why the row is
out of reach by sizing are in the record Untrimmed offset spread, three
attempts. The change was not kept.

Commands, each in the attempt's own folder under build/sim/, at the commit of
24 December 2026 with input_mirrors, mtl_core and out_mirror drawn, the
attempt's change applied to the schematic

    signoff sim signoff/tsuga_quad.toml trim --corner ss_cold --samples 20 --schematic -j 2 --out build/sim/NAME.trim
    signoff sim signoff/tsuga_quad.toml bandwidth --corner ff_hot --schematic --out build/sim/NAME.bw
    signoff sim signoff/out_mirror.toml out_mirror --corner ff_hot --schematic --out build/sim/NAME.om

M1, M2, M3A, M4A, M5A, M3B, M4B, M5B and the bias replicas of M1 and M2
(XM1r, XM2r, XM1d, XM2d) from w=5.8 l=4.8 to w=7 l=5.8, nf=2, W/L 1.21 kept,
gate area times 1.46.

| Figure | Baseline | Attempt 2 |
|---|---|---|
| spread at ss_cold, 20 samples, schematic | 1098.9 nA | 977.9 nA |
| mean, sigma | 116.5, 327.5 | 106.2, 290.6 |
| bandwidth at ff_hot, schematic | 25.95 MHz | 22.05 MHz |
| fa_pole_mhz at ff_hot, schematic | 157.9 | 157.7 |

The largest share. Sigma fell by 11%, which puts the loop devices near 266 nA
of the 328 nA in these draws (about 216 nA of the 264 nA sigma of 100
samples). The bandwidth fell 3.9 MHz on the schematic, to about 19.7 MHz once
drawn, because node A's pole follows the loop devices' gate area at fixed
W/L. The attempt misses both rows.

# Untrimmed offset spread, attempt 1, wider fold mirror bottoms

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

XMBA and XMBO from w=2 l=2 nf=2 to w=4 l=2 nf=4, twice the gate area at equal
L and equal finger, cascodes unchanged.

| Figure | Baseline | Attempt 1 |
|---|---|---|
| spread at ss_cold, 20 samples, schematic | 1098.9 nA | 1070.6 nA |
| mean, sigma | 116.5, 327.5 | 114.7, 318.6 |
| bandwidth at ff_hot, schematic | 25.95 MHz | 25.67 MHz |
| fa_pole_mhz at ff_hot, schematic | 157.9 | 129.3 |

Sigma fell by 3%. On the same draws the halved variance of the fold mirror
takes 5,200 nA^2, so its share is near 100 nA of sigma; removing all of it
would leave the spread near 1000 nA. The pole, by the extracted-to-schematic
ratio of today (0.79), would land near 102 MHz extracted, so a further
doubling would break the 90 MHz floor.

# Untrimmed offset spread, attempt 3, larger fold sources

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

XMFA and XMFB from w=130 l=6 nf=13 to w=260 l=12 nf=26, equal W/L and so
equal current, gate area times 4.

| Figure | Baseline | Attempt 3 |
|---|---|---|
| spread at ss_cold, 20 samples, schematic | 1098.9 nA | 1062.7 nA |
| mean, sigma | 116.5, 327.5 | 93.0, 323.3 |
| bandwidth at ff_hot, schematic | 25.95 MHz | 24.44 MHz |
| fa_pole_mhz at ff_hot, schematic | 157.9 | 149.9 |

Sigma fell by 1.3%, a fold-source share near 60 nA. The doubled drain area on
da and db cost 1.5 MHz.

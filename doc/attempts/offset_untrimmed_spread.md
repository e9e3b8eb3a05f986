# Untrimmed offset spread, three attempts

Row offset_untrimmed_spread holds the signed output offset at code 16 within
-520 to +520 nA as the mean plus and minus 3 sigma of 20 samples, at tt,
ss_cold and ff_hot. The limit keeps the DAC's ends (about +-1.05 uA) beyond
6 sigma. The design is the one of 24 December 2026 with input_mirrors,
mtl_core and out_mirror drawn. None of the three attempts below is kept.

## How large the spread is

Signed untrimmed offset at ss_cold, figure and sigma as signoff reports them

| Netlist | Samples | Mean (nA) | Sigma (nA) | Figure (nA) |
|---|---|---|---|---|
| extracted | 20 | -73.1 | 188.8 | -639.6 |
| schematic | 20 | 116.5 | 327.5 | 1098.9 |
| extracted | 100 | -11.4 | 262.5 | -798.8 |
| schematic | 100 | 35.2 | 265.9 | 833.0 |

The offset without mismatch is 1.8 nA on both netlists, so the mean of either
set of 20 samples is sampling noise. The two netlists draw different
numbers for each device, and over 100 samples they agree at 263 to 266 nA of
sigma. The 20-sample figures, 189 nA extracted and 328 nA schematic, lie at
either side of that, as 20 samples allow (about 16% of sigma). The row needs
a sigma of 173 nA or less at zero mean, so the variance has to fall by about
57%.

The schematic baseline over 20 samples gives 941.0 nA at tt (mean 94, sigma
282) and 801.4 nA at ff_hot (mean 72, sigma 243).

Commands, each at ss_cold unless named

    signoff sim signoff/tsuga_quad.toml trim --corner ss_cold --samples 20 --schematic -j 2 --out build/sim/base
    signoff sim signoff/tsuga_quad.toml trim --corner ss_cold --samples 20 -j 2 --out build/sim/base_ext
    signoff sim signoff/tsuga_quad.toml trim --corner ss_cold --samples 100 --schematic -j 2 --out build/sim/base100
    signoff sim signoff/tsuga_quad.toml trim --corner ss_cold --samples 100 -j 2 --out build/sim/base100_ext
    signoff sim signoff/tsuga_quad.toml trim --corner tt --samples 20 --schematic -j 2 --out build/sim/base_tt
    signoff sim signoff/tsuga_quad.toml trim --corner ff_hot --samples 20 --schematic -j 2 --out build/sim/base_ff_hot

Each attempt's record gives the three commands that it ran.

The schematic baseline at ff_hot gives a bandwidth of 25.95 MHz and an
fa_pole_mhz of 157.9 (124.5 extracted). The extracted bandwidth is about 2.3 MHz lower than the schematic's,
so a schematic figure under about 22.5 MHz fails the 20 MHz row once drawn.

## The three attempts

Each attempt has a record of its own, with its change, its commands and its
figures: Untrimmed offset spread, attempt 1 (wider fold mirror bottoms),
attempt 2 (larger loop devices) and attempt 3 (larger fold sources). In short:

| Attempt | Change | Spread at ss_cold, 20 samples, schematic | Bandwidth at ff_hot, schematic |
|---|---|---|---|
| baseline | | 1098.9 nA (sigma 327.5) | 25.95 MHz |
| 1 | XMBA and XMBO at twice the gate area | 1070.6 nA (sigma 318.6) | 25.67 MHz |
| 2 | loop devices and their replicas at 1.46 times the gate area, W/L kept | 977.9 nA (sigma 290.6) | 22.05 MHz |
| 3 | fold sources at four times the gate area, W/L kept | 1062.7 nA (sigma 323.3) | 24.44 MHz |

## Why the row is out of reach by sizing

From the three paired runs, the 264 nA of sigma splits roughly into the loop
devices 216 nA, the fold mirror 82 nA, the fold sources 49 nA and all other
devices 121 nA. With the fold mirror and fold sources removed altogether,
sigma would still be near 248 nA. Reaching 173 nA needs the loop share under
about 124 nA even then, three times their area, and under 78 nA with the fold
devices as today, nearly eight times. Node A's pole falls by the same factor,
taking the bandwidth far under 20 MHz. The row needs a lower loop offset from
the topology rather than larger devices. A lower gm/I in M3 and M5 would need
a W/L under 1.2, which costs stack margin at ss_cold (Design review, the
finding that W/L 1.2 costs about 134 mV of stack).

## A lever worked through on paper, not simulated

The core could run at a current Ic below I1, with the input copies scaled by
k = sqrt(Ic / I1) so that the gain xy/(2 I1) and the full scale stay as they
are. The smallest loop current is then Ic (1 - r)^2 with r = 16 uA k / (4 Ic),
and the loop devices must keep the 115 mV of overdrive that the core bench
prints there at ss_cold today, so their W/L falls with Ic. At a fixed gate
area their gm falls, and the offset with it, but the node A pole falls by the
same factor, because it goes as gm over the gate capacitance. At a fixed
bandwidth the gate area must follow gm, and the loop offset then goes as the
square root of gm. Square-law figures, from today's 192 mV of overdrive at
10 uA:

| Ic | r | Overdrive at Ic | gm, relative | Loop share at a fixed pole | Rise of V_SL |
|---|---|---|---|---|---|
| 10 uA | 0.40 | 192 mV | 1 | 216 nA | 0 |
| 7 uA | 0.48 | 220 mV | 0.61 | 169 nA | 56 mV |
| 5 uA | 0.57 | 265 mV | 0.36 | 130 nA | 146 mV |

The stack margin row holds 64.3 mV at ss_cold today against its 50 mV (sign-off
run at commit 8c69ba2), so even Ic = 7 uA, which leaves the loop share above
the 124 nA that the row needs without the fold devices, would take the stack
margin to about 8 mV. The lever is therefore not tried.

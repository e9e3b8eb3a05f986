# Voltage-mode four-quadrant check and overload recovery

import argparse
import math
import sys

import numpy as np

from measure.linearity_v import bench_constant, law_gain
from measure.rawfile import read_raw
from measure.window import check_waveform, sliding_average, window_average

INPUT_FULL_SCALE = 0.4

# Quadrant, averaging window (last 200 ns of each step) and sign of the product
QUADRANTS = (
    ("pp", 15.8e-6, 16.0e-6, 1),
    ("pn", 16.8e-6, 17.0e-6, -1),
    ("nn", 17.8e-6, 18.0e-6, 1),
    ("np", 18.8e-6, 19.0e-6, -1),
)

# vxp's source held at vss from 19 us, its return edge starting at 20 us
OVERLOAD = (19.8e-6, 20.0e-6)
RETURN_EDGE = 20.0e-6
SETTLED = (23.8e-6, 24.0e-6)
SLIDING_WIDTH = 20e-9


def law_full_scale(resistance, bias):
    """Return the law's output at vx = vy = 0.4 V, in A."""
    return INPUT_FULL_SCALE ** 2 * law_gain(resistance, bias)


def quadrant_errors(time, iout, i1, resistance):
    """Return each quadrant's average, the law's full scale and the worst error in % of it."""
    averages, worst, scales = {}, 0.0, []
    for name, start, stop, sign in QUADRANTS:
        averages[name] = window_average(time, iout, start, stop)
        scale = law_full_scale(resistance, window_average(time, i1, start, stop))
        worst = max(worst, 100 * abs(averages[name] - sign * scale) / scale)
        scales.append(scale)
    return averages, float(np.mean(scales)), worst


def recovery_time(time, iout, band):
    """Return the time from the return edge until the output stays within band of its
    settled value, read from sliding averages; 0 if it never leaves the band."""
    time, iout = check_waveform(time, iout)
    if not (math.isfinite(band) and band > 0):
        raise ValueError(f"band {band:g} A is not positive")
    settled = window_average(time, iout, *SETTLED)

    # Centre a window on every time step from the return edge to the end
    first, last = RETURN_EDGE + SLIDING_WIDTH / 2, SETTLED[1] - SLIDING_WIDTH / 2
    if time[0] > RETURN_EDGE or time[-1] < SETTLED[1] * (1 - 1e-9):
        raise ValueError(f"data from {time[0]:g} to {time[-1]:g} s miss the return edge or "
                         "the settled window")
    inside = (time > first) & (time < last)
    centres = np.concatenate([[first], time[inside], [last]])
    outside = np.abs(sliding_average(time, iout, SLIDING_WIDTH, centres) - settled) > band
    if not np.any(outside):
        return settled, 0.0
    latest = float(centres[np.flatnonzero(outside)[-1]])
    if latest >= SETTLED[0]:
        raise ValueError(f"output leaves the band at {latest:g} s, inside the settled window")
    return settled, latest - RETURN_EDGE


def analyse(time, iout, i1, replica, band_pct):
    """Return the figures in print order."""
    resistance = bench_constant(replica, "rrep")
    averages, scale, error = quadrant_errors(time, iout, i1, resistance)
    settled, recovery = recovery_time(time, iout, band_pct / 100 * scale)
    figures = {f"quadrant_{name}_ua": averages[name] * 1e6 for name, _, _, _ in QUADRANTS}
    figures.update({
        "law_full_scale_ua": scale * 1e6,
        "quadrant_error_pct": error,
        "overload_ua": window_average(time, iout, *OVERLOAD) * 1e6,
        "settled_ua": settled * 1e6,
        "recovery_us": recovery * 1e6,
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.function_v",
        description="Voltage-mode four quadrants and overload recovery from vectors time, "
                    "iout, i1 and rrep.")
    parser.add_argument("rawfile")
    parser.add_argument("--band-pct", type=float, required=True,
                        help="recovery band about the settled output, in %% of the law's "
                             "full scale")
    arguments = parser.parse_args(argv)
    try:
        raw = read_raw(arguments.rawfile)
        figures = analyse(raw["time"], raw["iout"], raw["i1"], raw["rrep"], arguments.band_pct)
    except (OSError, ValueError) as failure:
        print(f"measure.function_v: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Voltage-mode linearity and gain

import argparse
import math
import sys

import numpy as np

from measure.rawfile import read_raw
from measure.surface import fit_surface, gain_ratio

SOURCE_RESISTANCE = 100.0


def bench_constant(values, name):
    """Return the one value that a vector holds at every point, positive and finite."""
    if np.iscomplexobj(values):
        raise ValueError(f"{name} must be real")
    values = np.asarray(values, dtype=float).ravel()
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is empty or holds NaN or inf")
    mean = float(np.mean(values))
    if not mean > 0:
        raise ValueError(f"{name} is {mean:g}, not positive")

    # Hold I1 and the replica to one value because the law divides by a single R and I1
    if np.ptp(values) > 1e-6 * mean:
        raise ValueError(f"{name} moves from {np.min(values):g} to {np.max(values):g} "
                         "over the sweep")
    return mean


def input_currents(vx, vy, resistance):
    """Return x and y that the law gives for vx and vy, x = vx/(2 (R + 100 Ohm))."""
    if not (math.isfinite(resistance) and resistance > 0):
        raise ValueError(f"resistance {resistance:g} Ohm is not positive")
    scale = 1 / (2 * (resistance + SOURCE_RESISTANCE))
    return (np.asarray(vx, dtype=float) * scale, np.asarray(vy, dtype=float) * scale)


def law_gain(resistance, bias):
    """Return the mode's gain 1/(8 (R + 100 Ohm)^2 I1) in A/V^2."""
    if not (math.isfinite(bias) and bias > 0):
        raise ValueError(f"I1 {bias:g} A is not positive")
    return 1 / (8 * (resistance + SOURCE_RESISTANCE) ** 2 * bias)


def analyse(vx, vy, iout, replica, i1):
    """Fit the grid in the law's input currents and return the figures in print order."""
    resistance = bench_constant(replica, "rrep")
    bias = bench_constant(i1, "i1")
    x, y = input_currents(vx, vy, resistance)
    fit = fit_surface(x, y, iout)
    return {
        "linearity_pct_fs": fit.linearity_pct_fs,
        "gain_ratio": gain_ratio(x, y, iout, bias=bias),
        "feedthrough_x_pct_fs": fit.feedthrough_x_pct_fs,
        "feedthrough_y_pct_fs": fit.feedthrough_y_pct_fs,
        "replica_kohm": resistance / 1e3,
        "i1_ua": bias * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.linearity_v",
        description="Voltage-mode linearity and gain from vectors vx, vy, iout, i1 and rrep.")
    parser.add_argument("rawfile")
    arguments = parser.parse_args(argv)
    try:
        raw = read_raw(arguments.rawfile)
        figures = analyse(raw["vx"], raw["vy"], raw["iout"], raw["rrep"], raw["i1"])
    except (OSError, ValueError) as error:
        print(f"measure.linearity_v: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

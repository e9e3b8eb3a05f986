# Product law range

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from measure.harness import harness_deck, start_session
from measure.ngshared import NgspiceError
from measure.rawfile import read_all
from measure.surface import fit_surface, gain_ratio, grid_point

MICRO = 1e-6
LIMIT_PCT_FS = 4.0
GRID_SIDE = 9
SCALE_STEP = 0.5e-6
HARNESS_BIAS = 10e-6
HARNESS_COMMON_MODE = 8e-6
BIAS_CURRENTS = (5e-6, 7.5e-6, 10e-6, 15e-6, 20e-6)
COMMON_MODES = (6e-6, 8e-6, 10e-6)
COMMON_MODE_SCALE = 8e-6

# One input source reaches zero when the scale is twice the common mode
SCALE_CAP = 2 * HARNESS_COMMON_MODE


@dataclass
class LawPoint:
    bias: float
    scale: float
    linearity_pct_fs: float
    gain: float


def law_point(x, y, iout, bias):
    """Fit a complete square grid over +-scale against the law xy/(2 bias)."""
    x, y, iout = (np.asarray(values, dtype=float).ravel() for values in (x, y, iout))
    if len(x) != GRID_SIDE ** 2:
        raise ValueError(f"grid holds {len(x)} points, not {GRID_SIDE ** 2}")
    scale = float(np.max(np.abs(x)))
    if not math.isclose(float(np.max(np.abs(y))), scale, rel_tol=1e-4):
        raise ValueError(f"x spans +-{scale:g} A but y spans +-{np.max(np.abs(y)):g} A")

    # Check every grid point
    levels = np.linspace(-scale, scale, GRID_SIDE)
    for x_value in levels:
        for y_value in levels:
            grid_point(x, y, iout, x_value, y_value)

    # Fit against the full scale of this bias
    fit = fit_surface(x, y, iout, scale ** 2 / (2 * bias))
    return LawPoint(bias, scale, fit.linearity_pct_fs, gain_ratio(x, y, iout, bias))


def search_scale(evaluate, guess, step=SCALE_STEP, cap=SCALE_CAP, limit=LIMIT_PCT_FS):
    """Return the grid at the largest scale, in whole steps up to cap, that meets the limit.

    The answer is the passing scale one step below the smallest failing one. evaluate(scale)
    returns a LawPoint.
    """
    top = int(round(cap / step))
    points = {}
    index = min(max(int(round(guess / step)), 1), top)
    stride = 1
    while True:
        points[index] = evaluate(index * step)
        low = max((k for k, point in points.items() if point.linearity_pct_fs <= limit), default=0)
        high = min((k for k, point in points.items() if point.linearity_pct_fs > limit),
                   default=top + 1)
        if high == low + 1:
            if low == 0:
                raise ValueError(f"linearity error exceeds {limit:g}% FS even at "
                                 f"+-{step / MICRO:g} uA")
            return points[low], points

        # Widen the stride away from the guess until both sides are found, then bisect.
        # The error rises steeply near the end of the range, so a secant step overshoots.
        if low == 0:
            index = max(high - stride, 1)
        elif high > top:
            index = min(low + stride, top)
        else:
            index = (low + high) // 2
        stride *= 2


def label(current):
    """Return a figure label such as 7p5u for 7.5 uA."""
    return f"{current / MICRO:g}u".replace(".", "p")


def bias_deck(header, netlist):
    return harness_deck("tsuga-quad product law over bias current", header, netlist,
                        ["Vdd vdd 0 {vdd}",
                         "Vxc xc 0 0",
                         "Vyc yc 0 0",
                         "* bias current beside the harness's 10 uA, in uA on node bc",
                         "Vbias bc 0 10",
                         "Bbias vdd i1 I = min(1, max(0, v(vdd)/1.5))*(v(bc) - 10)*1u"])


class BiasBench:
    def __init__(self, session):
        self.session = session
        self.bias = HARNESS_BIAS

    def set_bias(self, bias):
        self.session.command(f"alter vbias dc={bias / MICRO:.6g}")
        self.bias = bias

    def grid(self, scale):
        """Run the grid over +-scale and fit it, reporting as it goes."""
        scale_ua = scale / MICRO
        step_ua = 2 * scale_ua / (GRID_SIDE - 1)
        sweep = f"{-scale_ua:.6g} {scale_ua:.6g} {step_ua:.6g}"
        self.session.command(f"dc vxc {sweep} vyc {sweep}")
        point = law_point(self.session.vector("v(xc)") * MICRO,
                          self.session.vector("v(yc)") * MICRO,
                          self.session.vector("i(vmeas)"), self.bias)
        print(f"i1 {self.bias / MICRO:g} uA, grid +-{scale_ua:g} uA: "
              f"linearity {point.linearity_pct_fs:.3f}% FS, gain {point.gain:.4f}", flush=True)
        self.session.command("destroy all")
        return point


def run_bias(environment):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            raise RuntimeError(f"{name} is not set")
    session = start_session()
    session.load(bias_deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]))
    bench = BiasBench(session)

    # Start each search from the range of the previous bias, scaled
    ratio = 1.0
    for bias in BIAS_CURRENTS:
        bench.set_bias(bias)
        best, points = search_scale(bench.grid, ratio * bias)
        ratio = best.scale / bias
        if round(best.scale / SCALE_STEP) == round(SCALE_CAP / SCALE_STEP):
            print(f"i1 {bias / MICRO:g} uA: the law holds up to the {SCALE_CAP / MICRO:g} uA "
                  "search limit, where one input source reaches zero", flush=True)
        name = label(bias)
        print(f"law_fs_i1_{name}_ua = {best.scale / MICRO:.4g}")
        print(f"law_gain_i1_{name} = {best.gain:.5g}")
        print(f"law_lin_i1_{name}_pct_fs = {best.linearity_pct_fs:.4g}")
        print(f"law_grids_i1_{name} = {len(points)}", flush=True)


def common_mode_points(path, expected=COMMON_MODES):
    """Return a LawPoint for each common mode in a raw file of grids, one plot a grid."""
    found = {}
    for index, plot in enumerate(read_all(path)):
        level = np.unique(np.asarray(plot["common_mode"], dtype=float))
        if len(level) != 1:
            raise ValueError(f"{path}: plot {index} holds several common-mode currents")
        key = round(float(level[0]) / MICRO, 3)
        if key in found:
            raise ValueError(f"{path}: common mode {key:g} uA appears twice")
        found[key] = law_point(plot["x"], plot["y"], plot["iout"], HARNESS_BIAS)
    wanted = [round(level / MICRO, 3) for level in expected]
    if sorted(found) != sorted(wanted):
        raise ValueError(f"{path}: common modes {sorted(found)} uA, expected {sorted(wanted)} uA")
    return [(level * MICRO, found[level]) for level in wanted]


def run_common_mode(path):
    for level, point in common_mode_points(path):
        if not math.isclose(point.scale, COMMON_MODE_SCALE, rel_tol=1e-4):
            raise ValueError(f"grid spans +-{point.scale / MICRO:g} uA, "
                             f"not +-{COMMON_MODE_SCALE / MICRO:g} uA")
        name = label(level)
        print(f"law_gain_cm_{name} = {point.gain:.5g}")
        print(f"law_lin_cm_{name}_pct_fs = {point.linearity_pct_fs:.4g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.law_range",
                                     description="Range of the product law xy/(2 I1).")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("bias", help="search the input range at each bias current (signoff command)")
    common = modes.add_parser("common-mode", help="gain and linearity from a raw file of grids")
    common.add_argument("rawfile")
    arguments = parser.parse_args(argv)
    try:
        if arguments.mode == "bias":
            run_bias(os.environ)
        else:
            run_common_mode(arguments.rawfile)
    except (NgspiceError, RuntimeError, OSError, ValueError) as error:
        print(f"measure.law_range: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

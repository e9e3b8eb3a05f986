# Voltage-mode ranges

import argparse
import os
import sys

import numpy as np

from measure.harness import harness_deck, start_session
from measure.law_range import GRID_SIDE, LIMIT_PCT_FS, law_point, search_scale
from measure.ngshared import NgspiceError

SOURCE_RESISTANCE = 100.0
FULL_SCALE_V = 0.4
SCALE_STEP_V = 0.025
SCALE_CAP_V = 0.8
COMMON_MODE_STEP_V = 0.05
COMMON_MODE_CAP_V = 0.4


def range_deck(header, netlist):
    """Return the voltage mode in its harness, with a replica input resistor held at 1 V."""
    return harness_deck("tsuga-quad voltage-mode ranges", header, netlist,
                        ["Vdd vdd 0 {vdd}",
                         "Vxc xc 0 0",
                         "Vyc yc 0 0",
                         "Vcmc cmc 0 0",
                         "* replica of the input resistors",
                         "XRreplica replica 0 0 sky130_fd_pr__res_high_po w=1.41 l=108.5",
                         "Vreplica replica 0 1"],
                        levels=("tsuga_quad.spice", "tsuga_quad_v.spice"), harness="harness_v.spice")


def equivalent_current(vin, resistance):
    """Return the input current that a transconductor of the law makes from vin."""
    if resistance <= 0:
        raise ValueError(f"resistance {resistance:g} Ohm is not positive")
    return np.asarray(vin, dtype=float) / (2 * (resistance + SOURCE_RESISTANCE))


def edge_of_range(evaluate, step, cap, limit=LIMIT_PCT_FS):
    """Return the last level, in whole steps from zero towards cap, at which the grid meets
    the limit, with every point that was evaluated.

    evaluate(level) returns a LawPoint; cap carries the direction. The walk stops at
    the first failing level, so the answer is the edge of the range that holds zero.
    """
    if step <= 0 or cap == 0:
        raise ValueError("step must be positive and cap non-zero")
    direction = 1 if cap > 0 else -1
    points = {}
    last = None
    for index in range(int(round(abs(cap) / step)) + 1):
        level = direction * index * step
        point = evaluate(level)
        points[level] = point
        if point.linearity_pct_fs > limit:
            break
        last = level
    if last is None:
        raise ValueError(f"linearity error exceeds {limit:g}% FS at the centre")
    return last, points


class VoltageBench:
    def __init__(self, session):
        self.session = session

        # Read the corner's own resistance and I1
        session.command("op")
        self.resistance = 1 / abs(float(session.vector("i(vreplica)")))
        self.bias = abs(float(session.vector("i(vi1)")))
        session.command("destroy all")
        print(f"replica resistance {self.resistance:.1f} Ohm, i1 {self.bias * 1e6:.4f} uA",
              flush=True)

    def grid(self, scale, common_mode=0.0):
        """Run the grid over +-scale volts at an input common mode, and fit it."""
        step = 2 * scale / (GRID_SIDE - 1)
        self.session.command(f"alter vcmc dc={common_mode:.6g}")
        self.session.command(f"dc vxc {-scale:.6g} {scale:.6g} {step:.6g} "
                             f"vyc {-scale:.6g} {scale:.6g} {step:.6g}")
        x = equivalent_current(self.session.vector("v(xc)"), self.resistance)
        y = equivalent_current(self.session.vector("v(yc)"), self.resistance)
        point = law_point(x, y, self.session.vector("i(vmeas)"), self.bias)
        self.session.command("destroy all")
        print(f"grid +-{scale:g} V at common mode {common_mode:+.3f} V: "
              f"linearity {point.linearity_pct_fs:.3f}% FS, gain {point.gain:.4f}", flush=True)
        return point


def run(environment):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            raise RuntimeError(f"{name} is not set")
    session = start_session()
    session.load(range_deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]))
    bench = VoltageBench(session)

    # Search the input range at the centre common mode
    best, points = search_scale(bench.grid, FULL_SCALE_V, SCALE_STEP_V, SCALE_CAP_V)
    scale = best.scale * 2 * (bench.resistance + SOURCE_RESISTANCE)
    if round(scale / SCALE_STEP_V) == round(SCALE_CAP_V / SCALE_STEP_V):
        print(f"the law holds up to the {SCALE_CAP_V:g} V search limit", flush=True)
    print(f"law_v_fs_v = {scale:.4g}")
    print(f"law_v_lin_pct_fs = {best.linearity_pct_fs:.4g}")
    print(f"law_v_grids = {len(points)}", flush=True)

    # Walk the inputs' common mode out from vcm at full scale
    for side, cap in (("low", -COMMON_MODE_CAP_V), ("high", COMMON_MODE_CAP_V)):
        edge, walked = edge_of_range(lambda level: bench.grid(FULL_SCALE_V, level),
                                     COMMON_MODE_STEP_V, cap)
        print(f"input_cm_{side}_v = {edge:.4g}")
        print(f"input_cm_{side}_gain = {walked[edge].gain:.5g}", flush=True)
    return 0


def main(argv=None):
    argparse.ArgumentParser(prog="measure.range_v",
                            description="Input range and input common-mode range of the "
                                        "voltage mode (signoff command).").parse_args(argv)
    try:
        return run(os.environ)
    except (NgspiceError, RuntimeError, OSError, ValueError) as error:
        print(f"measure.range_v: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

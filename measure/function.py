# Four-quadrant function check

import argparse
import sys

from measure.rawfile import read_raw
from measure.surface import FULL_SCALE
from measure.window import window_average

# Quadrant, averaging window (last 200 ns of each step) and ideal output
QUADRANTS = (
    ("pp", 15.8e-6, 16.0e-6, FULL_SCALE),
    ("pn", 16.8e-6, 17.0e-6, -FULL_SCALE),
    ("nn", 17.8e-6, 18.0e-6, FULL_SCALE),
    ("np", 18.8e-6, 19.0e-6, -FULL_SCALE),
)


def quadrant_averages(time, iout):
    """Return the settled output of each quadrant, in A, keyed by quadrant."""
    return {name: window_average(time, iout, start, stop)
            for name, start, stop, _ in QUADRANTS}


def quadrant_error_pct(averages):
    """Return the largest deviation from the ideal outputs in % of full scale."""
    return max(100 * abs(averages[name] - ideal) / FULL_SCALE
               for name, _, _, ideal in QUADRANTS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.function",
                                     description="Four-quadrant check from vectors time and iout.")
    parser.add_argument("rawfile")
    arguments = parser.parse_args(argv)
    try:
        raw = read_raw(arguments.rawfile)
        averages = quadrant_averages(raw["time"], raw["iout"])
        error = quadrant_error_pct(averages)
    except (OSError, ValueError) as failure:
        print(f"measure.function: {failure}", file=sys.stderr)
        return 1

    # Print the figures
    for name, _, _, _ in QUADRANTS:
        print(f"quadrant_{name}_ua = {averages[name] * 1e6:.6g}")
    print(f"quadrant_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

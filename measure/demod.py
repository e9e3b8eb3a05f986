# Synchronous demodulation check

import argparse
import sys
from pathlib import Path

from measure.rawfile import read_raw
from measure.surface import FULL_SCALE, gain_ratio, grid_point
from measure.window import whole_cycles, window_average

FREQUENCY = 1e6
START = 2e-6
GRID_FILE = "demod_grid.raw"
INPHASE_FILE = "demod_inphase.raw"
QUADRATURE_FILE = "demod_quadrature.raw"

# Two equal in-phase sines multiply to half the peak product on average
INPHASE_AVERAGE = FULL_SCALE / 2


def zero_output(x, y, iout):
    """Return iout at the grid point x = y = 0."""
    try:
        return grid_point(x, y, iout, 0.0, 0.0)
    except ValueError as error:
        raise ValueError(f"no single grid point at x = y = 0 ({error})") from error


def cycle_average(time, iout):
    """Return the mean of iout over whole cycles from START to the end of the data."""
    start, stop = whole_cycles(time, START, FREQUENCY)
    return window_average(time, iout, start, stop)


def demodulate(folder):
    # Read the bench files
    folder = Path(folder)
    grid = read_raw(folder / GRID_FILE)
    inphase = read_raw(folder / INPHASE_FILE)
    quadrature = read_raw(folder / QUADRATURE_FILE)

    # Take the gain and the zero-input output from the DC grid
    gain = gain_ratio(grid["x"], grid["y"], grid["iout"])
    if gain == 0:
        raise ValueError("gain ratio is zero")
    zero = zero_output(grid["x"], grid["y"], grid["iout"])

    # Average both transients
    inphase_average = cycle_average(inphase["time"], inphase["iout"])
    quadrature_average = cycle_average(quadrature["time"], quadrature["iout"])
    return {
        "gain_ratio": gain,
        "inphase_ratio": inphase_average / (INPHASE_AVERAGE * gain),
        "quadrature_pct_fs": 100 * abs(quadrature_average - zero) / FULL_SCALE,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.demod",
                                     description="Demodulation figures from the files of the "
                                                 "demod bench in one folder.")
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)
    try:
        figures = demodulate(arguments.folder)
    except (OSError, ValueError) as failure:
        print(f"measure.demod: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Synchronous demodulation check

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.rawfile import read_raw
from measure.surface import FULL_SCALE, INPUT_FULL_SCALE, gain_ratio, grid_point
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


def equivalent_inputs(x, y, input_full_scale):
    """Return the grid's inputs scaled to the current inputs of the same fraction of full scale.

    The grid's corners must sit at the full-scale input, which is also the sines' amplitude.
    """
    if not input_full_scale > 0:
        raise ValueError(f"full-scale input {input_full_scale:g} is not positive")
    scale = INPUT_FULL_SCALE / input_full_scale
    result = []
    for name, values in (("x", x), ("y", y)):
        values = np.asarray(values, dtype=float)
        reach = np.max(np.abs(values)) if values.size else 0.0
        if not np.isclose(reach, input_full_scale, rtol=1e-3):
            raise ValueError(f"the grid reaches {name} = {reach:g}, not the full-scale input "
                             f"{input_full_scale:g}")
        result.append(values * scale)
    return result


def demodulate(folder, input_full_scale=INPUT_FULL_SCALE):
    """Return the demodulation figures, with inputs of input_full_scale amplitude in the grid's unit."""
    # Read the bench files
    folder = Path(folder)
    grid = read_raw(folder / GRID_FILE)
    inphase = read_raw(folder / INPHASE_FILE)
    quadrature = read_raw(folder / QUADRATURE_FILE)

    # Take the gain and the zero-input output from the DC grid
    x, y = equivalent_inputs(grid["x"], grid["y"], input_full_scale)
    gain = gain_ratio(x, y, grid["iout"])
    if gain == 0:
        raise ValueError("gain ratio is zero")
    zero = zero_output(x, y, grid["iout"])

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
    parser.add_argument("--input-full-scale", type=float, default=INPUT_FULL_SCALE,
                        help="sine amplitude and grid corner, in the grid's unit (default 8e-6 A)")
    arguments = parser.parse_args(argv)
    try:
        figures = demodulate(arguments.folder, arguments.input_full_scale)
    except (OSError, ValueError) as failure:
        print(f"measure.demod: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

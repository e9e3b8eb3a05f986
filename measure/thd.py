# Total harmonic distortion

import argparse
import sys

import numpy as np

from measure.rawfile import read_raw
from measure.window import check_waveform, whole_cycles

POINTS_PER_CYCLE = 512
HIGHEST_HARMONIC = 10


def harmonics(time, signal, frequency, start, points_per_cycle=POINTS_PER_CYCLE):
    """Return the amplitudes of harmonics 1 to HIGHEST_HARMONIC over whole cycles from start."""
    time, signal = check_waveform(time, signal)
    start, stop = whole_cycles(time, start, frequency)
    cycles = round((stop - start) * frequency)
    if cycles < 2:
        raise ValueError(f"only {cycles} whole cycle between {start:g} s and {time[-1]:g} s")

    # Resample uniformly and remove the mean
    count = cycles * points_per_cycle
    uniform = start + np.arange(count) / (points_per_cycle * frequency)
    samples = np.interp(uniform, time, signal)
    samples -= samples.mean()

    # Read the harmonic bins
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / count
    bins = cycles * np.arange(1, HIGHEST_HARMONIC + 1)
    if bins[-1] >= len(spectrum) - 1:
        raise ValueError(f"{points_per_cycle} points a cycle are too few for "
                         f"harmonic {HIGHEST_HARMONIC}")
    amplitudes = spectrum[bins]
    swing = np.ptp(samples)
    if swing == 0 or amplitudes[0] <= 1e-4 * swing:
        raise ValueError("fundamental is essentially zero")
    return amplitudes


def thd_pct(time, signal, frequency, start, points_per_cycle=POINTS_PER_CYCLE):
    return thd_of(harmonics(time, signal, frequency, start, points_per_cycle))


def thd_of(amplitudes):
    """Return THD in % from harmonic amplitudes, fundamental first."""
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.thd",
                                     description="THD of vector iout against vector time.")
    parser.add_argument("rawfile")
    parser.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--start", type=float, required=True, help="first time analysed, in s")
    parser.add_argument("--plot", help="plot name or index when the file holds several")
    arguments = parser.parse_args(argv)
    try:
        raw = read_raw(arguments.rawfile, arguments.plot)
        value = thd_pct(raw["time"], raw["iout"], arguments.freq, arguments.start)
    except (OSError, ValueError) as error:
        print(f"measure.thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

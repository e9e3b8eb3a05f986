# Start-up search waveforms

import numpy as np

from measure.window import check_waveform


def rising_edges(time, signal, level):
    """Return the times at which the signal rises through level, linearly interpolated."""
    time, signal = check_waveform(time, signal)
    above = signal > level
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    before, after = signal[crossings], signal[crossings + 1]
    fraction = (level - before) / (after - before)
    return time[crossings] + fraction * (time[crossings + 1] - time[crossings])


def first_rise(time, signal, level, after=None):
    """Return the first time the signal rises through level, after a given time if one
    is given, or None if it never does."""
    edges = rising_edges(time, signal, level)
    if after is not None:
        edges = edges[edges > after]
    return float(edges[0]) if len(edges) else None


def cycles_between(time, clock, level, start, stop):
    """Return the number of clock rising edges after start up to and including stop."""
    if stop < start:
        raise ValueError(f"stop {stop:g} s comes before start {start:g} s")
    edges = rising_edges(time, clock, level)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def code_at(levels, threshold):
    """Return the code read from bit levels given MSB first."""
    levels = [float(level) for level in levels]
    if not levels:
        raise ValueError("no bit levels")
    if not all(np.isfinite(levels)):
        raise ValueError("a bit level is NaN or inf")
    code = 0
    for level in levels:
        code = code << 1 | (level > threshold)
    return code

# Time-window averages

import math

import numpy as np


def window_average(time, signal, start, stop):
    """Return the mean of the linearly interpolated waveform over [start, stop]."""
    time, signal = check_waveform(time, signal)
    start, stop = _check_window(time, start, stop)

    # Interpolate both edges and keep the samples between them
    inside = (time > start) & (time < stop)
    knots = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]])

    # Integrate by trapezoids
    area = np.sum(np.diff(knots) * (values[:-1] + values[1:]) / 2)
    return float(area / (stop - start))


def whole_cycles(time, start, frequency):
    """Return (start, stop) spanning the most whole cycles from start to the end of the data."""
    time = _check_time(time)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, not {frequency}")
    if not (math.isfinite(start) and time[0] <= start < time[-1]):
        raise ValueError(f"start {start:g} s lies outside {time[0]:g} to {time[-1]:g} s")

    # Count cycles, keeping a last one that ends a rounding error early
    cycles = math.floor((time[-1] - start) * frequency * (1 + 1e-9))
    if cycles < 1:
        raise ValueError(f"no whole cycle of {frequency:g} Hz between {start:g} s "
                         f"and {time[-1]:g} s")
    return start, min(start + cycles / frequency, float(time[-1]))


def _check_time(time):
    if np.iscomplexobj(time):
        raise ValueError("time must be real")
    time = np.asarray(time, dtype=float).ravel()
    if len(time) < 2:
        raise ValueError(f"time holds {len(time)} point(s)")
    if not np.all(np.isfinite(time)):
        raise ValueError("time holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time


def check_waveform(time, signal):
    time = _check_time(time)
    if np.iscomplexobj(signal):
        raise ValueError("signal must be real")
    signal = np.asarray(signal, dtype=float).ravel()
    if len(signal) != len(time):
        raise ValueError(f"time and signal lengths {len(time)} and {len(signal)}")
    if not np.all(np.isfinite(signal)):
        raise ValueError("signal holds NaN or inf")
    return time, signal


def _check_window(time, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise ValueError(f"window {start:g} to {stop:g} s is not finite")
    if stop <= start:
        raise ValueError(f"window stop {stop:g} s is not after start {start:g} s")

    # Accept edges a rounding error outside the data and clamp them, because ngspice can
    # end a transient one ulp short of its stop time
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the data, "
                         f"{time[0]:g} to {time[-1]:g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    if stop <= start:
        raise ValueError(f"window {start:g} to {stop:g} s is empty inside the data")
    return float(start), float(stop)


def sliding_average(time, signal, width, centres):
    """Return the mean of the linearly interpolated waveform over width about each centre."""
    time, signal = check_waveform(time, signal)
    if not (math.isfinite(width) and width > 0):
        raise ValueError(f"width must be positive, not {width}")
    centres = np.asarray(centres, dtype=float).ravel()
    if len(centres) == 0 or not np.all(np.isfinite(centres)):
        raise ValueError("centres are empty or hold NaN or inf")
    starts, stops = centres - width / 2, centres + width / 2
    slack = 1e-9 * (time[-1] - time[0])
    if np.min(starts) < time[0] - slack or np.max(stops) > time[-1] + slack:
        raise ValueError(f"windows from {np.min(starts):g} to {np.max(stops):g} s lie outside "
                         f"the data, {time[0]:g} to {time[-1]:g} s")
    starts, stops = np.maximum(starts, time[0]), np.minimum(stops, time[-1])
    return (_integral(time, signal, stops) - _integral(time, signal, starts)) / (stops - starts)


def _integral(time, signal, points):
    # Integrate exactly to each point: trapezoids to the knot before it, then the part segment
    steps = np.diff(time)
    knots = np.concatenate([[0.0], np.cumsum(steps * (signal[:-1] + signal[1:]) / 2)])
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    into = points - time[index]
    slope = (signal[index + 1] - signal[index]) / steps[index]
    return knots[index] + signal[index] * into + slope * into ** 2 / 2

# Model fit

from dataclasses import dataclass

import numpy as np

from measure.rawfile import read_raw
from measure.surface import BIAS_CURRENT, FULL_SCALE, INPUT_FULL_SCALE

BENCH_RESISTANCE = 1e6
ITERATIONS = 50
TOLERANCE = 1e-12


@dataclass
class TransferFit:
    gain: float
    kq: float
    xos: float
    yos: float
    ioff: float
    residuals: np.ndarray


def transfer(x, y, gain, kq, xos, yos, ioff, bias=BIAS_CURRENT):
    """Return the model's DC output for inputs x and y."""
    xs, ys = np.asarray(x, dtype=float) + xos, np.asarray(y, dtype=float) + yos
    compression = 1 + kq * (xs ** 2 + ys ** 2) / INPUT_FULL_SCALE ** 2
    return gain * xs * ys * compression / (2 * bias) + ioff


def check_grid(x, y, iout):
    """Return x, y and iout as flat arrays, or raise unless they form a full grid."""
    arrays = [np.asarray(values, dtype=float).ravel() for values in (x, y, iout)]
    if any(np.iscomplexobj(values) for values in (x, y, iout)):
        raise ValueError("x, y and iout must be real")
    if len({len(values) for values in arrays}) != 1:
        raise ValueError(f"x, y and iout lengths differ: {[len(values) for values in arrays]}")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise ValueError("x, y or iout holds NaN or inf")
    x, y, iout = arrays

    # Round away sweep noise before counting the grid's rows and columns
    scale = max(np.max(np.abs(x)), np.max(np.abs(y)), 1e-30)
    keys = {(round(a / scale, 6), round(b / scale, 6)) for a, b in zip(x, y)}
    columns = {key[0] for key in keys}
    rows = {key[1] for key in keys}
    if len(columns) < 3 or len(rows) < 3:
        raise ValueError(f"need at least 3 values of x and of y, found {len(columns)} and {len(rows)}")
    if len(keys) != len(x):
        raise ValueError(f"{len(x) - len(keys)} grid points repeat")
    if len(keys) != len(columns) * len(rows):
        raise ValueError(f"grid of {len(columns)} x {len(rows)} values has {len(keys)} points, "
                         f"{len(columns) * len(rows) - len(keys)} missing")
    return x, y, iout


def fit_transfer(x, y, iout, bias=BIAS_CURRENT, sensed=None):
    """Fit gain, kq, xos, yos and ioff by least squares over a full grid of x and y.

    sensed gives the inputs as the circuit's pins see them, when they differ slightly
    from the grid's own values; the fit then uses them.
    """
    x, y, iout = check_grid(x, y, iout)
    if sensed is not None:
        x, y = (np.asarray(values, dtype=float).ravel() for values in sensed)
        if len(x) != len(iout) or len(y) != len(iout):
            raise ValueError("sensed inputs do not match the grid")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ValueError("sensed inputs hold NaN or inf")

    # Start from the bilinear fit, which is the model with kq = 0
    design = np.column_stack([x * y, x, y, np.ones_like(x)])
    a, b, c, d = np.linalg.lstsq(design, iout, rcond=None)[0]
    if a == 0:
        raise ValueError("the grid has no product term")
    start = np.array([2 * bias * a, 0.0, c / a, b / a, d - b * c / a])

    # Refine by damped Gauss-Newton, in scaled units so that the steps are balanced
    units = np.array([1.0, 1.0, INPUT_FULL_SCALE, INPUT_FULL_SCALE, FULL_SCALE])
    params = start / units

    def residual(scaled):
        return (transfer(x, y, *(scaled * units), bias=bias) - iout) / FULL_SCALE

    damping = 1e-3
    cost = np.sum(residual(params) ** 2)
    for _ in range(ITERATIONS):
        current = residual(params)
        jacobian = np.empty((len(x), len(params)))
        for index in range(len(params)):
            step = np.zeros_like(params)
            step[index] = 1e-6
            jacobian[:, index] = (residual(params + step) - residual(params - step)) / 2e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = params + change
            trial_cost = np.sum(residual(trial) ** 2)
            if trial_cost <= cost:
                params, damping = trial, max(damping / 10, 1e-9)
                break
            damping *= 10
            if damping > 1e9:
                break
        improvement = cost - trial_cost
        cost = min(cost, trial_cost)
        if damping > 1e9 or 0 <= improvement < TOLERANCE * max(cost, 1e-30):
            break

    gain, kq, xos, yos, ioff = params * units
    residuals = iout - transfer(x, y, gain, kq, xos, yos, ioff, bias=bias)
    return TransferFit(float(gain), float(kq), float(xos), float(yos), float(ioff), residuals)


def fit_pole(frequency, response, drop_db=3.0):
    """Fit one pole to a response by least squares on 1/|H|^2, up to drop_db below its start.

    A single pole gives 1/|H|^2 = (1 + (f/Fp)^2)/H0^2, which is a straight line in f^2.
    Points past drop_db are left out because later poles bend the line there.
    """
    frequency = np.asarray(frequency, dtype=float).ravel()
    magnitude = np.abs(np.asarray(response)).ravel()
    if len(frequency) != len(magnitude):
        raise ValueError(f"frequency and response lengths differ: {len(frequency)} and {len(magnitude)}")
    if len(frequency) < 4:
        raise ValueError("need at least 4 frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ValueError("frequency or response holds NaN or inf")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if magnitude[0] <= 0:
        raise ValueError("the response starts at zero")

    # Keep the band down to drop_db
    edge = magnitude[0] * 10 ** (-drop_db / 20)
    below = np.flatnonzero(magnitude < edge)
    if len(below) == 0:
        raise ValueError(f"the response never falls {drop_db} dB within the sweep")
    band = slice(0, below[0])
    if below[0] < 4:
        raise ValueError("fewer than 4 points before the response falls")

    # Fit the line in f^2
    squared = frequency[band] ** 2
    inverse = 1 / magnitude[band] ** 2
    slope, intercept = np.polyfit(squared, inverse, 1)
    if slope <= 0 or intercept <= 0:
        raise ValueError("the response does not fall as one pole")
    return float(np.sqrt(intercept / slope)), float(1 / np.sqrt(intercept))


def model_error_pct_fs(transistor, model, full_scale=FULL_SCALE):
    """Return the worst difference between model and transistors in % of full scale."""
    transistor = np.asarray(transistor, dtype=float).ravel()
    model = np.asarray(model, dtype=float).ravel()
    if len(transistor) != len(model):
        raise ValueError(f"transistor and model lengths differ: {len(transistor)} and {len(model)}")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("transistor or model holds NaN or inf")
    return float(100 * np.max(np.abs(model - transistor)) / full_scale)


def pin_inputs(grid):
    """Return x and y as the pin currents, less what the bench's 1 MOhm resistors divert."""
    x = grid["x"] + np.real(grid["v(xn)"] - grid["v(xp)"]) / BENCH_RESISTANCE
    y = grid["y"] + np.real(grid["v(yn)"] - grid["v(yp)"]) / BENCH_RESISTANCE
    return x, y


def fit_grid_file(path):
    """Fit the transfer from a raw file of x, y and iout, sensed at the pins when it has them."""
    grid = read_raw(path)
    sensed = pin_inputs(grid) if all(f"v({pin})" in grid for pin in ("xp", "xn", "yp", "yn")) else None
    return fit_transfer(grid["x"], grid["y"], grid["iout"], sensed=sensed), grid


def fit_pole_file(path):
    """Fit one pole from a raw file of an AC sweep of iout."""
    sweep = read_raw(path)
    if not np.iscomplexobj(sweep["iout"]):
        raise ValueError(f"{path}: iout is not an AC response")
    return fit_pole(sweep["frequency"].real, sweep["iout"])[0], sweep

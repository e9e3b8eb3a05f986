# Synthetic ngspice raw files

from pathlib import Path

import numpy as np

MICRO = 1e-6
BIAS_CURRENT = 10 * MICRO
FULL_SCALE = 3.2 * MICRO
GRID = np.linspace(-8, 8, 9) * MICRO


def header(plotname, vectors, is_complex, kind):
    names = list(vectors)
    lines = ["Title: synthetic case", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{_kind(name)}" for index, name in enumerate(names)]
    return ("\n".join(lines) + f"\n{kind}:\n").encode()


def _kind(name):
    if name in ("time", "frequency"):
        return name
    return {"v(": "voltage", "i(": "current"}.get(name[:2], "notype")


def plot_bytes(plotname, vectors, ascii=False):
    columns = [np.asarray(values) for values in vectors.values()]
    is_complex = any(np.iscomplexobj(values) for values in columns)
    table = np.column_stack(columns).astype(complex if is_complex else float)

    # Write the ASCII layout
    if ascii:
        text = []
        for point, row in enumerate(table):
            cells = [f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
                     for value in row]
            text.append(f" {point}\t" + "\n\t".join(cells) + "\n\n")
        return header(plotname, vectors, is_complex, "Values") + "".join(text).encode()

    # Write the binary layout
    if is_complex:
        table = np.stack([table.real, table.imag], axis=-1)
    return header(plotname, vectors, is_complex, "Binary") + table.astype("<f8").tobytes()


def write_raw(path, plots, ascii=False):
    """Write (plotname, vectors) pairs into one file, as ngspice does with appendwrite."""
    Path(path).write_bytes(b"".join(plot_bytes(name, vectors, ascii) for name, vectors in plots))
    return Path(path)


def product_grid(gain=1.1, slope_x=0.02, slope_y=-0.03, offset=50e-9):
    x, y = (values.ravel() for values in np.meshgrid(GRID, GRID, indexing="ij"))
    return x, y, gain * x * y / (2 * BIAS_CURRENT) + slope_x * x + slope_y * y + offset


def bump_pattern(first_pct, last_pct):
    """Return residuals in % FS that peak at the first and last grid points.

    Each bump runs along x at the lowest or highest y and is orthogonal to 1 and x,
    so the bilinear fit leaves it untouched.
    """
    pattern = np.zeros((9, 9))
    basis = np.column_stack([np.ones(9), GRID / MICRO])
    for index, peak in ((0, first_pct), (8, last_pct)):
        spike = np.zeros(9)
        spike[index] = 1.0
        spike -= basis @ np.linalg.lstsq(basis, spike, rcond=None)[0]
        pattern[:, index] = peak * spike / spike[index]
    return pattern.ravel()


def grid_file(folder, name="grid.raw", ascii=False, gain=1.1, first_pct=0.0, last_pct=0.0):
    x, y, iout = product_grid(gain)
    iout = iout + bump_pattern(first_pct, last_pct) * FULL_SCALE / 100
    return write_raw(Path(folder) / name, [("DC sweep", {"x": x, "y": y, "iout": iout})], ascii)


def sine(frequency=1e6, cycles=6.37, harmonic=3, ratio=0.01, seed=7):
    """Return a sine with one harmonic on a jittered time grid, disturbed during the first cycle."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, int(cycles * 400)) / (400 * frequency)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= cycles / frequency]
    phase = 2 * np.pi * frequency * time
    signal = 4e-6 * (np.sin(phase + 0.3) + ratio * np.sin(harmonic * phase + 1.1)) + 2e-6
    signal += np.where(time < 1 / frequency, 3e-6 * np.exp(-time * frequency * 5), 0.0)
    return time, signal


def sine_file(folder, name="sine.raw", ascii=False, **options):
    time, signal = sine(**options)
    vectors = {"time": time, "iout": signal}
    return write_raw(Path(folder) / name, [("Transient Analysis", vectors)], ascii)


def jittered_time(stop, step, seed):
    """Return a time grid from 0 to exactly stop with steps of 0.5 to 1.5 times step."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, int(2 * stop / step) + 10) * step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


QUADRANT_EDGES = np.array([15, 16, 17, 18]) * MICRO
QUADRANT_IDEALS = np.array([1, -1, 1, -1]) * FULL_SCALE


def quadrant_wave(levels=QUADRANT_IDEALS, edge=2e-9, overshoot=0.3, settling=30e-9,
                  ripple=10e-9, ripple_frequency=25e6, seed=11):
    """Return iout stepping to the four levels at 15, 16, 17 and 18 us, from 0 A.

    Each step is a linear edge and a decaying overshoot, and every 200 ns window at the
    end of a step holds a whole number of ripple cycles. The time grid holds both ends of
    every edge, as ngspice places breakpoints at the corners of a PWL source.
    """
    time = np.union1d(jittered_time(19 * MICRO, 1e-9, seed),
                      np.concatenate([QUADRANT_EDGES, QUADRANT_EDGES + edge]))
    signal = ripple * np.sin(2 * np.pi * ripple_frequency * time)

    # Add each step as an edge and an overshoot
    previous = 0.0
    for start, level in zip(QUADRANT_EDGES, levels):
        step = level - previous
        signal += step * np.clip((time - start) / edge, 0, 1)
        after = np.maximum(time - start - edge, 0)
        signal += np.where(time > start + edge, overshoot * step * np.exp(-after / settling), 0)
        previous = level
    return time, signal


def function_file(folder, levels=QUADRANT_IDEALS, name="function.raw", ascii=False, **options):
    time, signal = quadrant_wave(levels, **options)
    vectors = {"time": time, "iout": signal}
    return write_raw(Path(folder) / name, [("Transient Analysis", vectors)], ascii)


DEMOD_GRID = np.array([-8, 0, 8]) * MICRO


def demod_grid(gain=1.05, slope_x=0.02, slope_y=-0.03, offset=50e-9):
    x, y = (values.ravel() for values in np.meshgrid(DEMOD_GRID, DEMOD_GRID, indexing="ij"))
    return x, y, gain * x * y / (2 * BIAS_CURRENT) + slope_x * x + slope_y * y + offset


def demod_wave(average, phase=0.0, gain=1.05, frequency=1e6, stop=6.4 * MICRO, seed=5):
    """Return iout for 8 uA sine inputs phase degrees apart, with the given mean from 2 us.

    The start-up tail has decayed by 2 us, and the partial last cycle carries a mean of its own.
    """
    time = jittered_time(stop, 2.5e-9, seed)
    angle = 2 * np.pi * frequency * time
    x = 8 * MICRO * np.sin(angle)
    y = 8 * MICRO * np.sin(angle + np.radians(phase))
    product = x * y - 32e-12 * np.cos(np.radians(phase))
    signal = gain * product / (2 * BIAS_CURRENT) + 0.02 * x - 0.03 * y + average
    return time, signal + 1e-6 * np.exp(-time / 0.15e-6)


def demod_files(folder, gain=1.05, offset=50e-9, inphase=1.68e-6, quadrature=-270e-9,
                center=True, ascii=False, input_full_scale=None):
    """Write the grid and both transients of the demod bench into folder.

    With input_full_scale the grid's inputs are written in that unit (0.4 for volts), as the
    voltage mode's bench writes them, for the same outputs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    x, y, iout = demod_grid(gain, offset=offset)
    if input_full_scale is not None:
        x, y = (values * input_full_scale / DEMOD_GRID[-1] for values in (x, y))
    if not center:
        keep = (x != 0) | (y != 0)
        x, y, iout = x[keep], y[keep], iout[keep]
    write_raw(folder / "demod_grid.raw", [("DC transfer characteristic",
                                           {"x": x, "y": y, "iout": iout})], ascii)
    for name, average, phase in (("inphase", inphase, 0.0), ("quadrature", quadrature, 90.0)):
        time, signal = demod_wave(average, phase, gain)
        write_raw(folder / f"demod_{name}.raw",
                  [("Transient Analysis", {"time": time, "iout": signal})], ascii)
    return folder


VOLTAGE_GRID = np.linspace(-0.4, 0.4, 9)
SOURCE_RESISTANCE = 100.0


def law_gain(resistance=25e3, bias=BIAS_CURRENT):
    return 1 / (8 * (resistance + SOURCE_RESISTANCE) ** 2 * bias)


def voltage_grid(gain=1.1, resistance=25e3, bias=BIAS_CURRENT, slope_x=2e-7, slope_y=-3e-7,
                 offset=50e-9):
    """Return vx, vy and iout for a mode whose gain is gain times the law's."""
    vx, vy = (values.ravel() for values in np.meshgrid(VOLTAGE_GRID, VOLTAGE_GRID, indexing="ij"))
    iout = gain * law_gain(resistance, bias) * vx * vy + slope_x * vx + slope_y * vy + offset
    return vx, vy, iout


def voltage_grid_file(folder, name="linearity_v.raw", ascii=False, gain=1.1, resistance=25e3,
                      bias=BIAS_CURRENT, first_pct=0.0, last_pct=0.0, replica=None, i1=None):
    vx, vy, iout = voltage_grid(gain, resistance, bias)
    iout = iout + bump_pattern(first_pct, last_pct) * FULL_SCALE / 100
    vectors = {"vx": vx, "vy": vy, "iout": iout,
               "i1": np.full_like(vx, bias) if i1 is None else i1,
               "rrep": np.full_like(vx, resistance) if replica is None else replica}
    return write_raw(Path(folder) / name, [("DC transfer characteristic", vectors)], ascii)


FUNCTION_V_EDGES = np.array([15, 16, 17, 18, 19, 20]) * MICRO
FUNCTION_V_STOP = 24 * MICRO


def function_v_levels(resistance=25e3, bias=BIAS_CURRENT):
    return np.array([1, -1, 1, -1]) * 0.16 * law_gain(resistance, bias)


def function_v_wave(levels=None, overload=-4e-6, excursion=1e-6, excursion_time=0.3e-6,
                    alternation=0.0, edge=2e-9, seed=13):
    """Return time and iout through the four quadrants, an overload from 19 to 20 us and a
    rectangular excursion for excursion_time after the return edge at 20 us.

    alternation adds +-alternation on alternate time steps, as ngspice's trapezoidal rule
    leaves on i(vmeas) after a fast edge.
    """
    levels = function_v_levels() if levels is None else np.asarray(levels, dtype=float)
    time = np.union1d(jittered_time(FUNCTION_V_STOP, 1e-9, seed),
                      np.concatenate([FUNCTION_V_EDGES, FUNCTION_V_EDGES + edge]))
    signal = np.zeros_like(time)

    # Step through the quadrants, into the overload and back
    previous = 0.0
    for start, level in zip(FUNCTION_V_EDGES, [*levels, overload, levels[-1]]):
        signal += (level - previous) * np.clip((time - start) / edge, 0, 1)
        previous = level
    returned = time - FUNCTION_V_EDGES[-1]
    signal += np.where((returned > 0) & (returned < excursion_time), excursion, 0.0)
    signal += alternation * (-1) ** np.arange(len(time))
    return time, signal


def function_v_file(folder, name="function_v.raw", resistance=25e3, bias=BIAS_CURRENT,
                    replica=None, ascii=False, **options):
    time, signal = function_v_wave(**options)
    i1 = bias * np.clip(time / (10 * MICRO), 0, 1)
    vectors = {"time": time, "iout": signal, "i1": i1,
               "rrep": np.full_like(time, resistance) if replica is None else replica(time)}
    return write_raw(Path(folder) / name, [("Transient Analysis", vectors)], ascii)

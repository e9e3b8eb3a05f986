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

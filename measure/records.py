# Long records on the fitted model

import argparse
import os
import sys

import numpy as np

from measure.demod import INPHASE_AVERAGE, zero_output
from measure.modelrun import fit_corner, load_model, print_parameters, sweep_grid
from measure.ngshared import NgspiceError
from measure.rawfile import RawFileError, read_raw
from measure.surface import FULL_SCALE, fit_surface, gain_ratio, grid_point
from measure.thd import harmonics, thd_of
from measure.window import whole_cycles, window_average

FINE_GRID = "dc vxc -8 8 0.5 vyc -8 8 0.5"
SURFACE_POINT = (7.0, -5.0)
SPECTRUM_FREQUENCY = 1e6
SPECTRUM_CYCLES = 200
SPECTRUM_SETTLE = 3e-6
TRANSISTOR_SPECTRUM_STOP = 8e-6
DEMOD_FREQUENCIES = (10e3, 31.6e3, 100e3, 316e3, 1e6)
DEMOD_PEAKS = (8.0, 4.0)
DEMOD_CYCLES = 12
DEMOD_SETTLE_CYCLES = 2
POINTS_PER_CYCLE = 500


def output_at(session, x, y):
    """Return the DC output current at one input point, in A."""
    session.command(f"alter vxc dc={x}")
    session.command(f"alter vyc dc={y}")
    session.command("op")
    value = session.vector("i(vmeas)")
    session.command("alter vxc dc=0")
    session.command("alter vyc dc=0")
    return value


def transient(session, path, x_sine, y_sine, stop, step):
    """Run a transient with sine terms [offset, peak, frequency, phase] on xc and yc."""
    for source, (offset, peak, frequency, phase) in (("vxc", x_sine), ("vyc", y_sine)):
        session.command(f"alter @{source}[sin] = [ {offset} {peak} {frequency} 0 0 {phase} ]")
    session.command(f"tran {step} {stop} 0 {step}")
    session.command("let iout = i(vmeas)")
    session.command("settype notype iout")
    session.command(f"write {path} iout")
    wave = read_raw(path)
    return np.real(wave["time"]), np.real(wave["iout"])


def spectrum_figures(time, iout, start):
    amplitudes = harmonics(time, iout, SPECTRUM_FREQUENCY, start)
    return amplitudes, thd_of(amplitudes)


def surface(corner):
    # Take one point off the 9 x 9 grid on the transistors
    point = output_at(corner.session, *SURFACE_POINT)

    # Sweep the model on the fine grid
    load_model(corner)
    sweep_grid(corner.session, corner.folder / "model_fine.raw", sweep=FINE_GRID)
    fine = read_raw(corner.folder / "model_fine.raw")
    if len(fine["x"]) != 33 * 33:
        raise ValueError(f"the fine grid has {len(fine['x'])} points, not {33 * 33}")
    fit = fit_surface(fine["x"], fine["y"], fine["iout"])
    model_point = grid_point(fine["x"], fine["y"], fine["iout"], SURFACE_POINT[0] * 1e-6,
                             SURFACE_POINT[1] * 1e-6)

    print_parameters(corner)
    print(f"surface_points = {len(fine['x'])}")
    print(f"surface_linearity_pct_fs = {fit.linearity_pct_fs:.6g}")
    print(f"surface_worst_x_ua = {fit.worst_point[0] * 1e6:.3g}")
    print(f"surface_worst_y_ua = {fit.worst_point[1] * 1e6:.3g}")
    print(f"surface_gain_ratio = {fit.gain_ratio:.6g}")
    print(f"point_x_ua = {SURFACE_POINT[0]:g}")
    print(f"point_y_ua = {SURFACE_POINT[1]:g}")
    print(f"point_transistor_ua = {point * 1e6:.6g}")
    print(f"point_model_ua = {model_point * 1e6:.6g}")
    print(f"point_difference_pct_fs = {100 * (model_point - point) / FULL_SCALE:.4g}")


def spectrum(corner):
    # Run the short transient of the THD row on the transistors
    period = 1 / SPECTRUM_FREQUENCY
    step = period / POINTS_PER_CYCLE
    print("records: transistor transient", flush=True)
    time, iout = transient(corner.session, corner.folder / "transistor_thd.raw",
                           (8, 0, SPECTRUM_FREQUENCY, 0), (0, 8, SPECTRUM_FREQUENCY, 0),
                           TRANSISTOR_SPECTRUM_STOP, step)
    _, transistor_thd = spectrum_figures(time, iout, SPECTRUM_SETTLE)

    # Run the long transient on the model
    load_model(corner)
    print("records: model transient", flush=True)
    time, iout = transient(corner.session, corner.folder / "model_thd.raw",
                           (8, 0, SPECTRUM_FREQUENCY, 0), (0, 8, SPECTRUM_FREQUENCY, 0),
                           SPECTRUM_SETTLE + SPECTRUM_CYCLES * period, step)
    amplitudes, model_thd = spectrum_figures(time, iout, SPECTRUM_SETTLE)

    print_parameters(corner)
    print(f"spectrum_cycles = {SPECTRUM_CYCLES}")
    print(f"fundamental_ua = {amplitudes[0] * 1e6:.6g}")
    for order, amplitude in enumerate(amplitudes[1:6], start=2):
        level = 20 * np.log10(max(amplitude, 1e-30) / amplitudes[0])
        print(f"harmonic_{order}_dbc = {level:.4g}")
    print(f"model_thd_pct = {model_thd:.6g}")
    print(f"transistor_thd_pct = {transistor_thd:.6g}")
    print(f"thd_difference_pct = {model_thd - transistor_thd:.4g}")


def demod_average(corner, name, frequency, peak, phase):
    period = 1 / frequency
    stop = (DEMOD_SETTLE_CYCLES + DEMOD_CYCLES) * period
    time, iout = transient(corner.session, corner.folder / f"{name}.raw",
                           (0, peak, frequency, 0), (0, peak, frequency, phase),
                           stop, period / POINTS_PER_CYCLE)
    start, end = whole_cycles(time, DEMOD_SETTLE_CYCLES * period, frequency)
    return window_average(time, iout, start, end)


def demod_reference(grid):
    """Return the gain ratio and zero-input output from a DC grid."""
    return gain_ratio(grid["x"], grid["y"], grid["iout"]), zero_output(grid["x"], grid["y"], grid["iout"])


def demodulation(corner):
    # Take the one point of the demodulation rows on the transistors
    print("records: transistor demodulation at 1 MHz", flush=True)
    gain, zero = demod_reference(corner.grid)
    transistor = demod_average(corner, "transistor_inphase", 1e6, 8.0, 0) / (INPHASE_AVERAGE * gain)

    # Sweep the model over frequency and amplitude
    load_model(corner)
    sweep_grid(corner.session, corner.folder / "model_grid.raw")
    model_gain, model_zero = demod_reference(read_raw(corner.folder / "model_grid.raw"))
    print_parameters(corner)
    ratios = {}
    for peak in DEMOD_PEAKS:
        scale = (peak / 8.0) ** 2
        for frequency in DEMOD_FREQUENCIES:
            label = f"{frequency / 1e3:g}k_{peak:g}u".replace(".", "p")
            print(f"records: model at {frequency:g} Hz, {peak:g} uA peak", flush=True)
            inphase = demod_average(corner, f"model_inphase_{label}", frequency, peak, 0)
            quadrature = demod_average(corner, f"model_quadrature_{label}", frequency, peak, 90)
            ratios[frequency, peak] = inphase / (INPHASE_AVERAGE * scale * model_gain)
            print(f"inphase_ratio_{label} = {ratios[frequency, peak]:.6g}")
            print(f"quadrature_pct_fs_{label} = {100 * abs(quadrature - model_zero) / FULL_SCALE:.4g}")
    print(f"point_transistor_inphase_ratio = {transistor:.6g}")
    print(f"point_model_inphase_ratio = {ratios[1e6, 8.0]:.6g}")
    print(f"point_difference = {ratios[1e6, 8.0] - transistor:.4g}")
    print(f"transistor_zero_na = {zero * 1e9:.5g}")


RECORDS = {"surface": surface, "spectrum": spectrum, "demodulation": demodulation}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.records",
                                     description="A long record on the model fitted at this corner.")
    parser.add_argument("record", choices=sorted(RECORDS))
    arguments = parser.parse_args(argv)
    try:
        corner = fit_corner(os.environ)
        RECORDS[arguments.record](corner)
    except (NgspiceError, RawFileError, RuntimeError, ValueError, OSError) as error:
        print(f"measure.records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

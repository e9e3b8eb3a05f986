# Model fit and check at one corner

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.harness import ROOT, harness_deck, start_session
from measure.model import BENCH_RESISTANCE, fit_grid_file, fit_pole_file, model_error_pct_fs
from measure.ngshared import NgspiceError, Session
from measure.rawfile import RawFileError, read_raw
from measure.surface import BIAS_CURRENT, FULL_SCALE

MODEL_LIBRARY = ROOT / "build" / "tsuga_quad.osdi"
INPUT_PINS = ("xp", "xn", "yp", "yn")
BIAS_RESISTANCE = 5e3
CODE_PINS = ("code4", "code3", "code2", "code1", "code0")
GRID = "dc vxc -8 8 2 vyc -8 8 2"
SWEEP = "ac dec 40 10k 2g"

# The sine terms serve the records' transients and leave dc, op and ac alone
SOURCES = ["Vdd vdd 0 {vdd}",
           "Vxc xc 0 dc 0 sin(0 0 1meg)",
           "Vyc yc 0 dc 0 ac 1 sin(0 0 1meg)"]


def transistor_deck(header, netlist):
    return harness_deck("tsuga-quad model fit, transistors", header, netlist, SOURCES)


def model_deck(header, parameters):
    """Return the compiled model, with the fitted parameters, in the same harness."""
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return ["* tsuga-quad model fit, model",
            f".include {header}",
            ".subckt tsuga_quad vdd vss i1 xp xn yp yn out code4 code3 code2 code1 code0 idac vbs vcn",
            "Nmodel vdd vss i1 xp xn yp yn out code4 code3 code2 code1 code0 fitted",
            f".model fitted tsuga_quad {values}",
            ".ends tsuga_quad",
            f".include {ROOT / 'bench' / 'harness.spice'}",
            *SOURCES,
            ".end"]


def sweep_grid(session, path, extra=(), sweep=GRID):
    """Run the grid and write x, y, iout and any extra vectors to a raw file."""
    session.command("alter vxc dc=0")
    session.command(sweep)
    session.command("let x = v(xc)*1e-6")
    session.command("let y = v(yc)*1e-6")
    session.command("let iout = i(vmeas)")
    session.command("settype notype x y iout")
    session.command(f"write {path} x y iout {' '.join(extra)}")


def sweep_ac(session, path):
    """Run the AC sweep from y with x = 8 uA DC and write the output current."""
    session.command("alter vxc dc=8")
    session.command(SWEEP)
    session.command("let iout = i(vmeas)")
    session.command("settype notype iout")
    session.command(f"write {path} iout")
    session.command("alter vxc dc=0")


def output_at_code(session, code, vdd):
    """Return the output current at x = y = 0 with a trim code."""
    for bit, pin in enumerate(CODE_PINS):
        level = vdd if code >> (4 - bit) & 1 else 0.0
        session.command(f"alter v{pin} dc={level}")
    session.command("op")
    return session.vector("i(vmeas)")


def pin_fit(grid, vdd):
    """Return the input pin voltage at zero current and the pin resistance, by least squares."""
    voltages, currents = [], []
    for pin, sign, control in (("xp", 1, "x"), ("xn", -1, "x"), ("yp", 1, "y"), ("yn", -1, "y")):
        voltage = np.real(grid[f"v({pin})"])
        voltages.append(voltage)
        currents.append(8e-6 + sign * 0.5 * grid[control] + (vdd - voltage) / BENCH_RESISTANCE)
    slope, intercept = np.polyfit(np.concatenate(currents), np.concatenate(voltages), 1)
    if slope <= 0:
        raise ValueError(f"input pin resistance {slope:g} ohm is not positive")
    return float(intercept), float(slope)


def supply_current(grid, vdd):
    """Return the circuit's own supply current at x = y = 0, less what the bench sources draw."""
    centre = np.flatnonzero((np.abs(grid["x"]) < 1e-9) & (np.abs(grid["y"]) < 1e-9))
    if len(centre) != 1:
        raise ValueError("the grid has no single point at x = y = 0")
    point = centre[0]
    bench = BIAS_CURRENT + 4 * 8e-6
    for pin in INPUT_PINS:
        bench += (vdd - grid[f"v({pin})"][point]) / BENCH_RESISTANCE
    return float(-grid["i(vdd)"][point] - bench)


@dataclass
class Corner:
    session: Session
    folder: Path
    header: str
    vdd: float
    parameters: dict
    fit: object
    grid: object


def fit_corner(environment):
    """Simulate the transistors at this corner, fit the model and leave the circuit loaded."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        if not environment.get(name):
            raise RuntimeError(f"{name} is not set")
    if not MODEL_LIBRARY.is_file():
        raise RuntimeError(f"{MODEL_LIBRARY} is missing; build it with make model")
    folder = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    header = environment["SIGNOFF_HEADER"]

    # Simulate the transistors
    print("model: transistor grid, AC sweep and trim step", flush=True)
    session = start_session()
    session.load(transistor_deck(header, environment["SIGNOFF_NETLIST"]))
    pins = [f"v({pin})" for pin in INPUT_PINS]
    sweep_grid(session, folder / "transistor_dc.raw", pins + ["v(i1)", "i(vdd)"])
    sweep_ac(session, folder / "transistor_ac.raw")
    low_code, high_code = output_at_code(session, 0, vdd), output_at_code(session, 31, vdd)
    output_at_code(session, 16, vdd)

    # Fit the transfer to the pin currents, which the model senses
    fit, grid = fit_grid_file(folder / "transistor_dc.raw")
    fp, _ = fit_pole_file(folder / "transistor_ac.raw")
    vin, rin = pin_fit(grid, vdd)
    bias_pin = float(np.mean(grid["v(i1)"]))
    parameters = {
        "g": fit.gain, "kq": fit.kq, "xos": fit.xos, "yos": fit.yos, "ioff": fit.ioff, "fp": fp,
        "lsb": (high_code - low_code) / 31, "vin": vin, "rin": rin,
        "vbias": bias_pin - BIAS_RESISTANCE * BIAS_CURRENT, "rbias": BIAS_RESISTANCE,
        "idd": supply_current(grid, vdd),
    }
    return Corner(session, folder, header, vdd, parameters, fit, grid)


def load_model(corner):
    """Replace the transistors with the compiled model and the fitted parameters."""
    print("model: compiled model", flush=True)
    corner.session.command(f"osdi {MODEL_LIBRARY}")
    corner.session.load(model_deck(corner.header, corner.parameters))


def print_parameters(corner):
    parameters = corner.parameters
    print(f"gain = {parameters['g']:.7g}")
    print(f"kq = {parameters['kq']:.7g}")
    print(f"xos_na = {parameters['xos'] * 1e9:.7g}")
    print(f"yos_na = {parameters['yos'] * 1e9:.7g}")
    print(f"ioff_na = {parameters['ioff'] * 1e9:.7g}")
    print(f"fp_mhz = {parameters['fp'] / 1e6:.7g}")
    print(f"lsb_na = {parameters['lsb'] * 1e9:.7g}")
    print(f"vin_v = {parameters['vin']:.7g}")
    print(f"rin_kohm = {parameters['rin'] / 1e3:.7g}")
    print(f"vbias_v = {parameters['vbias']:.7g}")
    print(f"idd_ua = {parameters['idd'] * 1e6:.7g}")
    print(f"fit_residual_pct_fs = {100 * np.max(np.abs(corner.fit.residuals)) / FULL_SCALE:.6g}")


def run(environment):
    corner = fit_corner(environment)

    # Run the compiled model over the same grid and sweep
    load_model(corner)
    sweep_grid(corner.session, corner.folder / "model_dc.raw")
    sweep_ac(corner.session, corner.folder / "model_ac.raw")
    model_grid = read_raw(corner.folder / "model_dc.raw")
    model_fp, _ = fit_pole_file(corner.folder / "model_ac.raw")
    if not (np.allclose(model_grid["x"], corner.grid["x"]) and np.allclose(model_grid["y"], corner.grid["y"])):
        raise ValueError("the model grid does not match the transistor grid")

    # Report
    print_parameters(corner)
    print(f"model_fp_mhz = {model_fp / 1e6:.6g}")
    print(f"model_error_pct_fs = {model_error_pct_fs(corner.grid['iout'], model_grid['iout']):.6g}")


def main():
    try:
        run(os.environ)
    except (NgspiceError, RawFileError, RuntimeError, ValueError, OSError) as error:
        print(f"measure.modelrun: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

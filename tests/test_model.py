# Model fit tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_raw  # noqa: E402
from measure.model import (fit_grid_file, fit_pole, fit_pole_file, fit_transfer,  # noqa: E402
                           model_error_pct_fs, transfer)
from measure.rawfile import RawFileError  # noqa: E402

KNOWN = {"gain": 1.07, "kq": -0.012, "xos": 90e-9, "yos": -40e-9, "ioff": 25e-9}


def known_grid(**changes):
    values = dict(KNOWN, **changes)
    x, y = (grid.ravel() for grid in np.meshgrid(make_raw.GRID, make_raw.GRID, indexing="ij"))
    return x, y, transfer(x, y, **values)


@pytest.mark.parametrize("changes", [{}, {"gain": -1.07}, {"kq": 0.02, "xos": -150e-9},
                                     {"yos": 200e-9, "ioff": -60e-9}])
def test_known_surface_recovered(changes):
    expected = dict(KNOWN, **changes)
    fit = fit_transfer(*known_grid(**changes))
    assert fit.gain == pytest.approx(expected["gain"], rel=1e-6)
    assert fit.kq == pytest.approx(expected["kq"], abs=1e-6)
    assert fit.xos == pytest.approx(expected["xos"], abs=1e-12)
    assert fit.yos == pytest.approx(expected["yos"], abs=1e-12)
    assert fit.ioff == pytest.approx(expected["ioff"], abs=1e-12)
    assert np.max(np.abs(fit.residuals)) < 1e-13


def test_sensed_inputs_are_fitted():
    x, y, iout = known_grid()
    shift = 1.5e-9 * np.sin(np.arange(len(x)))
    sensed_iout = transfer(x + shift, y - shift, **KNOWN)
    fit = fit_transfer(x, y, sensed_iout, sensed=(x + shift, y - shift))
    assert fit.gain == pytest.approx(KNOWN["gain"], rel=1e-6)
    assert fit.xos == pytest.approx(KNOWN["xos"], abs=1e-12)


def test_missing_point_raises():
    x, y, iout = known_grid()
    with pytest.raises(ValueError, match="1 missing"):
        fit_transfer(x[:-1], y[:-1], iout[:-1])


def test_repeated_point_raises():
    x, y, iout = known_grid()
    x[3], y[3] = x[4], y[4]
    with pytest.raises(ValueError, match="repeat"):
        fit_transfer(x, y, iout)


def test_nan_raises():
    x, y, iout = known_grid()
    iout[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        fit_transfer(x, y, iout)


@pytest.mark.parametrize("pole", [4e6, 21e6, 80e6])
def test_single_pole_recovered(pole):
    frequency = np.logspace(4, np.log10(2e9), 214)
    response = 0.4 / (1 + 1j * frequency / pole)
    fitted, low = fit_pole(frequency, response)
    assert fitted == pytest.approx(pole, rel=1e-6)
    assert low == pytest.approx(0.4, rel=1e-6)


def test_pole_ignores_later_poles_past_the_band():
    frequency = np.logspace(4, np.log10(2e9), 214)
    response = 1 / ((1 + 1j * frequency / 20e6) * (1 + 1j * frequency / 2e9))
    fitted, _ = fit_pole(frequency, response)
    assert fitted == pytest.approx(20e6, rel=0.02)


def test_pole_outside_sweep_raises():
    frequency = np.logspace(4, 7, 121)
    with pytest.raises(ValueError, match="never falls"):
        fit_pole(frequency, 1 / (1 + 1j * frequency / 1e9))


def test_model_error_picks_the_worst_point_either_way():
    transistor = np.array([1.0, 2.0, 3.0]) * 1e-6
    assert model_error_pct_fs(transistor, transistor + [0, 0.032e-6, -0.064e-6]) == pytest.approx(2.0)
    assert model_error_pct_fs(transistor, transistor + [-0.064e-6, 0.032e-6, 0]) == pytest.approx(2.0)


def test_grid_file_round_trip(tmp_path):
    x, y, iout = known_grid()
    path = make_raw.write_raw(tmp_path / "grid.raw", [("DC sweep", {"x": x, "y": y, "iout": iout})])
    fit, _ = fit_grid_file(path)
    assert fit.gain == pytest.approx(KNOWN["gain"], rel=1e-6)


def test_grid_file_missing_point_raises(tmp_path):
    x, y, iout = (values[1:] for values in known_grid())
    path = make_raw.write_raw(tmp_path / "grid.raw", [("DC sweep", {"x": x, "y": y, "iout": iout})])
    with pytest.raises(ValueError, match="missing"):
        fit_grid_file(path)


@pytest.mark.parametrize("damage", ["truncate", "header"])
def test_garbled_grid_file_raises(tmp_path, damage):
    x, y, iout = known_grid()
    path = make_raw.write_raw(tmp_path / "grid.raw", [("DC sweep", {"x": x, "y": y, "iout": iout})])
    data = path.read_bytes()
    if damage == "truncate":
        path.write_bytes(data[:-40])
    else:
        path.write_bytes(data.replace(b"No. Points: 81", b"No. Points: eighty"))
    with pytest.raises(RawFileError):
        fit_grid_file(path)


def test_pole_file(tmp_path):
    frequency = np.logspace(4, np.log10(2e9), 214)
    response = 0.4 / (1 + 1j * frequency / 21e6)
    path = make_raw.write_raw(tmp_path / "ac.raw", [("AC Analysis",
                                                    {"frequency": frequency + 0j, "iout": response})])
    fitted, _ = fit_pole_file(path)
    assert fitted == pytest.approx(21e6, rel=1e-6)


def test_pole_file_needs_ac(tmp_path):
    frequency = np.logspace(4, np.log10(2e9), 214)
    path = make_raw.write_raw(tmp_path / "ac.raw", [("AC Analysis",
                                                    {"frequency": frequency, "iout": frequency})])
    with pytest.raises(ValueError, match="not an AC"):
        fit_pole_file(path)

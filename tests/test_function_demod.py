# Four-quadrant and demodulation tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_raw  # noqa: E402
from measure.demod import demodulate, zero_output  # noqa: E402
from measure.function import QUADRANTS, quadrant_averages, quadrant_error_pct  # noqa: E402
from measure.rawfile import RawFileError  # noqa: E402

FULL_SCALE = 3.2e-6
FUNCTION_NAMES = ["quadrant_pp_ua", "quadrant_pn_ua", "quadrant_nn_ua", "quadrant_np_ua",
                  "quadrant_error_pct"]
DEMOD_NAMES = ["gain_ratio", "inphase_ratio", "quadrature_pct_fs"]


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    lines = result.stdout.splitlines()
    pairs = [line.split(" = ") for line in lines]
    assert all(len(pair) == 2 for pair in pairs), result.stdout
    return {name: float(value) for name, value in pairs}, [name for name, _ in pairs]


def levels(deviations_pct):
    return make_raw.QUADRANT_IDEALS + np.array(deviations_pct) * FULL_SCALE / 100


def test_quadrant_table():
    assert [name for name, _, _, _ in QUADRANTS] == ["pp", "pn", "nn", "np"]
    for (_, start, stop, ideal), edge, expected in zip(QUADRANTS, make_raw.QUADRANT_EDGES,
                                                       make_raw.QUADRANT_IDEALS):
        assert stop == pytest.approx(edge + 1e-6, rel=1e-12)
        assert stop - start == pytest.approx(200e-9, rel=1e-9)
        assert ideal == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("overshoot", [0.0, 0.3, 2.0])
def test_exact_output(overshoot):
    time, iout = make_raw.quadrant_wave(overshoot=overshoot)
    assert np.diff(time).min() < 0.6 * np.diff(time).max()
    averages = quadrant_averages(time, iout)
    for name, _, _, ideal in QUADRANTS:
        assert averages[name] == pytest.approx(ideal, abs=1e-10)
    assert quadrant_error_pct(averages) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("deviations", [
    (10, 0, -6, 0),
    (-6, 0, 10, 0),
    (0, -10, 0, 6),
    (0, 6, 0, -10),
    (10, -6, 0, 0),
    (0, 0, -6, 10),
])
def test_worst_quadrant(deviations):
    time, iout = make_raw.quadrant_wave(levels(deviations))
    averages = quadrant_averages(time, iout)
    for (name, _, _, ideal), deviation in zip(QUADRANTS, deviations):
        assert averages[name] == pytest.approx(ideal + deviation * FULL_SCALE / 100, abs=1e-10)
    assert quadrant_error_pct(averages) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("quadrant", range(4))
def test_wrong_sign(quadrant):
    wrong = make_raw.QUADRANT_IDEALS.copy()
    wrong[quadrant] *= -1
    time, iout = make_raw.quadrant_wave(wrong)
    assert quadrant_error_pct(quadrant_averages(time, iout)) == pytest.approx(200.0, abs=0.01)


@pytest.mark.parametrize("scale, expected", [(0.5, 50.0), (2.0, 100.0), (0.0, 100.0)])
def test_wrong_size(scale, expected):
    time, iout = make_raw.quadrant_wave(make_raw.QUADRANT_IDEALS * scale)
    assert quadrant_error_pct(quadrant_averages(time, iout)) == pytest.approx(expected, abs=0.01)


def test_short_transient_raises():
    time, iout = make_raw.quadrant_wave()
    keep = time <= 18.9e-6
    with pytest.raises(ValueError, match="outside"):
        quadrant_averages(time[keep], iout[keep])


@pytest.mark.parametrize("ascii", [False, True])
def test_function_command_line(tmp_path, ascii):
    path = make_raw.function_file(tmp_path, levels((-6, 0, 10, 0)), ascii=ascii)
    result = run("measure.function", path)
    assert result.returncode == 0, result.stderr
    values, names = figures(result)
    assert names == FUNCTION_NAMES
    expected = [3.2 - 0.192, -3.2, 3.2 + 0.32, -3.2, 10.0]
    for name, value in zip(FUNCTION_NAMES, expected):
        assert values[name] == pytest.approx(value, abs=1e-4)


def test_function_command_line_failures(tmp_path):
    path = make_raw.function_file(tmp_path)
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(path.read_bytes()[:-100])
    time, iout = make_raw.quadrant_wave()
    keep = time <= 18.9e-6
    short = make_raw.write_raw(tmp_path / "short.raw", [("Transient Analysis",
                                                         {"time": time[keep], "iout": iout[keep]})])
    other = make_raw.write_raw(tmp_path / "other.raw", [("Transient Analysis",
                                                         {"time": time, "v(out)": iout})])
    for target, message in [(tmp_path / "absent.raw", "absent.raw"), (truncated, "bytes"),
                            (short, "outside"), (other, "iout")]:
        result = run("measure.function", target)
        assert result.returncode == 1
        assert result.stdout == ""
        assert result.stderr.startswith("measure.function: ") and message in result.stderr


def test_zero_output():
    x, y, iout = make_raw.demod_grid(offset=50e-9)
    assert zero_output(x * (1 + 1e-9) + 1e-20, y, iout) == pytest.approx(50e-9, rel=1e-9)
    keep = (x != 0) | (y != 0)
    with pytest.raises(ValueError, match="x = y = 0"):
        zero_output(x[keep], y[keep], iout[keep])


@pytest.mark.parametrize("quadrature", [-270e-9, 370e-9])
def test_known_demodulation(tmp_path, quadrature):
    folder = make_raw.demod_files(tmp_path, gain=1.05, offset=50e-9, inphase=1.68e-6,
                                  quadrature=quadrature)
    result = demodulate(folder)
    assert list(result) == DEMOD_NAMES
    assert result["gain_ratio"] == pytest.approx(1.05, rel=1e-9)
    assert result["inphase_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert result["quadrature_pct_fs"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("gain, inphase, quadrature, expected", [
    (1.05, 0.84e-6, 50e-9, (1.05, 0.5, 0.0)),
    (1.05, 3.36e-6, 50e-9, (1.05, 2.0, 0.0)),
    (1.05, -1.68e-6, 50e-9, (1.05, -1.0, 0.0)),
    (-1.05, -1.68e-6, -110e-9, (-1.05, 1.0, 5.0)),
    (-1.05, 1.68e-6, 210e-9, (-1.05, -1.0, 5.0)),
    (0.525, 0.84e-6, 690e-9, (0.525, 1.0, 20.0)),
])
def test_signs_and_scales(tmp_path, gain, inphase, quadrature, expected):
    folder = make_raw.demod_files(tmp_path, gain=gain, inphase=inphase, quadrature=quadrature)
    result = demodulate(folder)
    assert result["gain_ratio"] == pytest.approx(expected[0], rel=1e-9)
    assert result["inphase_ratio"] == pytest.approx(expected[1], abs=1e-3)
    assert result["quadrature_pct_fs"] == pytest.approx(expected[2], abs=0.01)


def test_demod_failures_raise(tmp_path):
    folder = make_raw.demod_files(tmp_path / "center", center=False)
    with pytest.raises(ValueError, match="x = y = 0"):
        demodulate(folder)

    # Truncate one transient
    folder = make_raw.demod_files(tmp_path / "truncated")
    path = folder / "demod_quadrature.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RawFileError, match="bytes"):
        demodulate(folder)

    # Remove one file
    folder = make_raw.demod_files(tmp_path / "missing")
    (folder / "demod_inphase.raw").unlink()
    with pytest.raises(FileNotFoundError):
        demodulate(folder)


@pytest.mark.parametrize("ascii", [False, True])
def test_demod_command_line(tmp_path, ascii):
    folder = make_raw.demod_files(tmp_path, quadrature=-270e-9, ascii=ascii)
    result = run("measure.demod", folder)
    assert result.returncode == 0, result.stderr
    values, names = figures(result)
    assert names == DEMOD_NAMES
    assert values["gain_ratio"] == pytest.approx(1.05, rel=1e-5)
    assert values["inphase_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert values["quadrature_pct_fs"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("case", ["grid", "inphase", "quadrature", "truncated", "center",
                                  "folder"])
def test_demod_command_line_failures(tmp_path, case):
    folder = make_raw.demod_files(tmp_path, center=case != "center")
    if case in ("grid", "inphase", "quadrature"):
        (folder / f"demod_{case}.raw").unlink()
    elif case == "truncated":
        path = folder / "demod_grid.raw"
        path.write_bytes(path.read_bytes()[:-30])
    elif case == "folder":
        folder = tmp_path / "absent"
    result = run("measure.demod", folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("measure.demod: ")


# Voltage-mode grids in volts, judged with their full-scale input
@pytest.mark.parametrize("quadrature", [-270e-9, 370e-9])
def test_voltage_grid(tmp_path, quadrature):
    folder = make_raw.demod_files(tmp_path, gain=0.9, inphase=0.9 * 1.6e-6 + 50e-9,
                                  quadrature=quadrature, input_full_scale=0.4)
    result = demodulate(folder, input_full_scale=0.4)
    assert result["gain_ratio"] == pytest.approx(0.9, rel=1e-9)
    assert result["inphase_ratio"] == pytest.approx(1.0 + 50e-9 / (0.9 * 1.6e-6), abs=1e-3)
    assert result["quadrature_pct_fs"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("grid_scale, option", [(0.4, 8e-6), (0.4, 0.2), (0.4, 0.8), (0.2, 0.4),
                                                (None, 0.4)])
def test_full_scale_must_match_grid(tmp_path, grid_scale, option):
    folder = make_raw.demod_files(tmp_path, input_full_scale=grid_scale)
    with pytest.raises(ValueError, match="not the full-scale input"):
        demodulate(folder, input_full_scale=option)


@pytest.mark.parametrize("option", [0.0, -0.4, float("nan")])
def test_full_scale_must_be_positive(tmp_path, option):
    folder = make_raw.demod_files(tmp_path, input_full_scale=0.4)
    with pytest.raises(ValueError, match="not positive"):
        demodulate(folder, input_full_scale=option)


def test_voltage_command_line(tmp_path):
    folder = make_raw.demod_files(tmp_path, gain=1.1, inphase=1.1 * 1.6e-6 * 0.95,
                                  quadrature=50e-9 - 160e-9, input_full_scale=0.4)
    result = run("measure.demod", folder, "--input-full-scale", 0.4)
    assert result.returncode == 0, result.stderr
    values, names = figures(result)
    assert names == DEMOD_NAMES
    assert values["gain_ratio"] == pytest.approx(1.1, rel=1e-5)
    assert values["inphase_ratio"] == pytest.approx(0.95, abs=1e-3)
    assert values["quadrature_pct_fs"] == pytest.approx(5.0, abs=0.01)

    # The current-mode default does not fit a grid in volts
    result = run("measure.demod", folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "full-scale input" in result.stderr

# Voltage-mode linearity and gain tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_raw  # noqa: E402
from measure.linearity_v import analyse, bench_constant, input_currents, law_gain  # noqa: E402

NAMES = ["linearity_pct_fs", "gain_ratio", "feedthrough_x_pct_fs", "feedthrough_y_pct_fs",
         "replica_kohm", "i1_ua"]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.linearity_v", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(result):
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    assert all(len(pair) == 2 for pair in pairs), result.stdout
    return {name: float(value) for name, value in pairs}, [name for name, _ in pairs]


def constant(value):
    return np.full(81, value)


def test_law():
    # 25 kOhm and 100 Ohm of source give 20 uA/V a side pair, 3.1745 uA at 0.4 V by 0.4 V
    assert law_gain(25e3, 10e-6) == pytest.approx(1 / (8 * 25100 ** 2 * 10e-6), rel=1e-12)
    assert 0.16 * law_gain(25e3, 10e-6) == pytest.approx(3.1745e-6, rel=1e-4)
    x, y = input_currents([0.4, -0.2], [0.1, 0.4], 24900.0)
    assert x == pytest.approx([8e-6, -4e-6], rel=1e-12)
    assert y == pytest.approx([2e-6, 8e-6], rel=1e-12)


@pytest.mark.parametrize("gain, resistance, bias", [
    (1.1, 25e3, 10e-6),
    (0.9, 28e3, 10e-6),
    (1.05, 22e3, 11e-6),
    (-1.1, 25e3, 10e-6),
])
def test_gain_against_the_law(gain, resistance, bias):
    vx, vy, iout = make_raw.voltage_grid(gain, resistance, bias)
    result = analyse(vx, vy, iout, constant(resistance), constant(bias))
    assert list(result) == NAMES
    assert result["gain_ratio"] == pytest.approx(gain, rel=1e-9)
    assert result["linearity_pct_fs"] < 1e-6
    assert result["replica_kohm"] == pytest.approx(resistance / 1e3, rel=1e-12)
    assert result["i1_ua"] == pytest.approx(bias * 1e6, rel=1e-12)

    # A slope of 2e-7 A/V gives 80 nA at 0.4 V, 2.5% of the 3.2 uA full scale
    assert result["feedthrough_x_pct_fs"] == pytest.approx(2.5, rel=1e-6)
    assert result["feedthrough_y_pct_fs"] == pytest.approx(3.75, rel=1e-6)


def test_gain_follows_the_replica_and_i1():
    vx, vy, iout = make_raw.voltage_grid(1.0, 25e3, 10e-6)
    higher = analyse(vx, vy, iout, constant(25e3 * 1.1 + 10), constant(10e-6))
    assert higher["gain_ratio"] == pytest.approx(1.21, rel=1e-9)
    doubled = analyse(vx, vy, iout, constant(25e3), constant(20e-6))
    assert doubled["gain_ratio"] == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("first, last", [(3.0, -1.0), (-1.0, 3.0), (-3.0, 1.0), (1.0, -3.0)])
def test_worst_residual_in_percent_of_full_scale(first, last):
    vx, vy, iout = make_raw.voltage_grid(1.0, 22e3, 10e-6)
    iout = iout + make_raw.bump_pattern(first, last) * make_raw.FULL_SCALE / 100
    result = analyse(vx, vy, iout, constant(22e3), constant(10e-6))
    assert result["linearity_pct_fs"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("values, message", [
    (np.linspace(25e3, 25.1e3, 81), "moves"),
    (constant(-25e3), "positive"),
    (constant(0.0), "positive"),
    (np.where(np.arange(81) == 40, np.nan, 25e3), "NaN"),
    (np.array([]), "empty"),
    (constant(25e3) + 0j, "real"),
])
def test_bad_bench_constant_raises(values, message):
    with pytest.raises(ValueError, match=message):
        bench_constant(values, "rrep")


def test_bad_i1_raises():
    vx, vy, iout = make_raw.voltage_grid()
    with pytest.raises(ValueError, match="i1"):
        analyse(vx, vy, iout, constant(25e3), constant(-10e-6))


@pytest.mark.parametrize("ascii", [False, True])
def test_command_line(tmp_path, ascii):
    path = make_raw.voltage_grid_file(tmp_path, ascii=ascii, gain=0.95, resistance=28e3,
                                      first_pct=2.0, last_pct=-1.0)
    result = run(path)
    assert result.returncode == 0, result.stderr
    values, names = figures(result)
    assert names == NAMES
    assert values["linearity_pct_fs"] == pytest.approx(2.0, abs=1e-4)
    assert values["replica_kohm"] == pytest.approx(28.0, rel=1e-6)
    assert values["i1_ua"] == pytest.approx(10.0, rel=1e-6)

    # Corner residuals shift the gain by their four-corner sum
    corners = make_raw.bump_pattern(2.0, -1.0).reshape(9, 9) * 3.2e-6 / 100
    shift = (corners[8, 8] - corners[8, 0] - corners[0, 8] + corners[0, 0]) / 4
    assert values["gain_ratio"] == pytest.approx(
        0.95 + shift / (0.16 * make_raw.law_gain(28e3)), rel=1e-5)


@pytest.mark.parametrize("case, message", [
    ("absent", "absent.raw"),
    ("truncated", "bytes"),
    ("replica", "rrep"),
    ("i1", "i1"),
    ("moving", "moves"),
])
def test_command_line_failures(tmp_path, case, message):
    path = make_raw.voltage_grid_file(tmp_path)
    if case == "absent":
        path = tmp_path / "absent.raw"
    elif case == "truncated":
        path.write_bytes(path.read_bytes()[:-100])
    elif case in ("replica", "i1"):
        vx, vy, iout = make_raw.voltage_grid()
        vectors = {"vx": vx, "vy": vy, "iout": iout, "i1": constant(10e-6),
                   "rrep": constant(25e3)}
        del vectors["rrep" if case == "replica" else "i1"]
        make_raw.write_raw(path, [("DC transfer characteristic", vectors)])
    elif case == "moving":
        path = make_raw.voltage_grid_file(tmp_path, replica=np.linspace(25e3, 26e3, 81))
    result = run(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("measure.linearity_v: ") and message in result.stderr

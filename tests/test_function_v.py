# Voltage-mode four-quadrant and recovery tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_raw  # noqa: E402
from measure.function_v import (QUADRANTS, RETURN_EDGE, analyse, quadrant_errors,  # noqa: E402
                                recovery_time)

NAMES = ["quadrant_pp_ua", "quadrant_pn_ua", "quadrant_nn_ua", "quadrant_np_ua",
         "law_full_scale_ua", "quadrant_error_pct", "overload_ua", "settled_ua", "recovery_us"]
SCALE = 0.16 * make_raw.law_gain()
BAND = 0.15 * SCALE


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.function_v", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(result):
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    assert all(len(pair) == 2 for pair in pairs), result.stdout
    return {name: float(value) for name, value in pairs}, [name for name, _ in pairs]


def bias(time):
    return 10e-6 * np.clip(time / 10e-6, 0, 1)


def test_quadrant_table():
    assert [(name, sign) for name, _, _, sign in QUADRANTS] == \
        [("pp", 1), ("pn", -1), ("nn", 1), ("np", -1)]
    for (_, start, stop, _), edge in zip(QUADRANTS, make_raw.FUNCTION_V_EDGES):
        assert (start, stop) == pytest.approx((edge + 0.8e-6, edge + 1e-6), rel=1e-12)
    assert RETURN_EDGE == pytest.approx(make_raw.FUNCTION_V_EDGES[-1], rel=1e-12)


def test_exact_output():
    time, iout = make_raw.function_v_wave()
    averages, scale, error = quadrant_errors(time, iout, bias(time), 25e3)
    assert scale == pytest.approx(3.1745e-6, rel=1e-4)
    for (name, _, _, sign) in QUADRANTS:
        assert averages[name] == pytest.approx(sign * scale, rel=1e-9)
    assert error == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("deviations", [(10, 0, -6, 0), (-6, 0, 10, 0), (0, -10, 0, 6),
                                        (0, 6, 0, -10)])
def test_worst_quadrant(deviations):
    levels = make_raw.function_v_levels() * (1 + np.array(deviations) / 100)
    time, iout = make_raw.function_v_wave(levels)
    assert quadrant_errors(time, iout, bias(time), 25e3)[2] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("quadrant", range(4))
def test_wrong_sign(quadrant):
    levels = make_raw.function_v_levels()
    levels[quadrant] *= -1
    time, iout = make_raw.function_v_wave(levels)
    assert quadrant_errors(time, iout, bias(time), 25e3)[2] == pytest.approx(200.0, abs=1e-6)


def test_law_follows_the_replica_and_i1():
    # The same output against twice I1 or a replica 10% high reads as twice or 1.21 times the law
    time, iout = make_raw.function_v_wave()
    assert quadrant_errors(time, iout, 2 * bias(time), 25e3)[2] == pytest.approx(100.0, rel=1e-9)
    assert quadrant_errors(time, iout, bias(time), 27.51e3)[2] == \
        pytest.approx(100 * (1.1 ** 2 - 1), rel=1e-6)


@pytest.mark.parametrize("excursion_time", [0.3e-6, 1.2e-6])
@pytest.mark.parametrize("excursion", [1e-6, -1e-6])
def test_recovery_of_a_known_excursion(excursion_time, excursion):
    # A rectangle of 1 uA leaves the 0.48 uA band until 0.4 ns past its end, from 20 ns averages
    time, iout = make_raw.function_v_wave(excursion=excursion, excursion_time=excursion_time)
    settled, recovery = recovery_time(time, iout, BAND)
    assert settled == pytest.approx(-SCALE, rel=1e-9)
    assert recovery == pytest.approx(excursion_time + 0.4e-9, abs=2e-9)


def test_recovery_ignores_step_alternation():
    # Alternation of 0.6 uA on raw samples exceeds the band at every step and averages out
    time, iout = make_raw.function_v_wave(excursion_time=0.3e-6, alternation=0.6e-6)
    assert recovery_time(time, iout, BAND)[1] == pytest.approx(0.3e-6, abs=3e-9)


def test_recovery_within_band_is_zero():
    time, iout = make_raw.function_v_wave(excursion=0.3e-6)
    assert recovery_time(time, iout, BAND)[1] == 0.0

    # A 0.2 uA band is left while two thirds of a 20 ns window sit on the 0.3 uA rectangle
    assert recovery_time(time, iout, 0.2e-6)[1] == pytest.approx(0.3e-6 - 3.3e-9, abs=2e-9)


def test_unsettled_output_raises():
    time, iout = make_raw.function_v_wave(excursion_time=3.9e-6)
    with pytest.raises(ValueError, match="settled window"):
        recovery_time(time, iout, BAND)
    time, iout = make_raw.function_v_wave()
    with pytest.raises(ValueError, match="band"):
        recovery_time(time, iout, -BAND)
    keep = time <= 23.5e-6
    with pytest.raises(ValueError, match="outside|settled"):
        recovery_time(time[keep], iout[keep], BAND)


def test_moving_replica_raises():
    time, iout = make_raw.function_v_wave()
    with pytest.raises(ValueError, match="moves"):
        analyse(time, iout, bias(time), 25e3 + 1e3 * time / 24e-6, 15)


@pytest.mark.parametrize("ascii", [False, True])
def test_command_line(tmp_path, ascii):
    levels = make_raw.function_v_levels(22e3) * (1 + np.array([0, -8, 0, 4]) / 100)
    path = make_raw.function_v_file(tmp_path, resistance=22e3, ascii=ascii, levels=levels,
                                    excursion_time=0.25e-6)
    result = run(path, "--band-pct", 15)
    assert result.returncode == 0, result.stderr
    values, names = figures(result)
    assert names == NAMES
    scale = 0.16 * make_raw.law_gain(22e3) * 1e6
    recovery = 0.25 + 0.01 - 0.02 * 0.15 * scale
    expected = [scale, -0.92 * scale, scale, -1.04 * scale, scale, 8.0, -4.0, -1.04 * scale,
                recovery]
    for name, value in zip(NAMES, expected):
        assert values[name] == pytest.approx(value, abs=2e-3), name


@pytest.mark.parametrize("case, message", [
    ("absent", "absent.raw"),
    ("truncated", "bytes"),
    ("replica", "rrep"),
    ("short", "outside"),
    ("band", "band-pct"),
])
def test_command_line_failures(tmp_path, case, message):
    path = make_raw.function_v_file(tmp_path)
    arguments = ["--band-pct", 15]
    if case == "absent":
        path = tmp_path / "absent.raw"
    elif case == "truncated":
        path.write_bytes(path.read_bytes()[:-100])
    elif case == "replica":
        time, iout = make_raw.function_v_wave()
        make_raw.write_raw(path, [("Transient Analysis",
                                   {"time": time, "iout": iout, "i1": bias(time)})])
    elif case == "short":
        time, iout = make_raw.function_v_wave()
        keep = time <= 18.9e-6
        make_raw.write_raw(path, [("Transient Analysis",
                                   {"time": time[keep], "iout": iout[keep],
                                    "i1": bias(time[keep]),
                                    "rrep": np.full(keep.sum(), 25e3)})])
    elif case == "band":
        arguments = []
    result = run(path, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr

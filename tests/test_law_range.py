# Product law range tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_raw  # noqa: E402
from measure.law_range import (SCALE_CAP, common_mode_points, label, law_point,  # noqa: E402
                               search_scale)

MICRO = 1e-6

# Share of the corner residual in x^2 y^2 after the bilinear fit on a 9x9 grid
SQUARE_RESIDUAL = 1 - (2 * (1 + 0.75 ** 2 + 0.5 ** 2 + 0.25 ** 2) / 9) ** 2


def surface(scale, bias, gain=1.0, curvature=0.0):
    """Return a 9x9 grid of gain*xy/(2 bias) plus curvature*x^2*y^2 and a small offset."""
    levels = np.linspace(-scale, scale, 9)
    x, y = (values.ravel() for values in np.meshgrid(levels, levels, indexing="ij"))
    iout = gain * x * y / (2 * bias) + curvature * x ** 2 * y ** 2 + 0.01 * x + 20e-9
    return x, y, iout


def curvature_for(limit_scale, bias, limit_pct=4.0):
    """Return the curvature whose linearity error reaches limit_pct exactly at limit_scale."""
    return limit_pct / 100 / (SQUARE_RESIDUAL * 2 * bias * limit_scale ** 2)


def counted(bias, **options):
    calls = []

    def evaluate(scale):
        calls.append(scale)
        return law_point(*surface(scale, bias, **options), bias)
    return evaluate, calls


def test_linearity_and_gain_follow_the_bias():
    bias = 5 * MICRO
    curvature = curvature_for(6.3 * MICRO, bias)
    point = law_point(*surface(6.3 * MICRO, bias, gain=0.9, curvature=curvature), bias)
    assert point.linearity_pct_fs == pytest.approx(4.0, rel=1e-6)
    assert point.scale == pytest.approx(6.3 * MICRO)

    # The curvature cancels in the four-corner product
    assert point.gain == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("guess, most_grids", [
    (0.5, 8), (3.0, 6), (6.0, 2), (6.5, 2), (9.0, 6), (16.0, 10),
])
def test_search_finds_the_known_limit(guess, most_grids):
    print(f"search from {guess} uA", flush=True)
    bias = 7.5 * MICRO
    evaluate, calls = counted(bias, curvature=curvature_for(6.3 * MICRO, bias))
    best, points = search_scale(evaluate, guess * MICRO)
    assert best.scale == pytest.approx(6.0 * MICRO)
    assert best.linearity_pct_fs <= 4.0
    assert points[13].linearity_pct_fs > 4.0
    assert len(calls) == len(set(calls)) <= most_grids


def test_search_stops_at_the_cap():
    evaluate, calls = counted(20 * MICRO, gain=0.95)
    best, _ = search_scale(evaluate, 10 * MICRO)
    assert best.scale == pytest.approx(SCALE_CAP)
    assert best.gain == pytest.approx(0.95, rel=1e-9)
    assert len(calls) == 5


def test_search_fails_below_the_smallest_scale():
    bias = 10 * MICRO
    evaluate, _ = counted(bias, curvature=curvature_for(0.3 * MICRO, bias))
    with pytest.raises(ValueError, match="even at"):
        search_scale(evaluate, 4 * MICRO)


def test_missing_or_foreign_grid_point_raises():
    x, y, iout = surface(8 * MICRO, 10 * MICRO)
    with pytest.raises(ValueError, match="81"):
        law_point(x[1:], y[1:], iout[1:], 10 * MICRO)
    x[40] = 1 * MICRO
    with pytest.raises(ValueError, match="grid point"):
        law_point(x, y, iout, 10 * MICRO)


def test_labels():
    assert [label(level * MICRO) for level in (5, 7.5, 10, 20)] == ["5u", "7p5u", "10u", "20u"]


def common_mode_file(folder, levels=(6, 8, 10), gains=(0.93, 0.95, 0.97), name="cm.raw"):
    plots = []
    for level, gain in zip(levels, gains):
        x, y, iout = surface(8 * MICRO, 10 * MICRO, gain=gain)
        vectors = {"x": x, "y": y, "iout": iout, "common_mode": np.full(81, level * MICRO)}
        plots.append(("DC transfer characteristic", vectors))
    return make_raw.write_raw(Path(folder) / name, plots)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.law_range", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_common_mode_file(tmp_path):
    points = common_mode_points(common_mode_file(tmp_path))
    assert [level for level, _ in points] == pytest.approx([6e-6, 8e-6, 10e-6])
    assert [point.gain for _, point in points] == pytest.approx([0.93, 0.95, 0.97], rel=1e-9)

    # Check the printed figures
    result = run("common-mode", tmp_path / "cm.raw")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["law_gain_cm_6u", "law_lin_cm_6u_pct_fs", "law_gain_cm_8u",
                     "law_lin_cm_8u_pct_fs", "law_gain_cm_10u", "law_lin_cm_10u_pct_fs"]


def test_common_mode_file_failures(tmp_path):
    garbled = common_mode_file(tmp_path, name="garbled.raw")
    garbled.write_bytes(garbled.read_bytes().replace(b"No. Points: 81", b"No. Points: 8l", 1))
    short = common_mode_file(tmp_path, levels=(6, 8), gains=(1, 1), name="short.raw")
    repeated = common_mode_file(tmp_path, levels=(6, 8, 8), name="repeated.raw")
    for path, message in ((garbled, "no. points"), (short, "expected"),
                          (repeated, "twice"), (tmp_path / "absent.raw", "absent")):
        print(f"expecting failure on {path.name}", flush=True)
        with pytest.raises((ValueError, OSError), match=message):
            common_mode_points(path)
        result = run("common-mode", path)
        assert result.returncode != 0 and result.stdout == ""
        assert "measure.law_range:" in result.stderr

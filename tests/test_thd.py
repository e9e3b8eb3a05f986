# THD tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_raw  # noqa: E402
from measure.thd import harmonics, thd_pct  # noqa: E402

FREQUENCY = 1e6
START = 3e-6


@pytest.mark.parametrize("harmonic, ratio, expected, tolerance", [
    (3, 0.01, 1.0, 0.02),
    (3, 0.02, 2.0, 0.02),
    (2, 0.02, 2.0, 0.02),
    (3, 0.0, 0.0, 0.005),
])
def test_known_distortion(harmonic, ratio, expected, tolerance):
    time, signal = make_raw.sine(harmonic=harmonic, ratio=ratio)
    assert thd_pct(time, signal, FREQUENCY, START) == pytest.approx(expected, abs=tolerance)


def test_amplitudes():
    time, signal = make_raw.sine(ratio=0.01)
    amplitudes = harmonics(time, signal, FREQUENCY, START)
    assert len(amplitudes) == 10
    assert amplitudes[0] == pytest.approx(4e-6, rel=1e-3)
    assert amplitudes[2] == pytest.approx(4e-8, rel=2e-2)
    assert max(amplitudes[1], *amplitudes[3:]) < 1e-10


def test_partial_cycles_are_dropped():
    time, signal = make_raw.sine(cycles=5.9, ratio=0.01)
    assert thd_pct(time, signal, FREQUENCY, START) == pytest.approx(1.0, abs=0.02)


def test_settling_is_skipped():
    time, signal = make_raw.sine(ratio=0.01)
    assert thd_pct(time, signal, FREQUENCY, 0.0) > 1.1


def test_bad_inputs_raise():
    time, signal = make_raw.sine(cycles=4.9)
    with pytest.raises(ValueError, match="whole cycle"):
        thd_pct(time, signal, FREQUENCY, START)
    time, signal = make_raw.sine()
    with pytest.raises(ValueError, match="increasing"):
        thd_pct(time[::-1], signal, FREQUENCY, START)
    repeated = time.copy()
    repeated[100] = repeated[99]
    with pytest.raises(ValueError, match="increasing"):
        thd_pct(repeated, signal, FREQUENCY, START)
    with pytest.raises(ValueError, match="NaN"):
        thd_pct(time, np.where(time > 4e-6, np.nan, signal), FREQUENCY, START)
    with pytest.raises(ValueError, match="lengths"):
        thd_pct(time, signal[:-1], FREQUENCY, START)
    with pytest.raises(ValueError, match="start"):
        thd_pct(time, signal, FREQUENCY, 7e-6)
    with pytest.raises(ValueError, match="fundamental"):
        thd_pct(time, np.full_like(time, 1e-6), FREQUENCY, START)
    with pytest.raises(ValueError, match="fundamental"):
        thd_pct(time, np.sin(2 * np.pi * 3 * FREQUENCY * time), FREQUENCY, START)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.thd", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("ascii", [False, True])
def test_command_line(tmp_path, ascii):
    path = make_raw.sine_file(tmp_path, ascii=ascii, ratio=0.01)
    result = run(path, "--freq", FREQUENCY, "--start", START)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert result.stdout.count("\n") == 1 and name == "thd_pct"
    assert float(value) == pytest.approx(1.0, abs=0.02)


def test_command_line_failures(tmp_path):
    path = make_raw.sine_file(tmp_path, ascii=True)
    data = path.read_bytes()
    path.write_bytes(data.replace(b"e-06", b"e-O6", 1))
    result = run(path, "--freq", FREQUENCY, "--start", START)
    assert result.returncode != 0 and result.stdout == ""
    assert "measure.thd:" in result.stderr

    # Reject a start beyond the data and a missing option
    path = make_raw.sine_file(tmp_path, name="short.raw", cycles=4.5)
    assert run(path, "--freq", FREQUENCY, "--start", START).returncode != 0
    assert run(path, "--start", START).returncode != 0

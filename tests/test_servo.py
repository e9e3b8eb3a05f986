# Drain servo loop gain tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.ngshared import Session
from measure.servo import break_loop, loop_gain, measure_probe, phase_margin

ROOT = Path(__file__).parents[1]
CASE = ROOT / "tests" / "cases" / "two_pole_loop.cir"


def case_deck(**values):
    """Return the two-pole loop with its parameters replaced."""
    lines = CASE.read_text().splitlines()
    defaults = dict(gain=200, pole1=1e5, pole2=2e7, rdrive=1e3, rload=1e3, sign=-1)
    defaults.update(values)
    text = " ".join(f"{name}={value:g}" for name, value in defaults.items())
    return [f".param {text}" if line.startswith(".param") else line for line in lines]


def expected_margin(gain, pole1, pole2, rdrive, rload):
    """Return the phase margin and unity-gain frequency of the ideal loop, by a fine search."""
    frequency = np.logspace(3, 10, 2_000_001)
    loop = gain * rload / (rload + rdrive) / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    index = np.flatnonzero(np.abs(loop) <= 1)[0]
    return 180 + np.degrees(np.angle(loop[index])), frequency[index]


def simulate(tmp_path, **values):
    session = Session()
    session.load(case_deck(**values))
    frequency, gain = measure_probe(session, tmp_path, "out")
    return phase_margin(frequency, gain)


# Loops of known margin, with the drive and load impedances comparable or not
@pytest.mark.parametrize("values", [
    dict(),
    dict(pole2=5e6),
    dict(pole2=1.5e6, gain=400),
    dict(rdrive=10e3, rload=1e3, gain=2000),
    dict(rdrive=100, rload=100e3, pole2=3e6),
])
def test_known_loops(tmp_path, values):
    parameters = dict(gain=200, pole1=1e5, pole2=2e7, rdrive=1e3, rload=1e3)
    parameters.update(values)
    margin, unity = simulate(tmp_path, **values)
    expected, expected_unity = expected_margin(**parameters)
    print(f"margin {margin:.3f} expected {expected:.3f}; unity {unity:.4g} expected {expected_unity:.4g}")
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.02)


def test_margins_in_both_orders(tmp_path):
    high, _ = simulate(tmp_path, pole2=2e7)
    low, _ = simulate(tmp_path, pole2=5e6)
    assert high > 55 and low < 45
    assert high - low > 15


def test_voltage_ratio_alone_would_be_wrong(tmp_path):
    # With a 10 kOhm drive into 1 kOhm the voltage probe alone reads 10 times too much gain
    session = Session()
    session.load(case_deck(rdrive=10e3, rload=1e3, gain=2000))
    frequency, gain = measure_probe(session, tmp_path, "out")
    assert abs(gain[0]) == pytest.approx(2000 / 11, rel=0.01)


def test_positive_feedback_fails(tmp_path):
    with pytest.raises(ValueError, match="positive feedback"):
        simulate(tmp_path, sign=1)


def test_algebra_against_known_loop():
    # A unilateral loop with an ideal drive: the voltage ratio is the loop gain
    loop = np.array([100, 10 - 10j, -0.5j])
    returned = np.ones(3)
    forward = -loop * returned
    np.testing.assert_allclose(loop_gain(forward, returned, np.ones(3) * 0.999999999), loop, rtol=1e-6)


def test_margin_reading():
    frequency = np.array([1e3, 1e6, 1e7, 1e8])
    gain = np.array([1000, 10 * np.exp(-1j * np.pi / 2), 1 * np.exp(-2j * np.pi / 3), 0.1])
    margin, unity = phase_margin(frequency, gain)
    assert margin == pytest.approx(60, abs=1e-9)
    assert unity == pytest.approx(1e7, rel=1e-9)


@pytest.mark.parametrize("frequency, gain, message", [
    ([1e3, 1e6], [0.5, 0.1], "not above 1"),
    ([1e3, 1e6], [100, 10], "never falls"),
    ([1e3, 1e6, 1e7], [100, 10], "equal lengths"),
    ([1e3, np.nan], [100, 0.1], "NaN"),
    ([1e6, 1e3], [100, 0.1], "must rise"),
    ([1e3, 1e6], [-100, 0.1], "positive feedback"),
])
def test_garbled_margin_input(frequency, gain, message):
    with pytest.raises(ValueError, match=message):
        phase_margin(frequency, gain)


def test_garbled_probe_input():
    with pytest.raises(ValueError, match="length"):
        loop_gain([1, 2], [1], [0, 0])
    with pytest.raises(ValueError, match="NaN"):
        loop_gain([1, np.nan], [1, 1], [0, 0])


def test_break_moves_only_the_held_gate():
    lines = [".subckt mtl_core vdd vss a da g6a d5a",
             "X14 da g6a d5a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1",
             "X15 vss g6a vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=6",
             "X16 g6a mirrora vss vss sky130_fd_pr__nfet_01v8 w=2 l=4",
             "X17 d5a g6a da vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1",
             ".ends",
             ".subckt other g6a d5a",
             "X1 d5a g6a d5a d5a sky130_fd_pr__nfet_01v8 w=1 l=1",
             ".ends"]
    broken = break_loop(lines, "mtl_core", "g6a", "d5a")
    assert broken[1].split()[2] == "g6a_loop"
    assert broken[4].split()[2] == "g6a_loop"
    assert broken[2] == lines[2] and broken[3] == lines[3]
    assert broken[5].startswith("Vprobe_g6a g6a_loop g6a")
    assert broken[6].startswith("Iprobe_g6a 0 g6a_loop")
    assert broken[-2] == lines[-2]


@pytest.mark.parametrize("lines", [
    [".subckt mtl_core g6a d5a", "X1 g6a vsl d5a vss nfet w=1 l=1", ".ends"],
    [".subckt core g6a d5a", "X1 d5a g6a d5a vss nfet w=1 l=1", ".ends"],
    [],
])
def test_break_fails_without_the_gate(lines):
    with pytest.raises(ValueError):
        break_loop(lines, "mtl_core", "g6a", "d5a")


def test_command_fails_without_environment():
    result = subprocess.run([sys.executable, "-m", "measure.servo"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr

# Window average tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import make_raw  # noqa: E402
from measure.window import sliding_average, whole_cycles, window_average  # noqa: E402

FREQUENCY = 1e6


def grid(stop=5.3e-6, seed=3):
    return make_raw.jittered_time(stop, 5e-9, seed)


def test_grid_is_not_uniform():
    steps = np.diff(grid())
    assert steps.min() < 0.6 * steps.max()


def test_constant():
    time = grid()
    assert window_average(time, np.full_like(time, -2.5e-6), 1.234e-6, 4.321e-6) == \
        pytest.approx(-2.5e-6, rel=1e-12)


@pytest.mark.parametrize("start, stop", [
    (1.2345e-6, 4.0001e-6),
    (0.0, 5.3e-6),
    (3.0e-6, 3.0003e-6),
])
def test_ramp_is_exact(start, stop):
    time = grid()
    signal = 1e-6 + 0.4 * time
    expected = 1e-6 + 0.4 * (start + stop) / 2
    assert window_average(time, signal, start, stop) == pytest.approx(expected, rel=1e-12)

    # Swapped or shifted edges give another answer
    assert window_average(time, signal, start, (start + stop) / 2) != \
        pytest.approx(expected, rel=1e-6)


def test_piecewise_linear_by_hand():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert window_average(time, signal, 0.5, 3.5) == pytest.approx(5.5 / 3, rel=1e-12)
    assert window_average(time, signal, 0.0, 0.5) == pytest.approx(0.5, rel=1e-12)
    assert window_average(time, signal, 1.0, 3.0) == pytest.approx(2.0, rel=1e-12)
    assert window_average(time, signal, 3.5, 4.0) == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("start", [0.0, 0.61e-6, 1.05e-6])
def test_sine_over_whole_cycles(start):
    time = grid()
    signal = 2e-6 * np.sin(2 * np.pi * FREQUENCY * time + 0.7)
    first, last = whole_cycles(time, start, FREQUENCY)
    assert (first, last) == pytest.approx((start, start + int((5.3e-6 - start) * 1e6) * 1e-6))
    assert window_average(time, signal, first, last) == pytest.approx(0.0, abs=1e-4 * 2e-6)
    assert window_average(time, signal + 3e-7, first, last) == pytest.approx(3e-7, rel=1e-3)

    # A partial cycle leaves a mean of its own
    assert abs(window_average(time, signal, first, time[-1])) > 1e-3 * 2e-6


def test_whole_cycles_reach_the_end():
    time = grid(stop=6e-6)
    assert whole_cycles(time, 2e-6, FREQUENCY) == pytest.approx((2e-6, 6e-6), rel=1e-12)
    assert whole_cycles(time, 2e-6, FREQUENCY)[1] <= time[-1]
    time[-1] = 6e-6 * (1 - 1e-13)
    assert whole_cycles(time, 2e-6, FREQUENCY)[1] == time[-1]


def test_edge_a_rounding_error_past_the_end():
    time = np.linspace(0, 19 * 1e-6, 191)
    assert time[-1] < 19e-6
    assert window_average(time, np.ones_like(time), 18.8e-6, 19e-6) == pytest.approx(1.0)


def test_bad_windows_raise():
    time = grid()
    signal = np.sin(time * 1e6)
    for start, stop in [(-1e-9, 1e-6), (1e-6, 5.31e-6), (6e-6, 7e-6), (-2e-6, -1e-6)]:
        with pytest.raises(ValueError, match="outside"):
            window_average(time, signal, start, stop)
    for start, stop in [(2e-6, 1e-6), (2e-6, 2e-6)]:
        with pytest.raises(ValueError, match="not after"):
            window_average(time, signal, start, stop)
    with pytest.raises(ValueError, match="finite"):
        window_average(time, signal, np.nan, 1e-6)


def test_bad_data_raise():
    time = grid()
    signal = np.sin(time * 1e6)
    with pytest.raises(ValueError, match="increasing"):
        window_average(time[::-1], signal, 1e-6, 2e-6)
    repeated = time.copy()
    repeated[100] = repeated[99]
    with pytest.raises(ValueError, match="increasing"):
        window_average(repeated, signal, 1e-6, 2e-6)
    with pytest.raises(ValueError, match="NaN"):
        window_average(time, np.where(time > 3e-6, np.nan, signal), 1e-6, 2e-6)
    with pytest.raises(ValueError, match="NaN"):
        window_average(np.where(time > 3e-6, np.nan, time), signal, 1e-6, 2e-6)
    with pytest.raises(ValueError, match="lengths"):
        window_average(time, signal[:-1], 1e-6, 2e-6)
    with pytest.raises(ValueError, match="real"):
        window_average(time, signal + 0j, 1e-6, 2e-6)


def test_too_few_cycles_raise():
    time = grid(stop=2.9e-6)
    with pytest.raises(ValueError, match="whole cycle"):
        whole_cycles(time, 2e-6, FREQUENCY)
    with pytest.raises(ValueError, match="positive"):
        whole_cycles(time, 0.0, 0.0)
    with pytest.raises(ValueError, match="outside"):
        whole_cycles(time, 3e-6, FREQUENCY)
    with pytest.raises(ValueError, match="increasing"):
        whole_cycles(time[::-1], 1e-6, FREQUENCY)


def test_sliding_matches_window_average():
    time = grid()
    signal = 2e-6 * np.sin(2 * np.pi * FREQUENCY * time + 0.7) + 1e-6 * (time > 2.5e-6)
    centres = np.array([0.05e-6, 1.2345e-6, 2.5e-6, 2.50001e-6, 5.25e-6])
    expected = [window_average(time, signal, centre - 50e-9, centre + 50e-9)
                for centre in centres]
    np.testing.assert_allclose(sliding_average(time, signal, 100e-9, centres), expected,
                               rtol=1e-9, atol=1e-18)


def test_sliding_by_hand():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    np.testing.assert_allclose(sliding_average(time, signal, 3.0, [2.0, 1.5]),
                               [5.5 / 3, 5 / 3], rtol=1e-12)
    np.testing.assert_allclose(sliding_average(time, signal, 1.0, [0.5, 0.75, 3.25]), [1.0, 1.4375, 1.4375],
                               rtol=1e-12)


def test_sliding_cancels_step_alternation():
    time = grid()
    alternating = 1e-6 * (-1.0) ** np.arange(len(time))
    averages = sliding_average(time, 3e-6 + alternating, 20e-9, np.linspace(1e-6, 4e-6, 50))
    assert np.max(np.abs(averages - 3e-6)) < 0.2e-6


def test_bad_sliding_raise():
    time = grid()
    signal = np.sin(time * 1e6)
    with pytest.raises(ValueError, match="outside"):
        sliding_average(time, signal, 100e-9, [1e-6, 5.29e-6])
    with pytest.raises(ValueError, match="outside"):
        sliding_average(time, signal, 100e-9, [0.01e-6])
    with pytest.raises(ValueError, match="positive"):
        sliding_average(time, signal, 0.0, [1e-6])
    with pytest.raises(ValueError, match="NaN"):
        sliding_average(time, signal, 100e-9, [np.nan])
    with pytest.raises(ValueError, match="empty"):
        sliding_average(time, signal, 100e-9, [])
    with pytest.raises(ValueError, match="increasing"):
        sliding_average(time[::-1], signal, 100e-9, [1e-6])

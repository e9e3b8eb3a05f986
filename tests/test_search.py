# Start-up search waveform tests

import numpy as np
import pytest

from measure.search import code_at, cycles_between, first_rise, rising_edges


def square(period, stop, step=1e-9, high=1.8):
    time = np.arange(0, stop, step)
    return time, np.where((time % period) >= period / 2, high, 0.0)


def test_rising_edges_of_a_square_wave():
    time, clock = square(500e-9, 3e-6)
    edges = rising_edges(time, clock, 0.9)
    assert len(edges) == 6
    assert edges[0] == pytest.approx(250e-9, abs=2e-9)
    assert np.diff(edges) == pytest.approx(np.full(5, 500e-9), abs=2e-9)


def test_falling_signal_has_no_rising_edge():
    time = np.linspace(0, 1e-6, 101)
    assert len(rising_edges(time, 1.8 - 1.8e6 * time, 0.9)) == 0
    assert first_rise(time, 1.8 - 1.8e6 * time, 0.9) is None


def test_first_rise_interpolates():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    signal = np.array([0.0, 0.0, 1.8, 1.8])
    assert first_rise(time, signal, 0.9) == pytest.approx(1.5e-6)
    assert first_rise(time, signal, 0.45) == pytest.approx(1.25e-6)


def test_first_rise_after_skips_earlier_edges():
    time, clock = square(500e-9, 3e-6)
    assert first_rise(time, clock, 0.9, after=1e-6) == pytest.approx(1.25e-6, abs=2e-9)
    assert first_rise(time, clock, 0.9, after=3e-6) is None


def test_cycles_between_counts_edges_after_start_up_to_stop():
    time, clock = square(500e-9, 20e-6)
    # Edges at 0.25, 0.75, ... us: after 1 us and up to 3.25 us are 1.25 ... 3.25
    assert cycles_between(time, clock, 0.9, 1e-6, 3.25e-6 + 1e-9) == 5
    assert cycles_between(time, clock, 0.9, 1e-6, 6e-6) == 10
    assert cycles_between(time, clock, 0.9, 6e-6, 6e-6) == 0


def test_cycles_between_refuses_a_reversed_window():
    time, clock = square(500e-9, 5e-6)
    with pytest.raises(ValueError):
        cycles_between(time, clock, 0.9, 3e-6, 1e-6)


def test_code_reads_msb_first():
    assert code_at([1.8, 0, 0, 0, 0], 0.9) == 16
    assert code_at([0, 0, 0, 0, 1.8], 0.9) == 1
    assert code_at([0, 1.8, 0, 1.8, 1.8], 0.9) == 11
    assert code_at([1.8, 1.8, 0, 1.8, 0], 0.9) == 26


def test_code_refuses_garbled_levels():
    with pytest.raises(ValueError):
        code_at([], 0.9)
    with pytest.raises(ValueError):
        code_at([1.8, float("nan"), 0, 0, 0], 0.9)


def test_garbled_waveform_fails():
    time = np.array([0.0, 1e-6, 1e-6, 2e-6])
    with pytest.raises(ValueError):
        rising_edges(time, np.array([0.0, 1.8, 0.0, 1.8]), 0.9)
    with pytest.raises(ValueError):
        rising_edges(np.array([0.0, 1e-6]), np.array([0.0]), 0.9)

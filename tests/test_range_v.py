# Voltage-mode range tests

import pytest

from measure.law_range import LawPoint
from measure.range_v import edge_of_range, equivalent_current, main


def walker(edge, calls):
    """Return an evaluation that meets the limit up to |level| = edge and misses beyond it."""
    def evaluate(level):
        calls.append(level)
        error = 1.0 if abs(level) <= edge + 1e-12 else 9.0
        return LawPoint(bias=1e-5, scale=8e-6, linearity_pct_fs=error, gain=1 - abs(level))
    return evaluate


def test_equivalent_current_includes_the_source_resistance():
    current = equivalent_current([0.4, -0.2], 24900.0)
    assert current[0] == pytest.approx(8e-6)
    assert current[1] == pytest.approx(-4e-6)


def test_equivalent_current_refuses_a_non_positive_resistance():
    with pytest.raises(ValueError):
        equivalent_current([0.4], 0.0)


@pytest.mark.parametrize("cap, edge", [(0.5, 0.15), (-0.5, -0.15), (0.5, 0.35), (-0.5, -0.05)])
def test_walk_stops_at_the_first_miss(cap, edge):
    calls = []
    found, points = edge_of_range(walker(abs(edge), calls), 0.05, cap)
    assert found == pytest.approx(edge)
    assert calls[-1] == pytest.approx(edge + (0.05 if cap > 0 else -0.05))
    assert len(points) == len(calls)


def test_walk_ends_at_the_cap_when_every_level_holds():
    calls = []
    found, _ = edge_of_range(walker(1.0, calls), 0.1, 0.3)
    assert found == pytest.approx(0.3)
    assert len(calls) == 4


def test_walk_fails_when_the_centre_misses():
    with pytest.raises(ValueError):
        edge_of_range(walker(-1.0, []), 0.05, 0.5)


def test_command_fails_without_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([]) == 1

# Flow report tests

import shutil
from pathlib import Path

import pytest

from measure.flow import (ReportError, cell_count, drc_violations, figures, main,
                          route_violations, slacks)

CASES = Path(__file__).parent / "cases" / "flow"
KNOWN = CASES / "known"
GARBLED = CASES / "garbled"


def test_known_reports():
    """A recorded run gives its own figures, each in its place."""
    result = dict(figures(KNOWN, KNOWN))
    assert result == {
        "route_violations": 0,
        "drc_violations": 0,
        "setup_slack_slow_ns": pytest.approx(12.0769),
        "hold_slack_slow_ns": pytest.approx(1.3973),
        "setup_slack_fast_ns": pytest.approx(13.7433),
        "hold_slack_fast_ns": pytest.approx(0.1096),
        "cell_count": 213,
    }


def test_violations_counted():
    """Violations in the reports are counted, not read as zero."""
    assert drc_violations(CASES / "two_items.lyrdb") == 2
    assert route_violations(CASES / "route_three.json") == 3


def test_cell_count_leaves_out_fill_and_taps():
    """Fill and tap cells are left out of the count, and every other row is kept."""
    assert cell_count(KNOWN / "6_report.log") == 696 - 416 - 67


def test_slack_corner_checked():
    """A timing report of one corner is never read as the other's."""
    with pytest.raises(ReportError):
        slacks(KNOWN / "sta_slow.rpt", "fast")
    assert slacks(KNOWN / "sta_fast.rpt", "fast") == (pytest.approx(13.7433), pytest.approx(0.1096))


@pytest.mark.parametrize("name", ["5_2_route.json", "6_drc.lyrdb", "sta_slow.rpt", "sta_fast.rpt", "6_report.log"])
def test_garbled_report_fails(tmp_path, name):
    """A garbled copy of any one report fails the whole reading."""
    for path in KNOWN.iterdir():
        shutil.copy(path, tmp_path)
    shutil.copy(GARBLED / name, tmp_path / name)
    with pytest.raises(ReportError):
        figures(tmp_path, tmp_path)
    assert main([str(tmp_path), str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["5_2_route.json", "6_drc.lyrdb", "sta_slow.rpt", "sta_fast.rpt", "6_report.log"])
def test_missing_report_fails(tmp_path, name):
    """A missing report fails the whole reading."""
    for path in KNOWN.iterdir():
        if path.name != name:
            shutil.copy(path, tmp_path)
    with pytest.raises(ReportError):
        figures(tmp_path, tmp_path)

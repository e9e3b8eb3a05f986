# Transconductor loop gain tests

import subprocess
import sys
from pathlib import Path

import pytest

from measure.gm_loop import (POINTS, broken_netlist, capacitors_to_loop_side, check_operating_point,
                             worst_loop)

ROOT = Path(__file__).parents[1]
CELL_FILE = ROOT / "spice" / "transconductor.spice"


def devices(lines):
    """Return the instance lines by name."""
    return {line.split()[0]: line.split() for line in lines if line[:1].lower() in ("x", "m", "c", "v", "i")}


def test_broken_cell_keeps_only_the_amplifier_drains():
    lines = CELL_FILE.read_text().splitlines()
    broken = devices(broken_netlist(lines))
    for name, net in (("XMsp", "gp"), ("XMop", "gp"), ("XMsn", "gn"), ("XMon", "gn")):
        assert broken[name][2] == f"{net}_loop"
    for name, net in (("XMap2", "gp"), ("XMlp2", "gp"), ("XMan2", "gn"), ("XMln2", "gn")):
        assert broken[name][1] == net
    every = " ".join(" ".join(fields) for fields in broken.values())
    assert every.count("Vprobe_gp gp_loop gp ") == 1 and every.count("Iprobe_gp 0 gp_loop ") == 1
    assert every.count("Vprobe_gn gn_loop gn ") == 1 and every.count("Iprobe_gn 0 gn_loop ") == 1

    # Every capacitor on a gate node sits on the loop side
    for fields in broken.values():
        if fields[0][:1].lower() == "c" or "__cap_" in fields[3].lower():
            assert "gp" not in fields[1:3] and "gn" not in fields[1:3], fields


def test_capacitors_move_in_either_terminal_and_only_in_the_cell():
    lines = [".subckt transconductor a g s",
             "Cw1 g vss 10f",
             "Cw2 vss g 5f",
             "XC1 s g sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
             "XC2 g s sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
             "XR1 g s vss sky130_fd_pr__res_high_po w=1 l=10",
             "XM1 d g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1",
             ".ends",
             ".subckt other g",
             "Cw1 g vss 10f",
             ".ends"]
    moved = capacitors_to_loop_side(lines, "transconductor", "g")
    assert moved[1] == "Cw1 g_loop vss 10f"
    assert moved[2] == "Cw2 vss g_loop 5f"
    assert moved[3].split()[1:3] == ["s", "g_loop"]
    assert moved[4].split()[1:3] == ["g_loop", "s"]
    assert moved[5:8] == lines[5:8]
    assert moved[9] == lines[9]


@pytest.mark.parametrize("lines", [
    [".subckt transconductor g", "XM1 d g vdd vdd pfet w=1 l=1", ".ends"],
    [".subckt other g", "Cw1 g vss 10f", ".ends"],
    [],
])
def test_no_capacitor_fails(lines):
    with pytest.raises(ValueError):
        capacitors_to_loop_side(lines, "transconductor", "g")


def test_points_reach_the_largest_current_of_each_side():
    # The p side is driven hardest by the lowest v(vxp) = vcm + cm + vx/2, the n side by the lowest v(vxn)
    lowest_p = min(common + vx / 2 for _, common, vx, _ in POINTS)
    lowest_n = min(common - vx / 2 for _, common, vx, _ in POINTS)
    assert lowest_p == pytest.approx(-0.3) and lowest_n == pytest.approx(-0.3)
    assert any(vx == 0 and vy == 0 and common == 0 for _, common, vx, vy in POINTS)


def test_worst_loop_in_both_orders():
    low = ("a", 58.0, 1e7, 100.0, 28e-6)
    high = ("b", 71.0, 5e6, 300.0, 4e-6)
    assert worst_loop([low, high]) is low
    assert worst_loop([high, low]) is low
    with pytest.raises(ValueError):
        worst_loop([])


class FakeSession:
    def __init__(self, log):
        self.log = log


def test_transient_fallback_fails():
    session = FakeSession(["stdout Note: Dynamic gmin stepping completed"])
    check_operating_point(session, 0)
    session.log.append("stdout Note: Transient op finished successfully")
    with pytest.raises(RuntimeError, match="transient fallback"):
        check_operating_point(session, 0)
    check_operating_point(session, 2)


def test_command_fails_without_environment():
    result = subprocess.run([sys.executable, "-m", "measure.gm_loop"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr

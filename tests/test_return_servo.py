# Return cascode servo tests

import subprocess
import sys
from pathlib import Path

from measure.return_servo import LOOPS
from measure.servo import break_loop

ROOT = Path(__file__).parents[1]


def test_break_moves_only_the_output_cascode_gates():
    lines = Path(ROOT / "spice" / "input_mirrors.spice").read_text().splitlines()
    for _, net, held in LOOPS:
        lines = break_loop(lines, "input_mirrors", net, held)
    moved = [line.split()[0] for line in lines if "_loop" in line and line[:1] in "xX"]
    assert moved == ["XMOAC", "XMOBC"]
    assert any(line.startswith("Vprobe_ga ga_loop ga") for line in lines)
    assert any(line.startswith("Vprobe_gb gb_loop gb") for line in lines)

    # The servo outputs and the diode-side cascodes keep their gates
    for line in lines:
        fields = line.split()
        if fields and fields[0] in ("XMSA", "XMSB", "XMRAC", "XMRBC", "XCA", "XCB"):
            assert "_loop" not in line


def test_command_fails_without_environment():
    result = subprocess.run([sys.executable, "-m", "measure.return_servo"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr

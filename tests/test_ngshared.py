# Shared ngspice session tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.ngshared import NgspiceError, Session

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"


def deck(name):
    return (CASES / name).read_text().splitlines()


def test_divider_with_alter():
    session = Session()
    session.load(deck("divider.cir"))
    session.command("op")
    assert session.vector("v(mid)") == pytest.approx(0.75, rel=1e-9)

    # Change the source and solve again in the same process
    session.command("alter V1 dc=2")
    session.command("op")
    assert session.vector("v(mid)") == pytest.approx(1.5, rel=1e-9)
    assert session.vector("i(v1)") == pytest.approx(-0.5e-3, rel=1e-9)
    assert any("circuit: resistor divider" in line.lower() for line in session.log)


def test_single_thread_and_arrays():
    session = Session()
    session.command("echo $num_threads")
    assert session.log[-1].split()[-1] == "1"
    session.load(deck("divider.cir"))
    session.command("dc v1 0 2 0.5")
    np.testing.assert_allclose(session.vector("v(mid)"), [0, 0.375, 0.75, 1.125, 1.5])


def test_missing_vector_raises():
    session = Session()
    session.load(deck("divider.cir"))
    session.command("op")
    with pytest.raises(NgspiceError, match="no vector"):
        session.vector("v(nowhere)")


def test_error_in_deck_raises():
    session = Session()
    with pytest.raises(NgspiceError, match="(?i)error"):
        session.load(deck("broken.cir"))


def test_failed_operating_point_raises():
    session = Session()
    session.load(deck("source_loop.cir"))
    with pytest.raises(NgspiceError, match="aborted"):
        session.command("op")


def test_unknown_command_raises():
    session = Session()
    with pytest.raises(NgspiceError, match="no such command"):
        session.command("frobnicate now")
    with pytest.raises(NgspiceError, match="dcx"):
        session.load(deck("divider.cir"))
        session.command("alter V1 dcx=2")


def test_older_session_is_retired():
    first = Session()
    first.load(deck("divider.cir"))
    Session()
    with pytest.raises(NgspiceError, match="newer session"):
        first.command("op")


def test_library_override(monkeypatch, tmp_path):
    monkeypatch.setenv("NGSPICE_LIBRARY", str(tmp_path / "libabsent.so"))
    with pytest.raises(OSError):
        Session()


def test_exit_request_raises():
    # Run in a child because ngspice cannot be used again in a process after quit
    script = ("from measure.ngshared import Session, NgspiceError\n"
              "session = Session()\n"
              "try:\n"
              "    session.command('quit')\n"
              "except NgspiceError as error:\n"
              "    print('raised', error)\n"
              "try:\n"
              "    Session()\n"
              "except NgspiceError as error:\n"
              "    print('refused', error)\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "raised ngspice asked to exit" in result.stdout
    assert "refused" in result.stdout

# Raw file reader tests

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import make_raw  # noqa: E402
from measure.rawfile import RawFileError, read_all, read_raw  # noqa: E402

TRANSIENT = {"time": np.array([0.0, 1e-9, 2e-9]), "v(out)": np.array([0.0, 0.5, 0.75]),
             "i(vmeas)": np.array([1e-6, -2e-6, 3e-6]), "iout": np.array([5e-7, 6e-7, 7e-7])}
AC = {"frequency": np.array([1e3, 1e4]), "v(out)": np.array([1 - 0.1j, 0.5 - 0.5j])}


def write(folder, ascii, plots=(("Transient Analysis", TRANSIENT),)):
    return make_raw.write_raw(Path(folder) / ("case.txt" if ascii else "case.raw"), plots, ascii)


@pytest.mark.parametrize("ascii", [False, True])
def test_reads_real_plot(tmp_path, ascii):
    plot = read_raw(write(tmp_path, ascii))
    assert plot.plotname == "Transient Analysis"
    assert plot.names == list(TRANSIENT)
    for name, values in TRANSIENT.items():
        np.testing.assert_array_equal(plot[name], values)
    np.testing.assert_array_equal(plot["V(OUT)"], TRANSIENT["v(out)"])
    assert "I(VMEAS)" in plot
    with pytest.raises(RawFileError, match="no vector"):
        plot["v(missing)"]


@pytest.mark.parametrize("ascii", [False, True])
def test_reads_complex_plot(tmp_path, ascii):
    plot = read_raw(write(tmp_path, ascii, [("AC Analysis", AC)]))
    np.testing.assert_array_equal(plot["v(out)"], AC["v(out)"])
    np.testing.assert_array_equal(plot["frequency"].real, AC["frequency"])


@pytest.mark.parametrize("ascii", [False, True])
def test_several_plots_need_a_choice(tmp_path, ascii):
    path = write(tmp_path, ascii, [("Transient Analysis", TRANSIENT), ("AC Analysis", AC)])
    assert [plot.plotname for plot in read_all(path)] == ["Transient Analysis", "AC Analysis"]
    with pytest.raises(RawFileError, match="2 plots"):
        read_raw(path)
    np.testing.assert_array_equal(read_raw(path, "ac analysis")["v(out)"], AC["v(out)"])
    np.testing.assert_array_equal(read_raw(path, 0)["iout"], TRANSIENT["iout"])
    np.testing.assert_array_equal(read_raw(path, "1")["v(out)"], AC["v(out)"])
    with pytest.raises(RawFileError):
        read_raw(path, "Operating Point")
    with pytest.raises(RawFileError):
        read_raw(path, 2)


@pytest.mark.parametrize("ascii", [False, True])
@pytest.mark.parametrize("cut", [2, 3, 8, 30])
def test_truncated_file_raises(tmp_path, ascii, cut):
    path = write(tmp_path, ascii)
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("ascii", [False, True])
def test_extra_data_raises(tmp_path, ascii):
    path = write(tmp_path, ascii)
    extra = b" 3\t1\n\t2\n\t3\n\t4\n\n" if ascii else np.zeros(4).tobytes()
    path.write_bytes(path.read_bytes() + extra)
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("ascii", [False, True])
@pytest.mark.parametrize("old, new", [
    (b"No. Points: 3", b"No. Points: 3x"),
    (b"No. Variables: 4", b"No. Variables: four"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"No. Variables: 4", b"No. Variables: 3"),
    (b"Plotname: Transient Analysis\n", b""),
    (b"Flags: real", b"Flags: sideways"),
    (b"\t2\ti(vmeas)", b"\t7\ti(vmeas)"),
    (b"No. Points: 3", b"No. Points: 2"),
    (b"No. Points: 3", b"No. Points: 3\nNo. Points: 3"),
    (b"Variables:\n", b"Variables:\n\t0\ttime\ttime\n"),
])
def test_garbled_header_raises(tmp_path, ascii, old, new):
    path = write(tmp_path, ascii)
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(path)


@pytest.mark.parametrize("token", [b"7.5e-0x7", b"nan", b"inf", b"--"])
def test_bad_ascii_value_raises(tmp_path, token):
    path = write(tmp_path, True)
    data = path.read_bytes()
    old = b"6.000000000000000e-07"
    assert old in data
    path.write_bytes(data.replace(old, token))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_nan_in_binary_raises(tmp_path):
    vectors = dict(TRANSIENT, iout=np.array([5e-7, np.nan, 7e-7]))
    with pytest.raises(RawFileError, match="iout"):
        read_raw(write(tmp_path, False, [("Transient Analysis", vectors)]))


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises((RawFileError, FileNotFoundError)):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "empty.raw")


@pytest.fixture(scope="module")
def ngspice_output(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    deck = folder / "rc_lowpass.cir"
    shutil.copy(CASES / "rc_lowpass.cir", deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_ngspice_output(ngspice_output, name):
    path = ngspice_output / name
    with pytest.raises(RawFileError, match="2 plots"):
        read_raw(path)
    transient, ac = read_all(path)
    assert transient.names == ["time", "v(out)", "iout", "i(v1)"]

    # Compare the step response with 1 - exp(-t/RC)
    time = transient["time"]
    assert np.all(np.diff(time) > 0) and time[-1] == pytest.approx(3e-6)
    assert np.interp(1e-6, time, transient["v(out)"]) == pytest.approx(1 - np.exp(-1), abs=1e-3)
    assert np.interp(2e-6, time, transient["iout"]) == pytest.approx(1e-3 * np.exp(-2), abs=1e-6)
    np.testing.assert_allclose(transient["i(v1)"], -transient["iout"], atol=1e-12)

    # Check the corner frequency point
    assert ac.plotname == "AC Analysis" and ac.names == ["frequency", "v(out)"]
    assert abs(ac["v(out)"][0]) == pytest.approx(2 ** -0.5, rel=1e-4)
    assert np.angle(ac["v(out)"][0], deg=True) == pytest.approx(-45, abs=0.01)


def test_ngspice_binary_and_ascii_agree(ngspice_output):
    binary = read_raw(ngspice_output / "rc_binary.raw", "Transient Analysis")
    text = read_raw(ngspice_output / "rc_ascii.raw", "Transient Analysis")
    for name in binary.names:
        np.testing.assert_allclose(binary[name], text[name], rtol=1e-12, atol=1e-18)

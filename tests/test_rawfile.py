"""Raw file reader tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from rawfile import RawFileError, canonical_name, read_plots, read_transient

CASES = ROOT / "tests" / "cases"
BINARY = CASES / "raw_tran.raw"
ASCII = CASES / "raw_tran_ascii.raw"
BOTH = pytest.mark.parametrize("path", [BINARY, ASCII], ids=["binary", "ascii"])
NAMES = ["clk", "xdut.sae", "i(vvdd)", "vvdda#branch"]


def edited(tmp_path, source, old, new, count=1):
    content = source.read_bytes()
    assert content.count(old) >= count, f"{old!r} not in {source.name}"
    path = tmp_path / source.name
    path.write_bytes(content.replace(old, new, count))
    return path


def binary_data(tmp_path, change):
    """Write the binary case with its data changed by change(data)."""
    content = BINARY.read_bytes()
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    data = np.frombuffer(content[start:], dtype="<f8").reshape(-1, 5).copy()
    change(data)
    path = tmp_path / "changed.raw"
    path.write_bytes(content[:start] + data.tobytes())
    return path


# read the ngspice cases

@BOTH
def test_known_waveforms(path):
    print(f"known waveforms from {path.name}")
    time, vectors = read_transient(path, NAMES)
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(8e-9, rel=1e-12)
    assert np.all(np.diff(time) > 0)
    clk = vectors["clk"]
    samples = np.interp([1e-9, 2.05e-9, 4e-9, 6.05e-9, 7e-9], time, clk)
    assert samples == pytest.approx([0.0, 0.6, 1.2, 0.6, 0.0], abs=1e-9)
    np.testing.assert_allclose(vectors["xdut.sae"], clk / 2, atol=1e-9)


@BOTH
def test_supply_current_sign(path):
    print(f"supply currents of {path.name} are negative while delivering")
    _, vectors = read_transient(path, NAMES)
    np.testing.assert_allclose(vectors["i(vvdd)"], -1.2 / 2e3, rtol=1e-9)
    np.testing.assert_allclose(vectors["vvdda#branch"], -1.2 / 3e3, rtol=1e-9)


def test_binary_and_ascii_agree():
    print("binary and ascii cases hold the same data")
    time_binary, binary = read_transient(BINARY)
    time_ascii, ascii = read_transient(ASCII)
    np.testing.assert_allclose(time_ascii, time_binary, rtol=1e-14, atol=0)
    assert list(binary) == list(ascii) == ["v(clk)", "v(xdut.sae)", "i(vvdd)", "i(vvdda)"]
    for name in binary:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-14, atol=1e-30)


def test_name_forms():
    print("names match in either form and any case")
    assert canonical_name("V(XDUT.SAE)") == canonical_name("xdut.sae") == "xdut.sae"
    assert canonical_name("I(vvdd)") == canonical_name("VVDD#branch") == "vvdd#branch"
    _, vectors = read_transient(BINARY, ["V(CLK)", "Clk", "VVDD#BRANCH", "i(VVDDA)"])
    assert np.array_equal(vectors["V(CLK)"], vectors["Clk"])
    assert vectors["VVDD#BRANCH"][0] == pytest.approx(-6e-4)
    assert vectors["i(VVDDA)"][0] == pytest.approx(-4e-4)


def test_voltage_and_current_of_one_name_differ():
    print("v(vvdd) is not the current of vvdd")
    with pytest.raises(RawFileError, match="no vector"):
        read_transient(BINARY, ["v(vvdd)"])


def test_two_plots(tmp_path):
    print("a file of two plots yields both, and the first transient")
    path = tmp_path / "two.raw"
    path.write_bytes(ASCII.read_bytes() + BINARY.read_bytes())
    plots = read_plots(path)
    assert len(plots) == 2
    assert all(plot.name == "Transient Analysis" for plot in plots)
    time, _ = read_transient(path, NAMES)
    assert time.size == plots[0].data.shape[0]


# refuse missing and garbled input

def test_missing_file(tmp_path):
    print("missing file")
    with pytest.raises(RawFileError, match="cannot read"):
        read_transient(tmp_path / "none.raw")


def test_empty_file(tmp_path):
    print("empty file")
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_transient(path)


@BOTH
def test_missing_vector(path):
    print(f"missing vector in {path.name}")
    with pytest.raises(RawFileError, match="q0"):
        read_transient(path, ["clk", "q0"])


def test_truncated_binary(tmp_path):
    print("binary data cut short")
    path = tmp_path / "cut.raw"
    path.write_bytes(BINARY.read_bytes()[:-8])
    with pytest.raises(RawFileError, match="truncated"):
        read_transient(path)


def test_truncated_ascii(tmp_path):
    print("ascii values cut short")
    path = tmp_path / "cut.raw"
    lines = ASCII.read_bytes().splitlines(keepends=True)
    path.write_bytes(b"".join(lines[:-3]))
    with pytest.raises(RawFileError, match="truncated"):
        read_transient(path)


@BOTH
def test_truncated_header(tmp_path, path):
    print(f"{path.name} cut inside its header")
    cut = tmp_path / "cut.raw"
    content = path.read_bytes()
    cut.write_bytes(content[:content.index(b"Variables:") + 30])
    with pytest.raises(RawFileError, match="ends inside"):
        read_transient(cut)


def test_extra_bytes_after_data(tmp_path):
    print("bytes after the binary data")
    path = tmp_path / "long.raw"
    path.write_bytes(BINARY.read_bytes() + np.arange(3.0).tobytes())
    with pytest.raises(RawFileError):
        read_transient(path)


@BOTH
def test_complex_data(tmp_path, path):
    print(f"complex flags in {path.name}")
    changed = edited(tmp_path, path, b"Flags: real", b"Flags: complex")
    with pytest.raises(RawFileError, match="complex"):
        read_transient(changed)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 74", b"No. Points: many", "not a count"),
    (b"No. Variables: 5", b"No. Variables: 6", "variable line"),
    (b"No. Variables: 5\n", b"", "No. Variables"),
    (b"Flags: real\n", b"", "flags"),
    (b"Plotname:", b"Plotname", "header line"),
    (b"\t2\tv(xdut.sae)\tvoltage", b"\t7\tv(xdut.sae)\tvoltage", "variable line"),
    (b"Binary:", b"Data:", "expected 'Binary:'"),
])
def test_garbled_header(tmp_path, old, new, message):
    print(f"header with {new!r} for {old!r}")
    with pytest.raises(RawFileError, match=message):
        read_transient(edited(tmp_path, BINARY, old, new))


def test_garbled_ascii_value(tmp_path):
    print("ascii value that is not a number")
    changed = edited(tmp_path, ASCII, b"\t-4.000000000000000e-04", b"\t-4.0x0000000000000e-04")
    with pytest.raises(RawFileError, match="cannot read value"):
        read_transient(changed)


def test_random_bytes(tmp_path):
    print("random bytes")
    path = tmp_path / "noise.raw"
    path.write_bytes(np.random.default_rng(3).bytes(2000))
    with pytest.raises(RawFileError):
        read_transient(path)


def test_not_transient(tmp_path):
    print("a plot whose scale is not time")
    changed = edited(tmp_path, BINARY, b"\t0\ttime\ttime", b"\t0\tv-sweep\tvoltage")
    with pytest.raises(RawFileError, match="no transient plot"):
        read_transient(changed)


def test_time_backwards(tmp_path):
    print("time that runs backwards")

    def swap(data):
        data[[10, 11], 0] = data[[11, 10], 0]

    with pytest.raises(RawFileError, match="backwards"):
        read_transient(binary_data(tmp_path, swap))


def test_not_finite(tmp_path):
    print("a value that is not finite")

    def spoil(data):
        data[20, 2] = np.nan

    with pytest.raises(RawFileError, match="not finite"):
        read_transient(binary_data(tmp_path, spoil))


def test_duplicate_names_must_agree(tmp_path):
    print("one name twice with different data")
    changed = edited(tmp_path, BINARY, b"\t4\ti(vvdda)\tcurrent", b"\t4\tvvdd#branch\tcurrent")
    with pytest.raises(RawFileError, match="twice"):
        read_transient(changed, ["i(vvdd)"])

    def copy(data):
        data[:, 4] = data[:, 3]

    same = binary_data(tmp_path, copy)
    same.write_bytes(same.read_bytes().replace(b"\t4\ti(vvdda)\tcurrent", b"\t4\tvvdd#branch\tcurrent"))
    _, vectors = read_transient(same, ["i(vvdd)"])
    assert vectors["i(vvdd)"][0] == pytest.approx(-6e-4)

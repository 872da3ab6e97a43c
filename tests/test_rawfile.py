import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from rawfile import RawFileError, read_plots, read_raw  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BINARY = CASES / "raw_probe_binary.bin"
ASCII = CASES / "raw_probe_ascii.txt"


def garbled(tmp_path, source, old, new, count=1):
    data = source.read_bytes()
    assert old in data
    path = tmp_path / source.name
    path.write_bytes(data.replace(old, new, count))
    return path


# known answers from raw_probe.sp

def test_binary_plots_hold_the_deck_values():
    first, second = read_plots(BINARY)
    assert list(first) == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert list(second) == ["time", "v(b)", "i(vdd)"]

    time = first["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(6e-9, rel=1e-9)
    assert second["time"][-1] == pytest.approx(2e-9, rel=1e-9)
    assert np.interp([0.5e-9, 1.1e-9, 4e-9, 5e-9], time, first["v(a)"]) == pytest.approx(
        [0, 1.2, 1.2, 0], abs=1e-9)
    assert np.interp(4e-9, time, first["v(b)"]) == pytest.approx(1.2 * (1 - np.exp(-2.95)), rel=5e-3)
    assert first["i(vdd)"] == pytest.approx(np.full(time.size, -0.6e-3), rel=1e-9)


def test_ascii_matches_binary():
    ascii_plot = read_raw(ASCII)
    binary_plot = read_plots(BINARY)[0]
    assert list(ascii_plot) == list(binary_plot)
    for name in binary_plot:
        assert ascii_plot[name] == pytest.approx(binary_plot[name], rel=1e-14, abs=1e-24)


def test_names_are_lower_case(tmp_path):
    path = garbled(tmp_path, ASCII, b"\tv(a)\t", b"\tV(A)\t")
    assert list(read_raw(path)) == ["time", "v(a)", "v(b)", "i(vdd)"]


def test_duplicate_name(tmp_path):
    path = garbled(tmp_path, ASCII, b"\tv(b)\t", b"\tv(a)\t")
    with pytest.raises(RawFileError, match="twice"):
        read_raw(path)


def test_plot_must_be_chosen_when_several():
    with pytest.raises(RawFileError, match="2 plots"):
        read_raw(BINARY)
    assert list(read_raw(BINARY, plot=1)) == ["time", "v(b)", "i(vdd)"]


# missing and garbled input

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.bin")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.bin"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("source, cut, message", [
    (BINARY, 100, "truncated"), (BINARY, 2000, "truncated"), (ASCII, 60, "numbers")])
def test_truncated_file(tmp_path, source, cut, message):
    path = tmp_path / source.name
    path.write_bytes(source.read_bytes()[:-cut])
    with pytest.raises(RawFileError, match=message):
        read_plots(path)


def test_wrong_header(tmp_path):
    with pytest.raises(RawFileError, match="Title"):
        read_raw(garbled(tmp_path, ASCII, b"Title:", b"Tytle:"))
    with pytest.raises(RawFileError, match="only real"):
        read_raw(garbled(tmp_path, ASCII, b"Flags: real", b"Flags: complex"))


def test_no_time_variable(tmp_path):
    path = garbled(tmp_path, ASCII, b"\ttime\ttime", b"\ttick\ttime")
    assert "tick" in read_plots(path)[0]
    with pytest.raises(RawFileError, match="no 'time'"):
        read_raw(path)


def test_time_running_backwards(tmp_path):
    path = garbled(tmp_path, ASCII, b" 2\t1.200000000000000e-12", b" 2\t1.200000000000000e-14")
    with pytest.raises(RawFileError, match="backwards"):
        read_raw(path)


def test_point_index_out_of_sequence(tmp_path):
    path = garbled(tmp_path, ASCII, b"\n 2\t", b"\n 7\t")
    with pytest.raises(RawFileError, match="indices"):
        read_raw(path)


@pytest.mark.parametrize("count", [b"3", b"5"])
def test_variable_count_mismatch(tmp_path, count):
    path = garbled(tmp_path, BINARY, b"No. Variables: 4", b"No. Variables: " + count)
    with pytest.raises(RawFileError, match="header says"):
        read_plots(path)


def test_trailing_garbage(tmp_path):
    path = tmp_path / BINARY.name
    path.write_bytes(BINARY.read_bytes() + b"\0" * 16 + b"\n")
    with pytest.raises(RawFileError, match="plot 2: expected 'Title:'"):
        read_plots(path)


def test_value_not_a_number(tmp_path):
    path = garbled(tmp_path, ASCII, b"-6.000000000000001e-04", b"-6.0000000000000x1e-04")
    with pytest.raises(RawFileError, match="not a number"):
        read_raw(path)

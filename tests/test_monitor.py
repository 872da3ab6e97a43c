import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import monitor  # noqa: E402
from spicebench import BenchError  # noqa: E402

VDD = 1.2
PERIOD = 20e-9


def logic(time, changes, initial=0):
    """Logic waveform with 50 ps edges toggling at the given times."""
    value = np.full(time.shape, float(initial))
    level = initial
    for change in changes:
        level = 1 - level
        ramp = np.clip((time - change) / 50e-12 + 0.5, 0, 1)
        value = value + (ramp if level else -ramp)
    return VDD * value


def counter(time, closes, counts):
    """Count bits that take each count just after its window closes and clear 10 ns later."""
    bits = []
    for bit in range(9):
        changes = []
        for close, count in zip(closes, counts):
            if (count >> bit) & 1:
                changes += [close + 1e-9, close + 12e-9]
        bits.append(logic(time, changes))
    return bits


def window_case(counts):
    time = np.arange(0, 40 * PERIOD, 20e-12)
    opens = [(1 + 9 * k) * PERIOD for k in range(len(counts))]
    closes = [start + 8 * PERIOD for start in opens]
    window = logic(time, sorted(opens + closes))
    falling = np.arange(0.5 * PERIOD, 40 * PERIOD, PERIOD)
    return time, window, counter(time, closes, counts), falling, closes


# window reads

def test_window_counts_known_answer():
    time, window, bits, falling, closes = window_case([72, 75, 69])
    reads = monitor.window_counts(time, window, bits, falling, VDD)
    assert [count for _, count in reads] == [72, 75, 69]
    assert np.allclose([close for close, _ in reads], closes, atol=0.1e-9)


def test_window_cut_off_by_the_end_is_not_read():
    time, window, bits, falling, closes = window_case([72, 72, 72, 72])
    reads = monitor.window_counts(time, window, bits, falling, VDD)
    assert len(reads) == 4
    short = time < closes[-1] + 3e-9
    reads = monitor.window_counts(time[short], window[short], [bit[short] for bit in bits], falling, VDD)
    assert len(reads) == 3


def test_window_counts_garbled_input_fails():
    time, window, bits, falling, _ = window_case([72])
    with pytest.raises(ValueError):
        monitor.window_counts(time, window[:-5], bits, falling, VDD)
    with pytest.raises(ValueError):
        monitor.window_counts(time, window, [bit * 0.5 for bit in bits], falling, VDD)


# margin

@pytest.mark.parametrize("counts, margin", [([72, 72, 72], 3), ([72, 73, 71], 2), ([74, 72, 72], 1),
                                            ([72, 72, 69], 0), ([72, 144, 72], -69)])
def test_margin_known_answers(counts, margin):
    assert monitor.margin_counts(counts, 9, 3) == margin


def test_margin_picks_the_worst_in_either_order():
    assert monitor.margin_counts([71, 74], 9, 3) == monitor.margin_counts([74, 71], 9, 3) == 1
    assert monitor.margin_counts([70, 73], 9, 3) == monitor.margin_counts([73, 70], 9, 3) == 1


def test_margin_uses_the_ratio():
    assert monitor.margin_counts([144], 18, 3) == 3
    assert monitor.margin_counts([144], 9, 3) == -69


def test_margin_without_windows_fails():
    with pytest.raises(ValueError):
        monitor.margin_counts([], 9, 3)


# detection

def test_detect_cycles_in_the_periods_after_the_step():
    period = PERIOD / 1.05
    reference = 5e-9 + np.concatenate([np.arange(10) * PERIOD, 10 * PERIOD + np.arange(1, 30) * period])
    step = 5e-9 + 10 * PERIOD
    flag = step + 13.5 * period
    assert monitor.detect_cycles(step, [flag], reference) == pytest.approx(13.5, abs=1e-6)
    slow = 5e-9 + np.concatenate([np.arange(10) * PERIOD, 10 * PERIOD + np.arange(1, 30) * PERIOD * 1.05])
    assert monitor.detect_cycles(step, [step + 13.5 * PERIOD * 1.05], slow) == pytest.approx(13.5, abs=1e-6)


def test_detect_takes_the_first_flag_after_the_step():
    reference = 5e-9 + np.arange(40) * PERIOD
    step = 5e-9 + 10 * PERIOD
    assert monitor.detect_cycles(step, [step + 7 * PERIOD, step + 16 * PERIOD], reference) == pytest.approx(7)


def test_flag_before_the_step_or_none_fails():
    reference = 5e-9 + np.arange(40) * PERIOD
    step = 5e-9 + 10 * PERIOD
    with pytest.raises(BenchError, match="before the step"):
        monitor.detect_cycles(step, [step - PERIOD, step + 7 * PERIOD], reference)
    with pytest.raises(BenchError, match="did not flag"):
        monitor.detect_cycles(step, [], reference)


# search for the warm word

def test_subtraction_search_ends_between_zero_and_one_step_fast():
    def frequency(word):
        return 1500e6 * (1 - 0.0007 * word)

    word, trials = monitor.subtraction_search(frequency, 450e6)
    assert frequency(word) >= 450e6 > frequency(word + 1)
    # 512 reads 962 MHz and is kept, 768 reads 697 MHz and is kept
    assert [trial for trial, _ in trials][:3] == [512, 768, 896]
    assert len(trials) == 10


def test_subtraction_search_keeps_only_fast_trials():
    word, _ = monitor.subtraction_search(lambda word: 1000e6 - word * 1e6, 1000e6 - 300.5e6)
    assert word == 300
    word, _ = monitor.subtraction_search(lambda word: 100e6, 450e6)
    assert word == 0


# the monitor's deck

def test_small_analog_stops_the_dco_only_when_asked():
    assert "sstop" not in monitor.small_analog(VDD, 800e-9)
    text = monitor.small_analog(VDD, 800e-9, 500e-9)
    assert "sstop en vss" in text and "5.00000e-07" in text
    for block in monitor.SMALL_BLOCKS:
        assert f" {block}\n" in text
    assert "divider\n" not in text and "bbpd\n" not in text


def test_fast_alternates_between_rising_edges():
    line = next(line for line in monitor.small_analog(VDD, 200e-9).splitlines() if line.startswith("vfast"))
    numbers = [float(x) for x in line[line.index("pwl(") + 4:-1].split()]
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    # one level a period, changing 3 ns after the source starts to rise
    for cycle in range(2, 9):
        rise = monitor.source_edge(cycle)
        before = np.interp(rise + 2.5e-9, times, levels)
        after = np.interp(rise + 3.5e-9, times, levels)
        assert before != after and {before, after} == {0, VDD}
        assert np.interp(rise + 10e-9, times, levels) == after

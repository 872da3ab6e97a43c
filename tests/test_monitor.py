import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import monitor  # noqa: E402
import spicebench  # noqa: E402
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

NETLIST = """.subckt divider dco_clk n0 n1 n2 n3 n4 clear div_clk vdd vss
xm1 a dco_clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm2 b dco_clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xm3 c a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends divider
.subckt out_buffer dco_clk out_en clk_out vdd vss
xm1 clkb dco_clk vdd vdd sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
c_wire dco_clk vss 0.6f m=1
.ends out_buffer
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_dco_clk_loads_copy_the_gates_of_the_blocks_left_out(netlist):
    text, instance = monitor.dco_clk_loads(netlist, ["divider", "out_buffer"], "dco_clk_rest")
    assert ".subckt dco_clk_rest dco_clk vdd vss" in text and ".ends dco_clk_rest" in text
    assert instance == "xdco_clk_rest dco_clk vdd vss dco_clk_rest"
    assert text.count("sg13_lv_") == 3 and "0.6f" in text and " c a " not in text
    assert monitor.dco_clk_loads(netlist, ["out_buffer"], "x", ground="0")[1] == "xx dco_clk vdd 0 x"
    with pytest.raises(BenchError):
        monitor.dco_clk_loads(netlist, ["bbpd"], "dco_clk_rest")


def test_locked_analog_has_the_buffer_gates_in_place_of_the_buffer(netlist):
    text = monitor.locked_analog(monitor.dco_clk_loads(netlist, ["out_buffer"], "dco_clk_out"))
    assert "out_buffer\n" not in text and "xdco_clk_out dco_clk vdd vss dco_clk_out" in text
    for block in ("ref_buffer", "ring_enable", "dco_core", "divider", "bbpd", "monitor_counter"):
        assert f" {block}\n" in text
    assert "rclk_out clk_out vss" in text


LOADS = (".subckt dco_clk_rest dco_clk vdd vss\n.ends dco_clk_rest\n", "xdco_clk_rest dco_clk vdd vss dco_clk_rest")


def test_small_analog_stops_the_dco_only_when_asked():
    assert "sstop" not in monitor.small_analog(VDD, 800e-9, LOADS)
    text = monitor.small_analog(VDD, 800e-9, LOADS, 500e-9)
    assert "sstop en vss" in text and "5.00000e-07" in text
    for block in monitor.SMALL_BLOCKS:
        assert f" {block}\n" in text
    assert "divider\n" not in text and "bbpd\n" not in text


def test_fast_alternates_between_rising_edges():
    line = next(line for line in monitor.small_analog(VDD, 200e-9, LOADS).splitlines() if line.startswith("vfast"))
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


def test_step_after_the_edge_runs_at_the_new_rate():
    step = monitor.source_edge(2.5)
    assert monitor.source_edge(2, step, 1.05) == pytest.approx(monitor.source_edge(2))
    assert monitor.source_edge(4, step, 1.05) - step == pytest.approx(1.5 * PERIOD / 1.05)
    assert monitor.source_edge(4, step, 1 / 1.05) - step == pytest.approx(1.5 * PERIOD * 1.05)


# step points

def test_step_points_cover_one_and_a_half_periods_both_ways():
    cases = monitor.step_cases()
    assert len(cases) == len(set(cases)) == 2 * len(monitor.STEP_POINTS)
    for direction in ("up", "down"):
        assert cases[monitor.point_name(direction, 1.0)] == (direction, 1.0)
        assert cases[monitor.point_name(direction, 1.5)] == (direction, 1.5)
    assert monitor.point_name("down", 1.5) == "down_1p5"
    assert max(monitor.STEP_POINTS) - min(monitor.STEP_POINTS) >= 4.5
    assert all(0 <= into < monitor.WINDOW_SPACING for into in monitor.STEP_POINTS)


def test_directions_step_the_reference_five_percent():
    assert monitor.DIRECTIONS["up"] == pytest.approx(1.05)
    assert monitor.DIRECTIONS["down"] == pytest.approx(1 / 1.05)


def test_expand_cases():
    assert monitor.expand_cases("locked,points,stopped") == ["locked", *monitor.step_cases(), "stopped"]
    assert monitor.expand_cases("up_1p5,up_1p5") == ["up_1p5"]
    with pytest.raises(BenchError):
        monitor.expand_cases("up_1p25")


def test_worst_point_in_either_order():
    first = {("up", 1.5): 16.4, ("down", 1.0): 7.3}
    second = {("down", 1.0): 7.3, ("up", 1.5): 16.4}
    assert monitor.worst_point(first) == monitor.worst_point(second) == (16.4, "up", 1.5)
    assert monitor.worst_point({("up", 1.5): 7.0, ("down", 3.0): 14.6}) == (14.6, "down", 3.0)
    with pytest.raises(BenchError):
        monitor.worst_point({})


# the start in hold and the run that stops on the flag

CASES = Path(__file__).resolve().parent / "cases"


def hold_line(word=792, track=67, gear=2, lock=1, hold=1):
    return (f" Reference value :  2.9e-10hold start: word {word}, track {track}, gear {gear}, lock {lock}, "
            f"hold {hold} at 0.405 ns\n")


def test_hold_start_state_known_answer():
    assert monitor.hold_start_state(hold_line(), 792) == (67, 2)
    assert monitor.hold_start_state(hold_line(track=61, gear=3), 792) == (61, 3)


@pytest.mark.parametrize("text", [hold_line(lock=0), hold_line(hold=0), hold_line(word=791), "",
                                  hold_line() + hold_line(), "hold start: no lock after 64 periods\n" + hold_line(),
                                  hold_line().replace("gear 2", "gear two")])
def test_hold_start_not_locked_in_hold_fails(text):
    with pytest.raises(BenchError):
        monitor.hold_start_state(text, 792)


def test_log_of_a_stop_on_the_flag_is_clean():
    text = (CASES / "monitor_stop_on_flag.log").read_text()
    assert spicebench.log_problems(text) == []
    assert spicebench.log_problems(text, exit_code=1) == ["exit 1"]


def test_interruption_without_the_stop_condition_fails():
    text = (CASES / "monitor_stop_on_flag.log").read_text()
    interrupted = "\n".join(line for line in text.splitlines() if "condition met" not in line)
    assert any("interrupted" in problem for problem in spicebench.log_problems(interrupted))
    assert any("Error" in problem for problem in spicebench.log_problems(text + "\nError: no such vector\n"))


def test_stop_on_flag_goes_before_the_run(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".control\nset num_threads=1\nrun\nwrite deck.raw\n.endc\n")
    monitor.stop_on_flag(deck, 1.2)
    lines = deck.read_text().splitlines()
    assert lines[lines.index("run") - 1] == "stop when v(mon_flag) > 0.960"
    deck.write_text(".control\ntran 1n 10n\n.endc\n")
    with pytest.raises(BenchError):
        monitor.stop_on_flag(deck, 1.2)


def hold_start_bench(tmp_path, *parameters):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed and missing"
    program = tmp_path / "hold.vvp"
    top = "monitor_hold_start_tb"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program)]
    command += [f"-P{top}.{parameter}" for parameter in parameters]
    command += [str(source) for source in monitor.loopdeck.LOGIC_SOURCES] + [str(CASES / "monitor_hold_start_tb.sv")]
    subprocess.run(command, check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout


def test_wrapper_starts_locked_in_hold_where_the_loop_locks(tmp_path):
    output = hold_start_bench(tmp_path, "WORD=792")
    track, gear = monitor.hold_start_state(output, 792)
    # 450.86 MHz at 64 and 0.35 MHz less a code: 450 MHz lies at 66.5
    assert 65 <= track <= 68 and gear >= 2
    assert "handover track_mode 1 lock 1 window 1 band_sel 11000000 fine 24" in output
    reads = [line for line in output.splitlines() if line.startswith("read 1")]
    assert reads == ["read 1 flag 0 lock 1 first_read 0"]
    assert f"after 20 periods flag 0 lock 1 track {track}" in output


def test_wrapper_starts_tracking_in_the_final_gear_for_the_locked_run(tmp_path):
    output = hold_start_bench(tmp_path, "WORD=792", "TRACKING=1")
    track, gear = monitor.hold_start_state(output, 792, tracking=True)
    assert 65 <= track <= 68 and gear == monitor.FINAL_GEAR
    assert "handover track_mode 1 lock 1 window 1 band_sel 11000000 fine 24" in output
    with pytest.raises(BenchError, match="in hold"):
        monitor.hold_start_state(output, 792)
    with pytest.raises(BenchError, match="tracking in gear"):
        monitor.hold_start_state(hold_line(), 792, tracking=True)
    with pytest.raises(BenchError, match="tracking in gear"):
        monitor.hold_start_state(hold_line(hold=0, gear=6), 792, tracking=True)


def test_wrapper_with_the_detector_reversed_never_locks(tmp_path):
    output = hold_start_bench(tmp_path, "WORD=792", "FREQUENCY_80=456.47e6")
    with pytest.raises(BenchError, match="never locked"):
        monitor.hold_start_state(output, 792)


def test_wrapper_without_a_word_passes_the_pins_through(tmp_path):
    output = hold_start_bench(tmp_path)
    assert "hold start" not in output and "no handover" in output


def test_detection_bound_between_the_last_own_window_flag_and_the_first_next():
    points = {1.0: (7.6, 0), 1.5: (7.1, 0), 3.0: (14.5, 1), 6.0: (11.6, 1)}
    assert monitor.detection_bound(points) == pytest.approx(16.0)
    assert monitor.detection_bound({1.0: (7.6, 0), 3.0: (5.6, 0), 6.0: (11.6, 1)}) == pytest.approx(14.6)
    # every point flagged in the next window: the bound runs back to the window's opening
    assert monitor.detection_bound({1.0: (16.6, 1), 6.0: (11.6, 1)}) == pytest.approx(17.6)
    # every point flagged in its own window: the measured worst
    assert monitor.detection_bound({1.0: (7.6, 0), 3.0: (5.6, 0)}) == pytest.approx(7.6)
    with pytest.raises(BenchError):
        monitor.detection_bound({})
    with pytest.raises(BenchError):
        monitor.detection_bound({1.0: (25.6, 2)})


def test_window_counts_leave_out_windows_before_the_start():
    time, window, bits, falling, closes = window_case([13, 72, 75])
    reads = monitor.window_counts(time, window, bits, falling, VDD, after=closes[0] + 1e-9)
    assert [count for _, count in reads] == [72, 75]

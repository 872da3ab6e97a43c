import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import track_carry  # noqa: E402
from track_carry import judge_run, step_phase, track_lines, window_periods, worst_run  # noqa: E402

PERIOD = 1.1e-9


def edges(count=20, kicks=()):
    """Rising edges one period apart; each (index, shift) moves edge index and every later edge."""
    times = np.arange(count) * PERIOD + 1e-9
    for index, shift in kicks:
        times[index:] += shift
    return times


def test_phase_after_last_edge():
    times = edges()
    assert step_phase(times, times[5] + 300e-12) == pytest.approx(300e-12)
    assert step_phase(times, times[5]) == pytest.approx(0)
    with pytest.raises(ValueError):
        step_phase(times, times[0] - 1e-12)


def test_spread_of_one_short_period():
    times = edges(kicks=[(10, -30e-12)])
    judged = judge_run(times, times[4], times[9] + 0.2e-9, times[12] + 0.2e-9, PERIOD)
    assert judged["spread"] == pytest.approx(30e-12)
    assert judged["shortest"] == pytest.approx(PERIOD - 30e-12)
    assert judged["longest"] == pytest.approx(PERIOD)


def test_short_then_long_adds():
    times = edges(kicks=[(10, -20e-12), (11, 40e-12)])
    judged = judge_run(times, times[4], times[9], times[12], PERIOD)
    assert judged["spread"] == pytest.approx(60e-12)


def test_window_starts_where_told():
    # a start-up period before the window is not counted
    times = edges(kicks=[(2, 200e-12)])
    assert window_periods(times, times[3], times[-1]).max() == pytest.approx(PERIOD)
    with pytest.raises(ValueError):
        window_periods(times, times[3], times[4])


def test_run_must_reach_past_second_step():
    times = edges(count=14)
    with pytest.raises(ValueError):
        judge_run(times, times[4], times[8], times[12], PERIOD)
    with pytest.raises(ValueError):
        judge_run(np.array([]), 0.0, 1e-9, 2e-9, PERIOD)


def test_worst_run_either_order():
    small = {"spread": 5e-12, "up_phase": 100e-12}
    large = {"spread": 50e-12, "up_phase": 900e-12}
    assert worst_run({"a": small, "b": large})[0] == "b"
    assert worst_run({"a": large, "b": small})[0] == "a"
    with pytest.raises(ValueError):
        worst_run({})


def pwl_points(line):
    values = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return list(zip(values[::2], values[1::2]))


def test_track_lines_cross_the_carry():
    lines = track_lines([(10e-9, 64), (14e-9, 63)], vdd=1.2)
    sources = {line.split()[0]: pwl_points(line) for line in lines if line.startswith("vtrack")}
    assert len(sources) == 7
    # bits 0 to 5 start high, fall at the first step and rise at the second; bit 6 the other way
    expected_low = [(0, 1.2), (9.97e-9, 1.2), (10.03e-9, 0), (13.97e-9, 0), (14.03e-9, 1.2)]
    expected_high = [(0, 0), (9.97e-9, 0), (10.03e-9, 1.2), (13.97e-9, 1.2), (14.03e-9, 0)]
    for bit in range(6):
        assert np.allclose(sources[f"vtrack{bit}"], expected_low, rtol=1e-6, atol=1e-15)
    assert np.allclose(sources["vtrack6"], expected_high, rtol=1e-6, atol=1e-15)
    assert all(f"rtrack{bit} track{bit}_drive track{bit} 1k" in lines for bit in range(7))


def test_steps_are_the_carry_codes():
    assert (track_carry.BELOW, track_carry.ABOVE) == (63, 64)

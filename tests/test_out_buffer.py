import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from out_buffer import duty, pulses  # noqa: E402

VDD = 1.2


def trapezoid(rises, falls, stop, edge=30e-12, step=2e-12):
    """Wave whose mid-supply crossings are the given rising and falling times, low at the start."""
    corners, levels = [0.0], [0.0]
    for time, level in sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls]):
        corners += [time - edge / 2, time + edge / 2]
        levels += [VDD - level, level]
    corners.append(stop)
    levels.append(levels[-1])
    time = np.arange(0, stop, step)
    return time, np.interp(time, corners, levels)


def square(period, high, cycles, first=0.25e-9):
    rises = first + period * np.arange(cycles)
    return trapezoid(rises, rises + high, first + cycles * period)


# duty

def test_duty_known_answer():
    time, value = square(1e-9, 0.4e-9, cycles=8)
    assert duty(time, value, VDD / 2, 0, 8e-9) == pytest.approx(0.4, abs=1e-3)


def test_duty_inverted_wave_reads_the_complement():
    time, value = square(1e-9, 0.4e-9, cycles=8)
    assert duty(time, VDD - value, VDD / 2, 0, 8e-9) == pytest.approx(0.6, abs=1e-3)


def test_duty_without_edges_fails():
    time = np.linspace(0, 5e-9, 500)
    with pytest.raises(RuntimeError):
        duty(time, np.zeros_like(time), VDD / 2, 0, 5e-9)


# pulses

def test_pulses_short_high_then_short_low():
    rises = [1.0e-9, 2.0e-9, 3.0e-9, 4.0e-9, 4.9e-9]
    falls = [1.5e-9, 2.2e-9, 3.5e-9, 4.5e-9, 5.4e-9]
    time, value = trapezoid(rises, falls, 6e-9)
    high, low, edges, runts = pulses(time, value, VDD, 0.5e-9)
    assert high == pytest.approx(0.2e-9, abs=0.1e-12)
    assert low == pytest.approx(0.4e-9, abs=0.1e-12)
    assert edges == 5 and runts == 0


def test_pulses_short_low_then_short_high():
    rises = [1.0e-9, 1.6e-9, 3.0e-9, 4.0e-9, 5.0e-9]
    falls = [1.5e-9, 2.5e-9, 3.5e-9, 4.25e-9, 5.5e-9]
    time, value = trapezoid(rises, falls, 6e-9)
    high, low, _, _ = pulses(time, value, VDD, 0.5e-9)
    assert high == pytest.approx(0.25e-9, abs=0.1e-12)
    assert low == pytest.approx(0.1e-9, abs=0.1e-12)


def test_pulses_counts_a_runt():
    time, value = square(1e-9, 0.5e-9, cycles=5)
    bump = (time > 3.9e-9) & (time < 4.1e-9)
    value = np.where(bump, 0.4 * VDD, value)
    _, _, _, runts = pulses(time, value, VDD, 0.1e-9)
    assert runts == 1


def test_pulses_on_a_flat_wave_fail():
    time = np.linspace(0, 5e-9, 500)
    with pytest.raises(RuntimeError):
        pulses(time, np.full_like(time, VDD), VDD, 0)

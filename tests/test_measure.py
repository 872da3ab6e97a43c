import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

VDD = 1.2


def clock(frequency, edge, cycles, first, duty=0.5, step=3.7e-12, stop=None):
    """Trapezoidal clock whose rising edges cross VDD/2 at first + k / frequency."""
    period = 1 / frequency
    middle = first + period * np.arange(cycles)
    corners = np.stack([middle - edge / 2, middle + edge / 2,
                        middle + duty * period - edge / 2, middle + duty * period + edge / 2], axis=1)
    levels = np.tile([0, VDD, VDD, 0], cycles)
    time = np.arange(0, stop or first + cycles * period, step)
    return time, np.interp(time, corners.ravel(), levels)


def steps(time, changes, initial=0):
    """Logic waveform with 50 ps edges switching at the given times."""
    value = np.full(time.shape, float(initial))
    level = initial
    for change in changes:
        level = 1 - level
        ramp = np.clip((time - change) / 50e-12 + 0.5, 0, 1)
        value = value + (ramp if level else -ramp)
    return VDD * value


# frequency and edges

@pytest.mark.parametrize("frequency", [1e9, 450e6])
def test_frequency_of_square_wave(frequency):
    time, value = clock(frequency, 20e-12, cycles=40, first=0.3e-9)
    edges = measure.rising_edges(time, value, VDD)
    assert edges.size == 40
    assert edges == pytest.approx(0.3e-9 + np.arange(40) / frequency, abs=0.1e-12)
    assert measure.frequency(edges) == pytest.approx(frequency, rel=1e-3)
    assert measure.between(edges, edges[3], edges[7]) == pytest.approx(edges[3:8], abs=0)


def test_rise_and_fall_are_not_swapped():
    time, value = clock(1e9, 20e-12, cycles=10, first=0.5e-9, duty=0.3)
    rise = 0.5e-9 + np.arange(10) * 1e-9
    assert measure.crossings(time, value, VDD / 2, "rise") == pytest.approx(rise, abs=0.1e-12)
    assert measure.crossings(time, value, VDD / 2, "fall") == pytest.approx(rise + 0.3e-9, abs=0.1e-12)
    assert measure.falling_edges(time, value, VDD) == pytest.approx(rise + 0.3e-9, abs=0.1e-12)
    with pytest.raises(ValueError, match="direction"):
        measure.crossings(time, value, VDD / 2, "up")


def test_slow_noisy_edge_counts_once():
    time, value = clock(100e6, 1e-9, cycles=5, first=2e-9, step=2e-12)
    value = value + np.random.default_rng(7).uniform(-0.04, 0.04, time.size)
    assert measure.crossings(time, value, VDD / 2, "rise").size > 5
    edges = measure.rising_edges(time, value, VDD)
    assert edges == pytest.approx(2e-9 + np.arange(5) * 10e-9, abs=40e-12)


def test_signal_resting_high_gives_no_edge_at_start():
    time = np.linspace(0, 10e-9, 2001)
    value = steps(time, [2.25e-9, 4.25e-9, 6.25e-9], initial=1)
    assert measure.rising_edges(time, value, VDD) == pytest.approx([4.25e-9], abs=0.1e-12)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 2, 1], [0, 1, 0]),
])
def test_crossings_reject_bad_waveform(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5, "rise")


# periods

@pytest.mark.parametrize("order", [1, -1])
def test_period_deviation_picks_worst(order):
    cycle = np.array([1.00, 1.02, 0.97, 1.01, 1.00])[::order] * 1e-9
    edges = np.concatenate(([0], np.cumsum(cycle)))
    assert measure.periods(edges) == pytest.approx(cycle, abs=1e-18)
    assert measure.period_deviation_pp(edges) == pytest.approx(0.05e-9, abs=1e-18)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, 1e-9], [2e-9, 1e-9], [0, np.nan]])
def test_frequency_rejects_bad_edges(edges):
    with pytest.raises(ValueError):
        measure.frequency(edges)


# sampling and codes

def test_code_bits_sampled_lsb_first():
    time = np.linspace(0, 40e-9, 4001)
    bit0 = steps(time, [10e-9, 30e-9], initial=1)
    bit1 = steps(time, [10e-9])
    bit2 = steps(time, [20e-9])
    at = [5e-9, 15e-9, 25e-9, 35e-9]
    bits = [measure.sample_digital(time, bit, VDD, at) for bit in (bit0, bit1, bit2)]
    assert list(bits[0]) == [True, False, False, True]
    assert list(measure.bus_value(bits)) == [1, 2, 6, 7]


def test_sample_digital_rejects_unsure_samples():
    time = np.linspace(0, 40e-9, 4001)
    bit = steps(time, [10e-9])
    with pytest.raises(ValueError, match="switching"):
        measure.sample_digital(time, bit, VDD, [5e-9, 10e-9])
    with pytest.raises(ValueError, match="outside"):
        measure.sample_digital(time, bit, VDD, [41e-9])


@pytest.mark.parametrize("bits", [[], [[0, 1], [1]], [[0, 2]], [[0.5, 1]]])
def test_bus_value_rejects_bad_bits(bits):
    with pytest.raises(ValueError):
        measure.bus_value(bits)


# lock

def test_lock_at_cycle_17_after_a_glitch():
    time, reference = clock(50e6, 100e-12, cycles=30, first=20e-9, step=10e-12, stop=620e-9)
    rising = measure.rising_edges(time, reference, VDD)
    go = rising[2]
    # high from an earlier run, a glitch over cycles 7 and 8, locked from cycle 17
    lock = steps(time, [go + 1e-9, rising[8] + 1e-9, rising[10] + 1e-9, rising[18] + 1e-9],
                 initial=1)

    falling = measure.falling_edges(time, reference, VDD)
    samples = measure.sample_digital(time, lock, VDD, falling)
    assert measure.lock_cycles(falling, samples, go) == 17


def test_lock_that_drops_is_not_lock():
    edges = np.arange(20) * 20e-9
    samples = np.zeros(20, dtype=bool)
    samples[5:15] = True
    assert measure.lock_cycles(edges, samples, 0) is None
    assert measure.lock_cycles(edges, np.zeros(20), 0) is None
    samples[15:] = True
    assert measure.lock_cycles(edges, samples, 0) == 5
    assert measure.lock_cycles(edges, np.ones(20), 10e-9) == 1


def test_lock_cycles_rejects_bad_input():
    edges = np.arange(5) * 20e-9
    with pytest.raises(ValueError, match="one lock sample"):
        measure.lock_cycles(edges, [1, 1, 1], 0)
    with pytest.raises(ValueError, match="0 or 1"):
        measure.lock_cycles(edges, [0, 1, 2, 1, 1], 0)
    with pytest.raises(ValueError, match="after start"):
        measure.lock_cycles(edges, np.ones(5), 100e-9)


# power

def test_power_of_known_current():
    time = np.linspace(0, 10e-9, 101)
    drawn = np.full(time.size, -1e-3)
    assert measure.average_power(time, drawn, VDD, 2e-9, 8e-9) == pytest.approx(1.2e-3, rel=1e-12)
    assert measure.average_power(time, -drawn, VDD, 2e-9, 8e-9) == pytest.approx(-1.2e-3, rel=1e-12)

    # a ramp on two points, so the window ends must be interpolated
    ramp = [0, -2e-3]
    assert measure.average_power([0, 1e-9], ramp, VDD, 0.25e-9, 0.5e-9) == pytest.approx(
        0.75e-3 * VDD, rel=1e-12)
    assert measure.average_power([0, 1e-9], ramp, [1.0, 1.0], 0, 1e-9) == pytest.approx(1e-3, rel=1e-12)


@pytest.mark.parametrize("t0, t1", [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 4e-9), (5e-9, 5e-9)])
def test_power_window_outside_data(t0, t1):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="window"):
        measure.average_power(time, np.full(time.size, -1e-3), VDD, t0, t1)


# phase

@pytest.mark.parametrize("delay", [30e-12, -30e-12])
def test_phase_error_sign(delay):
    reference = clock(50e6, 100e-12, cycles=10, first=10e-9, step=10e-12)
    divided = clock(50e6, 40e-12, cycles=10, first=10e-9 + delay, step=10e-12)
    reference_edges = measure.rising_edges(*reference, VDD)
    divided_edges = measure.rising_edges(*divided, VDD)
    assert measure.phase_errors(reference_edges, divided_edges) == pytest.approx(
        np.full(10, delay), abs=0.1e-12)
    assert measure.static_phase_error(reference_edges, divided_edges, 50e-9, 200e-9) == pytest.approx(
        delay, abs=0.1e-12)


@pytest.mark.parametrize("near, far", [(30e-12, -5e-9), (-30e-12, 5e-9)])
def test_phase_error_takes_nearest_edge(near, far):
    reference = np.arange(4) * 20e-9
    divided = np.sort(np.concatenate((reference + near, reference[1:3] + far)))
    assert measure.phase_errors(reference, divided) == pytest.approx(np.full(4, near), abs=1e-18)


def test_missing_divided_edge():
    reference = np.arange(6) * 20e-9
    divided = np.delete(reference + 30e-12, 3)
    divided[4] += 12e-9
    error = measure.phase_errors(reference, divided)
    assert np.isnan(error[[3, 5]]).all() and not np.isnan(error[[0, 1, 2, 4]]).any()
    assert measure.static_phase_error(reference, divided, 0, 50e-9) == pytest.approx(30e-12, abs=1e-18)
    with pytest.raises(ValueError, match="no divided edge"):
        measure.static_phase_error(reference, divided, 0, 100e-9)
    with pytest.raises(ValueError, match="no reference edge"):
        measure.static_phase_error(reference, divided, 101e-9, 102e-9)


def test_restart_error_known_answer_and_sign():
    period = 1.1e-9
    clock = 10e-9 + period * np.arange(1, 30)
    compare = np.array([10.5e-9, 30.5e-9])
    late = measure.restart_error(10e-9, 10.1e-9, 40e-9, compare, [10.5e-9 + 18 * period + 40e-12],
                                 clock, 18)
    early = measure.restart_error(10e-9, 10.1e-9, 40e-9, compare, [10.5e-9 + 18 * period - 40e-12],
                                  clock, 18)
    assert late == pytest.approx(40e-12, abs=1e-15)
    assert early == pytest.approx(-40e-12, abs=1e-15)


def test_restart_error_uses_the_ratio():
    period = 1.1e-9
    clock = period * np.arange(1, 30)
    divided = [0.5e-9 + 9 * period]
    assert measure.restart_error(0, 0.1e-9, 40e-9, [0.5e-9], divided, clock, 9) == pytest.approx(0, abs=1e-15)
    assert abs(measure.restart_error(0, 0.1e-9, 40e-9, [0.5e-9], divided, clock, 18)) > 9e-9


def test_restart_error_without_divided_edge_is_nan():
    clock = 1e-9 * np.arange(1, 10)
    assert np.isnan(measure.restart_error(0, 0.1e-9, 5e-9, [0.5e-9], [7e-9], clock, 9))


def test_restart_error_garbled_input_fails():
    clock = 1e-9 * np.arange(1, 10)
    with pytest.raises(ValueError):
        measure.restart_error(0, 5e-9, 1e-9, [0.5e-9], [3e-9], clock, 9)
    with pytest.raises(ValueError):
        measure.restart_error(0, 0.1e-9, 5e-9, [], [3e-9], clock, 9)
    with pytest.raises(ValueError):
        measure.restart_error(0, 0.1e-9, 5e-9, [0.5e-9], [3e-9], [1e-9, 2e-9], 9)

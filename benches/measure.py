"""Waveform measurements for the Tulvane benches (times in seconds, levels in volts)."""

import numpy as np


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise ValueError(f"time {time.shape} and value {value.shape} must be equal 1-D arrays")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform contains NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    return time, value


def _edges(edges, minimum):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise ValueError(f"need at least {minimum} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and strictly increasing")
    return edges


def _bits(samples):
    samples = np.asarray(samples)
    if samples.dtype != bool:
        if not np.all((samples == 0) | (samples == 1)):
            raise ValueError("logic samples must be 0 or 1")
        samples = samples.astype(bool)
    return samples


def _segments(value, level, direction):
    below = value < level
    if direction == "rise":
        return np.flatnonzero(below[:-1] & ~below[1:])
    if direction == "fall":
        return np.flatnonzero(~below[:-1] & below[1:])
    raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")


def _interpolate(time, value, level, segments):
    t0, t1 = time[segments], time[segments + 1]
    v0, v1 = value[segments], value[segments + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings(time, value, level, direction):
    """Linearly interpolated times at which value crosses level ('rise' or 'fall')."""
    time, value = _waveform(time, value)
    segments = _segments(value, level, direction)
    return _interpolate(time, value, level, segments)


def logic_edges(time, value, vdd, direction, hysteresis=0.1):
    """Times of logic edges at vdd/2.

    An edge counts only once the signal has left the band vdd * (0.5 +- hysteresis) on the
    far side, so a slow noisy edge gives one edge. It is timed at the last vdd/2 crossing
    inside the band. A signal that starts on the far side gives no edge there.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if not 0 < hysteresis < 0.5:
        raise ValueError("hysteresis must lie between 0 and 0.5 of vdd")
    time, value = _waveform(time, value)
    if direction == "fall":
        value = vdd - value
    middle = vdd / 2

    # Schmitt states: -1 below the band, +1 above it
    state = np.where(value >= middle + hysteresis * vdd, 1, 0)
    state[value <= middle - hysteresis * vdd] = -1
    outside = np.flatnonzero(state)
    sequence = state[outside]
    switch = np.flatnonzero((sequence[:-1] == -1) & (sequence[1:] == 1))
    reach_top = outside[switch + 1]

    segments = _segments(value, middle, "rise")
    last = np.searchsorted(segments, reach_top, side="left") - 1
    return _interpolate(time, value, middle, segments[last])


def rising_edges(time, value, vdd, hysteresis=0.1):
    return logic_edges(time, value, vdd, "rise", hysteresis)


def falling_edges(time, value, vdd, hysteresis=0.1):
    return logic_edges(time, value, vdd, "fall", hysteresis)


def between(edges, t0, t1):
    """The edges inside [t0, t1]."""
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= t0) & (edges <= t1)]


def periods(edges):
    return np.diff(_edges(edges, 2))


def frequency(edges):
    """Mean frequency over the edges given, first to last."""
    edges = _edges(edges, 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def period_deviation_pp(edges):
    """Largest minus smallest period."""
    cycle = periods(_edges(edges, 3))
    return cycle.max() - cycle.min()


def sample_digital(time, value, vdd, at_times, margin=0.1):
    """Logic level (bool) of a signal at the given times.

    A sample closer than margin * vdd to vdd/2 raises, because the signal is switching
    there and the bit would be a guess.
    """
    time, value = _waveform(time, value)
    at_times = np.atleast_1d(np.asarray(at_times, dtype=float))
    if not np.all(np.isfinite(at_times)):
        raise ValueError("sample times contain NaN or infinity")
    if np.any(at_times < time[0]) or np.any(at_times > time[-1]):
        raise ValueError("a sample time lies outside the waveform")

    level = np.interp(at_times, time, value)
    unsure = np.abs(level - vdd / 2) < margin * vdd
    if np.any(unsure):
        first = at_times[np.argmax(unsure)]
        raise ValueError(f"signal is switching at the sample time {first:.4g} s")
    return level > vdd / 2


def bus_value(bits):
    """Integer codes from sampled bits given LSB first (one array per bit)."""
    if len(bits) == 0:
        raise ValueError("no bits given")
    bits = [_bits(bit) for bit in bits]
    if any(bit.shape != bits[0].shape for bit in bits):
        raise ValueError("bits have different numbers of samples")
    code = np.zeros(bits[0].shape, dtype=np.int64)
    for weight, bit in enumerate(bits):
        code += bit.astype(np.int64) << weight
    return code


def lock_cycles(reference_edges, lock_samples, start_time):
    """Reference cycles from start_time until lock is high for good.

    lock_samples holds the lock flag sampled at reference_edges. The k-th edge after
    start_time is cycle k, and the answer is the first cycle from which the flag stays
    high to the last sample. Returns None when the flag is low at the last sample, which
    includes a lock that was reached and then lost.
    """
    reference_edges = _edges(reference_edges, 1)
    lock_samples = _bits(lock_samples)
    if lock_samples.shape != reference_edges.shape:
        raise ValueError("need one lock sample per reference edge")
    after = reference_edges > start_time
    if not np.any(after):
        raise ValueError("no reference edge after start_time")

    locked = lock_samples[after]
    if not locked[-1]:
        return None
    low = np.flatnonzero(~locked)
    return 1 if low.size == 0 else int(low[-1]) + 2


def average_power(time, supply_current, vdd, t0, t1):
    """Mean power drawn from a supply over [t0, t1].

    ngspice gives a voltage source's current flowing into its positive terminal, so a
    supply that delivers power shows a negative current. We flip the sign to report
    delivered power as positive.
    """
    time, current = _waveform(time, supply_current)
    if not (time[0] <= t0 < t1 <= time[-1]):
        raise ValueError(
            f"window [{t0:.4g}, {t1:.4g}] s is empty or outside the data "
            f"[{time[0]:.4g}, {time[-1]:.4g}] s")
    power = -np.broadcast_to(np.asarray(vdd, dtype=float), time.shape) * current

    # window with interpolated ends
    inside = (time > t0) & (time < t1)
    window_time = np.concatenate(([t0], time[inside], [t1]))
    window_power = np.concatenate(
        ([np.interp(t0, time, power)], power[inside], [np.interp(t1, time, power)]))
    energy = np.sum(np.diff(window_time) * (window_power[1:] + window_power[:-1])) / 2
    return energy / (t1 - t0)


def phase_errors(reference_edges, divided_edges):
    """Divided edge minus reference edge (positive when the divided clock is late).

    For each reference edge the nearest divided edge is taken. Where none lies within
    half a reference period (the median period), the entry is NaN.
    """
    reference_edges = _edges(reference_edges, 2)
    divided_edges = _edges(divided_edges, 1)
    half_period = np.median(np.diff(reference_edges)) / 2

    after = np.clip(np.searchsorted(divided_edges, reference_edges), 0, divided_edges.size - 1)
    before = np.clip(after - 1, 0, divided_edges.size - 1)
    late = divided_edges[after] - reference_edges
    early = divided_edges[before] - reference_edges
    error = np.where(np.abs(early) < np.abs(late), early, late)
    return np.where(np.abs(error) <= half_period, error, np.nan)


def static_phase_error(reference_edges, divided_edges, t0, t1):
    """Mean phase error over the reference edges inside [t0, t1]."""
    reference_edges = _edges(reference_edges, 2)
    error = phase_errors(reference_edges, divided_edges)
    window = (reference_edges >= t0) & (reference_edges <= t1)
    if not np.any(window):
        raise ValueError("no reference edge inside the window")
    if np.any(np.isnan(error[window])):
        raise ValueError("a reference edge in the window has no divided edge near it")
    return float(np.mean(error[window]))


def restart_error(reference_edge, start, stop, compare_edges, divided_edges, clock_edges, ratio):
    """First divided edge of a run, less the reference's replica edge, less ratio steady periods.

    The run starts at start (en rising) on reference_edge and stops at stop. The replica edge is
    the first compare edge after reference_edge, and the steady period is the median DCO period
    inside the run. NaN when the run has no divided edge.
    """
    if not reference_edge <= start < stop:
        raise ValueError("need reference_edge <= start < stop")
    if ratio < 1:
        raise ValueError("ratio must be at least 1")
    compare = _edges(compare_edges, 1)
    compare = compare[compare > reference_edge]
    clock = between(_edges(clock_edges, 3), start, stop)
    if compare.size == 0 or clock.size < 3:
        raise ValueError("no replica edge or too few DCO edges in the run")
    divided = between(_edges(divided_edges, 1), start, stop)
    if divided.size == 0:
        return float("nan")
    period = float(np.median(np.diff(clock)))
    return float(divided[0] - compare[0] - ratio * period)

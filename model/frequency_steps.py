"""Steps of the DCO's frequency while locked, as a supply droop gives: excursion, overshoot and recapture."""

import math

import numpy as np

from .logic import GEARS, RESTART, SEARCH, TRACK
from .loop import locked_loop, run_to_gear

REFERENCE_PERIOD = 20e-9
STEPS_PCT = (-4.8, -2.4, -1.2, -0.6, 0.6, 1.2, 2.4, 4.8)
RATIOS = (9, 18)

# the two checks: lock falls within LOSS_LIMIT periods of the phase leaving one DCO period, and a
# RECAPTURE_PCT step has the phase within CAPTURE_BAND and lock high from RECAPTURE_LIMIT on
LOSS_LIMIT = 16
RECAPTURE_PCT = 1.2
RECAPTURE_LIMIT = 60
CAPTURE_BAND = 60e-12

# periods in the final gear before the step, and periods run after it
SETTLE = 100
PERIODS = 200


def _trace(phase, lock):
    phase = np.asarray(phase, dtype=float)
    lock = np.asarray(lock, dtype=bool)
    if phase.ndim != 1 or phase.shape != lock.shape or phase.size == 0:
        raise ValueError("phase and lock must be two traces of one equal, non-zero length")
    if np.any(np.isnan(phase)):
        raise ValueError("the phase trace has a period with no divided edge")
    return phase, lock


def loss_violations(phase, lock, bound, limit=LOSS_LIMIT):
    """Periods on which lock is high although the phase has been more than bound from zero on that period and
    every one of the `limit` before it."""
    phase, lock = _trace(phase, lock)
    if not bound > 0 or limit < 0:
        raise ValueError("the bound must be positive and the limit at least 0")
    outside = np.abs(phase) > bound
    run = 0
    count = 0
    for index in range(phase.size):
        run = run + 1 if outside[index] else 0
        count += bool(lock[index] and run > limit)
    return count


def recapture_violations(phase, lock, limit=RECAPTURE_LIMIT, band=CAPTURE_BAND):
    """Periods from `limit` after the step on which the phase is outside band or lock is low.

    Index 0 is the first period after the step. A trace that ends before `limit` has nothing to judge and fails.
    """
    phase, lock = _trace(phase, lock)
    if phase.size <= limit:
        raise ValueError(f"the trace ends at {phase.size} periods, before the limit of {limit}")
    return int(np.sum((np.abs(phase[limit:]) > band) | ~lock[limit:]))


def settled_after(phase, band=CAPTURE_BAND):
    """Periods from the step until the phase is within band for the rest of the trace; None when the last
    period is outside."""
    phase = np.asarray(phase, dtype=float)
    outside = np.flatnonzero(~(np.abs(phase) <= band))
    if outside.size == 0:
        return 0
    if outside[-1] == phase.size - 1:
        return None
    return int(outside[-1]) + 1


def peak(phase):
    """The phase of largest magnitude, with its sign."""
    phase = np.asarray(phase, dtype=float)
    if phase.size == 0 or np.any(np.isnan(phase)):
        raise ValueError("no phase to take a peak of")
    return float(phase[np.argmax(np.abs(phase))])


def overshoot(frequency_error, percent):
    """The largest frequency error past zero against the step's own sign, as a fraction; 0 when none.

    After a step down the loop must speed the DCO up, so an overshoot is a positive error, and the other
    way after a step up.
    """
    if percent == 0:
        raise ValueError("a step of 0 % has no direction")
    past = -math.copysign(1.0, percent) * np.asarray(frequency_error, dtype=float)
    return max(0.0, float(np.max(past))) if past.size else 0.0


def tracking_loop(table, ratio, restart_error=0.0, settle=SETTLE):
    """A loop with auto-relock, locked from a stopped ring and tracking settle periods in the final gear."""
    loop = locked_loop(table, ratio, restart_error, auto_relock=True)
    run_to_gear(loop, GEARS - 1)
    loop.run(settle)
    return loop


def step_case(locked, percent, periods=PERIODS):
    """Step the DCO of a copy of a locked loop by percent and run it; the case's figures and checks."""
    loop = locked.copy()
    table, ratio = loop.plant.table, loop.plant.ratio
    loop.plant.scale *= 1 + percent / 100
    start = loop.period
    loop.run(periods)
    trace = loop.arrays(start)
    phase, lock, state = trace["phase"], trace["lock"], trace["state"]

    tracking = state == TRACK
    frequencies = np.array([table.frequency(word, track) for word, track in
                            zip(trace["word"][tracking], trace["track"][tracking])]) * loop.plant.scale
    error = frequencies * REFERENCE_PERIOD / ratio - 1
    gain = table.track_gain[locked.logic.code_word >> 7]
    over = overshoot(error, percent)

    falls = np.flatnonzero(~lock)
    case = {
        "ratio": ratio,
        "percent": percent,
        "peak_ps": peak(phase) * 1e12,
        "overshoot_pct": over * 100,
        "overshoot_lsb": over / gain,
        "settled": settled_after(phase),
        "lock_fell": int(falls[0]) if falls.size else None,
        "restarts": int(np.sum((state[1:] == RESTART) & (state[:-1] == TRACK))),
        "searches": int(np.sum((state[1:] == SEARCH) & (state[:-1] != SEARCH))),
        "monitor_flag": bool(trace["mon_flag"].any()),
        "phase_lost": loop.logic.phase_lost,
        "loss_violations": loss_violations(phase, lock, REFERENCE_PERIOD / ratio),
        "recapture_violations": 0,
    }
    if abs(percent) == RECAPTURE_PCT:
        case["recapture_violations"] = recapture_violations(phase, lock)
        # a 1.2 % step is within the monitor's threshold, so the recapture must be the loop's own
        case["recapture_violations"] += case["searches"] + int(case["monitor_flag"])
    return case


def step_table(table, restart_error=0.0, ratios=RATIOS, steps=STEPS_PCT, periods=PERIODS):
    """Every step at every ratio, each from one locked loop at that ratio."""
    cases = []
    for ratio in ratios:
        locked = tracking_loop(table, ratio, restart_error)
        cases += [step_case(locked, percent, periods) for percent in steps]
    return cases


def table_lines(cases):
    """The step table as comment lines."""
    lines = [f"# DCO frequency steps in the final gear: phase back within {CAPTURE_BAND * 1e12:.0f} ps, lock to "
             f"fall within {LOSS_LIMIT} periods of the phase passing one DCO period, {RECAPTURE_PCT} % steps "
             f"recaptured within {RECAPTURE_LIMIT}",
             "#   N   step %    peak ps   overshoot %   LSB   back within   lock fell   restarts   searches"
             "   loss   recapture"]
    for case in cases:
        settled = "never" if case["settled"] is None else str(case["settled"])
        fell = "-" if case["lock_fell"] is None else str(case["lock_fell"])
        lines.append(f"#  {case['ratio']:2d}   {case['percent']:+5.1f}   {case['peak_ps']:8.0f}   "
                     f"{case['overshoot_pct']:11.2f}   {case['overshoot_lsb']:4.1f}   {settled:>11}   {fell:>9}   "
                     f"{case['restarts']:8d}   {case['searches']:8d}   {case['loss_violations']:4d}   "
                     f"{case['recapture_violations']:9d}")
    return lines

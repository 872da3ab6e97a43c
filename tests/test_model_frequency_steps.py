"""DCO frequency steps in the loop model: the two phase checks, the figures, and the step table at typical."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import frequency_steps as steps  # noqa: E402
from model import logic  # noqa: E402
from model.dco import DcoTable  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "dco_table_typical.json"
RESTART_ERROR = -51.27e-12
BOUND = 1.1e-9


# lock on a lost phase

def outside_from(first, length=40, phase=1.5e-9):
    trace = np.zeros(length)
    trace[first:] = phase
    return trace


def test_loss_counts_lock_from_the_seventeenth_period_outside():
    phase = outside_from(2)
    assert steps.loss_violations(phase, np.ones(40, bool), BOUND) == 40 - 18
    lock = np.ones(40, bool)
    lock[18:] = False
    assert steps.loss_violations(phase, lock, BOUND) == 0
    lock[18] = True
    assert steps.loss_violations(phase, lock, BOUND) == 1


def test_loss_counts_either_sign_and_restarts_when_the_phase_comes_back():
    assert steps.loss_violations(-outside_from(2), np.ones(40, bool), BOUND) == 40 - 18
    phase = outside_from(2)
    phase[12] = 0.5e-9
    assert steps.loss_violations(phase, np.ones(40, bool), BOUND) == 40 - 29
    # exactly one DCO period is not outside it
    assert steps.loss_violations(outside_from(2, phase=BOUND), np.ones(40, bool), BOUND) == 0


@pytest.mark.parametrize("damage", ["lengths", "empty", "nan", "bound"])
def test_loss_fails_on_garbled_traces(damage):
    phase, lock, bound = outside_from(2), np.ones(40, bool), BOUND
    if damage == "lengths":
        lock = lock[:-1]
    elif damage == "empty":
        phase, lock = phase[:0], lock[:0]
    elif damage == "nan":
        phase[7] = np.nan
    else:
        bound = 0.0
    with pytest.raises(ValueError):
        steps.loss_violations(phase, lock, bound)


# recapture

def recaptured(settle=50, relock=55, length=100):
    phase = np.full(length, 300e-12)
    phase[settle:] = 20e-12
    lock = np.zeros(length, bool)
    lock[relock:] = True
    return phase, lock


def test_recapture_judges_from_the_limit_on():
    phase, lock = recaptured()
    assert steps.recapture_violations(phase, lock) == 0
    phase, lock = recaptured(relock=62)
    assert steps.recapture_violations(phase, lock) == 2
    phase, lock = recaptured(settle=61)
    assert steps.recapture_violations(phase, lock) == 1
    phase, lock = recaptured()
    phase[70] = -61e-12
    assert steps.recapture_violations(phase, lock) == 1


def test_recapture_without_a_judged_period_fails():
    phase, lock = recaptured(length=60)
    with pytest.raises(ValueError):
        steps.recapture_violations(phase, lock)


def test_settled_after_and_peak_known_answers():
    phase, _ = recaptured()
    assert steps.settled_after(phase) == 50
    phase[-1] = 61e-12
    assert steps.settled_after(phase) is None
    assert steps.settled_after(np.zeros(5)) == 0
    assert steps.peak([100e-12, -300e-12, 200e-12]) == -300e-12
    assert steps.peak([-300e-12, 400e-12]) == 400e-12
    with pytest.raises(ValueError):
        steps.peak([])


def test_overshoot_takes_the_side_against_the_step():
    errors = [-0.012, 0.0, 0.014, 0.005]
    assert steps.overshoot(errors, -1.2) == pytest.approx(0.014)
    assert steps.overshoot([-e for e in errors], 1.2) == pytest.approx(0.014)
    assert steps.overshoot([0.005, 0.014], 1.2) == 0.0
    assert steps.overshoot([0.014, 0.005], -1.2) == pytest.approx(0.014)
    with pytest.raises(ValueError):
        steps.overshoot(errors, 0.0)


# the step table

@pytest.fixture(scope="module")
def table():
    return DcoTable.load(TABLE)


@pytest.fixture(scope="module")
def cases(table):
    return steps.step_table(table, RESTART_ERROR)


def test_every_step_passes_both_checks(cases):
    assert [(case["ratio"], case["percent"]) for case in cases] == [
        (ratio, percent) for ratio in steps.RATIOS for percent in steps.STEPS_PCT]
    for case in cases:
        assert case["loss_violations"] == 0 and case["recapture_violations"] == 0, case


def test_a_one_percent_step_is_recaptured_in_tracking(cases):
    for case in cases:
        if abs(case["percent"]) == steps.RECAPTURE_PCT:
            assert case["restarts"] >= 1 and case["searches"] == 0 and not case["monitor_flag"], case
            assert case["settled"] is not None and case["settled"] <= steps.RECAPTURE_LIMIT, case
            assert case["phase_lost"], case
            # the phase runs out past one DCO period before the slip, and the code overshoots less than 2 %
            assert abs(case["peak_ps"]) > 1e12 * steps.REFERENCE_PERIOD / case["ratio"], case
            assert 0 < case["overshoot_pct"] < 2, case


def test_without_the_slip_the_loss_check_fails(table, monkeypatch):
    # a run count that never reaches the slip leaves lock high on a phase that runs away
    monkeypatch.setattr(logic, "LOST_RUN", logic.RUN_TOP + 2)
    locked = steps.tracking_loop(table, 18, RESTART_ERROR)
    case = steps.step_case(locked, -1.2)
    assert case["loss_violations"] > 0 and case["recapture_violations"] > 0 and case["lock_fell"] is None
    assert case["restarts"] == 0 and not case["phase_lost"]


def test_a_slip_restarts_the_ring_with_the_codes_kept(table):
    locked = steps.tracking_loop(table, 18, RESTART_ERROR)
    loop = locked.copy()
    loop.plant.scale *= 0.988
    start = loop.period
    loop.run(80)
    trace = loop.arrays(start)
    state, lock, out_en = trace["state"], trace["lock"], trace["out_en"]
    first = int(np.flatnonzero(state == logic.RESTART)[0])
    # two edges in RESTART with the gate closed from the slip's own edge, and lock low until the recapture
    assert state[first - 1] == logic.TRACK and lock[first - 1] and out_en[first - 1]
    assert list(state[first:first + 3]) == [logic.RESTART, logic.RESTART, logic.TRACK]
    assert not out_en[first:first + 3].any() and out_en[first + 3] and not lock[first + 3]
    assert trace["word"][first - 1] == trace["word"][first + 3]
    # the slip takes no step, and the code stands still while the ring restarts
    assert abs(int(trace["track"][first]) - int(trace["track"][first - 1])) <= 2
    assert trace["track"][first] == trace["track"][first + 1] == trace["track"][first + 2]
    # The ring decides once more on the edge that stops it and restarts on the next, so the first
    # decision after the restart sees the restart error and one period of the step.
    assert trace["phase"][first + 2] > 4e-9
    assert trace["phase"][first + 4] == pytest.approx(RESTART_ERROR + 0.012 * steps.REFERENCE_PERIOD, abs=20e-12)
    assert lock[-1] and out_en[-1]

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from spicebench import BenchError  # noqa: E402

sys.path.insert(1, str(ROOT))
from model.dco import DcoTable  # noqa: E402
from model.figures import search_residual  # noqa: E402

PERIOD = 20e-9
TABLE = ROOT / "tests" / "cases" / "logic_dco_typical.json"


def reference(count=12, first=25e-9, step_at=None, step=0.0):
    edges = first + PERIOD * np.arange(count)
    if step_at is not None:
        edges[step_at:] += step
    return edges


# phase error per period

def test_phase_error_is_divided_less_reference():
    edges = reference()
    errors = np.array([30, -50, 12, 0, -7, 45, 20, -20, 5, 9, -1, 3]) * 1e-12
    times, phase = loop.phase_error_sequence(edges, edges + errors, edges[2])
    assert times == pytest.approx(edges[2:], abs=0)
    assert phase == pytest.approx(errors[2:], abs=1e-15)
    # swapped inputs flip the sign
    _, swapped = loop.phase_error_sequence(edges + errors, edges, edges[2] + errors[2])
    assert swapped == pytest.approx(-errors[2:], abs=1e-15)


def test_phase_error_window_ends_where_asked():
    edges = reference()
    times, _ = loop.phase_error_sequence(edges, edges + 10e-12, edges[3], edges[6])
    assert times == pytest.approx(edges[3:7], abs=0)


def test_phase_error_fails_without_a_divided_edge():
    edges = reference()
    divided = np.delete(edges + 10e-12, 5)
    with pytest.raises(ValueError, match="no divided edge"):
        loop.phase_error_sequence(edges, divided, edges[0])
    with pytest.raises(ValueError):
        loop.phase_error_sequence(edges[:1], edges[:1], 0)
    with pytest.raises(ValueError):
        loop.phase_error_sequence(edges, edges, edges[-1] + 1e-9)


# step alignment

def test_step_index_finds_the_stretched_period():
    edges = reference(step_at=7, step=100e-12)
    assert loop.step_index(edges, 100e-12) == 7
    early = reference(step_at=4, step=-100e-12)
    assert loop.step_index(early, -100e-12) == 4


def test_step_index_fails_on_a_missing_or_wrong_step():
    with pytest.raises(ValueError, match="not one"):
        loop.step_index(reference(), 100e-12)
    with pytest.raises(ValueError, match="grew"):
        loop.step_index(reference(step_at=7, step=-100e-12), 100e-12)
    with pytest.raises(ValueError, match="grew"):
        loop.step_index(reference(step_at=7, step=200e-12), 100e-12)
    twice = reference(step_at=7, step=100e-12)
    twice[9:] += 100e-12
    with pytest.raises(ValueError, match="not one"):
        loop.step_index(twice, 100e-12)
    with pytest.raises(ValueError):
        loop.step_index(reference()[:1], 100e-12)
    with pytest.raises(ValueError):
        loop.step_index(reference(step_at=7, step=100e-12), 0.0)


# measurement windows

def test_windows_are_ten_periods_before_the_fine_steps_and_the_last_ten():
    edges = reference(count=56)
    phase, fine = loop.measurement_windows(edges, edges[45] - 2e-9, 10)
    assert list(phase) == list(range(34, 45))
    assert list(fine) == list(range(45, 56))
    # the fine steps may start anywhere in the period before the fine window
    phase, fine = loop.measurement_windows(edges, edges[44] + 1e-9, 10)
    assert list(phase) == list(range(34, 45))
    assert list(fine) == list(range(45, 56))


def test_windows_need_the_step_before_the_phase_window():
    edges = reference(count=56)
    assert loop.measurement_windows(edges, edges[45] - 2e-9, 34)[0][0] == 34
    with pytest.raises(ValueError, match="between the step"):
        loop.measurement_windows(edges, edges[45] - 2e-9, 35)


def test_windows_fail_when_the_fine_steps_start_elsewhere():
    edges = reference(count=56)
    with pytest.raises(ValueError, match="before the fine steps"):
        loop.measurement_windows(edges, edges[45] + 2e-9, 10)
    with pytest.raises(ValueError, match="lie between"):
        loop.measurement_windows(edges, edges[44] - 2e-9, 10)


@pytest.mark.parametrize("edges, fine_start", [
    ([], 1e-6),
    (reference(count=56)[::-1], 925e-9),
    (np.append(reference(count=55), np.nan), 925e-9),
    (reference(count=56), np.nan),
    (reference(count=10), 100e-9),
])
def test_windows_reject_bad_input(edges, fine_start):
    with pytest.raises(ValueError):
        loop.measurement_windows(edges, fine_start, 0)


def test_run_plan_holds_the_settling_and_both_windows():
    assert loop.last_run_entry(10, 29) == 10 + 29 + loop.SETTLE_MARGIN + loop.LOCK_MARGIN + 20
    assert loop.last_run_entry(10, None) == 10 + loop.MODEL_TAIL // 2 + loop.SETTLE_MARGIN + loop.LOCK_MARGIN + 20
    with pytest.raises(BenchError):
        loop.last_run_entry(10, loop.MODEL_TAIL + 1)
    # the fine steps start 2 ns before the source edge that opens the last ten periods
    stop = loop.source_rise(65) + 8e-9
    assert loop.fine_start_time(stop) == pytest.approx(loop.source_rise(55) - 2e-9, abs=1e-15)


def test_lock_entry_is_where_lock_stays_high():
    assert loop.lock_entry([0, 0, 1, 0, 1, 1, 1]) == 4
    assert loop.lock_entry([1, 1, 1]) == 0
    assert loop.lock_entry([0, 1, 1, 0]) is None
    assert loop.lock_entry([]) is None


def test_align_step_starts_both_at_their_steps():
    transistor = np.arange(20.0)
    model = 100 + np.arange(15.0)
    after_transistor, after_model = loop.align_step(transistor, 6, model, 3)
    assert after_transistor == pytest.approx(np.arange(6.0, 18.0))
    assert after_model == pytest.approx(100 + np.arange(3.0, 15.0))
    with pytest.raises(ValueError):
        loop.align_step(transistor, 17, model, 3)
    with pytest.raises(ValueError):
        loop.align_step(transistor, 20, model, 3)


# model against transistors

def test_model_error_is_rms_over_the_step():
    transistor = np.array([-100, -60, -20, 5, -3]) * 1e-12
    assert loop.model_error_pct(transistor, transistor + 20e-12, 100e-12) == pytest.approx(20)
    assert loop.model_error_pct(transistor, transistor - 20e-12, -100e-12) == pytest.approx(20)
    alternating = transistor + np.array([30, -30, 30, -30, 30]) * 1e-12
    assert loop.model_error_pct(transistor, alternating, 50e-12) == pytest.approx(60)
    assert loop.model_error_pct(transistor, transistor, 100e-12) == 0


@pytest.mark.parametrize("transistor, model, step", [
    ([1e-12, 2e-12], [1e-12], 100e-12),
    ([], [], 100e-12),
    ([1e-12, np.nan], [1e-12, 2e-12], 100e-12),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0),
])
def test_model_error_rejects_bad_input(transistor, model, step):
    with pytest.raises(ValueError):
        loop.model_error_pct(transistor, model, step)


def test_settle_counts_periods_until_the_band_holds():
    errors = np.array([-100, -60, -20, 10, -5, 3, 29]) * 1e-12
    assert loop.settle_periods(errors, 30e-12) == 2
    assert loop.settle_periods(errors, 15e-12) is None
    assert loop.settle_periods(errors[2:6], 30e-12) == 0
    with pytest.raises(ValueError):
        loop.settle_periods([], 30e-12)


# worst picks

def test_worst_abs_in_both_orders():
    assert loop.worst_abs([10, -30]) == -30
    assert loop.worst_abs([-30, 10]) == -30
    assert loop.worst_abs([30, -10]) == 30
    assert loop.worst_abs([-10, 30]) == 30
    with pytest.raises(ValueError):
        loop.worst_abs([])
    with pytest.raises(ValueError):
        loop.worst_abs([1, np.nan])


def test_worst_figures_in_both_orders():
    good = {"locked": 1, "det_period_pp_ps": 8.0, "static_phase_error_ps": -12.0, "monitor_flags": 0,
            "model_error_pct": 9.0}
    bad = {"locked": 0, "det_period_pp_ps": 21.0, "static_phase_error_ps": 5.0, "monitor_flags": 2,
           "model_error_pct": 14.0}
    expected = {"locked": 0, "det_period_pp_ps": 21.0, "static_phase_error_ps": -12.0, "monitor_flags": 2,
                "model_error_pct": 14.0}
    assert loop.worst_figures([good, bad]) == expected
    assert loop.worst_figures([bad, good]) == expected
    with pytest.raises(ValueError):
        loop.worst_figures([])
    with pytest.raises(ValueError, match="model_error_pct"):
        loop.worst_figures([good, {name: value for name, value in bad.items() if name != "model_error_pct"}])


# characterisation and the model's run

def test_nominal_band_meets_both_edges_linear_in_period():
    entry = loop.nominal_band(1000e6, 800e6, 0.05)
    table = DcoTable([entry] * 8)
    assert table.frequency(0) == pytest.approx(1000e6, rel=1e-9)
    assert table.frequency(127) == pytest.approx(800e6, rel=1e-9)
    middle = 1 / (1 / 1000e6 + (1 / 800e6 - 1 / 1000e6) * 64 / 127)
    assert table.frequency(64) == pytest.approx(middle, rel=1e-9)
    with pytest.raises(ValueError):
        loop.nominal_band(800e6, 1000e6, 0.05)


def test_model_step_moves_the_phase_by_minus_the_step_at_its_entry():
    table = DcoTable.load(TABLE)
    word, _ = search_residual(table, 9)
    free, restart = loop.model_warm_start(table, 9, word, 20e-12, entries=25)
    stepped, restart_stepped = loop.model_warm_start(table, 9, word, 20e-12, 100e-12, 15, 25)
    # the warm start restarts the ring four cycles after go's
    assert restart == restart_stepped == loop.GO_CYCLE + 4
    assert stepped["phase"][:15] == pytest.approx(free["phase"][:15], abs=1e-15)
    assert stepped["phase"][15] - free["phase"][15] == pytest.approx(-100e-12, abs=1e-15)
    # the first decision carries the restart error
    assert free["phase"][0] == pytest.approx(9 / table.frequency(word, 66) - PERIOD + 20e-12, abs=1e-15)


def test_node_missing_from_the_raw_file_fails():
    with pytest.raises(BenchError):
        loop.node({"time": np.zeros(3)}, "ref_cmp")

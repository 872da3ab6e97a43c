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

def test_phase_error_is_nan_only_where_a_slip_stopped_the_ring():
    edges = reference()
    divided = np.delete(edges + 10e-12, [5, 6])
    _, phase = loop.phase_error_sequence(edges, divided, edges[0], stopped=[(edges[5] - 1e-9, edges[6] + 1e-9)])
    assert np.flatnonzero(np.isnan(phase)).tolist() == [5, 6]
    assert phase[4] == pytest.approx(10e-12, abs=1e-15)
    with pytest.raises(ValueError, match="no divided edge near the reference edge at"):
        loop.phase_error_sequence(edges, divided, edges[0], stopped=[(edges[5] - 1e-9, edges[5] + 1e-9)])
    with pytest.raises(ValueError, match="no divided edge"):
        loop.phase_error_sequence(edges, divided, edges[0], stopped=[(edges[7], edges[9])])


def test_a_stopped_ring_is_unsettled():
    response = [150e-12, 10e-12, float("nan"), float("nan"), 20e-12, -10e-12, 5e-12]
    assert loop.settle_periods(loop.without_slips(response)) == 4
    assert loop.settle_periods(loop.without_slips(response[:4])) is None
    assert loop.without_slips(response)[1] == pytest.approx(10e-12)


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


# windows, counts and signs

def test_last_window_is_the_last_ten_entries():
    assert list(loop.last_window(25, 0)) == list(range(15, 25))
    assert list(loop.last_window(25, 15)) == list(range(15, 25))
    with pytest.raises(ValueError, match="before entry"):
        loop.last_window(25, 16)
    with pytest.raises(ValueError, match="need 10"):
        loop.last_window(9, 0)


def test_count_errors_counts_each_divided_period():
    dco = 1e-9 * np.arange(1, 60)
    # divided edges 9 DCO periods apart, just after a DCO edge, then one period of 8 and one of 10
    divided = 1e-9 * np.array([3, 12, 21, 29, 39, 48]) + 50e-12
    errors, counts = loop.count_errors(dco, divided, 9)
    assert errors == 2
    assert list(counts) == [9, 9, 8, 10, 9]
    assert loop.count_errors(dco, divided[:3], 9)[0] == 0
    # a ratio off by one fails every period
    assert loop.count_errors(dco, divided[:3], 18)[0] == 2


@pytest.mark.parametrize("dco, divided, ratio", [
    (1e-9 * np.arange(1, 20), [3e-9], 9),
    (1e-9 * np.arange(1, 20)[::-1], [3e-9, 12e-9], 9),
    (np.append(1e-9 * np.arange(1, 20), np.nan), [3e-9, 12e-9], 9),
    (1e-9 * np.arange(1, 20), [3e-9, 12e-9], 0),
])
def test_count_errors_rejects_bad_input(dco, divided, ratio):
    with pytest.raises(ValueError):
        loop.count_errors(dco, divided, ratio)


def test_sign_errors_need_fast_where_the_divided_edge_is_early():
    phases = np.array([-40, -20, 30, 50, 5, -5]) * 1e-12
    right = [1, 1, 0, 0, 0, 1]
    assert loop.sign_errors(phases, right) == 0
    # every decision flipped: the four clear ones count, the two inside the margin do not
    assert loop.sign_errors(phases, [1 - bit for bit in right]) == 4
    assert loop.sign_errors(-phases, right) == 4
    assert loop.sign_errors(phases, [1 - bit for bit in right], margin=1e-12) == 6


@pytest.mark.parametrize("phases, fast", [
    ([1e-12, 2e-12], [1]),
    ([], []),
    ([np.nan], [1]),
    ([1e-12], [2]),
])
def test_sign_errors_reject_bad_input(phases, fast):
    with pytest.raises(ValueError):
        loop.sign_errors(phases, fast)


def test_run_holds_the_lock_margin_the_allowance_and_the_judged_periods():
    assert loop.last_entry(9, 22) == 9 + loop.LOCK_MARGIN + 22 + 10
    # the run stops after the falling edge that takes its last decision
    assert loop.stop_time(8, 20) == pytest.approx(loop.source_rise(29) + 14e-9, abs=1e-15)


def test_allowance_is_the_prediction_and_the_margin():
    assert loop.settle_allowance(10, 4) == 10 + loop.SETTLE_MARGIN
    assert loop.settle_allowance(10, 4, margin=5) == 15
    # the model's own run from the measured start counts when it settles later
    assert loop.settle_allowance(3, 30, margin=5) == 35
    assert loop.settle_allowance(30, 3, margin=5) == 35
    with pytest.raises(ValueError):
        loop.settle_allowance(-1, 4)


def test_steps_per_cycle_counts_points_between_edges():
    time = np.linspace(0, 10e-9, 1001)
    edges = np.arange(1, 10) * 1e-9
    # 100 points a 1 ns cycle, counted from the first edge in the window to the last
    assert loop.steps_per_cycle(time, edges, 2.5e-9, 8.5e-9) == pytest.approx(501 / 5, rel=1e-9)
    assert loop.steps_per_cycle(time[::4], edges, 2.5e-9, 8.5e-9) == pytest.approx(126 / 5, rel=1e-9)
    with pytest.raises(ValueError):
        loop.steps_per_cycle(time, edges, 2.5e-9, 3.5e-9)


def test_next_stages_count_at_the_ratio_with_the_real_blocks():
    netlist = """.subckt bbpd ref_cmp div_clk arm clear fast vdd vss
xm1 a div_clk vss vss sg13_lv_nmos w=1u l=0.13u
.ends bbpd
"""
    text = loop.next_stages(netlist, 1.2, 9)
    # N = 9 is 01001
    assert "vn_load0 n_load0 0 pwl(0 0 0.5n 1.2)" in text and "vn_load3 n_load3 0 pwl(0 0 0.5n 1.2)" in text
    assert "vn_load1 n_load1 0 pwl(0 0 0.5n 0)" in text and "vn_load4 n_load4 0 pwl(0 0 0.5n 0)" in text
    for block in ("divider", "monitor_counter", "out_buffer"):
        assert text.count(f"vdd_load 0 {block}\n") == 1
    assert "xdiv_clk_loads div_load vdd_load 0 div_clk_loads" in text
    assert "xtile_load clk_out_load 0 tile_clock_load" in text
    with pytest.raises(BenchError):
        loop.next_stages(netlist.replace("div_clk a", "a").replace(" div_clk ", " other "), 1.2, 9)


def test_lock_entry_is_where_lock_stays_high():
    assert loop.lock_entry([0, 0, 1, 0, 1, 1, 1]) == 4
    assert loop.lock_entry([1, 1, 1]) == 0
    assert loop.lock_entry([0, 1, 1, 0]) is None
    assert loop.lock_entry([]) is None


# model against transistors

def norm_case():
    """Circuit settles after two periods, the model after one; the model's tail sits 5 ps late."""
    circuit = np.zeros(30)
    circuit[:2] = [-100e-12, -50e-12]
    model = np.zeros(30)
    model[:2] = [-100e-12, -20e-12]
    model[12:] += 5e-12
    return circuit, model


def test_model_error_known_answer():
    circuit, model = norm_case()
    figures = loop.model_error(circuit, model, 100e-12)
    # transient: the later settling (2) and ten periods; one 30 ps difference in 12 periods
    assert figures["model_compared_periods"] == 12
    assert figures["model_tail_periods"] == 18
    assert figures["model_transient_rms_pct"] == pytest.approx(30 / np.sqrt(12), rel=1e-9)
    assert figures["model_tail_mean_pct"] == pytest.approx(5, rel=1e-9)
    # the two in quadrature: sqrt(75 + 25)
    assert figures["model_error_pct"] == pytest.approx(10, rel=1e-9)
    # half the step doubles every part; a negative step reads the same
    assert loop.model_error(circuit, model, 50e-12)["model_error_pct"] == pytest.approx(20, rel=1e-9)
    assert loop.model_error(circuit, model, -100e-12)["model_error_pct"] == pytest.approx(10, rel=1e-9)


def test_model_error_takes_the_later_settling_in_both_orders():
    circuit, model = norm_case()
    swapped = loop.model_error(model, circuit, 100e-12)
    assert swapped["model_compared_periods"] == 12
    assert swapped["model_tail_mean_pct"] == pytest.approx(-5, rel=1e-9)
    assert swapped["model_error_pct"] == pytest.approx(10, rel=1e-9)
    # a model that settles later stretches the transient
    late = model.copy()
    late[5] = -40e-12
    figures = loop.model_error(circuit, late, 100e-12)
    assert figures["model_compared_periods"] == 16
    assert figures["model_transient_rms_pct"] == pytest.approx(100 * np.sqrt((30e-12 ** 2 + 40e-12 ** 2 + 4 * 5e-12 ** 2)
                                                                             / 16) / 100e-12, rel=1e-9)


def test_model_error_tail_is_compared_by_its_mean_alone():
    circuit, model = norm_case()
    # a limit cycle in the tail that averages out leaves the figure alone
    wobble = model.copy()
    wobble[12:] += np.tile([20e-12, -20e-12], 9)
    assert loop.model_error(circuit, wobble, 100e-12)["model_error_pct"] == pytest.approx(10, rel=1e-9)
    # a model longer than the circuit is cut to it
    longer = np.append(model, np.full(20, 80e-12))
    assert loop.model_error(circuit, longer, 100e-12)["model_error_pct"] == pytest.approx(10, rel=1e-9)


def test_model_error_without_a_tail_is_the_transient_alone():
    circuit, model = norm_case()
    figures = loop.model_error(circuit[:12], model[:12], 100e-12)
    assert figures["model_tail_periods"] == 0
    assert figures["model_error_pct"] == pytest.approx(30 / np.sqrt(12), rel=1e-9)


@pytest.mark.parametrize("circuit, model, step", [
    (np.zeros(20), np.zeros(19), 100e-12),
    ([], [], 100e-12),
    (np.append(np.zeros(19), np.nan), np.zeros(20), 100e-12),
    (np.zeros(20), np.zeros(20), 0.0),
    # the circuit never settles
    (np.full(20, 50e-12), np.zeros(20), 100e-12),
    # the transient runs past the responses
    (np.append([-100e-12] * 12, np.zeros(8)), np.zeros(20), 100e-12),
])
def test_model_error_rejects_bad_input(circuit, model, step):
    with pytest.raises(ValueError):
        loop.model_error(circuit, model, step)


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
    stepped, restart_stepped = loop.model_warm_start(table, 9, word, 20e-12, 0.0, 100e-12, 15, 25)
    # the warm start restarts the ring four cycles after go's
    assert restart == restart_stepped == loop.GO_CYCLE + 4
    assert stepped["phase"][:15] == pytest.approx(free["phase"][:15], abs=1e-15)
    assert stepped["phase"][15] - free["phase"][15] == pytest.approx(-100e-12, abs=1e-15)
    # the first decision carries the restart error
    assert free["phase"][0] == pytest.approx(9 / table.frequency(word, 66) - PERIOD + 20e-12, abs=1e-15)


def test_model_steps_on_the_edge_after_its_lock():
    table = DcoTable.load(TABLE)
    word, _ = search_residual(table, 9)
    restart, entry, response, settled, record = loop.model_step(table, 9, word, 20e-12, 0.0, 100e-12)
    assert not record["lock"][:entry - 1].any() and record["lock"][entry - 1]
    free, _ = loop.model_warm_start(table, 9, word, 20e-12, entries=entry + 1)
    assert response[0] - free["phase"][entry] == pytest.approx(-100e-12, abs=1e-15)
    assert settled == loop.settle_periods(response)
    # the detector's offset moves where the loop settles
    late = loop.model_step(table, 9, word, 20e-12, 20e-12, 100e-12)[2]
    assert np.mean(late[-40:]) - np.mean(response[-40:]) == pytest.approx(20e-12, abs=8e-12)


def test_node_missing_from_the_raw_file_fails():
    with pytest.raises(BenchError):
        loop.node({"time": np.zeros(3)}, "ref_cmp")


def test_code_answers_each_decision():
    fast = [1, 1, 0, 1, 0, 0]
    before = [64, 65, 66, 64, 66, 65]
    after = [65, 66, 64, 66, 65, 65]
    assert loop.code_answers(fast, before, after) == (0, True, True)
    # the dither's one LSB against a decision is no wrong way; two are
    assert loop.code_answers([1, 0], [64, 64], [63, 65]) == (0, False, False)
    assert loop.code_answers([1, 0], [64, 64], [62, 66]) == (2, False, False)
    # a tracking code that never falls leaves the slow decisions unanswered
    assert loop.code_answers([1, 0, 1, 0], [64, 65, 65, 66], [65, 65, 66, 66]) == (0, True, False)
    assert loop.code_answers([0, 1, 0, 1], [65, 65, 66, 66], [64, 65, 65, 66]) == (0, False, True)


@pytest.mark.parametrize("fast, before, after", [
    ([], [], []),
    ([1, 0], [64], [65, 64]),
    ([1, 2], [64, 64], [65, 64]),
])
def test_code_answers_reject_bad_input(fast, before, after):
    with pytest.raises(ValueError):
        loop.code_answers(fast, before, after)


def test_detector_crossing_known_answers():
    skews = np.array([-3, -2, -1, 0, 1, 2, 3]) * 1e-12
    assert loop.detector_crossing(skews, [1, 1, 1, 1, 0, 0, 0]) == pytest.approx(0.5e-12)
    # the sweep's order does not matter
    assert loop.detector_crossing(skews[::-1], [0, 0, 0, 1, 1, 1, 1]) == pytest.approx(0.5e-12)
    # a reading flipped near the tie is placed by the count of fast readings
    assert loop.detector_crossing(skews, [1, 1, 0, 1, 0, 0, 0]) == pytest.approx(-0.5e-12)
    assert loop.detector_crossing(skews, [0] * 7) is None
    assert loop.detector_crossing(skews, [1] * 7) is None


@pytest.mark.parametrize("skews, fast", [
    ([1e-12], [1]),
    ([1e-12, 2e-12], [1]),
    ([np.nan, 1e-12], [1, 0]),
    ([1e-12, 2e-12], [1, 2]),
])
def test_detector_crossing_rejects_bad_input(skews, fast):
    with pytest.raises(ValueError):
        loop.detector_crossing(skews, fast)


def test_detector_skews_overdrive_then_sweep_both_ways():
    skews = loop.detector_skews(30e-12, 2e-12, 1e-12)
    assert skews[:4] == [30e-12, -30e-12, 30e-12, -30e-12]
    assert skews[4:9] == pytest.approx([-2e-12, -1e-12, 0, 1e-12, 2e-12])
    assert skews[9:] == pytest.approx([2e-12, 1e-12, 0, -1e-12, -2e-12])


def detector_vectors(skews, offset=0.5e-12, decision=100e-12, rise=20e-12, vdd=1.2):
    """Clocks with the given divided less reference skews, and fast turning `decision` after the later edge."""
    rises = 5e-9 + PERIOD * np.arange(len(skews))
    time = np.arange(0, rises[-1] + PERIOD, 1e-12)

    def square(edges):
        wave = np.zeros_like(time)
        for edge in edges:
            wave += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - PERIOD / 2) / rise + 0.5, 0, 1)
        return wave * vdd

    fast = np.zeros_like(time)
    level = 0.0
    for edge, skew in zip(rises, skews):
        later = edge + max(skew, 0.0)
        new = vdd if skew < offset else 0.0
        ramp = np.clip((time - later - decision) / rise + 0.5, 0, 1)
        region = time >= later + decision - rise
        fast[region] = level + (new - level) * ramp[region]
        level = new
    return {"time": time, "v(ref_cmp)": square(rises), "v(div_clk)": square(rises + np.asarray(skews)),
            "v(fast)": fast}, list(rises)


def test_detector_figures_known_answer():
    skews = loop.detector_skews(30e-12, 2e-12, 1e-12)
    vectors, rises = detector_vectors(skews)
    figures = loop.detector_figures(vectors, 1.2, rises)
    assert figures["detector_offset_ps"] == pytest.approx(0.5, abs=0.05)
    assert figures["detector_hysteresis_ps"] == pytest.approx(0, abs=0.05)
    assert figures["detector_decision_ps"] == pytest.approx(100, abs=2)
    assert figures["detector_wrong_decisions"] == 0
    # an offset on the other side of zero reads with its sign
    vectors, rises = detector_vectors(skews, offset=-1.5e-12)
    assert loop.detector_figures(vectors, 1.2, rises)["detector_offset_ps"] == pytest.approx(-1.5, abs=0.05)


def test_detector_figures_fail_without_a_turn_in_the_sweep():
    skews = loop.detector_skews(30e-12, 2e-12, 1e-12)
    vectors, rises = detector_vectors(skews, offset=10e-12)
    with pytest.raises(BenchError):
        loop.detector_figures(vectors, 1.2, rises)
    vectors, rises = detector_vectors(skews)
    with pytest.raises(BenchError):
        loop.detector_figures(vectors, 1.2, rises[:-1] + [rises[-1] + 5e-9])


def test_run_may_end_ten_periods_after_the_later_settling():
    response = [150e-12, 80e-12, 40e-12] + [10e-12, -10e-12] * 6
    assert loop.settle_periods(response) == 3
    assert loop.judged_after_settling(response[:13], 10, 2)
    assert not loop.judged_after_settling(response[:12], 10, 2)
    assert not loop.judged_after_settling(response, 10, 6)
    assert loop.judged_after_settling(response + [0.0], 10, 6)


def test_run_may_not_end_unsettled_or_past_its_allowance():
    response = [150e-12, 80e-12, 40e-12] + [10e-12, -10e-12] * 6
    assert not loop.judged_after_settling(response, 2, 0)
    assert not loop.judged_after_settling(response + [45e-12], 30, 0)
    assert not loop.judged_after_settling(response + [-45e-12], 30, 0)

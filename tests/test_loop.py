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


def test_run_plans_hold_the_lock_margin_and_the_settling():
    table = DcoTable.load(TABLE)
    word, _ = search_residual(table, 9)
    restart, locked, ten, settling = loop.plan_runs(table, 9, word)
    assert restart == loop.GO_CYCLE + 4
    assert ten == locked + loop.LOCK_MARGIN + 10
    assert settling == ten + loop.STEP_AFTER_LOCK + loop.SETTLE_ALLOWANCE
    # the run stops 8 ns after the source edge of its last entry
    assert loop.stop_time(9, 20) == pytest.approx(loop.source_rise(30) + 8e-9, abs=1e-15)


def test_two_run_form_only_past_thirty_minutes():
    rates = {"typical": 20.0}
    assert loop.two_run_form("typical", 89, rates) == (False, 1800.0)
    assert loop.two_run_form("typical", 90, rates) == (True, 1820.0)
    with pytest.raises(BenchError):
        loop.two_run_form("slow", 10, rates)
    with pytest.raises(BenchError):
        loop.two_run_form("typical", 0, rates)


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


# the settling run's stand-ins

def test_fitted_dco_period_matches_the_table():
    table = DcoTable.load(TABLE)
    text = loop.fitted_dco(table, 60e-12)
    assert text.count(".subckt dco_core_fitted") == 1 and ".ends dco_core_fitted" in text
    assert f"{table.fastest_period[0] * 1e9:.9f}" in text
    assert f"{table.weights[5][6] * 1e9:.9f}" in text
    assert f"{table.track_gain[7]:.9f}" in text
    with pytest.raises(BenchError):
        loop.fitted_dco(table, -1e-12)


def test_stand_in_analog_replaces_the_oscillator_and_dividers_only():
    text = loop.stand_in_analog()
    for block in ("dco_core_fitted", "divider_standin", "monitor_counter_standin"):
        assert text.count(f"vdd vss {block}\n") == 1
    for block in ("ref_buffer", "ring_enable", "bbpd", "out_buffer"):
        assert text.count(f"vdd vss {block}\n") == 1
    standins = loop.stand_in_text()
    assert ".subckt divider_standin" in standins and ".subckt divider " not in standins
    assert ".subckt out_buffer" not in standins
    # the divider's fitted delay goes to its output flip-flop alone
    fitted = loop.stand_in_text(120e-12)
    assert fitted.count("clk_delay=170.0p") == 1
    with pytest.raises(BenchError):
        loop.stand_in_text(-60e-12)


def test_lock_entry_is_where_lock_stays_high():
    assert loop.lock_entry([0, 0, 1, 0, 1, 1, 1]) == 4
    assert loop.lock_entry([1, 1, 1]) == 0
    assert loop.lock_entry([0, 1, 1, 0]) is None
    assert loop.lock_entry([]) is None


# model against transistors

def test_model_error_is_rms_over_the_step():
    transistor = np.array([-100, -60, -20, 5, -3]) * 1e-12
    assert loop.model_error_pct(transistor, transistor + 20e-12, 100e-12) == pytest.approx(20)
    assert loop.model_error_pct(transistor, transistor - 20e-12, -100e-12) == pytest.approx(20)
    alternating = transistor + np.array([30, -30, 30, -30, 30]) * 1e-12
    assert loop.model_error_pct(transistor, alternating, 50e-12) == pytest.approx(60)
    assert loop.model_error_pct(transistor, transistor, 100e-12) == 0


def test_compared_error_takes_a_fixed_span_from_the_step():
    transistor = np.zeros(loop.COMPARED_PERIODS)
    model = transistor + 20e-12
    figure = loop.compared_error_pct(transistor, model, 100e-12)
    assert figure == pytest.approx(20)
    # a longer run, agreeing or not after the span, reads the same
    for tail in (0.0, 90e-12):
        longer = loop.compared_error_pct(np.append(transistor, np.zeros(10)), np.append(model, np.full(10, tail)),
                                         100e-12)
        assert longer == pytest.approx(figure)
    with pytest.raises(ValueError):
        loop.compared_error_pct(transistor[:-1], model[:-1], 100e-12)
    with pytest.raises(ValueError):
        loop.compared_error_pct(transistor, model[:-1], 100e-12)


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


def test_detector_threshold_known_answers():
    phases = np.array([-30, -10, 5, 12, 14, 20, 40]) * 1e-12
    assert loop.detector_threshold(phases, [1, 1, 1, 1, 0, 0, 0]) == pytest.approx(13e-12)
    # the same decisions in another order give the same threshold
    order = [3, 6, 0, 5, 1, 4, 2]
    assert loop.detector_threshold(phases[order], np.array([1, 1, 1, 1, 0, 0, 0])[order]) == pytest.approx(13e-12)
    # one decision on the wrong side moves nothing
    assert loop.detector_threshold(phases, [1, 1, 1, 0, 1, 0, 0]) == pytest.approx(13e-12, abs=8e-12)
    # a detector with the sign swapped sits at an end
    assert loop.detector_threshold(phases, [0, 0, 0, 0, 1, 1, 1]) in (phases[0], phases[-1])


@pytest.mark.parametrize("phases, fast", [
    ([1e-12, 2e-12], [1, 1]),
    ([1e-12, 2e-12], [0, 0]),
    ([1e-12], [1, 0]),
    ([np.nan, 1e-12], [1, 0]),
    ([1e-12, 2e-12], [1, 2]),
])
def test_detector_threshold_rejects_bad_input(phases, fast):
    with pytest.raises(ValueError):
        loop.detector_threshold(phases, fast)

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import reset_in_tracking  # noqa: E402
from reset_in_tracking import evaluate, judge  # noqa: E402
from spicebench import BenchError  # noqa: E402

VDD = 1.2
PERIOD = 1.12e-9
EDGE = 30e-12
STEP = 2e-12
BUFFER_DELAY = 150e-12
CASE = {"enter": 1e-9, "start": 2e-9, "leave": 12.3e-9, "end": 21e-9}


def trapezoid(time, pulses, top=VDD):
    """Pulses given as (mid-level rise, mid-level fall) with linear edges of EDGE."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, top), (fall - EDGE / 2, top), (fall + EDGE / 2, 0.0)]
    points.append((time[-1], 0.0))
    corners, levels = zip(*points)
    return np.interp(time, corners, levels)


def case_vectors(high_share=0.5, last_cut=0.0, runt=False):
    """One case: the ring runs from start until two periods after leave, the gate passes every
    pulse that rises before leave, and the last pulse at the load falls last_cut early."""
    time = np.arange(0, CASE["end"] + 1e-9, STEP)
    stop = CASE["leave"] + 2 * PERIOD
    rises = CASE["start"] + PERIOD * np.arange(int((stop - CASE["start"]) / PERIOD))
    ring = [(rise, rise + high_share * PERIOD) for rise in rises]
    gated = [(rise + BUFFER_DELAY, fall + BUFFER_DELAY) for rise, fall in ring if rise < CASE["leave"]]
    rise, fall = gated[-1]
    gated[-1] = (rise, fall - last_cut)
    load = trapezoid(time, gated)
    if runt:
        load += trapezoid(time, [(fall + 0.3 * PERIOD, fall + 0.35 * PERIOD)], top=0.5 * VDD)
    enable = trapezoid(time, [(CASE["start"] - 0.3e-9, stop)])
    return {"time": time, "v(dco_clk)": trapezoid(time, ring), "v(en)": enable,
            "v(clk_out)": load, "v(xload.far)": load}


def case_figures(**kwargs):
    (figures,) = evaluate(case_vectors(**kwargs), VDD, [CASE])
    return figures


def test_clean_case_passes():
    figures = case_figures()
    assert judge(0, figures) == []
    assert figures["period_ps"] == pytest.approx(PERIOD * 1e12, abs=0.5)
    assert figures["load_pulse_min_pct"] == pytest.approx(50, abs=0.2)
    assert figures["load_last_cut_ps"] == pytest.approx(0, abs=0.5)
    assert figures["dco_clk_duty_pct"] == pytest.approx(50, abs=0.2)
    assert figures["load_runts"] == 0 and figures["ring_stop_after_gate_ns"] > 0


@pytest.mark.parametrize("cut, fails", [(8e-12, False), (25e-12, True)])
def test_last_pulse_cut_known_answer(cut, fails):
    figures = case_figures(last_cut=cut)
    assert figures["load_last_cut_ps"] == pytest.approx(cut * 1e12, abs=0.5)
    failures = judge(0, figures)
    assert any("cut the last pulse" in failure for failure in failures) == fails


@pytest.mark.parametrize("high_share, fails", [(0.44, True), (0.46, False), (0.54, False), (0.56, True)])
def test_short_high_or_low_pulse_against_the_duty_limit(high_share, fails):
    figures = case_figures(high_share=high_share)
    assert figures["load_pulse_min_pct"] == pytest.approx(100 * min(high_share, 1 - high_share), abs=0.2)
    failures = judge(0, figures)
    assert any("under 45 %" in failure for failure in failures) == fails


def test_runt_after_the_last_pulse_fails():
    figures = case_figures(runt=True)
    assert figures["load_runts"] == 1
    assert any("runts" in failure for failure in judge(0, figures))


def test_ring_stopping_before_the_gate_fails():
    figures = case_figures()
    figures["ring_stop_after_gate_ns"] = -0.1
    assert any("ring stopped" in failure for failure in judge(0, figures))


def test_case_without_an_en_fall_fails():
    vectors = case_vectors()
    vectors["v(en)"] = np.full_like(vectors["time"], VDD)
    with pytest.raises(BenchError, match="falling en"):
        evaluate(vectors, VDD, [CASE])


def test_missing_load_vector_fails():
    vectors = case_vectors()
    del vectors["v(xload.far)"]
    with pytest.raises(KeyError):
        evaluate(vectors, VDD, [CASE])


def test_limits_are_the_duty_limit_and_ten_ps():
    assert reset_in_tracking.SHORTEST_SHARE == 0.45 and reset_in_tracking.LAST_PULSE_CUT_MAX == 10e-12


# codes at the DCO around a reset

CODES = (0b11111000, 28, 68)
CODE_CASE = {"enter": 1e-9, "start": 2e-9, "leave": 20e-9, "end": 60e-9}
EN_RISE, EN_FALL = 3e-9, 45e-9
CODES_BACK = 55e-9


def levels(time, changes, bit):
    """One bit of a code that takes each value from its time on, with EDGE ramps."""
    corners, values = [0.0], [VDD * ((changes[0][1] >> bit) & 1)]
    for when, code in changes[1:]:
        corners += [when - EDGE / 2, when + EDGE / 2]
        values += [values[-1], VDD * ((code >> bit) & 1)]
    corners.append(time[-1])
    values.append(values[-1])
    return np.interp(time, corners, values)


def code_vectors(changes=((0.0, CODES), (CODES_BACK, (0xFF, 0, 64))), faster_from=None, faster=0.6):
    """en high from EN_RISE to EN_FALL, the DCO running at PERIOD while en is high (faster by `faster`
    from faster_from), and band_sel, fine and track taking each set of codes from its time on."""
    time = np.arange(0, CODE_CASE["end"] + 1e-9, STEP)
    rises, now = [], EN_RISE
    while now < EN_FALL:
        rises.append(now)
        now += PERIOD * (faster if faster_from is not None and now >= faster_from else 1)
    dco = trapezoid(time, [(rise, rise + (later - rise) / 2) for rise, later in zip(rises, rises[1:])])
    vectors = {"time": time, "v(en)": trapezoid(time, [(EN_RISE, EN_FALL)]), "v(dco_clk)": dco}
    for index, (prefix, bits) in enumerate((("band_sel", 8), ("fine", 7), ("track", 7))):
        bus = [(when, codes[index]) for when, codes in changes]
        vectors.update({f"v({prefix}{bit})": levels(time, bus, bit) for bit in range(bits)})
    return vectors


def code_case(**kwargs):
    return reset_in_tracking.code_figures(code_vectors(**kwargs), VDD, CODE_CASE)


def clean_figures():
    """A case whose output gate passes, to which code_figures' figures are added."""
    return case_figures()


def test_codes_held_until_after_the_ring_stopped():
    figures = code_case()
    assert figures["code_steps_running"] == 0 and figures["track_steps_after_reset"] == 0
    assert figures["code_hold_margin_ns"] == pytest.approx((CODES_BACK - EN_FALL) * 1e9, abs=0.05)
    assert figures["codes_at_end"] == reset_in_tracking.RESET_CODES
    assert figures["held_period_change_pct"] == pytest.approx(0, abs=0.05)
    assert figures["en_after_reset_ns"] == pytest.approx((EN_FALL - CODE_CASE["leave"]) * 1e9, abs=0.05)
    assert reset_in_tracking.judge(0, {**clean_figures(), **figures}) == []


def test_codes_cleared_at_the_reset_fail():
    # the codes go to band 0, fine 0 and track 64 at the reset, and the ring runs 40 % faster
    reset = CODE_CASE["leave"] + 0.2e-9
    figures = code_case(changes=((0.0, CODES), (reset, (0xFF, 0, 64))), faster_from=reset)
    # three band_sel bits and three fine bits fall
    assert figures["code_steps_running"] == 3 + 3
    assert figures["code_hold_margin_ns"] == pytest.approx((reset - EN_FALL) * 1e9, abs=0.05)
    assert figures["held_period_change_pct"] == pytest.approx(40, abs=1)
    failures = reset_in_tracking.judge(0, {**clean_figures(), **figures})
    assert any("while the ring ran" in failure for failure in failures)
    assert any("moved -" in failure for failure in failures)
    assert any("off the steady one" in failure for failure in failures)


@pytest.mark.parametrize("after_reset, counted", [(0.5e-9, 0), (1.5e-9, 1)])
def test_a_track_step_counts_only_past_the_guard(after_reset, counted):
    step = CODE_CASE["leave"] + after_reset
    figures = code_case(changes=((0.0, CODES), (step, CODES[:2] + (69,)), (CODES_BACK, (0xFF, 0, 64))))
    assert figures["track_steps_after_reset"] == counted
    assert (reset_in_tracking.judge(0, {**clean_figures(), **figures}) != []) == bool(counted)


def test_codes_that_never_return_fail():
    figures = code_case(changes=((0.0, CODES),))
    assert np.isnan(figures["code_hold_margin_ns"]) and figures["codes_at_end"] == CODES
    failures = reset_in_tracking.judge(0, {**clean_figures(), **figures})
    assert any("moved nan" in failure for failure in failures)
    assert any("not (255, 0, 64)" in failure for failure in failures)


def test_a_ring_that_never_stops_or_a_missing_bus_fails():
    vectors = code_vectors()
    vectors["v(en)"] = np.full_like(vectors["time"], VDD)
    with pytest.raises(BenchError, match="falling after it"):
        reset_in_tracking.code_figures(vectors, VDD, CODE_CASE)
    vectors = code_vectors()
    del vectors["v(track3)"]
    with pytest.raises(KeyError):
        reset_in_tracking.code_figures(vectors, VDD, CODE_CASE)


def test_summary_takes_the_worst_case_in_either_order():
    held = {**clean_figures(), **code_case()}
    reset = CODE_CASE["leave"] + 0.2e-9
    cleared = {**clean_figures(), **code_case(changes=((0.0, CODES), (reset, (0xFF, 0, 64))), faster_from=reset)}
    for results in ([held, cleared], [cleared, held]):
        figures = reset_in_tracking.summary(results)
        assert figures["code_hold_margin_min_ns"] == pytest.approx((reset - EN_FALL) * 1e9, abs=0.05)
        assert figures["held_period_change_max_pct"] == pytest.approx(40, abs=1)
        assert figures["code_steps_running"] == 6
        assert figures["load_pulse_min_pct"] == pytest.approx(50, abs=0.2)


def test_cases_reset_after_the_falling_edge_and_about_the_next_rising_edge():
    phases = reset_in_tracking.phase_cases(20, PERIOD)
    resets = [case["leave"] for case in phases.values()]
    assert len(resets) == 20 and np.allclose(np.diff(resets), PERIOD / 20)
    assert resets[0] == pytest.approx(5e-9 + 10e-9 + 0.75e-9)
    edges = reset_in_tracking.edge_cases(26.7e-9)
    assert list(edges) == ["edge-400ps", "edge-150ps", "edge-050ps", "edge+100ps"]
    assert np.allclose([case["leave"] for case in edges.values()], [26.3e-9, 26.55e-9, 26.65e-9, 26.8e-9])
    # the window ends after the falling edge that follows the third rising edge past the reset, here
    # that of cycle 4 for the reset just after the rising edge of cycle 1
    assert all(case["end"] > case["leave"] + 3.5 * 20e-9 for case in {**phases, **edges}.values())
    assert edges["edge+100ps"]["end"] > 5e-9 + 90e-9 + 1.7e-9


def test_rising_edge_after_a_time():
    time = np.arange(0, 50e-9, STEP)
    vectors = {"time": time, "v(ref_clk)": trapezoid(time, [(6.8e-9, 16.3e-9), (26.7e-9, 36.4e-9)])}
    assert reset_in_tracking.rising_edge(vectors, VDD, 15e-9) == pytest.approx(26.7e-9, abs=2e-12)
    assert reset_in_tracking.rising_edge(vectors, VDD, 0) == pytest.approx(6.8e-9, abs=2e-12)
    with pytest.raises(BenchError, match="no rising"):
        reset_in_tracking.rising_edge(vectors, VDD, 30e-9)

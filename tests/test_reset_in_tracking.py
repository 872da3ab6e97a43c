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

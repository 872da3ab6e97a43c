import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402
import divider  # noqa: E402

PERIOD = 1 / 1.43e9


def divider_values(ratio, divided_ratio=None, tcq=230e-12):
    """Measures of a divider run whose divided edges come every divided_ratio DCO periods."""
    divided_ratio = divided_ratio or ratio
    first_run, _, release, _, _ = divider.schedule(ratio, PERIOD)
    values = {"dco_first": release[0] + ratio * PERIOD}
    values["div_first"] = values["dco_first"] + tcq
    values["div_first_fall"] = values["div_first"] + PERIOD / 2
    values["dco_restart"] = release[1] + ratio * PERIOD
    values["div_restart"] = values["dco_restart"] + tcq
    for k in (1, 2):
        values[f"dco_steady{k}"] = values["dco_restart"] + k * ratio * PERIOD
        values[f"div_steady{k}"] = values["div_restart"] + k * divided_ratio * PERIOD
    values["div_last"] = values["div_steady2"]
    values.update(div_clear_max=0.01, div_reset_max=0.01, supply_current=-2.5e-4)
    return values, {"period": PERIOD, "vdd": 1.2, "release": release}


def test_divider_known_answer():
    values, info = divider_values(9)
    figures, failures = divider.evaluate(9, values, info)
    assert failures == []
    assert figures["ratio"] == pytest.approx(9)
    assert figures["tcq_first"] == pytest.approx(230e-12)
    assert figures["power_mw"] == pytest.approx(0.3)


def test_divider_counting_one_too_many_fails():
    values, info = divider_values(9, divided_ratio=10)
    figures, failures = divider.evaluate(9, values, info)
    assert figures["ratio"] == pytest.approx(10, abs=1e-6)
    assert any("is not 9" in failure for failure in failures)


def test_divider_edge_after_the_last_expected_fails():
    values, info = divider_values(12)
    values["div_last"] = values["div_steady2"] + 12 * PERIOD
    _, failures = divider.evaluate(12, values, info)
    assert any("more divided edges" in failure for failure in failures)


def test_divider_edge_on_the_wrong_clock_edge_fails():
    values, info = divider_values(18, tcq=-20e-12)
    _, failures = divider.evaluate(18, values, info)
    assert any("tcq_first" in failure for failure in failures)


def test_divider_missing_measure_fails():
    values, info = divider_values(9)
    del values["div_last"]
    figures, failures = divider.evaluate(9, values, info)
    assert figures is None and "div_last" in failures[0]


def test_at_speed_takes_the_lower_of_cap_and_code0():
    assert divider.at_speed("typical") == pytest.approx(1.43e9)
    assert divider.at_speed("slow") == pytest.approx(1.133e9)
    assert divider.at_speed("fast_hot_low") == pytest.approx(1.43e9)
    assert divider.at_speed("fast", code0=1.2e9) == pytest.approx(1.32e9)
    assert divider.at_speed("slow", code0=1.6e9) == pytest.approx(1.43e9)


def result(exit_code, figures=None, problem=None):
    return {"exit": exit_code, "figures": figures or {}, "seconds": 12.0, "problem": problem}


def test_crossings_table_verdicts():
    results = {("divider", "slow_cold"): result(0, {"at_speed_mhz": 1430.0, "failures": 0.0, "cpu_seconds": 300.0}),
               ("divider", "fast_hot_low"): result(1, {"failures": 2.0}),
               ("ring_enable", "slow_cold"): result(None, problem="ring_enable.py has no --corner"),
               ("ring_enable", "fast_hot_low"): result(0)}
    text = crossings.table(results, ["divider", "ring_enable"], ["slow_cold", "fast_hot_low"])
    rows = text.splitlines()[2:]
    assert rows[0].startswith("| divider | slow_cold | pass | at_speed_mhz 1430, failures 0 | 300 |")
    assert "FAIL (exit 1)" in rows[1]
    assert "not run: ring_enable.py has no --corner" in rows[2]
    assert rows[3].startswith("| ring_enable | fast_hot_low | pass |")


def test_crossings_cpu_prefers_the_total():
    assert crossings.cpu_of({"cpu_seconds_total": 50.0, "cpu_seconds_a": 20.0}) == 50.0
    assert crossings.cpu_of({"cpu_seconds_a": 20.0, "cpu_seconds_b": 5.0,
                             "cpu_seconds_per_period_a": 0.3}) == 25.0
    assert crossings.cpu_of({"offset_ps": 1.0}) is None

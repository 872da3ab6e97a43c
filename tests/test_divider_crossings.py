import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402
import divider  # noqa: E402
from spicebench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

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
    assert divider.at_speed(1.5706e9) == pytest.approx(1.43e9)
    assert divider.at_speed(1.12e9) == pytest.approx(1.232e9)
    assert divider.at_speed(1.2e9) == pytest.approx(1.32e9)
    assert divider.at_speed(2.1632e9) == pytest.approx(1.43e9)


@pytest.mark.parametrize("code0", [None, 0.0, float("nan")])
def test_at_speed_without_a_measured_code0_fails(code0):
    with pytest.raises(BenchError, match="code 0"):
        divider.at_speed(code0)


def test_code0_from_the_dco_run():
    assert divider.code0_from_curve(CASES / "tuning_curve_slow_code0.csv", "slow") == pytest.approx(1.12e9)
    assert divider.at_speed(divider.code0_from_curve(CASES / "tuning_curve_ladder.csv", "ladder")) == \
        pytest.approx(1.43e9)


def test_code0_from_another_corner_fails():
    with pytest.raises(BenchError, match="not typical"):
        divider.code0_from_curve(CASES / "tuning_curve_slow_code0.csv", "typical")


def test_code0_without_a_dco_run_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        divider.code0_from_curve(tmp_path / "tuning_curve_slow.csv", "slow")


def test_crossings_give_the_divider_its_corners_tuning_curve(tmp_path):
    arguments, problem = crossings.command("divider", "slow_cold", tmp_path)
    assert problem is None and "--at-speed" in arguments
    tuning = arguments[arguments.index("--tuning") + 1]
    assert tuning == str(tmp_path / "slow_cold" / "dco_core_tune" / "tuning_curve_slow_cold.csv")
    assert "--code0" not in arguments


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

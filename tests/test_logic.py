import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

# each invariant check against a logic that breaks it, on a few cases
BROKEN = [("logic_lock_ignores_flag.patch", "lock_with_flag_violations", "flag_while_locked"),
          ("logic_kept_bit_cleared.patch", "kept_bit_cleared_violations", "cold_start/ratio=9$"),
          ("logic_go_accepted_in_search.patch", "kept_bit_cleared_violations", "go_during_search"),
          ("logic_trial_before_stop.patch", "code_outside_band_violations", "relock/first=9"),
          ("logic_codes_not_held.patch", "code_outside_band_violations",
           "reset_pulse_in_tracking/place_ps=100/width_ps=1000$"),
          ("logic_codes_held_two_edges.patch", "code_outside_band_violations",
           "reset_pulse_in_tracking/place_ps=19700/width_ps=1000$"),
          ("logic_run_count_four_bits.patch", "lock_on_lost_phase_violations", "frequency_step/ratio=18/percent=-1.2$"),
          ("logic_slip_keeps_gear.patch", "slow_recapture_violations", "frequency_step/ratio=18/percent=1.2$")]

RESULTS = """<testsuites><testsuite name="all">
<testcase classname="closed_loop" name="cold_start/ratio=9" time="1"/>
<testcase classname="closed_loop" name="relock" time="1"><failure message="lock after 41"/></testcase>
<testcase classname="closed_loop" name="reset_mid_search" time="1"><error message="crash"/></testcase>
</testsuite></testsuites>"""


def record(test, lock_with_flag=0, kept_bit_cleared=0, code_outside_band=0, lock_on_lost_phase=0, slow_recapture=0):
    return json.dumps({"test": test, "cycles": 10, "lock_with_flag": lock_with_flag,
                       "kept_bit_cleared": kept_bit_cleared, "code_outside_band": code_outside_band,
                       "lock_on_lost_phase": lock_on_lost_phase, "slow_recapture": slow_recapture})


def test_figure_known_answer():
    assert logic.figure("x\nreset_unknowns = 3\ny\n", "reset_unknowns") == 3


def test_figure_missing_or_repeated_fails():
    with pytest.raises(ValueError):
        logic.figure("reset_unknowns: 3\n", "reset_unknowns")
    with pytest.raises(ValueError):
        logic.figure("reset_unknowns = 1\nreset_unknowns = 0\n", "reset_unknowns")


def test_summary_reads_both_counts_in_order():
    assert logic.summary("FAIL a\n12 passed, 3 failed\n") == (12, 3)
    assert logic.summary("reset test: 0 passed, 1 failed (4 unknown samples)\n") == (0, 1)


def test_summary_garbled_fails():
    with pytest.raises(ValueError):
        logic.summary("12 passed\n")
    with pytest.raises(ValueError):
        logic.summary("1 passed, 0 failed\n2 passed, 0 failed\n")


def test_cocotb_results_counts_failures_and_errors():
    names, failed = logic.cocotb_results(RESULTS)
    assert names == ["cold_start/ratio=9", "relock", "reset_mid_search"]
    assert failed == ["relock", "reset_mid_search"]


def test_cocotb_results_empty_skipped_or_garbled_fails():
    with pytest.raises(ValueError):
        logic.cocotb_results("<testsuites><testsuite/></testsuites>")
    with pytest.raises(ValueError):
        logic.cocotb_results('<testsuites><testcase name="a"><skipped/></testcase></testsuites>')
    with pytest.raises(ValueError):
        logic.cocotb_results("<testsuites><testcase name=")


def test_invariant_counts_sum_each_invariant():
    text = "\n".join([record("a", lock_with_flag=2, slow_recapture=3),
                      record("b", code_outside_band=1, kept_bit_cleared=5, lock_on_lost_phase=4)])
    totals = logic.invariant_counts(text, ["a", "b"])
    assert totals == {"lock_with_flag": 2, "kept_bit_cleared": 5, "code_outside_band": 1, "lock_on_lost_phase": 4,
                      "slow_recapture": 3}


def test_invariant_counts_missing_entry_or_case_fails():
    with pytest.raises(ValueError):
        logic.invariant_counts(json.dumps({"test": "a", "lock_with_flag": 0}), ["a"])
    with pytest.raises(ValueError):
        logic.invariant_counts(record("a"), ["a", "b"])
    with pytest.raises(ValueError):
        logic.invariant_counts("not json", [])


def test_logic_benches_pass(tmp_path):
    figures, failed, log, _ = logic.run(tmp_path)
    assert figures["reset_unknowns"] == 0
    assert figures["invariant_violations"] == 0
    assert figures["behavioural_loop_failed"] == 0, log[-3000:]
    assert figures["behavioural_loop_passed"] > 0
    assert figures["cocotb_tests"] >= 30
    assert figures["failures"] == 0, failed


@pytest.mark.parametrize(("patch", "name", "cases"), BROKEN)
def test_invariant_check_counts_a_broken_logic(tmp_path, patch, name, cases):
    copy = tmp_path / "copy"
    for part in ("rtl", "benches", "model", "tests/cocotb", "tests/logic", "tests/cases", "tests/faults"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(copy / "tests" / "faults" / patch)], cwd=copy, check=True)
    result = subprocess.run([sys.executable, "benches/logic.py", "--cases", cases], cwd=copy, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "work")}, timeout=300)
    assert result.returncode == 0, result.stderr
    assert logic.figure(result.stdout, name) > 0
    assert logic.figure(result.stdout, "failures") > 0

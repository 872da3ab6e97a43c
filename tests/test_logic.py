import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase classname="closed_loop" name="cold_start/ratio=9" time="1"/>
<testcase classname="closed_loop" name="relock" time="1"><failure message="lock after 41"/></testcase>
<testcase classname="closed_loop" name="reset_mid_search" time="1"><error message="crash"/></testcase>
</testsuite></testsuites>"""


def record(test, lock_with_flag=0, kept_bit_cleared=0, code_outside_band=0):
    return json.dumps({"test": test, "cycles": 10, "lock_with_flag": lock_with_flag,
                       "kept_bit_cleared": kept_bit_cleared, "code_outside_band": code_outside_band})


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
    text = "\n".join([record("a", lock_with_flag=2), record("b", code_outside_band=1, kept_bit_cleared=5)])
    totals = logic.invariant_counts(text, ["a", "b"])
    assert totals == {"lock_with_flag": 2, "kept_bit_cleared": 5, "code_outside_band": 1}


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

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402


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


def test_logic_benches_pass(tmp_path):
    figures, log = logic.run(tmp_path)
    assert figures["reset_unknowns"] == 0
    assert figures["invariant_violations"] == 0
    assert figures["behavioural_loop_failed"] == 0, log[-3000:]
    assert figures["behavioural_loop_passed"] > 0

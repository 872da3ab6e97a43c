import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bbpd_offset  # noqa: E402
from bbpd_offset import BRACKET, TRIALS, Trial, bisection_crossing, offset_figures, parse_trials  # noqa: E402
from spicebench import BenchError  # noqa: E402

VDD = 1.2
PATH = 0.4e-12


def detector(threshold, inverted=False):
    """fast reads 1 when the divided edge leads by more than the threshold (skew below it)."""
    def read(skew):
        first = skew < threshold
        return VDD if first != inverted else 0.0
    return read


def bisect(read, history=0, history_fast=VDD, steps=TRIALS - 2):
    """The trials that the deck's control loop makes for this detector."""
    low, high = -BRACKET, BRACKET
    trials = []
    for step in range(steps + 2):
        skew = low if step == 0 else high if step == 1 else (low + high) / 2
        fast = read(skew + PATH)
        trials.append(Trial(history, step, skew, skew + PATH, history_fast, fast))
        if step > 1:
            if fast > VDD / 2:
                low = skew
            else:
                high = skew
    return trials


def log_lines(trials):
    return "\n".join(f"trial {t.history} {t.step} {t.source_skew:g} {t.pin_skew:g} {t.history_fast:g} {t.fast:g}"
                     for t in trials)


# bisection

@pytest.mark.parametrize("threshold", [-37e-12, -3e-12, 0.8e-12, 25e-12, 80e-12])
def test_crossing_lands_on_threshold(threshold):
    crossing, width = bisection_crossing(bisect(detector(threshold)), BRACKET, VDD)
    assert width == pytest.approx(2 * BRACKET / 2 ** (TRIALS - 2), rel=1e-6)
    assert crossing == pytest.approx(threshold, abs=width)


def test_crossing_keeps_its_sign():
    late, _ = bisection_crossing(bisect(detector(30e-12)), BRACKET, VDD)
    early, _ = bisection_crossing(bisect(detector(-30e-12)), BRACKET, VDD)
    assert late > 28e-12 and early < -28e-12


def test_inverted_detector_has_no_crossing():
    crossing, width = bisection_crossing(bisect(detector(0.0, inverted=True)), BRACKET, VDD)
    assert crossing is None and width == float("inf")


def test_threshold_beyond_bracket_has_no_crossing():
    assert bisection_crossing(bisect(detector(2 * BRACKET)), BRACKET, VDD)[0] is None
    assert bisection_crossing(bisect(detector(-2 * BRACKET)), BRACKET, VDD)[0] is None


def test_trial_off_the_middle_fails():
    trials = bisect(detector(10e-12))
    trials[5].source_skew += 3e-12
    trials[5].pin_skew += 3e-12
    with pytest.raises(BenchError, match="middle"):
        bisection_crossing(trials, BRACKET, VDD)


def test_trials_out_of_order_fail():
    trials = bisect(detector(10e-12))
    trials[3], trials[4] = trials[4], trials[3]
    with pytest.raises(BenchError, match="order"):
        bisection_crossing(trials, BRACKET, VDD)


def test_too_few_trials_fail():
    with pytest.raises(BenchError, match="at least"):
        bisection_crossing(bisect(detector(10e-12))[:2], BRACKET, VDD)


def test_wrong_bracket_fails():
    trials = bisect(detector(10e-12))
    with pytest.raises(BenchError, match="bracket"):
        bisection_crossing(trials, BRACKET / 2, VDD)


def test_pin_skew_off_source_fails():
    trials = bisect(detector(10e-12))
    trials[7].pin_skew += 20e-12
    with pytest.raises(BenchError, match="spreads"):
        bisection_crossing(trials, BRACKET, VDD)


# both histories

@pytest.mark.parametrize("after_fast, after_slow", [(3e-12, -5e-12), (-5e-12, 3e-12)])
def test_offset_is_the_worse_history_in_either_order(after_fast, after_slow):
    trials = bisect(detector(after_fast), 0, VDD) + bisect(detector(after_slow), 1, 0.0)
    figures = offset_figures(trials, VDD)
    width = figures["resolution_ps"]
    assert figures["bracketed"] == 1 and figures["history_failures"] == 0
    assert figures["offset_abs_ps"] == pytest.approx(5, abs=width)
    assert figures["offset_ps"] == pytest.approx(-1, abs=width)
    assert figures["offset_after_fast_ps"] == pytest.approx(after_fast * 1e12, abs=width)
    assert figures["hysteresis_ps"] == pytest.approx(8, abs=2 * width)


def test_history_read_wrong_is_counted():
    trials = bisect(detector(0.0), 0, VDD) + bisect(detector(0.0), 1, VDD)
    assert offset_figures(trials, VDD)["history_failures"] == TRIALS


def test_undecided_reading_is_counted():
    trials = bisect(detector(0.0), 0, VDD) + bisect(detector(0.0), 1, 0.0)
    trials[4].fast = VDD / 2 + 0.1
    assert offset_figures(trials, VDD)["undecided_readings"] == 1


def test_no_tie_reports_the_bracket():
    trials = bisect(detector(0.0, inverted=True), 0, VDD) + bisect(detector(0.0), 1, 0.0)
    figures = offset_figures(trials, VDD)
    assert figures["bracketed"] == 0
    assert figures["offset_abs_ps"] == pytest.approx(BRACKET * 1e12)


def test_missing_history_fails():
    with pytest.raises(BenchError, match="history 1"):
        offset_figures(bisect(detector(0.0), 0, VDD), VDD)


def test_unknown_history_fails():
    trials = bisect(detector(0.0), 0, VDD) + bisect(detector(0.0), 1, 0.0) + bisect(detector(0.0), 2, 0.0)
    with pytest.raises(BenchError, match="unknown"):
        offset_figures(trials, VDD)


# log lines

def test_log_round_trip():
    trials = bisect(detector(-12e-12), 1, 0.0)
    text = "Circuit: bbpd offset\nNo. of Data Rows : 642\n" + log_lines(trials) + "\nNote: done\n"
    parsed = parse_trials(text)
    assert [(t.history, t.step) for t in parsed] == [(1, k) for k in range(TRIALS)]
    assert parsed[3].source_skew == pytest.approx(trials[3].source_skew, rel=1e-5)
    assert parsed[3].fast == trials[3].fast


def test_ngspice_number_forms_parse():
    (trial,) = parse_trials("trial 0 9 -1.5625E-12 -1.7011E-12 1.2 -4.7333E-07")
    assert trial.step == 9 and trial.pin_skew == pytest.approx(-1.7011e-12) and trial.fast < 0


@pytest.mark.parametrize("line", ["trial 0 1 2E-10 2.0E-10 1.2", "trial 0 1 2E-10 nan 1.2 0",
                                  "trial 0 1.5 2E-10 2E-10 1.2 0", "trial: &m_skew no such vector"])
def test_garbled_trial_line_fails(line):
    with pytest.raises(BenchError):
        parse_trials(line)


def test_deck_bisects_in_the_control_loop():
    block = bbpd_offset.control_block(VDD)
    runs = [line for line in block.splitlines() if line.startswith("tran ")]
    assert len(runs) == len(bbpd_offset.HISTORIES) and all(line.endswith(" uic") for line in runs)
    assert f"while k < {TRIALS}" in block and "destroy all" in block and "set num_threads=1" in block
    assert "let skew = (lo + hi) / 2" in block

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bbpd_offset  # noqa: E402
from bbpd_offset import (BRACKET, FIRST_HALF_WIDTH, RESOLUTION, RETURN_HALF_WIDTH, BracketSearch, Trial,  # noqa: E402
                         offset_figures, parse_trials, replay)
from spicebench import BenchError  # noqa: E402

VDD = 1.2
PATH = 0.4e-12


def detector(threshold, inverted=False):
    """fast reads 1 when the divided edge leads by more than the threshold (skew below it)."""
    def read(skew):
        first = skew < threshold
        return VDD if first != inverted else 0.0
    return read


def search(read, history=0, history_fast=VDD, center=0.0, half_width=FIRST_HALF_WIDTH):
    """The trials that the deck's control loop makes for this detector."""
    bracket = BracketSearch(center, half_width)
    trials = []
    while (skew := bracket.next_skew()) is not None:
        fast = read(skew + PATH)
        trials.append(Trial(history, len(trials), skew, skew + PATH, history_fast, fast))
        bracket.record(skew, fast > VDD / 2)
        assert len(trials) <= bbpd_offset.MAX_TRIALS
    return trials, bracket


def both_histories(after_fast, after_slow, inverted=False):
    first, bracket = search(detector(after_fast, inverted), 0, VDD)
    if bracket.state != bracket.DECIDED:
        return first
    second, _ = search(detector(after_slow, inverted), 1, 0.0, bracket.crossing(), RETURN_HALF_WIDTH)
    return first + second


def log_lines(trials):
    return "\n".join(f"trial {t.history} {t.step} {t.source_skew:g} {t.pin_skew:g} {t.history_fast:g} {t.fast:g}"
                     for t in trials)


# the search

@pytest.mark.parametrize("threshold", [-97e-12, -37e-12, -3e-12, 0.8e-12, 4.9e-12, 25e-12, 80e-12, 99e-12])
def test_crossing_lands_on_threshold(threshold):
    trials, _ = search(detector(threshold))
    crossing, width, _ = replay(trials, 0.0, FIRST_HALF_WIDTH, VDD)
    assert width <= RESOLUTION + 1e-15
    assert crossing == pytest.approx(threshold, abs=width / 2 + 1e-15)


@pytest.mark.parametrize("threshold, count", [(1e-12, 4), (-5e-12, 4), (9e-12, 6), (-20e-12, 8), (70e-12, 12)])
def test_small_offsets_take_few_trials(threshold, count):
    trials, _ = search(detector(threshold))
    assert len(trials) == count


def test_crossing_keeps_its_sign():
    late, _, _ = replay(search(detector(30e-12))[0], 0.0, FIRST_HALF_WIDTH, VDD)
    early, _, _ = replay(search(detector(-30e-12))[0], 0.0, FIRST_HALF_WIDTH, VDD)
    assert late > 28e-12 and early < -28e-12


def test_inverted_detector_has_no_crossing():
    trials, bracket = search(detector(0.0, inverted=True))
    assert len(trials) == 2 and bracket.state == bracket.UNBRACKETED
    assert replay(trials, 0.0, FIRST_HALF_WIDTH, VDD)[0] is None


@pytest.mark.parametrize("threshold", [2 * BRACKET, -2 * BRACKET])
def test_threshold_beyond_bracket_has_no_crossing(threshold):
    trials, _ = search(detector(threshold))
    assert max(abs(trial.source_skew) for trial in trials) == pytest.approx(BRACKET)
    assert replay(trials, 0.0, FIRST_HALF_WIDTH, VDD) == (None, float("inf"), None)


def test_trial_off_the_search_fails():
    trials, _ = search(detector(10e-12))
    trials[4].source_skew += 3e-12
    trials[4].pin_skew += 3e-12
    with pytest.raises(BenchError, match="next skew"):
        replay(trials, 0.0, FIRST_HALF_WIDTH, VDD)


def test_trials_out_of_order_fail():
    trials, _ = search(detector(10e-12))
    trials[3], trials[4] = trials[4], trials[3]
    with pytest.raises(BenchError, match="order"):
        replay(trials, 0.0, FIRST_HALF_WIDTH, VDD)


def test_search_cut_short_fails():
    trials, _ = search(detector(10e-12))
    with pytest.raises(BenchError, match="undecided"):
        replay(trials[:-1], 0.0, FIRST_HALF_WIDTH, VDD)


def test_trial_past_the_decision_fails():
    trials, _ = search(detector(10e-12))
    extra = Trial(0, len(trials), 0.0, PATH, VDD, VDD)
    with pytest.raises(BenchError, match="finished"):
        replay(trials + [extra], 0.0, FIRST_HALF_WIDTH, VDD)


def test_wrong_center_fails():
    trials, _ = search(detector(10e-12))
    with pytest.raises(BenchError, match="next skew"):
        replay(trials, 2e-12, FIRST_HALF_WIDTH, VDD)


def test_pin_skew_off_source_fails():
    trials, _ = search(detector(10e-12))
    trials[3].pin_skew += 20e-12
    with pytest.raises(BenchError, match="spreads"):
        replay(trials, 0.0, FIRST_HALF_WIDTH, VDD)


# both histories

@pytest.mark.parametrize("after_fast, after_slow", [(3e-12, -5e-12), (-5e-12, 3e-12)])
def test_offset_is_the_worse_history_in_either_order(after_fast, after_slow):
    figures = offset_figures(both_histories(after_fast, after_slow), VDD)
    width = figures["resolution_ps"]
    assert figures["bracketed"] == 1 and figures["history_failures"] == 0
    assert width <= RESOLUTION * 1e12 + 1e-3
    assert figures["offset_abs_ps"] == pytest.approx(5, abs=width)
    assert figures["offset_ps"] == pytest.approx(-1, abs=width)
    assert figures["offset_after_fast_ps"] == pytest.approx(after_fast * 1e12, abs=width)
    assert figures["offset_after_slow_ps"] == pytest.approx(after_slow * 1e12, abs=width)
    assert figures["hysteresis_ps"] == pytest.approx(8, abs=2 * width)


def test_typical_sample_takes_half_the_old_trials():
    # a bisection of the whole bracket takes 9 trials a history
    figures = offset_figures(both_histories(6.2e-12, 5.1e-12), VDD)
    assert figures["trials"] <= 9


def test_history_read_wrong_is_counted():
    trials = both_histories(0.0, 0.0)
    for trial in trials:
        trial.history_fast = VDD
    assert offset_figures(trials, VDD)["history_failures"] == sum(trial.history == 1 for trial in trials)


def test_undecided_reading_is_counted():
    trials = both_histories(0.0, 0.0)
    trials[1].history_fast = VDD / 2 + 0.1
    assert offset_figures(trials, VDD)["undecided_readings"] == 1


@pytest.mark.parametrize("after_fast, after_slow", [(0.0, 2 * BRACKET), (2 * BRACKET, 0.0)])
def test_no_tie_in_either_history_reports_the_bracket(after_fast, after_slow):
    figures = offset_figures(both_histories(after_fast, after_slow), VDD)
    assert figures["bracketed"] == 0
    assert figures["offset_abs_ps"] == pytest.approx(BRACKET * 1e12)
    assert figures["offset_abs_ps"] > 60


def test_no_tie_after_fast_skips_the_other_history():
    trials = both_histories(0.0, 0.0, inverted=True)
    assert {trial.history for trial in trials} == {0}
    assert offset_figures(trials, VDD)["bracketed"] == 0


def test_history_after_no_tie_fails():
    trials = both_histories(2 * BRACKET, 0.0) + search(detector(0.0), 1, 0.0, 0.0, RETURN_HALF_WIDTH)[0]
    with pytest.raises(BenchError, match="no bracket"):
        offset_figures(trials, VDD)


def test_missing_history_fails():
    with pytest.raises(BenchError, match="history 1"):
        offset_figures(search(detector(0.0), 0, VDD)[0], VDD)
    with pytest.raises(BenchError, match="history 0"):
        offset_figures([], VDD)


def test_unknown_history_fails():
    trials = both_histories(0.0, 0.0) + search(detector(0.0), 2, 0.0)[0]
    with pytest.raises(BenchError, match="unknown"):
        offset_figures(trials, VDD)


# log lines

def test_log_round_trip():
    trials = both_histories(-12e-12, -10e-12)
    text = "Circuit: bbpd offset\nNo. of Data Rows : 642\n" + log_lines(trials) + "\nNote: done\n"
    parsed = parse_trials(text)
    assert [(t.history, t.step) for t in parsed] == [(t.history, t.step) for t in trials]
    assert parsed[3].source_skew == pytest.approx(trials[3].source_skew, rel=1e-5)
    assert offset_figures(parsed, VDD)["offset_after_fast_ps"] == pytest.approx(-12, abs=RESOLUTION * 1e12)


def test_ngspice_number_forms_parse():
    (trial,) = parse_trials("trial 0 9 -1.5625E-12 -1.7011E-12 1.2 -4.7333E-07")
    assert trial.step == 9 and trial.pin_skew == pytest.approx(-1.7011e-12) and trial.fast < 0


@pytest.mark.parametrize("line", ["trial 0 1 2E-10 2.0E-10 1.2", "trial 0 1 2E-10 nan 1.2 0",
                                  "trial 0 1.5 2E-10 2E-10 1.2 0", "trial: &m_skew no such vector"])
def test_garbled_trial_line_fails(line):
    with pytest.raises(BenchError):
        parse_trials(line)


# the control loop in ngspice, on a behavioural detector

TOY_DECK = """* behavioural detector
vref ref_cmp 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {ref_width} {period})
vhistory div_clk div_mid pulse(0 {vdd} {history_delay} {edge} {edge} {pulse_width} 1)
vtrial div_mid 0 pulse(0 {vdd} {trial_delay} {edge} {edge} {pulse_width} 1)
* each integrator holds 1e10 times the time by which ref_cmp trails div_clk in its window, times vdd
bhistory 0 lead_history i = (v(div_clk) - v(ref_cmp)) * u(time - 1.5n) * u(4.5n - time)
chistory lead_history 0 100p
rhistory lead_history 0 1g
btrial 0 lead i = (v(div_clk) - v(ref_cmp)) * u(time - {window_start}) * u({window_end} - time)
ctrial lead 0 100p
rtrial lead 0 1g
bfast fast 0 v = {vdd} * 0.5 * (1 + tanh((v(lead) + 1.2e10 * ({middle} + {half} * tanh(v(lead_history)))) / 2m))
"""


def toy_figures(tmp_path, after_fast, after_slow):
    trial_edge = bbpd_offset.FIRST_EDGE + bbpd_offset.PERIOD
    edge = bbpd_offset.EDGE
    deck = TOY_DECK.format(vdd=VDD, edge=edge, ref_delay=bbpd_offset.FIRST_EDGE - edge / 2,
                           ref_width=bbpd_offset.PERIOD / 2 - edge, period=bbpd_offset.PERIOD,
                           history_delay=bbpd_offset.FIRST_EDGE - edge / 2,
                           trial_delay=trial_edge - edge / 2, pulse_width=bbpd_offset.PULSE_WIDTH,
                           window_start=trial_edge - 0.5e-9, window_end=trial_edge + 0.5e-9,
                           middle=(after_fast + after_slow) / 2, half=(after_fast - after_slow) / 2)
    path = tmp_path / "toy.sp"
    path.write_text(deck + bbpd_offset.control_block(VDD))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return offset_figures(parse_trials(run.stdout), VDD)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("after_fast, after_slow", [(7.3e-12, 4.1e-12), (-6.6e-12, -7.3e-12)])
def test_control_loop_finds_the_behavioural_threshold(tmp_path, after_fast, after_slow):
    figures = toy_figures(tmp_path, after_fast, after_slow)
    assert figures["bracketed"] == 1 and figures["trials"] <= 10
    assert figures["offset_after_fast_ps"] == pytest.approx(after_fast * 1e12, abs=RESOLUTION * 1e12)
    assert figures["offset_after_slow_ps"] == pytest.approx(after_slow * 1e12, abs=RESOLUTION * 1e12)
    assert figures["offset_abs_ps"] == pytest.approx(7.3, abs=RESOLUTION * 1e12)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_control_loop_without_a_tie_reports_the_bracket(tmp_path):
    figures = toy_figures(tmp_path, 150e-12, 150e-12)
    assert figures["bracketed"] == 0 and figures["offset_abs_ps"] == pytest.approx(100)
    assert figures["trials"] == 7


def test_deck_searches_in_the_control_loop():
    block = bbpd_offset.control_block(VDD)
    runs = [line for line in block.splitlines() if line.startswith("tran ")]
    assert len(runs) == len(bbpd_offset.HISTORIES) and all(line.endswith(" uic") for line in runs)
    assert block.count("while state < 5") == 2 and "destroy all" in block and "set num_threads=1" in block
    assert f"let w = {FIRST_HALF_WIDTH!r}" in block and f"let w = {RETURN_HALF_WIDTH!r}" in block


@pytest.mark.parametrize("center, threshold", [(99e-12, -99e-12), (-99e-12, 99e-12), (99e-12, 2 * BRACKET),
                                               (-99e-12, -2 * BRACKET)])
def test_longest_return_search_stays_within_the_trial_count(center, threshold):
    trials, bracket = search(detector(threshold), 1, 0.0, center, RETURN_HALF_WIDTH)
    assert bracket.finished and len(trials) <= bbpd_offset.MAX_TRIALS

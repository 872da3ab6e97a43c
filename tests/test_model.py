"""Known answers for the loop model: DCO table, plant, search, loop, jitter transfer."""

import itertools
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import figures, logic  # noqa: E402
from model.dco import DcoTable, TableError, from_bench_output  # noqa: E402
from model.logic import Controller  # noqa: E402
from model.loop import (Loop, ReplayedPlant, cold_start, locked_loop, relock, replayed_step_response,  # noqa: E402
                        replayed_warm_start, warm_start)
from model.plant import Plant  # noqa: E402

T = 20e-9


def binary_bands(fastest_mhz=1400.0, band_ratio=0.86, weight=0.002, track_pct=0.05):
    """Bands whose fine bits add exactly 1, 2, 4 ... 64 period weights of `weight` times the fine-0 period."""
    bands = []
    for band in range(8):
        period = 1e-6 / (fastest_mhz * band_ratio ** band)
        step = weight * period
        carries = [100 * step / (period + 2 ** k * step) for k in range(7)]
        bands.append({"fine0_mhz": 1e-6 / period, "fine127_mhz": 1e-6 / (period + 127 * step),
                      "carry_pct": carries, "track_lsb_pct": track_pct})
    return bands


@pytest.fixture(scope="module")
def table():
    return DcoTable(binary_bands())


# DCO table

def test_frequency_of_a_word_by_hand(table):
    period = 1e-6 / (1400.0 * 0.86 ** 3)
    fine = 0b0100101
    expected = 1 / ((period + fine * 0.002 * period) * (1 + 0.0005 * (70 - 64)))
    assert table.frequency(3 << 7 | fine, 70) == pytest.approx(expected, rel=1e-9)
    assert table.frequency(3 << 7 | fine, 64) == pytest.approx(expected * 1.003, rel=1e-9)
    assert np.max(np.abs(table.superposition_error)) < 1e-9


def test_range_and_no_wrong_steps(table):
    assert table.fastest_mhz() == pytest.approx(1400.0)
    assert table.slowest_mhz() == pytest.approx(1400.0 * 0.86 ** 7 / 1.254)
    assert table.monotonic_errors() == 0


def test_monotonic_errors_counted_by_step():
    bands = binary_bands()
    # band 2: bit 6 lighter than bits 0 to 5 together, one wrong step at 63 to 64
    bands[2]["carry_pct"][6] = -0.05
    assert DcoTable(bands).monotonic_errors() == 1
    # band 5 faster at fine 0 than band 4: one more
    bands[5]["fine0_mhz"] = bands[4]["fine0_mhz"] * 1.01
    bands[5]["fine127_mhz"] = bands[5]["fine0_mhz"] / 1.254
    assert DcoTable(bands).monotonic_errors() == 2


def test_swapped_fine_bits_give_one_wrong_step_per_band():
    bands = binary_bands(weight=0.002)
    for band in bands:
        period = 1e-6 / band["fine0_mhz"]
        step = 0.002 * period
        weights = [2 ** k * step for k in range(7)]
        weights[5], weights[6] = weights[6], weights[5]
        band["carry_pct"] = [100 * (1 - (period + sum(weights[:k])) / (period + weights[k])) for k in range(7)]
    assert DcoTable(bands).monotonic_errors() == 8


def test_gap_in_fine_steps():
    # evenly weighted bits overlap from band to band: one fine step at most
    assert DcoTable(binary_bands()).widest_gap_steps() == pytest.approx(1.0, abs=1e-6)
    # bands 20 % apart with a 12.7 % fine span leave holes of known width
    bands = binary_bands(band_ratio=0.8, weight=0.001)
    gap = DcoTable(bands)
    above = 1e-6 / bands[2]["fine127_mhz"]
    below = 1e-6 / bands[3]["fine0_mhz"]
    hole = (below - above) / (0.001 * 1e-6 / bands[2]["fine0_mhz"])
    assert gap.widest_gap_steps() == pytest.approx(hole, rel=1e-6)
    assert hole > 50
    # a range end that no code reaches
    assert DcoTable(binary_bands(fastest_mhz=880)).widest_gap_steps() == math.inf


def test_gap_shows_a_heavy_bit_where_one_band_spans_alone():
    bands = binary_bands()
    for band in bands:
        period = 1e-6 / band["fine0_mhz"]
        step = 0.002 * period
        weights = [1.3 * step] + [2 ** k * step for k in range(1, 7)]
        band["carry_pct"] = [100 * (1 - (period + sum(weights[:k])) / (period + weights[k])) for k in range(7)]
        band["fine127_mhz"] = 1e-6 / (period + sum(weights))
    # bit 0 steps 1.3 weights against a nominal step of 127.3 / 127
    assert DcoTable(bands).widest_gap_steps() == pytest.approx(1.3 * 127 / 127.3, rel=1e-9)


def test_table_round_trip(table, tmp_path):
    path = tmp_path / "table.json"
    table.save(path)
    again = DcoTable.load(path)
    assert np.array_equal(again.frequencies, table.frequencies)


@pytest.mark.parametrize("damage", ["missing", "not json", "seven bands", "no carry", "nan", "negative",
                                    "text", "short carries"])
def test_garbled_or_missing_table_fails(tmp_path, damage):
    bands = binary_bands()
    path = tmp_path / "table.json"
    if damage == "not json":
        path.write_text('{"bands": [')
    elif damage != "missing":
        if damage == "seven bands":
            bands = bands[:7]
        elif damage == "no carry":
            del bands[3]["carry_pct"]
        elif damage == "nan":
            bands[1]["fine0_mhz"] = float("nan")
        elif damage == "negative":
            bands[6]["fine127_mhz"] = -400.0
        elif damage == "text":
            bands[0]["track_lsb_pct"] = "0.05 %"
        elif damage == "short carries":
            bands[4]["carry_pct"] = bands[4]["carry_pct"][:6]
        path.write_text(json.dumps({"bands": bands}, allow_nan=True))
    with pytest.raises(TableError):
        DcoTable.load(path)


@pytest.mark.parametrize("form", ["lsb", "pct"])
def test_table_from_bench_output(form):
    lines = ["corner = typical"]
    for band, entry in enumerate(binary_bands()):
        lines.append(f"f_band{band}_fine0_mhz = {entry['fine0_mhz']}")
        lines.append(f"f_band{band}_fine127_mhz = {entry['fine127_mhz']}")
        lsb = 100 * (entry["fine0_mhz"] - entry["fine127_mhz"]) / entry["fine0_mhz"] / 127
        names = [f"fine_bit0_band{band}"] + [f"fine_carry{k}_band{band}" for k in range(1, 7)]
        for name, carry in zip(names, entry["carry_pct"]):
            lines.append(f"{name}_lsb = {carry / lsb}" if form == "lsb" else f"{name}_pct = {carry}")
        lines.append(f"track_span_up_band{band}_pct = 3.2")
        lines.append(f"track_span_down_band{band}_pct = 3.15")
        if form == "pct":
            lines.append(f"track_carry6_band{band}_pct = 0.06")
            lines.append(f"track_step65_band{band}_pct = 0.04")
    table = from_bench_output("\n".join(lines), corner="typical")
    assert table.corner == "typical"
    gain = 6.35 / 127 if form == "lsb" else 0.05
    assert table.track_gain[0] == pytest.approx(gain / 100)
    assert np.allclose(table.frequencies, DcoTable(binary_bands()).frequencies, rtol=1e-9)
    with pytest.raises(TableError):
        from_bench_output("\n".join(line for line in lines if "fine_carry3_band5" not in line))


# plant

def test_comparison_reads_fast_and_slow(table):
    word = 4 << 7
    f = table.frequency(word)
    ratio = int(f * T)
    plant = Plant(table, ratio)
    phase = ratio / f - T
    assert plant.comparison(word, 64) == (phase < 0)
    # the restart error adds to the divided edge's time: late by more than the lead reads slow
    lead = -phase if phase < 0 else None
    if lead is not None:
        assert not Plant(table, ratio, restart_error=lead + 5e-12).comparison(word, 64)
        assert Plant(table, ratio, restart_error=lead - 5e-12).comparison(word, 64)


def test_free_running_phase_recursion(table):
    word, track = 3 << 7 | 40, 66
    f = table.frequency(word, track)
    plant = Plant(table, 18, restart_error=30e-12)
    plant.restart(word, track)
    phases = []
    for _ in range(5):
        plant.period(word, track)
        phases.append(plant.phase)
    expected = 30e-12 + np.arange(1, 6) * (18 / f - T)
    assert np.allclose(phases, expected, atol=1e-15)
    assert plant.period(word, track) == (plant.phase < 0)


def test_count_at_known_frequencies(table):
    for target in (450e6, 900e6):
        word = int(np.argmin(np.abs(table.word_frequencies() - target)))
        f = table.frequency(word)
        plant = Plant(table, round(target * T))
        plant.restart(word, 64)
        assert abs(plant.count(word, 64) - f * 8 * T) <= 1


def test_stopped_plant_never_fast_and_counts_nothing(table):
    plant = Plant(table, 18)
    plant.stopped = True
    assert not any(plant.comparison(word, 64) for word in range(0, 1024, 37))
    plant.restart(300, 64)
    assert not any(plant.period(300, track) for track in range(0, 128, 5))
    assert plant.count(300, 64) == 0


# search and loop

@pytest.mark.parametrize("ratio", [9, 12, 18])
@pytest.mark.parametrize("restart_error", [0.0, 60e-12, -60e-12])
def test_search_ends_within_one_fine_step_fast(table, ratio, restart_error):
    loop = cold_start(table, ratio, restart_error, periods=30)
    word = loop.logic.code_word
    target = ratio / (T - restart_error)
    assert table.frequency(word) > target >= table.frequency(word + 1)
    assert figures.search_residual(table, ratio, restart_error)[0] == word


def test_cold_start_locks_and_holds(table):
    loop = cold_start(table, 18, 40e-12, periods=120)
    cycles = loop.lock_cycles()
    assert cycles is not None and 30 <= cycles <= 40
    trace = loop.arrays()
    tracking = trace["state"] == logic.TRACK
    assert len(set(trace["word"][tracking])) == 1
    # the lock edge may catch the last swing of the acquisition, so the static error is a 10-period mean
    phase = trace["phase"][np.flatnonzero(trace["lock"])[0]:]
    means = np.convolve(phase, np.ones(10) / 10, mode="valid")
    assert np.all(np.abs(phase) < 100e-12) and np.all(np.abs(means) < 60e-12)
    assert np.all(np.abs(phase[30:]) < 30e-12)
    assert not trace["mon_flag"].any()


def test_relock_resets_and_counts_from_go(table):
    loop = relock(table, 9, 18, 0.0, 0.25, periods=60)
    trace = loop.arrays()
    assert not trace["lock"][2] and trace["state"][2] == logic.HOLD
    assert loop.logic.n == 18 and loop.lock_cycles() is not None
    # the synchroniser's first flop takes go on the next rising edge, so a go late in the period is
    # taken on the same falling edge
    assert relock(table, 9, 18, 0.0, 0.75, periods=60).lock_cycles() == loop.lock_cycles()


@pytest.mark.parametrize("at", [0.01, 0.49, 0.51, 0.99])
def test_go_is_taken_on_the_third_falling_edge_of_its_period(table, at):
    loop = relock(table, 9, 18, 0.0, at, periods=6)
    states = loop.arrays()["state"].tolist()
    assert states[:2] == [logic.TRACK, logic.TRACK] and states[2] == logic.HOLD


def test_injected_error_sets_the_frequency_at_tracking_start(table):
    loop = figures.injected_relock(table, 9, 18, 1, restart_error=40e-12, periods=60)
    word = loop.logic.code_word
    band = word >> 7
    step = 1 - table.frequencies[band, 127] / table.frequencies[band, 0]
    expected = 18 / (T - 40e-12) * (1 + step / 127)
    assert loop.plant.frequency(word, 64) == pytest.approx(expected, rel=1e-12)
    assert loop.lock_cycles() is not None
    # a leftover error far beyond the gears never locks in the run
    assert figures.injected_relock(table, 9, 18, -40, periods=60).lock_cycles() is None


def test_warm_start_locks_early_and_falls_back_when_stale(table):
    word = cold_start(table, 18, periods=30).logic.code_word
    assert warm_start(table, 18, word, periods=40).lock_cycles() <= 16
    stale = warm_start(table, 18, word + 24, periods=90)
    assert logic.SEARCH in stale.arrays()["state"]
    assert stale.logic.code_word == word and stale.logic.lock


def test_hold_freezes_code_and_the_monitor_flags_a_step(table):
    loop = locked_loop(table, 9)
    loop.logic.hold = True
    loop.run(5)
    frozen = loop.logic.track
    loop.plant.scale = 1.05
    loop.run(20)
    trace = loop.arrays()
    assert np.all(trace["track"][-20:] == frozen)
    assert loop.logic.mon_flag and not loop.logic.lock


@pytest.mark.parametrize("auto_relock", [False, True])
def test_flag_shows_for_a_period_when_lock_falls(table, auto_relock):
    loop = locked_loop(table, 12, auto_relock=auto_relock)
    loop.plant.scale = 1.05
    start = loop.period
    loop.run(40)
    trace = loop.arrays(start)
    rise = int(np.flatnonzero(trace["mon_flag"])[0])
    assert trace["lock"][rise - 1] and not trace["lock"][rise]
    if auto_relock:
        # the retry starts on the flag's edge, and the search clears the flag one period later
        assert trace["state"][rise - 1] == logic.TRACK and trace["state"][rise] == logic.HOLD
        assert not trace["mon_flag"][rise + 1]
    else:
        assert trace["state"][rise] == logic.TRACK and trace["mon_flag"][rise + 1]
    assert not np.any(trace["lock"] & trace["mon_flag"])


def test_written_ratio_waits_for_go(table):
    loop = locked_loop(table, 9, auto_relock=True)
    loop.logic.write(logic.RATIO, 18)
    loop.plant.scale = 1.05
    start = loop.period
    loop.run(80)
    states = loop.arrays(start)["state"]
    assert logic.SEARCH in states and loop.logic.lock
    assert loop.logic.n == 9 and loop.logic.ratio == 18
    loop.go(at=0.25)
    loop.run(60)
    assert loop.logic.n == 18 and loop.logic.lock


def test_stopped_dco_ends_in_cal_fail(table):
    loop = locked_loop(table, 18, auto_relock=True)
    loop.plant.stopped = True
    loop.run(200)
    assert loop.logic.cal_fail and not loop.logic.lock


def test_target_outside_the_range_ends_in_cal_fail():
    slow = DcoTable(binary_bands(fastest_mhz=700))
    loop = cold_start(slow, 18, periods=40)
    assert loop.logic.cal_fail and loop.logic.state == logic.FAIL


def test_filter_table_matches_rtl():
    text = (ROOT / "rtl" / "track_filter.sv").read_text()

    def vector(name, width):
        body = re.search(rf"{name}\s*=\s*\{{([^}}]*)\}}", text).group(1)
        values = [int(value) for value in re.findall(rf"{width}'d(\d+)", body)]
        return tuple(reversed(values))

    assert vector("KP", 16) == logic.KP
    assert vector("KI", 16) == logic.KI
    assert vector("DWELL", 4) == logic.DWELL
    assert int(re.search(r"FRAC\s*=\s*(\d+)", text).group(1)) == logic.FRAC
    assert int(re.search(r"PRESET\s*=\s*7'd(\d+)", text).group(1)) == logic.PRESET
    assert int(re.search(r"UP_RUN\s*=\s*(\d+)", text).group(1)) == logic.UP_RUN
    assert int(re.search(r"UP_RUN_FINAL\s*=\s*(\d+)", text).group(1)) == logic.UP_RUN_FINAL
    assert int(re.search(r"LOCK_GEAR\s*=\s*(\d+)", text).group(1)) == logic.LOCK_GEAR
    assert int(re.search(r"UP_GEAR\s*=\s*(\d+)", text).group(1)) == logic.UP_GEAR
    assert int(re.search(r"LOST_RUN\s*=\s*(\d+)", text).group(1)) == logic.LOST_RUN
    assert int(re.search(r"LOST_DWELL\s*=\s*(\d+)", text).group(1)) == logic.LOST_DWELL
    assert int(re.search(r"RECAPTURE_RUN\s*=\s*(\d+)", text).group(1)) == logic.RECAPTURE_RUN
    assert int(re.search(r"run_length != 5'h(\w+)", text).group(1), 16) == logic.RUN_TOP


# figures

def test_worst_picks_the_largest_in_both_orders():
    assert figures.worst([31, 38], 60) == 38
    assert figures.worst([38, 31], 60) == 38
    assert figures.worst([None, 31], 60) == 61
    assert figures.worst([31, None], 60) == 61
    with pytest.raises(ValueError):
        figures.worst([], 60)


def linear_loop(gain):
    def system(delays):
        output = np.zeros_like(delays)
        edge = 0.0
        for index, delay in enumerate(delays):
            output[index] = edge
            edge += gain * (delay - edge)
        return output
    return system


def test_bandwidth_of_a_linear_loop():
    frequencies, gains = figures.transfer(linear_loop(0.31))
    assert 2.5e6 <= figures.bandwidth_3db(frequencies, gains) <= 3.0e6
    frequencies, gains = figures.transfer(linear_loop(0.155))
    assert 1.25e6 <= figures.bandwidth_3db(frequencies, gains) <= 1.6e6
    frequencies, gains = figures.transfer(lambda delays: delays)
    assert np.allclose(np.abs(gains), 1.0)


def test_bandwidth_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        figures.bandwidth_3db(*figures.transfer(lambda delays: delays))
    with pytest.raises(ValueError):
        figures.bandwidth_3db(*figures.transfer(linear_loop(0.001)))


def test_phase_step_response_follows_the_step(table):
    response = figures.phase_step_response(table, 18, step=50e-12, periods=40)
    assert response["phase"][0] == pytest.approx(-50e-12, abs=20e-12)
    assert abs(np.mean(response["phase"][-10:])) < 20e-12


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_large_step_settles_at_every_corner(corner):
    # 100 ps either way, 1 to 12 periods after lock and in the final gear 300 after it, at both ratio
    # ends and three restart errors
    table = DcoTable.load(ROOT / "tests" / "cases" / f"dco_table_{corner}.json")
    slowest = 0
    for ratio, restart_error, settle, step in itertools.product((9, 18), (-40e-12, 0.0, 70e-12),
                                                                (1, 2, 3, 4, 5, 8, 12, 300), (100e-12, -100e-12)):
        response = figures.phase_step_response(table, ratio, restart_error, step, settle, periods=80)
        outside = np.flatnonzero(np.abs(response["phase"]) > 30e-12)
        assert outside.size and outside[-1] < 70
        slowest = max(slowest, outside[-1] + 1)
    assert slowest <= 45


# replay of recorded detector decisions
class RecordingPlant(Plant):
    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self.decisions = []

    def period(self, word, track, reference_delay=0.0):
        fast = super().period(word, track, reference_delay)
        self.decisions.append(fast)
        return fast


def recorded_warm_start(table, ratio=9, restart_error=30e-12, periods=40):
    word, _ = figures.search_residual(table, ratio, restart_error)
    loop = Loop(RecordingPlant(table, ratio, restart_error), Controller(ratio=ratio))
    loop.run(3)
    loop.logic.warm, loop.logic.warm_word = True, word
    loop.go(ratio, 0.25)
    loop.run(periods)
    return loop, word


def tracking_trace(loop):
    decided = np.flatnonzero(np.isfinite(np.asarray(loop.trace["phase"], dtype=float)))
    return {name: np.asarray(loop.trace[name])[decided] for name in ("track", "gear", "lock")}


def test_replayed_decisions_give_the_recorded_registers(table):
    recorded, word = recorded_warm_start(table)
    decisions = recorded.plant.decisions
    assert 20 < len(decisions) and 0 < sum(decisions) < len(decisions)
    replayed = replayed_warm_start(table, 9, word, decisions, 30e-12)
    expected, got = tracking_trace(recorded), tracking_trace(replayed)
    assert got["track"].size == len(decisions)
    for name in ("track", "gear", "lock"):
        assert np.array_equal(got[name], expected[name][:got[name].size]), name
    assert got["gear"].max() >= 2 and got["lock"][-1]


def test_one_flipped_decision_changes_the_codes(table):
    recorded, word = recorded_warm_start(table)
    decisions = list(recorded.plant.decisions)
    decisions[5] = not decisions[5]
    replayed = replayed_warm_start(table, 9, word, decisions, 30e-12)
    expected, got = tracking_trace(recorded), tracking_trace(replayed)
    assert not np.array_equal(got["track"], expected["track"][:got["track"].size])


@pytest.mark.parametrize("decisions", [[1, 0, 2], [1, 0, None], ["1", 0]])
def test_garbled_decisions_fail(table, decisions):
    with pytest.raises(ValueError):
        replayed_warm_start(table, 9, 200, decisions)


def test_replay_fails_when_the_decisions_run_out(table):
    recorded, word = recorded_warm_start(table)
    plant = ReplayedPlant(table, 9, recorded.plant.decisions[:4], 30e-12)
    loop = Loop(plant, Controller(ratio=9))
    loop.logic.warm, loop.logic.warm_word = True, word
    loop.go(9, 0.25)
    with pytest.raises(ValueError):
        loop.run(20)


def stepped_warm_start(table, step, at=14, periods=20, ratio=9, restart_error=30e-12):
    """A recorded warm start whose reference steps from decision `at` on."""
    word, _ = figures.search_residual(table, ratio, restart_error)
    loop = Loop(RecordingPlant(table, ratio, restart_error), Controller(ratio=ratio))
    loop.run(3)
    loop.logic.warm, loop.logic.warm_word = True, word
    loop.go(ratio, 0.25)
    while len(loop.plant.decisions) < at:
        loop.step()
    loop.run(periods, [step] * periods)
    return loop, word


@pytest.mark.parametrize("step", [100e-12, -60e-12])
def test_replayed_step_gives_the_recorded_response(table, step):
    recorded, word = stepped_warm_start(table, step)
    decisions = recorded.plant.decisions[:14]
    last_phase = recorded.trace["phase"][-21]
    replayed = replayed_step_response(table, 9, word, decisions, last_phase, step, 20, 30e-12)
    assert replayed.trace["phase"][-21] == pytest.approx(last_phase, abs=1e-18)
    assert np.allclose(replayed.trace["phase"][-20:], recorded.trace["phase"][-20:], rtol=0, atol=1e-15)
    assert replayed.trace["track"][-20:] == recorded.trace["track"][-20:]
    other = replayed_step_response(table, 9, word, decisions, last_phase, -step, 20, 30e-12)
    assert other.trace["phase"][-20] == pytest.approx(replayed.trace["phase"][-20] + 2 * step, abs=1e-15)


def test_replayed_step_starts_from_the_given_phase(table):
    recorded, word = stepped_warm_start(table, 100e-12)
    decisions = recorded.plant.decisions[:14]
    last_phase = recorded.trace["phase"][-21]
    moved = replayed_step_response(table, 9, word, decisions, last_phase + 50e-12, 100e-12, 20, 30e-12)
    assert moved.trace["phase"][-20] == pytest.approx(recorded.trace["phase"][-20] + 50e-12, abs=1e-15)


@pytest.mark.parametrize("decisions, last_phase", [([1, 0, 1], math.nan), ([], 0.0), ([1, 0, 1], math.inf)])
def test_replayed_step_without_a_finite_start_fails(table, decisions, last_phase):
    with pytest.raises(ValueError):
        replayed_step_response(table, 9, 200, decisions, last_phase, 100e-12, 5)


# relock stress set

def test_reference_jitter_moves_each_edge_and_does_not_accumulate(table):
    word, track, rms, seed = 3 << 7 | 40, 64, 3e-12, 4
    f = table.frequency(word, track)
    ratio = 18
    # a table scaled so that N DCO periods are exactly one reference period
    exact = table.scaled(ratio / (T * f))
    plant = figures.JitteredPlant(exact, ratio, 30e-12, rms, seed)
    samples = rms * np.random.default_rng(seed).standard_normal(41)
    plant.restart(word, track)
    phases = []
    for _ in range(40):
        plant.period(word, track)
        phases.append(plant.phase)
    # the ring starts late by the first edge's sample, and each later edge moves only its own decision
    assert np.allclose(phases, 30e-12 + samples[0] - samples[1:], atol=1e-16)
    assert np.std(phases) < 2 * rms


def test_comparison_sees_both_reference_edges(table):
    word, rms, seed = 4 << 7, 2e-12, 7
    f = table.frequency(word)
    released, compared = rms * np.random.default_rng(seed).standard_normal(2)
    plant = figures.JitteredPlant(table, 18, -10e-12, rms, seed)
    fast = plant.comparison(word, 64)
    assert plant.phase == pytest.approx(18 / f - 10e-12 + released - compared - T, abs=1e-18)
    assert fast == (plant.phase < 0)


def test_jittered_plant_without_jitter_is_the_plant(table):
    word, track = 2 << 7 | 11, 70
    plain, jittered = Plant(table, 12, 20e-12, offset=5e-12), figures.JitteredPlant(table, 12, 20e-12, 0.0, 3,
                                                                                     offset=5e-12)
    assert plain.comparison(word, track) == jittered.comparison(word, track)
    assert plain.phase == jittered.phase
    plain.restart(word, track)
    jittered.restart(word, track)
    for _ in range(5):
        assert plain.period(word, track, 1e-12) == jittered.period(word, track, 1e-12)
        assert plain.phase == jittered.phase


@pytest.mark.parametrize("offset", [-60e-12, 60e-12])
def test_offset_moves_the_search_target_as_a_restart_error_of_the_other_sign(table, offset):
    # 60 ps is more than one fine step of this table, so the word must move, and a late threshold
    # keeps more bits
    loop = figures.stressed_locked_loop(table, 18, 30e-12, offset, settle=0)
    word = loop.logic.code_word
    assert word == figures.search_residual(table, 18, 30e-12 - offset)[0]
    plain = figures.search_residual(table, 18, 30e-12)[0]
    assert word > plain if offset > 0 else word < plain


def test_worst_case_picks_the_largest_and_its_case_in_both_orders():
    first, second = {"name": "first"}, {"name": "second"}
    assert figures.worst_case([(31, first), (38, second)], 60) == (38, second)
    assert figures.worst_case([(38, second), (31, first)], 60) == (38, second)
    assert figures.worst_case([(38, first), (None, second)], 60) == (61, second)
    assert figures.worst_case([(None, first), (38, second)], 60) == (61, first)
    with pytest.raises(ValueError):
        figures.worst_case([], 60)


def test_relock_cases_cross_every_parameter(table):
    stress = {"phases": (0.49, 0.51), "restart_errors": (0.0,), "residuals": (0.5,), "offsets": (-20e-12, 20e-12),
              "jitters": ((0.0, 0), (3e-12, 2))}
    cases = list(figures.relock_cases(table, 40e-12, **stress))
    assert len(cases) == 2 * 2 * 2 * 2
    keys = {(case["restart_error"], case["offset"], case["jitter"], case["seed"], case["phase"]) for _, case in cases}
    assert len(keys) == len(cases)
    assert all(cycles is not None and 30 <= cycles <= 45 for cycles, _ in cases)
    worst, case = figures.relock_worst(table, 40e-12, **stress)
    assert worst == max(cycles for cycles, _ in cases)
    assert figures.relock_cycles(table, 40e-12, **stress) == worst
    text = figures.describe_case(case)
    assert f"offset {case['offset'] * 1e12:+.0f} ps" in text and f"go at {case['phase']:g}" in text


def test_a_table_that_never_locks_gives_failing_figures_not_an_error(capsys):
    # every code runs far below 450 MHz, so the loop locks at no ratio
    slow = DcoTable(binary_bands()).scaled(0.2)
    found = figures.corner_figures(slow, 0.0)
    assert "# relock_cycles worst case: go at" in capsys.readouterr().out
    assert found["relock_cycles"] == figures.RELOCK_PERIODS + 1
    assert found["relock_injected_cycles"] == figures.RELOCK_PERIODS + 1
    assert found["lock_cycles"] == figures.RELOCK_PERIODS + 1
    assert "tracking_bw_mhz" not in found

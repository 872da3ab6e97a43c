import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(1, str(ROOT))
import characterise as blocks  # noqa: E402
import model_bench  # noqa: E402
from model.dco import CARRY_FINES, DcoTable, TableError  # noqa: E402

VDD = 1.2


# stepped runs: schedule and reading

def test_stepped_times_known_answer():
    times, stop = blocks.stepped_times([1e-9, 2e-9, 1.5e-9], settle_time=0.3e-9, measured=2, start=0.1e-9)
    first = 0.1e-9 + (blocks.FIRST_EDGE_PERIODS + blocks.STEPPED_START_SKIP + 2) * 1e-9
    assert times == pytest.approx([0.0, first, first + 0.3e-9 + 4 * 2e-9], abs=1e-18)
    assert stop == pytest.approx(first + 0.6e-9 + 4 * 2e-9 + 4 * 1.5e-9, abs=1e-18)


@pytest.mark.parametrize("periods", [[], [1e-9, math.nan], [1e-9, -1e-9]])
def test_stepped_times_rejects_bad_guesses(periods):
    with pytest.raises(ValueError):
        blocks.stepped_times(periods)


def stepped_edges(segments, start=0.1e-9, first_edge=0.15e-9):
    """Rising edges of a ring started at start, whose period is segments[k][1] from segments[k][0] on.

    A period that spans a change is taken at the old value, as a ring's mixed period would be.
    """
    edges = [start + first_edge]
    stop = segments[-1][2]
    while True:
        now = edges[-1]
        period = [period for begin, period, _ in segments if begin <= now][-1]
        if now + period >= stop:
            return np.array(edges)
        edges.append(now + period)


def test_stepped_frequencies_known_answer_in_both_orders():
    for first, second in ((1.0e-9, 1.25e-9), (1.25e-9, 1.0e-9)):
        times, stop = blocks.stepped_times([first, second], settle_time=0.3e-9, measured=2)
        edges = stepped_edges([(0.0, first, stop), (times[1], second, stop)])
        frequencies, short = blocks.stepped_frequencies(edges, ["a", "b"], times, stop, settle_time=0.3e-9)
        assert not short
        assert frequencies["a"] == pytest.approx(1 / first, rel=1e-9)
        assert frequencies["b"] == pytest.approx(1 / second, rel=1e-9)


def test_stepped_frequencies_drop_the_mixed_period_and_the_settling():
    times, stop = [0.0, 10e-9], 22e-9
    # the code changes at 10 ns: the edge at 10.4 ns ends a mixed period, and the two after it
    # still settle
    edges = np.concatenate((0.25e-9 + 1e-9 * np.arange(10), [10.4e-9, 12.1e-9, 13.7e-9],
                            13.7e-9 + 1.5e-9 * np.arange(1, 6)))
    frequencies, short = blocks.stepped_frequencies(edges, ["a", "b"], times, stop, settle_time=2.5e-9)
    assert not short
    assert frequencies["a"] == pytest.approx(1e9, rel=1e-9)
    assert frequencies["b"] == pytest.approx(1 / 1.5e-9, rel=1e-9)
    early, _ = blocks.stepped_frequencies(edges, ["a", "b"], times, stop, settle_time=0.3e-9)
    assert early["b"] < 0.99 / 1.5e-9


def test_stepped_frequencies_report_a_short_code():
    times, stop = [0.0, 8e-9], 10e-9
    edges = 0.25e-9 + 1e-9 * np.arange(10)
    frequencies, short = blocks.stepped_frequencies(edges, ["a", "b"], times, stop, measured=2)
    assert "a" in frequencies and short == {"b": pytest.approx(1e-9)}


@pytest.mark.parametrize("edges, codes, times, stop", [
    ([1e-9, np.nan, 3e-9], ["a"], [0.0], 5e-9),
    ([1e-9, 3e-9, 2e-9], ["a"], [0.0], 5e-9),
    ([1e-9, 2e-9], ["a", "b"], [0.0], 5e-9),
    ([1e-9, 2e-9], ["a", "b"], [2e-9, 1e-9], 5e-9),
    ([1e-9, 2e-9], ["a", "a"], [0.0, 1e-9], 5e-9),
    ([1e-9, 2e-9], ["a", "b"], [0.0, 6e-9], 5e-9),
])
def test_stepped_frequencies_reject_garbled_input(edges, codes, times, stop):
    with pytest.raises(ValueError):
        blocks.stepped_frequencies(edges, codes, times, stop)


def test_stepped_deck_sets_each_code_at_its_time():
    codes = [(2, 5, 72), (2, 6, 72)]
    text = blocks.stepped_deck("probe", "header.spice", "cells.spice", VDD, codes, [0.0, 5e-9], 9e-9, "", 20e-12)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("v") and "pwl(" in line}
    # fine 5 to 6: bit 0 falls and bit 1 rises at 5 ns with 100 ps edges
    assert "pwl(0 1.2 5.0000000e-09 1.2 5.1000000e-09 0)" in sources["vfine0"]
    assert "pwl(0 0 5.0000000e-09 0 5.1000000e-09 1.2)" in sources["vfine1"]
    assert sources["vfine2"].endswith("pwl(0 1.2)")
    # thermometer band select: band 2 turns on paths 2 to 7
    assert [sources[f"vband_sel{bit}"].endswith("pwl(0 1.2)") for bit in range(8)] == [False] * 2 + [True] * 6
    assert "rdrive_fine0 fine0_drive fine0 1k" in text
    assert ".tran 2.0000e-11 9.0000e-09 0 2.0000e-11" in text
    assert "set num_threads=1" in text and "write probe.raw v(dco_clk)" in text


def test_check_codes_one_a_band_fixed_and_off_the_carries():
    codes = blocks.check_codes()
    assert codes == blocks.check_codes()
    assert [band for band, _, _ in codes] == list(range(blocks.BANDS))
    assert not {fine for _, fine, _ in codes} & set(blocks.carry_fines() + [blocks.FINE_LAST])
    assert all(track == blocks.TRACK_MID for _, _, track in codes)


def test_typical_period_follows_band_and_fine():
    assert blocks.typical_period(0, 0) == pytest.approx(1e-6 / 1570.3)
    assert blocks.typical_period(7, blocks.FINE_LAST, 1.5) == pytest.approx(1.5e-6 / 259.0)
    assert blocks.typical_period(3, 64) > blocks.typical_period(3, 63) > blocks.typical_period(2, 63)


# the table from measured carries

def curved_band(fastest_mhz, weights=(1, 2, 4, 8, 16, 32, 64), unit=0.0045, bend=0.0004):
    """{fine: MHz} of a ring whose period grows less than linearly with its bank's capacitance."""
    def mhz(fine):
        units = sum(w for k, w in enumerate(weights) if fine >> k & 1) / 127
        return fastest_mhz / (1 + 127 * unit * units - 127 * bend * units ** 2)
    return mhz


def curved_bands(weights=(1, 2, 4, 8, 16, 32, 64), fastest_mhz=1400.0, ratio=0.84, unit=0.0045):
    bands = []
    for band in range(8):
        mhz = curved_band(fastest_mhz * ratio ** band, weights, unit)
        measured = {fine: mhz(fine) for fine in CARRY_FINES}
        entry = blocks.band_entry({fine: value * 1e6 for fine, value in measured.items()}, 0.05)
        entry["measured_mhz"] = measured
        bands.append(entry)
    return bands


def test_curve_table_predicts_codes_that_period_superposition_misses():
    bands = curved_bands()
    table = DcoTable(bands)
    superposed = DcoTable([{key: value for key, value in band.items() if key != "measured_mhz"} for band in bands])
    worst_curve, worst_superposed = 0.0, 0.0
    for band in (1, 4, 6):
        mhz = curved_band(1400.0 * 0.84 ** band)
        for fine in (24, 57, 99, 121):
            word = band << 7 | fine
            worst_curve = max(worst_curve, abs(table.fine_steps(word, 1e-6 / mhz(fine))))
            worst_superposed = max(worst_superposed, abs(superposed.fine_steps(word, 1e-6 / mhz(fine))))
    # as bent as the schematic's bands at typical, whose superposed periods miss by 3 to 4 steps
    assert worst_curve < 0.1
    assert worst_superposed > 2.0
    assert table.capacitances[4] == pytest.approx([1, 2, 4, 8, 16, 32, 64], rel=1e-3)
    assert table.monotonic_errors() == 0


def test_curve_table_of_swapped_fine_bits_is_not_monotonic():
    table = DcoTable(curved_bands(weights=(1, 2, 4, 8, 32, 16, 64)))
    assert table.capacitances[2][4] > table.capacitances[2][5]
    assert table.monotonic_errors() >= 8


def test_fine_steps_sign():
    table = DcoTable(curved_bands())
    word = 3 << 7 | 40
    step = (table.periods[3, 127] - table.periods[3, 0]) / 127
    assert table.fine_steps(word, table.periods[3, 40] - 0.25 * step) == pytest.approx(0.25)
    assert table.fine_steps(word, table.periods[3, 40] + 0.25 * step) == pytest.approx(-0.25)


def test_measured_table_saves_and_loads(tmp_path):
    table = DcoTable(curved_bands(), "test", "typical")
    table.save(tmp_path / "table.json")
    loaded = DcoTable.load(tmp_path / "table.json")
    assert np.allclose(loaded.periods, table.periods, rtol=1e-12)
    assert loaded.measured and loaded.figures() == table.figures()
    assert np.allclose(table.scaled(2.0).periods, table.periods / 2, rtol=1e-12)


@pytest.mark.parametrize("change", [lambda m: m.pop(31), lambda m: m.update({16: math.nan}),
                                    lambda m: m.update({200: 900.0}), lambda m: m.update({8: -1.0})])
def test_measured_codes_missing_or_garbled_fail(change):
    bands = curved_bands()
    change(bands[3]["measured_mhz"])
    with pytest.raises(TableError):
        DcoTable(bands)


# widest gap from measured codes

def uniform_band(fastest_mhz, slowest_mhz, carry_steps=None):
    """{fine: MHz} of a band linear in period over the fine code, with the major carry of bit k
    carry_steps[k] nominal steps instead of one (the codes from 2^k on moved by the difference)."""
    first, last = 1e-6 / fastest_mhz, 1e-6 / slowest_mhz
    step = (last - first) / 127
    extra = dict(carry_steps or {})

    def period(fine):
        moved = sum(extra[k] - 1 for k in extra if fine >= 1 << k and fine != 127)
        return first + step * (fine + moved)
    return {fine: 1e-6 / period(fine) for fine in CARRY_FINES}


def gap_table(bands_mhz):
    """A table of these bands, repeated to fill all eight."""
    bands = []
    for index in range(8):
        measured = bands_mhz[index % len(bands_mhz)]
        entry = blocks.band_entry({fine: value * 1e6 for fine, value in measured.items()}, 0.05)
        entry["measured_mhz"] = measured
        bands.append(entry)
    return DcoTable(bands)


def test_measured_gap_of_a_uniform_band_is_one_step():
    table = gap_table([uniform_band(1000.0, 400.0)])
    assert table.measured_gap_steps() == pytest.approx(1.0, rel=1e-9)


def test_measured_gap_is_the_widest_carry_in_either_place():
    for steps in ({6: 1.3, 2: 1.1}, {6: 1.1, 2: 1.3}):
        table = gap_table([uniform_band(1000.0, 400.0, steps)])
        assert table.measured_gap_steps() == pytest.approx(1.3, rel=1e-9)


def test_measured_gap_in_an_overlap_is_the_smaller_carry_in_the_coarser_step():
    coarse = uniform_band(1000.0, 400.0, {3: 1.6})
    fine = uniform_band(950.0, 300.0, {5: 1.8})
    assert gap_table([coarse]).measured_gap_steps() == pytest.approx(1.6, rel=1e-9)
    assert gap_table([fine]).measured_gap_steps() == pytest.approx(1.8, rel=1e-9)
    step_coarse = (1 / 400e6 - 1 / 1000e6) / 127
    step_fine = (1 / 300e6 - 1 / 950e6) / 127
    expected = min(1.6 * step_coarse, 1.8 * step_fine) / max(step_coarse, step_fine)
    assert gap_table([coarse, fine]).measured_gap_steps() == pytest.approx(expected, rel=1e-6)
    assert gap_table([fine, coarse]).measured_gap_steps() == pytest.approx(expected, rel=1e-6)


def test_measured_gap_of_a_hole_between_bands():
    faster, slower = uniform_band(1000.0, 700.0), uniform_band(650.0, 400.0)
    hole = (1 / 650e6 - 1 / 700e6) / ((1 / 700e6 - 1 / 1000e6) / 127)
    assert gap_table([faster, slower]).measured_gap_steps() == pytest.approx(hole, rel=1e-6)
    assert gap_table([slower, faster]).measured_gap_steps() == pytest.approx(hole, rel=1e-6)


def test_measured_gap_of_a_missed_range_end_is_infinite():
    assert gap_table([uniform_band(880.0, 400.0)]).measured_gap_steps() == math.inf
    assert gap_table([uniform_band(1000.0, 460.0)]).measured_gap_steps() == math.inf


def test_gap_figure_comes_from_measured_codes():
    table = gap_table([uniform_band(1000.0, 400.0, {4: 1.2})])
    figures = table.figures()
    assert figures["dco_widest_gap_steps"] == pytest.approx(1.2, rel=1e-9)
    assert "dco_predicted_gap_steps" in figures


def test_measured_gap_needs_measured_codes():
    band = {"fine0_mhz": 1000.0, "fine127_mhz": 400.0, "carry_pct": [0.1] * 7, "track_lsb_pct": 0.05}
    with pytest.raises(TableError):
        DcoTable([band] * 8).measured_gap_steps()


# the bench's superposition check

def test_superposition_steps_known_answer_and_sign():
    table = DcoTable(curved_bands())
    step = (table.periods[2, 127] - table.periods[2, 0]) / 127
    errors = model_bench.superposition_steps(table, {(2, 40, 64): 1 / (table.periods[2, 40] + 0.6 * step),
                                                     (2, 90, 64): 1 / (table.periods[2, 90] - 0.2 * step)})
    assert errors == {2 << 7 | 40: pytest.approx(-0.6), 2 << 7 | 90: pytest.approx(0.2)}


@pytest.mark.parametrize("measured", [{}, {(2, 40, 60): 1e9}, {(2, 40, 64): math.nan}, {(2, 40, 64): 0.0}])
def test_superposition_steps_reject_garbled_input(measured):
    with pytest.raises(ValueError):
        model_bench.superposition_steps(DcoTable(curved_bands()), measured)


def test_failures_gate_the_superposition_at_half_a_step():
    good = {"divider_wrong_counts": 0, "detector_wrong_decisions": 0}
    assert model_bench.failures(dict(good, superposition_error_steps=0.49)) == []
    assert model_bench.failures(dict(good, superposition_error_steps=-0.49)) == []
    assert "fine steps" in model_bench.failures(dict(good, superposition_error_steps=0.51))[0]
    assert "fine steps" in model_bench.failures(dict(good, superposition_error_steps=-0.51))[0]
    assert model_bench.failures(dict(good, superposition_error_steps=math.nan))
    with pytest.raises(KeyError):
        model_bench.failures(good)

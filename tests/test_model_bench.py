import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(1, str(ROOT))
import characterise as blocks  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
from spicebench import BenchError  # noqa: E402

VDD = 1.2
CASES = ROOT / "tests" / "cases"


def ring(period, cycles, first=0.3e-9, startup=(), edge=40e-12, step=5e-12):
    """Clock whose k-th rising edge crosses VDD/2 at first + sum of the periods before it.

    startup gives the first periods, the rest are period.
    """
    periods = list(startup) + [period] * (cycles - len(startup))
    rises = first + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    corners = np.stack([rises - edge / 2, rises + edge / 2,
                        rises + np.array(periods) / 2 - edge / 2, rises + np.array(periods) / 2 + edge / 2], axis=1)
    time = np.arange(0, rises[-1] + periods[-1], step)
    return time, np.interp(time, corners.ravel(), np.tile([0, VDD, VDD, 0], cycles))


# frequency from edges

def test_frequency_known_answer_skips_the_startup():
    time, value = ring(1.0e-9, 8, startup=(0.6e-9, 0.8e-9))
    edges = measure.rising_edges(time, value, VDD)
    assert blocks.frequency_from_edges(edges, skip=2, periods=3) == pytest.approx(1e9, rel=1e-4)
    assert blocks.frequency_from_edges(edges, skip=0, periods=3) > 1.1e9


def test_frequency_of_a_slower_ring_is_half():
    fast = measure.rising_edges(*ring(0.7e-9, 8), VDD)
    slow = measure.rising_edges(*ring(1.4e-9, 8), VDD)
    assert blocks.frequency_from_edges(fast) / blocks.frequency_from_edges(slow) == pytest.approx(2, rel=1e-4)


@pytest.mark.parametrize("edges", [
    [1e-9, 2e-9, 3e-9, 4e-9, 5e-9],            # one edge short of skip 2 and 3 periods
    [1e-9, 2e-9, np.nan, 4e-9, 5e-9, 6e-9],
    [[1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]],
    [1e-9, 2e-9, 3e-9, 3e-9, 5e-9, 6e-9],      # an edge repeated
])
def test_frequency_rejects_short_or_garbled_edges(edges):
    with pytest.raises(ValueError):
        blocks.frequency_from_edges(edges)


# carries, tracking gain, band table

def ideal_band(base_period, unit, weights=(1, 2, 4, 8, 16, 32, 64)):
    """{fine: frequency} of a DCO whose set fine bits add weights[k] * unit to the period."""
    def frequency(fine):
        return 1 / (base_period + unit * sum(w for k, w in enumerate(weights) if fine >> k & 1))
    return frequency


def test_carry_percents_known_answer():
    frequency = ideal_band(1e-9, 2e-12)
    percents = blocks.carry_percents({fine: frequency(fine) for fine in blocks.carry_fines()})
    for bit, percent in enumerate(percents):
        below, alone = frequency((1 << bit) - 1), frequency(1 << bit)
        assert percent == pytest.approx(100 * (below - alone) / below)
        # one unit over the period before the carry
        assert percent == pytest.approx(100 * 2e-12 / (1e-9 + 2e-12 * (1 << bit)), rel=1e-9)


def test_carry_percents_swapped_bits_go_the_wrong_way():
    frequency = ideal_band(1e-9, 2e-12, weights=(1, 2, 4, 8, 32, 16, 64))
    percents = blocks.carry_percents({fine: frequency(fine) for fine in blocks.carry_fines()})
    assert percents[5] < 0
    assert all(percent > 0 for bit, percent in enumerate(percents) if bit != 5)


def test_carry_percents_missing_or_garbled_input_fails():
    frequency = ideal_band(1e-9, 2e-12)
    measured = {fine: frequency(fine) for fine in blocks.carry_fines()}
    with pytest.raises(ValueError):
        blocks.carry_percents({fine: f for fine, f in measured.items() if fine != 31})
    with pytest.raises(ValueError):
        blocks.carry_percents({**measured, 32: math.nan})
    with pytest.raises(ValueError):
        blocks.carry_percents({**measured, 7: -1.0})


def test_track_lsb_percent_known_answer_and_sign():
    # period 1 ns at mid-scale, 0.5 ps a tracking LSB
    faster, slower = 1 / (1e-9 - 8 * 0.5e-12), 1 / (1e-9 + 8 * 0.5e-12)
    assert blocks.track_lsb_percent(faster, slower) == pytest.approx(0.05, rel=1e-9)
    assert blocks.track_lsb_percent(slower, faster) == pytest.approx(-0.05, rel=1e-9)
    with pytest.raises(ValueError):
        blocks.track_lsb_percent(faster, math.nan)
    with pytest.raises(ValueError):
        blocks.track_lsb_percent(0.0, slower)


def test_band_gains_interpolate_and_hold_the_ends():
    gains = blocks.band_gains({3: 0.07, 7: 0.09})
    assert gains[:4] == pytest.approx([0.07] * 4)
    assert gains[5] == pytest.approx(0.08)
    assert gains[7] == pytest.approx(0.09)
    with pytest.raises(ValueError):
        blocks.band_gains({})
    with pytest.raises(ValueError):
        blocks.band_gains({8: 0.1})
    with pytest.raises(ValueError):
        blocks.band_gains({2: math.inf})


def synthetic_frequencies(swap=False):
    """Carry and edge codes of all bands of an ideal DCO, band b 15 % slower than band b - 1."""
    weights = (1, 2, 4, 8, 32, 16, 64) if swap else (1, 2, 4, 8, 16, 32, 64)
    frequencies = {}
    for band in range(blocks.BANDS):
        frequency = ideal_band(0.7e-9 * 1.15 ** band, 0.7e-9 * 1.15 ** band * 0.0025, weights)
        for fine in blocks.carry_fines() + [blocks.FINE_LAST]:
            frequencies[(band, fine, blocks.TRACK_MID)] = frequency(fine)
    return frequencies


def test_table_of_an_ideal_dco_predicts_random_codes():
    table = model_bench.table_from(synthetic_frequencies(), [0.05] * blocks.BANDS, "test", "typical")
    measured, predicted = {}, {}
    for band, fine, _ in blocks.superposition_codes():
        word = model_bench.word_of(band, fine)
        measured[word] = ideal_band(0.7e-9 * 1.15 ** band, 0.7e-9 * 1.15 ** band * 0.0025)(fine)
        predicted[word] = table.frequency(word)
    assert abs(blocks.superposition_error_pct(measured, predicted)) < 1e-6
    assert table.monotonic_errors() == 0


def test_table_of_swapped_fine_bits_is_not_monotonic():
    table = model_bench.table_from(synthetic_frequencies(swap=True), [0.05] * blocks.BANDS, "test", "typical")
    assert table.monotonic_errors() >= blocks.BANDS


# superposition and worst picks

def test_superposition_error_known_answer_keeps_the_sign():
    measured = {1: 100.0, 2: 200.0}
    assert blocks.superposition_error_pct(measured, {1: 101.0, 2: 199.0}) == pytest.approx(1.0)
    assert blocks.superposition_error_pct(measured, {1: 100.5, 2: 196.0}) == pytest.approx(-2.0)


def test_worst_picks_in_both_orders():
    assert blocks.worst([3.0, -5.0]) == -5.0
    assert blocks.worst([-5.0, 3.0]) == -5.0
    assert blocks.worst([2.0, -1.0]) == 2.0
    assert blocks.worst([-1.0, 2.0]) == 2.0


@pytest.mark.parametrize("measured, predicted", [
    ({}, {}),
    ({1: 100.0}, {2: 100.0}),
    ({1: math.nan}, {1: 100.0}),
    ({1: 100.0}, {1: math.inf}),
    ({1: 0.0}, {1: 100.0}),
])
def test_superposition_error_rejects_garbled_input(measured, predicted):
    with pytest.raises(ValueError):
        blocks.superposition_error_pct(measured, predicted)


def test_worst_rejects_nothing_or_nan():
    with pytest.raises(ValueError):
        blocks.worst([])
    with pytest.raises(ValueError):
        blocks.worst([1.0, math.nan])


def test_superposition_codes_are_fixed_and_off_the_carries():
    codes = blocks.superposition_codes()
    assert codes == blocks.superposition_codes()
    assert len(codes) >= 8 and len(set(codes)) == len(codes)
    assert not {fine for _, fine, _ in codes} & set(blocks.carry_fines() + [blocks.FINE_LAST])


# divider and detector

def test_divider_counts_known_answer():
    period, ratio, release = 0.7e-9, 9, 2e-9
    clock = release + period * np.arange(1, 30)
    divided = clock[[ratio - 1, 2 * ratio - 1]] + 0.2e-9
    assert blocks.divider_counts(clock, divided, release, clock[-1]) == [9, 18]
    # a divided edge one clock late counts one more
    assert blocks.divider_counts(clock, divided + period, release, clock[-1]) == [10, 19]
    # edges outside the run are left out
    assert blocks.divider_counts(clock, np.concatenate(([1e-9], divided)), release, clock[-1]) == [9, 18]


def test_divider_counts_rejects_garbled_windows():
    with pytest.raises(ValueError):
        blocks.divider_counts([1e-9, 2e-9], [1.5e-9], 3e-9, 2e-9)
    with pytest.raises(ValueError):
        blocks.divider_counts([1e-9, np.nan], [1.5e-9], 0.0, 3e-9)


def test_wrong_decisions_in_both_orders():
    assert blocks.wrong_decisions([(-20e-12, True), (20e-12, False)]) == 0
    assert blocks.wrong_decisions([(20e-12, False), (-20e-12, True)]) == 0
    assert blocks.wrong_decisions([(-20e-12, False), (20e-12, False)]) == 1
    assert blocks.wrong_decisions([(-20e-12, False), (20e-12, True)]) == 2
    with pytest.raises(ValueError):
        blocks.wrong_decisions([(0.0, True)])
    with pytest.raises(ValueError):
        blocks.wrong_decisions([(math.nan, True)])


def detector_waveforms(skews, r1_times, fast_levels):
    time = np.arange(0, r1_times[-1] + 12e-9, 5e-12)

    def pulse(at):
        return np.clip((time - at) / 50e-12 + 0.5, 0, 1) - np.clip((time - at - 2e-9) / 50e-12 + 0.5, 0, 1)

    reference = sum(pulse(r1) for r1 in r1_times)
    divided = sum(pulse(r1 + skew) for r1, skew in zip(r1_times, skews))
    fast = np.zeros_like(time)
    for r1, level in zip(r1_times, fast_levels):
        fast = np.where(time > r1 + 1e-9, level, fast)
    return {"time": time, "v(ref_cmp)": VDD * reference, "v(div_clk)": VDD * divided, "v(fast)": VDD * fast}


def test_detector_readings_known_answer():
    r1_times = [25e-9, 65e-9]
    vectors = detector_waveforms([-20e-12, 20e-12], r1_times, [1, 0])
    readings = blocks.detector_readings(vectors, VDD, r1_times)
    assert [fast for _, fast in readings] == [True, False]
    assert [skew for skew, _ in readings] == pytest.approx([-20e-12, 20e-12], abs=0.5e-12)
    assert blocks.wrong_decisions(readings) == 0


def test_detector_readings_fail_without_a_divided_edge():
    r1_times = [25e-9]
    vectors = detector_waveforms([-20e-12], r1_times, [1])
    vectors["v(div_clk)"] = np.zeros_like(vectors["time"])
    with pytest.raises(BenchError):
        blocks.detector_readings(vectors, VDD, r1_times)


# next-stage loads

def test_next_stage_loads_copies_the_gates_on_the_port():
    text = blocks.next_stage_loads((CASES / "model_loads.spice").read_text(), ["counter", "buffer"])
    lines = text.splitlines()
    assert lines[0] == ".subckt dco_clk_loads dco_clk vdd vss"
    devices = [line.split() for line in lines[1:-2]]
    names = [device[0] for device in devices]
    assert names == ["XMP1_counter", "XMN1_counter", "XMN2_counter", "Cwire_counter", "XC1_counter",
                     "XM1_buffer", "XM2_buffer"]
    # the stacked gate's source goes to its rail, every drain to a node of its own
    assert devices[2][1:5] == ["counter_XMN2_d", "dco_clk", "vss", "vss"]
    assert devices[4][1:3] == ["dco_clk", "vss"]
    assert lines[-1] == "xdco_clk_loads dco_clk vdd 0 dco_clk_loads"


def test_next_stage_loads_fails_on_a_missing_block_or_port():
    text = (CASES / "model_loads.spice").read_text()
    with pytest.raises(BenchError):
        blocks.next_stage_loads(text, ["divider"])
    with pytest.raises(BenchError):
        blocks.next_stage_loads(text, ["quiet"])
    with pytest.raises(BenchError):
        blocks.next_stage_loads(text, ["buffer"], port="div_clk")


# restart error

def square_wave(time, rises, width):
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / 40e-12 + 0.5, 0, 1) - np.clip((time - rise - width) / 40e-12 + 0.5, 0, 1)
    return VDD * np.clip(value, 0, 1)


def restart_vectors(ratio, period, offset, start=2):
    """One comparison whose first divided edge lands offset after ref_cmp plus ratio periods."""
    time = np.arange(0, 90e-9, 5e-12)
    reference = blocks.restart.source_rise(start) + 60e-12
    enable, compare = reference + 0.3e-9, reference + 0.7e-9
    stop = reference + 30e-9
    clock = enable + 0.2e-9 + period * np.arange(int((stop - enable - 0.2e-9) / period))
    return {"time": time,
            "v(ref_clk)": square_wave(time, [reference - 20e-9, reference, reference + 20e-9], 10e-9),
            "v(en)": square_wave(time, [enable], stop - enable),
            "v(ref_cmp)": square_wave(time, [compare, compare + 20e-9], 10e-9),
            "v(dco_clk)": square_wave(time, clock, period / 2),
            "v(div_clk)": square_wave(time, [compare + ratio * period + offset], 2e-9)}


@pytest.mark.parametrize("offset", [10e-12, -25e-12])
def test_restart_errors_known_answer_and_sign(offset):
    vectors = restart_vectors(18, 1.1e-9, offset)
    errors = blocks.restart_errors(vectors, VDD, [(18, 1, 40)], [2])
    assert errors == pytest.approx([offset], abs=0.5e-12)


def test_restart_errors_fail_without_a_divided_edge_or_a_node():
    vectors = restart_vectors(18, 1.1e-9, 0.0)
    quiet = dict(vectors, **{"v(div_clk)": np.zeros_like(vectors["time"])})
    with pytest.raises(BenchError):
        blocks.restart_errors(quiet, VDD, [(18, 1, 40)], [2])
    partial = {name: value for name, value in vectors.items() if name != "v(ref_cmp)"}
    with pytest.raises(BenchError):
        blocks.restart_errors(partial, VDD, [(18, 1, 40)], [2])


def test_dco_deck_drives_the_codes_as_the_logic_does():
    text = blocks.dco_deck("probe", "header.spice", "cells.spice", VDD, [(2, 5, 72)], [1e-9], "")
    levels = {line.split()[1]: float(line.split()[-1]) for line in text.splitlines() if line.startswith("alter")}
    # thermometer band select: band 2 turns on paths 2 to 7
    assert [levels[f"vband_sel{bit}"] for bit in range(8)] == [0, 0] + [VDD] * 6
    assert [levels[f"vfine{bit}"] for bit in range(7)] == [VDD, 0, VDD, 0, 0, 0, 0]
    assert [levels[f"vtrack{bit}"] for bit in range(7)] == [0, 0, 0, VDD, 0, 0, VDD]
    assert "set num_threads=1" in text and "write probe_0.raw v(dco_clk)" in text


def test_fine_bits_swapped_fault_applies_to_the_schematic(tmp_path):
    (tmp_path / "cells").mkdir()
    schematic = (ROOT / "cells" / "dco_core.sch").read_text()
    (tmp_path / "cells" / "dco_core.sch").write_text(schematic)
    patch = ROOT / "tests" / "faults" / "fine_bits_swapped.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    result = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = (tmp_path / "cells" / "dco_core.sch").read_text()
    changed = [line for old, line in zip(schematic.splitlines(), patched.splitlines()) if old != line]
    assert len(changed) == 4
    assert sorted(line.split("lab=")[1] for line in changed) == ["fine4}", "fine4}", "fine5}", "fine5}"]

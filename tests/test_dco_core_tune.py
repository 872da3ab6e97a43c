import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_core_tune as tune  # noqa: E402
import restart  # noqa: E402
from spicebench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_band_select_is_a_thermometer_from_the_fastest():
    assert tune.band_select(0) == 0xFF
    assert tune.band_select(1) == 0xFE
    assert tune.band_select(7) == 0x80
    assert [tune.band_of_select(tune.band_select(band)) for band in range(8)] == list(range(8))


def test_band_select_refuses_other_codes():
    with pytest.raises(ValueError):
        tune.band_select(8)
    with pytest.raises(ValueError):
        tune.band_of_select(0x01)


def test_code_figures_known_answer():
    period = 1.25e-9
    times = {"t_en": 1e-9, "t_first": 1e-9 + period + 150e-12, "t_fb": 5e-9, "t_a": 5e-9 + 100e-12,
             "t_b": 5e-9 + 100e-12 + tune.CYCLES * period, "t_fb_fall": 5.6e-9, "t_fall": 5.6e-9 + 120e-12,
             "fb_low": 0.05, "fb_high": 1.15, "i_avg": -1e-3}
    figures = tune.code_figures(times, 1.2)
    assert figures["f"] == pytest.approx(800e6)
    assert figures["buffer_rise"] == pytest.approx(100e-12)
    assert figures["buffer_fall"] == pytest.approx(120e-12)
    assert figures["start"] == pytest.approx(150e-12)
    assert figures["restart"] == pytest.approx(50e-12)
    assert figures["duty"] == pytest.approx((0.6e-9 + 20e-12) / period)
    assert figures["power"] == pytest.approx(1.2e-3)


def test_code_figures_swapped_edges_fail():
    times = {"t_en": 0, "t_first": 1e-9, "t_fb": 0, "t_a": 5e-9, "t_b": 4e-9, "t_fb_fall": 0, "t_fall": 0,
             "fb_low": 0, "fb_high": 1, "i_avg": 0}
    with pytest.raises(BenchError):
        tune.code_figures(times, 1.2)


def test_step_pct_sign():
    assert tune.step_pct(1000, 800) == pytest.approx(20)
    assert tune.step_pct(800, 1000) == pytest.approx(-25)


def test_monotonic_errors_counts_fine_and_band_steps():
    good = [[10, 9, 8], [8.5, 7, 6]]
    assert tune.monotonic_errors(good, [10, 8.5]) == 0
    assert tune.monotonic_errors([[10, 9.5, 9.6], [8.5, 7, 6]], [10, 8.5]) == 1
    assert tune.monotonic_errors(good, [8.5, 10]) == 1


def band(fastest, slowest):
    """Measured points of a band whose period grows linearly with the fine code."""
    return [(fine, 1 / (1 / fastest + (1 / slowest - 1 / fastest) * fine / tune.LAST_FINE)) for fine in (0, 64, 127)]


def test_code_frequencies_period_linear():
    frequencies = tune.code_frequencies(band(1000e6, 500e6))
    assert len(frequencies) == 128
    assert frequencies[0] == pytest.approx(1000e6) and frequencies[-1] == pytest.approx(500e6)
    # the first step is the widest: four times the last for a span of two
    first, last = frequencies[0] - frequencies[1], frequencies[-2] - frequencies[-1]
    assert first / last == pytest.approx(4, rel=0.03)


def test_code_frequencies_needs_both_ends():
    with pytest.raises(BenchError):
        tune.code_frequencies([(0, 1e9), (64, 0.9e9)])


def test_widest_gap_single_band_is_its_first_step():
    gap = tune.widest_gap_steps([band(1000e6, 400e6)], 450e6, 900e6)
    # nominal step 600/127 MHz; the widest step inside 450 to 900 MHz is the one through 900
    frequencies = tune.code_frequencies(band(1000e6, 400e6))
    expected = max(a - b for a, b in zip(frequencies, frequencies[1:]) if b < 900e6 and a > 450e6) / (600e6 / 127)
    assert gap == pytest.approx(expected)
    assert 1.5 < gap < 2.5


def test_widest_gap_hole_between_bands_in_either_order():
    bands = [band(1000e6, 700e6), band(690e6, 400e6)]
    assert tune.widest_gap_steps(bands, 450e6, 900e6) == pytest.approx(10e6 / (300e6 / 127), rel=0.01)
    assert tune.widest_gap_steps(list(reversed(bands)), 450e6, 900e6) == pytest.approx(10e6 / (300e6 / 127), rel=0.01)


def test_widest_gap_overlap_interleaves():
    alone = tune.widest_gap_steps([band(1000e6, 400e6)], 450e6, 900e6)
    # a second band whose codes fall half way between the first band's codes
    half = (1 / 400e6 - 1 / 1000e6) / tune.LAST_FINE / 2
    both = tune.widest_gap_steps([band(1000e6, 400e6), band(1 / (1 / 1000e6 + half), 1 / (1 / 400e6 + half))],
                                 450e6, 900e6)
    assert both == pytest.approx(alone / 2, rel=0.05)


def test_widest_gap_range_end_missed_is_infinite():
    assert tune.widest_gap_steps([band(880e6, 420e6)], 450e6, 900e6) == float("inf")
    assert tune.widest_gap_steps([band(1000e6, 460e6)], 450e6, 900e6) == float("inf")


def test_nearest_code_picks_the_slowest_band_that_reaches():
    curves = [band(1200e6, 800e6), band(950e6, 600e6), band(850e6, 500e6)]
    code = tune.nearest_code(curves, 900e6)
    assert code[0] == 1
    assert tune.code_frequencies(curves[1])[code[1]] == pytest.approx(900e6, rel=0.003)


def test_search_ends_on_the_slowest_fast_code():
    curve = restart.read_curve(CASES / "tuning_curve_ladder.csv")
    band, fine = restart.search(curve, 900e6)
    assert restart.frequency(curve, band, fine) >= 900e6
    slower = (band, fine + 1) if fine < restart.LAST_FINE else (band + 1, 0)
    assert restart.frequency(curve, *slower) < 900e6 or slower[0] != band
    assert band == 2


def test_corner_cases_band_trial_two_bands_up():
    curve = restart.read_curve(CASES / "tuning_curve_ladder.csv")
    cases = {name: codes for name, _, codes, _ in restart.corner_cases(curve)}
    first, second = cases["band_trial_overspeed"]
    assert restart.frequency(curve, *first) == pytest.approx(891e6, rel=0.003)
    assert second == (first[0] - 2, 0)
    assert cases["restart_high_band_fine0"] == [(2, 0)]
    assert cases["restart_low_band_fine127"][0] == (6, restart.LAST_FINE)


def test_read_curve_missing_and_garbled_fail(tmp_path):
    with pytest.raises(BenchError):
        restart.read_curve(tmp_path / "none.csv")
    short = tmp_path / "short.csv"
    short.write_text("corner,band,fine,track,f_mhz,restart_ps,power_mw\ntypical,0,0,64,1000,0,1\n")
    with pytest.raises(BenchError):
        restart.read_curve(short)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("corner,band,fine,track,f_mhz,restart_ps,power_mw\ntypical,0,0,64,fast,0,1\n")
    with pytest.raises(ValueError):
        restart.read_curve(garbled)

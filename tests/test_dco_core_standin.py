import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spicebench  # noqa: E402
from dco_core_tune import band_select  # noqa: E402

STAND_IN = spicebench.ROOT / "spice" / "behavioural" / "dco_core.spice"
VDD = 1.2


def stand_in_run(run_dir, select, fine=0, track=64, include=STAND_IN, subcircuit="dco_core"):
    """Times of the 1st, 3rd and 13th rising dco_clk edge of the behavioural dco_core, en rising at 0.55 ns."""
    levels = {f"band_sel{bit}": (select >> bit) & 1 for bit in range(8)}
    levels.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(7)})
    levels.update({f"track{bit}": (track >> bit) & 1 for bit in range(7)})
    lines = ["* dco_core stand-in", f".include {include}", f".param vdd={VDD}",
             "vvdd vdd 0 {vdd}", "ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})"]
    lines += [f"v{node} {node} 0 {level * VDD}" for node, level in levels.items()]
    lines += ["xdco en band_sel0 band_sel1 band_sel2 band_sel3 band_sel4 band_sel5 band_sel6 band_sel7",
              "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 track0 track1 track2 track3 track4 track5 track6",
              f"+ dco_clk vdd 0 {subcircuit}",
              ".meas tran start when v(dco_clk)=0.6 rise=1",
              ".meas tran first when v(dco_clk)=0.6 rise=3",
              ".meas tran last when v(dco_clk)=0.6 rise=13",
              spicebench.control("tran 5p 40n 0 5p")]
    deck = Path(run_dir) / "stand_in.sp"
    deck.write_text("\n".join(lines))
    values, _, _ = spicebench.run_ngspice(run_dir, deck.name, measures=["start", "first", "last"])
    return values


def stand_in_frequency(run_dir, select, fine=0, track=64):
    values = stand_in_run(run_dir, select, fine, track)
    return 10 / (values["last"] - values["first"])


def stand_in_edge(run_dir, select):
    return stand_in_run(run_dir, select)["start"]


def test_reset_code_runs_fastest_band(tmp_path):
    assert stand_in_frequency(tmp_path, band_select(0)) == pytest.approx(1.67e9, rel=0.02)


def test_thermometer_bands_step_down_by_the_band_ratio(tmp_path):
    fastest = stand_in_frequency(tmp_path, band_select(0))
    third = stand_in_frequency(tmp_path, band_select(3))
    slowest = stand_in_frequency(tmp_path, band_select(7))
    assert third / fastest == pytest.approx(0.82 ** 3, rel=0.02)
    assert slowest / fastest == pytest.approx(0.82 ** 7, rel=0.02)


def test_fine_code_slows_the_stand_in(tmp_path):
    fastest = stand_in_frequency(tmp_path, band_select(0))
    fine = stand_in_frequency(tmp_path, band_select(0), fine=100)
    assert fine / fastest == pytest.approx(1 - 0.0026 * 100, rel=0.02)


def test_first_rising_edge_comes_a_period_and_the_start_delay_after_en(tmp_path):
    frequency = stand_in_frequency(tmp_path, band_select(3))
    first = stand_in_edge(tmp_path, band_select(3))
    assert first - 0.55e-9 - 1 / frequency == pytest.approx(270e-12, abs=20e-12)

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import fine_bank  # noqa: E402
from fine_bank import carry_codes, carry_steps, code_levels, monotonic_errors, subckt_ports  # noqa: E402
from spicebench import BenchError  # noqa: E402

F0 = 915e6


def bank(lsb_pct=0.4, weights=None):
    """Frequency of every fine code for a bank of binary weights (in LSBs), each removing lsb_pct."""
    weights = weights or [2 ** k for k in range(7)]
    return {code: F0 * (1 - lsb_pct / 100) ** sum(w for k, w in enumerate(weights) if code >> k & 1)
            for code in range(128)}


def test_carries_are_the_major_ones():
    assert carry_codes() == [(1, 1, 2), (2, 3, 4), (3, 7, 8), (4, 15, 16), (5, 31, 32), (6, 63, 64)]


def test_ideal_bank_steps_one_lsb():
    steps = carry_steps(bank(0.4))
    assert list(steps) == [1, 2, 3, 4, 5, 6]
    assert all(step == pytest.approx(0.4, rel=1e-9) for step in steps.values())
    assert monotonic_errors(steps) == 0


def test_step_sign_and_size():
    assert fine_bank.step_pct(1000e6, 990e6) == pytest.approx(1.0)
    assert fine_bank.step_pct(990e6, 1000e6) < 0
    steps = carry_steps(bank(0.8))
    assert steps[3] == pytest.approx(0.8, rel=1e-9)


def test_light_msb_goes_the_wrong_way():
    # bit 6 worth 62.5 LSB against 63 below it
    steps = carry_steps(bank(0.4, [1, 2, 4, 8, 16, 32, 62.5]))
    assert steps[6] < 0 and all(steps[k] > 0 for k in range(1, 6))
    assert monotonic_errors(steps) == 1
    assert min(steps.values()) == pytest.approx(-0.2, abs=0.01)


def test_equal_frequencies_count_as_wrong():
    frequencies = bank(0.4)
    frequencies[8] = frequencies[7]
    assert monotonic_errors(carry_steps(frequencies)) == 1


@pytest.mark.parametrize("weights, smallest", [([1, 2, 4, 8, 16, 32, 63.25], 6),
                                                ([1, 1.25, 4, 8, 16, 32, 64], 1)])
def test_smallest_step_in_either_place(weights, smallest):
    steps = carry_steps(bank(0.4, weights))
    assert min(steps, key=steps.get) == smallest
    assert min(steps.values()) == pytest.approx(0.1, abs=0.002)


def test_code_order_does_not_matter():
    frequencies = bank(0.4, [1, 2, 4, 8, 16, 32, 62.5])
    backwards = dict(reversed(list(frequencies.items())))
    assert carry_steps(backwards) == carry_steps(frequencies)


def test_missing_code_fails():
    frequencies = bank()
    del frequencies[31]
    with pytest.raises(BenchError, match="31"):
        carry_steps(frequencies)


@pytest.mark.parametrize("bad", [0.0, -1e9, math.nan])
def test_bad_frequency_fails(bad):
    frequencies = bank()
    frequencies[16] = bad
    with pytest.raises(BenchError, match="16"):
        carry_steps(frequencies)


# netlist ports and code levels

NETLIST = """** sch_path: dco_core.sch
.subckt dco_core en band_sel0 band_sel1 band_sel2 band_sel3 band_sel4 band_sel5 band_sel6 band_sel7 fine0
+ fine1 fine2 fine3 fine4 fine5 fine6 track0 track1 track2 track3 track4 track5 track6 dco_clk vdd vss
XR1 en en_d vss rppd w=1.0e-6 l=0.45e-6 m=1 b=0
.ends
"""


def test_ports_across_continuation_lines(tmp_path):
    path = tmp_path / "dco_core.spice"
    path.write_text(NETLIST)
    ports = subckt_ports(path)
    assert ports[0] == "en" and ports[-3:] == ["dco_clk", "vdd", "vss"] and len(ports) == 26


def test_missing_subckt_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(NETLIST.replace("dco_core", "divider"))
    with pytest.raises(BenchError, match="no subcircuit"):
        subckt_ports(path)


def test_code_levels_follow_the_bits(tmp_path):
    path = tmp_path / "dco_core.spice"
    path.write_text(NETLIST)
    levels = code_levels(subckt_ports(path), 3, 0b0100101)
    select = fine_bank.band_select(3)
    assert [levels[f"band_sel{bit}"] for bit in range(8)] == [select >> bit & 1 for bit in range(8)]
    assert [levels[f"fine{bit}"] for bit in range(7)] == [1, 0, 1, 0, 0, 1, 0]
    assert [levels[f"track{bit}"] for bit in range(7)] == [0, 0, 0, 0, 0, 0, 1]


def test_short_fine_bus_fails(tmp_path):
    path = tmp_path / "dco_core.spice"
    path.write_text(NETLIST.replace(" fine6", ""))
    with pytest.raises(BenchError, match="fine"):
        code_levels(subckt_ports(path), 3, 5)


def test_stepped_deck_steps_the_fine_code(tmp_path):
    path = tmp_path / "dco_core.spice"
    path.write_text(NETLIST)
    ports = subckt_ports(path)
    text = fine_bank.stepped_deck("header.spice", path, 1.2, ports, 3, [31, 32], [0.0, 8e-9], 14e-9, 25e-12, "run.raw")
    sources = {line.split()[0]: line for line in text.splitlines() if "pwl(" in line}
    assert sources["vfine0"].endswith("pwl(0 1.2 8.0000000e-09 1.2 8.1000000e-09 0)")
    assert sources["vfine5"].endswith("pwl(0 0 8.0000000e-09 0 8.1000000e-09 1.2)")
    assert sources["vfine6"].endswith("pwl(0 0)")
    assert sources["vtrack6"].endswith("pwl(0 1.2)")
    assert "rdrive_fine5 fine5_drive fine5 1k" in text
    assert "tran 1p 1.4000e-08 0 2.5e-11" in text and "write run.raw v(dco_clk)" in text
    assert "set num_threads=1" in text

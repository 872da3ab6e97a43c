import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopdeck  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
ONE_HOT = {1 << band: band for band in range(8)}
THERMOMETER = {0xFF >> band: band for band in range(8)}


# band coding

def test_band_table_of_the_logic_is_one_code_a_band(tmp_path):
    table = loopdeck.band_table(tmp_path)
    assert sorted(table.values()) == list(range(8))
    assert len(table) == 8


def test_band_table_reads_a_thermometer_code(tmp_path):
    assert loopdeck.band_table(tmp_path, CASES / "code_map_thermometer.sv") == THERMOMETER


def test_band_table_missing_source_fails(tmp_path):
    with pytest.raises(BenchError):
        loopdeck.band_table(tmp_path, tmp_path / "code_map.sv")


def test_parse_band_table_garbled_or_short_fails():
    lines = [f"band {band} band_sel {1 << band}" for band in range(8)]
    assert loopdeck.parse_band_table("\n".join(lines)) == ONE_HOT
    with pytest.raises(BenchError):
        loopdeck.parse_band_table("\n".join(lines[:7]))
    with pytest.raises(BenchError):
        loopdeck.parse_band_table("\n".join(lines[:7] + ["band 7 band_sel 1"]))
    with pytest.raises(BenchError):
        loopdeck.parse_band_table("")


def bus_vectors(prefix, bits, codes, times):
    """v(xtulvane.prefixN) holding each code from each time on, with 50 ps edges."""
    time = np.arange(0, times[-1] + 10e-9, 10e-12)
    vectors = {"time": time}
    for bit in range(bits):
        levels = [(code >> bit) & 1 for code in codes]
        value = np.full(time.shape, float(levels[0]))
        for start, level in zip(times[1:], levels[1:]):
            value = np.where(time >= start, float(level), value)
        vectors[f"v(xtulvane.{prefix}{bit})"] = VDD * value
    return vectors


@pytest.mark.parametrize("table", [ONE_HOT, THERMOMETER])
def test_search_word_reads_band_and_fine(table):
    select = {band: code for code, band in table.items()}
    times = [0.0, 20e-9, 40e-9]
    vectors = bus_vectors("band_sel", 8, [select[0], select[3], select[6]], times)
    vectors.update(bus_vectors("fine", 7, [0, 101, 5], times))
    word = loopdeck.search_word(vectors, VDD, np.array([10e-9, 30e-9, 45e-9]), table)
    assert list(word) == [0, (3 << 7) | 101, (6 << 7) | 5]


def test_search_word_rejects_a_code_of_another_coding():
    times = [0.0]
    vectors = bus_vectors("band_sel", 8, [0b00000111], times)
    vectors.update(bus_vectors("fine", 7, [0], times))
    with pytest.raises(ValueError, match="00000111"):
        loopdeck.search_word(vectors, VDD, np.array([5e-9]), ONE_HOT)


# stimulus

def pwl_points(line):
    numbers = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def level_at(lines, node, time):
    line = next(line for line in lines if line.split()[1] == node)
    times, levels = pwl_points(line)
    assert np.all(np.diff(times) > 0)
    return np.interp(time, times, levels) / VDD


def test_stimulus_writes_and_go_land_in_their_cycles():
    lines = loopdeck.stimulus(VDD, [(2, loopdeck.RATIO, 9), (3, loopdeck.CTRL, 0b1101), (6, loopdeck.WARM, 0x2A5)],
                              go_cycles=[3], reset_cycle=0)

    def sample(node, cycle):
        # a rising reference edge samples the level set half a cycle before it
        return level_at(lines, node, loopdeck.REFERENCE_DELAY + (cycle + 1) * loopdeck.REFERENCE_PERIOD)

    assert sample("rst_n", -1) == 0 and sample("rst_n", 0) == 1
    assert [sample("cfg_we", cycle) for cycle in range(8)] == [0, 0, 1, 1, 0, 0, 1, 0]
    assert [sample("go", cycle) for cycle in range(6)] == [0, 0, 0, 1, 0, 0]

    def word(prefix, bits, cycle):
        return sum(int(sample(f"{prefix}{bit}", cycle)) << bit for bit in range(bits))

    assert (word("cfg_addr", 3, 2), word("cfg_wdata", 16, 2)) == (loopdeck.RATIO, 9)
    assert (word("cfg_addr", 3, 3), word("cfg_wdata", 16, 3)) == (loopdeck.CTRL, 0b1101)
    assert (word("cfg_addr", 3, 6), word("cfg_wdata", 16, 6)) == (loopdeck.WARM, 0x2A5)


@pytest.mark.parametrize("writes", [[(3, 0, 1), (3, 1, 9)], [(3, 8, 1)], [(3, 0, 1 << 16)], [(3, 0, -1)],
                                    [(2, 1, 9)]])
def test_stimulus_rejects_bad_writes(writes):
    with pytest.raises(BenchError):
        loopdeck.stimulus(VDD, writes, go_cycles=[4], reset_cycle=1)


# reference source with steps

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_reference_steps(tmp_path):
    deck = tmp_path / "reference.sp"
    deck.write_text("\n".join([
        "* reference steps",
        f".include {spicebench.ROOT / 'spice' / 'reference_source.spice'}",
        f".include {spicebench.ROOT / 'spice' / 'reference_source_step.spice'}",
        loopdeck.reference(5e-9).replace("xreference ref_in", "xsteady steady"),
        loopdeck.reference(5e-9, 52e-9, step_delay=100e-12).replace("xreference ref_in", "xdelayed delayed"),
        loopdeck.reference(5e-9, 52e-9, step_scale=1.05).replace("xreference ref_in", "xfaster faster"),
        loopdeck.reference(5e-9, 52e-9, step_scale=1 / 1.05).replace("xreference ref_in", "xslower slower"),
        ".tran 10p 200n 0 20p",
        spicebench.control("run", ["write reference.raw v(steady) v(delayed) v(faster) v(slower)"])]))
    spicebench.run_ngspice(tmp_path, deck.name, outputs=["reference.raw"])
    import measure
    vectors = spicebench.read_raw(tmp_path / "reference.raw")
    edges = {name: measure.rising_edges(vectors["time"], vectors[f"v({name})"], 0.8)
             for name in ("steady", "delayed", "faster", "slower")}
    period = np.diff(edges["steady"])
    assert np.allclose(period, 20e-9, atol=1e-12)
    shift = edges["delayed"][:9] - edges["steady"][:9]
    assert np.allclose(shift[:3], 0, atol=1e-12) and np.allclose(shift[3:], 100e-12, atol=2e-12)
    assert np.allclose(np.diff(edges["faster"][3:]), 20e-9 / 1.05, atol=2e-12)
    assert np.allclose(np.diff(edges["slower"][3:]), 20e-9 * 1.05, atol=2e-12)
    assert np.allclose(edges["faster"][:3], edges["steady"][:3], atol=1e-12)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spicebench  # noqa: E402
from spicebench import BenchError  # noqa: E402


# printed values

def test_printed_values_known_answer():
    text = "\n".join(["Circuit: * inverter",
                      "delay_rise          =  3.125000e-11 targ=  1.0e-09 trig=  9.7e-10",
                      "  power = -2.5e-3",
                      "n_steps = 412",
                      "v(xdut.out) = 1.2",
                      "Warning: delay = off",
                      "cpu = 1.5 s",
                      "cpu = 2"])
    values = spicebench.printed_values(text)
    assert values["delay_rise"] == pytest.approx(3.125e-11)
    assert values["power"] == pytest.approx(-2.5e-3)
    assert values["n_steps"] == 412
    assert values["v(xdut.out)"] == pytest.approx(1.2)
    assert values["cpu"] == 2
    assert "warning: delay" not in values and "delay" not in values


def test_printed_values_lower_case_and_no_garbage():
    values = spicebench.printed_values("Delay_Fall = 4e-11\nfoo = bar\n= 3\nx = 1.2.3\n")
    assert values == {"delay_fall": pytest.approx(4e-11)}


# runner on a small inverter deck

def inverter_deck(run_dir, body):
    header, vdd = spicebench.corner_header(run_dir, "typical")
    deck = run_dir / "inverter.sp"
    deck.write_text("\n".join([
        "* inverter",
        f".include {header}",
        "vdd vdd 0 {vdd}",
        "vin in 0 pulse(0 {vdd} 0.2n 50p 50p 0.5n 1n)",
        "xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "xn out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "cload out 0 10f",
        body,
        spicebench.control("tran 5p 2n", ["write inverter.raw v(in) v(out)"]),
    ]))
    return deck.name


PASSING = ".meas tran delay_fall trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1"


def test_run_ngspice_passes_and_reads_the_measure(tmp_path):
    deck = inverter_deck(tmp_path, PASSING)
    values, text, cpu = spicebench.run_ngspice(tmp_path, deck, measures=["delay_fall"], outputs=["inverter.raw"])
    assert 1e-12 < values["delay_fall"] < 100e-12
    assert cpu > 0
    vectors = spicebench.read_raw(tmp_path / "inverter.raw")
    assert vectors["v(out)"].max() > 1.1


def test_run_ngspice_deck_with_an_error_fails(tmp_path):
    deck = inverter_deck(tmp_path, PASSING + "\nxbad out 0 no_such_model w=1u l=1u")
    with pytest.raises(BenchError, match="unknown subckt"):
        spicebench.run_ngspice(tmp_path, deck, measures=["delay_fall"])


def test_run_ngspice_failed_measure_fails(tmp_path):
    deck = inverter_deck(tmp_path, PASSING + "\n.meas tran never when v(out)=5 rise=1")
    with pytest.raises(BenchError, match="never"):
        spicebench.run_ngspice(tmp_path, deck, measures=["delay_fall", "never"])


def test_run_ngspice_missing_measure_fails(tmp_path):
    deck = inverter_deck(tmp_path, PASSING)
    with pytest.raises(BenchError, match="delay_rise"):
        spicebench.run_ngspice(tmp_path, deck, measures=["delay_fall", "delay_rise"])


def test_run_ngspice_missing_output_fails(tmp_path):
    deck = inverter_deck(tmp_path, PASSING)
    with pytest.raises(BenchError, match="missing.raw"):
        spicebench.run_ngspice(tmp_path, deck, measures=["delay_fall"], outputs=["inverter.raw", "missing.raw"])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(BenchError):
        spicebench.corner_header(tmp_path, "nominal")


# paused runs

def rc_deck(run_dir, extra=""):
    deck = Path(run_dir) / "rc.sp"
    deck.write_text("\n".join(["* rc", "vin in 0 pulse(0 1 0 1p 1p 0.5u 1u)", "r1 in out 1k", "c1 out 0 100p",
                               extra, ".tran 1n 5u 0 1n",
                               ".control", "set num_threads=1", "set filetype=binary", ".endc", ".end", ""]))
    return deck.name


def test_paused_run_ends_at_the_first_pause_that_finishes(tmp_path):
    seen = []

    def finished(raw):
        end = float(spicebench.read_raw(raw)["time"][-1])
        seen.append(end)
        return end > 2.5e-6

    text, cpu, ended = spicebench.run_ngspice_paused(tmp_path, rc_deck(tmp_path), [1e-6, 2e-6, 3e-6, 4e-6],
                                                     "write rc.raw v(out)", "rc.raw", finished)
    assert ended == 3e-6
    assert len(seen) == 3 and abs(seen[0] - 1e-6) < 5e-9 and abs(seen[2] - 3e-6) < 5e-9
    assert abs(spicebench.read_raw(tmp_path / "rc.raw")["time"][-1] - 3e-6) < 5e-9
    assert cpu > 0


def test_paused_run_that_never_finishes_goes_to_the_end(tmp_path):
    _, _, ended = spicebench.run_ngspice_paused(tmp_path, rc_deck(tmp_path), [2e-6, 1e-6], "write rc.raw v(out)",
                                                "rc.raw", lambda raw: False)
    assert ended is None
    assert abs(spicebench.read_raw(tmp_path / "rc.raw")["time"][-1] - 5e-6) < 5e-9


def test_paused_run_of_a_broken_deck_fails(tmp_path):
    deck = rc_deck(tmp_path, "xbad out 0 no_such_model")
    with pytest.raises(BenchError):
        spicebench.run_ngspice_paused(tmp_path, deck, [1e-6], "write rc.raw v(out)", "rc.raw", lambda raw: True)


def test_paused_run_without_its_raw_file_fails(tmp_path):
    with pytest.raises(BenchError, match="not written"):
        spicebench.run_ngspice_paused(tmp_path, rc_deck(tmp_path), [1e-6], "echo no write", "rc.raw",
                                      lambda raw: True)

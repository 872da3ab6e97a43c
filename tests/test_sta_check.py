import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import sta_check  # noqa: E402


def path(start, end, slack, limit="clock ref_clk' (rise edge)"):
    return f"""Startpoint: {start}
            (rising edge-triggered flip-flop clocked by ref_clk)
Endpoint: {end}
          (rising edge-triggered flip-flop clocked by ref_clk')
Path Group: ref_clk
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000 ^ {start}/CLK (sg13g2_dfrbpq_1)
   0.454    0.454 ^ {end}/D (sg13g2_dfrbpq_1)
            0.454   data arrival time

  10.000   10.000   {limit}
           -0.454   data arrival time
-----------------------------------------------------------
   {slack:8.3f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})

"""


def report(corner="slow_1p08V_125C", setup=(0.62, 3.5), hold=(0.212, 1.7), pulse=(0.831, 0.829), go=1.28,
           extra=""):
    setup_paths = "".join(path(f"a{k}_reg", f"b{k}_reg", slack) for k, slack in enumerate(setup))
    hold_paths = "".join(path(f"c{k}_reg", f"d{k}_reg", slack) for k, slack in enumerate(hold))
    go_path = path("sequencer.go_toggle_reg", "sequencer.go_capture_reg", go, limit="max_delay") if go is not None \
        else "No paths found.\n"
    return f"""corner {corner}
netlist build/logic/tulvane_ctrl_synth.v
worst slack max {min(setup):.3f}
worst slack min {min(hold):.3f}
tns max 0.000
{extra}
== go toggle pulse width
                                     Required   Actual
Pin                                     Width    Width    Slack
---------------------------------------------------------------
sequencer.go_toggle_reg/CLK (low)       {pulse[0]:.3f}    1.000    {1 - pulse[0]:.3f} (MET)
sequencer.go_toggle_reg/CLK (high)      {pulse[1]:.3f}    1.000    {1 - pulse[1]:.3f} (MET)

== worst setup paths
{setup_paths}
== worst hold paths
{hold_paths}
== go path
{go_path}"""


def test_known_answer():
    figures = sta_check.read_report(report(), "slow_1p08V_125C")
    assert figures["setup_slack_ns"] == pytest.approx(0.62)
    assert figures["hold_slack_ns"] == pytest.approx(0.212)
    assert figures["go_pulse_ns"] == pytest.approx(0.831)
    assert figures["go_pulse_slack_ns"] == pytest.approx(0.169)
    assert figures["go_path_slack_ns"] == pytest.approx(1.28)
    assert figures["setup_path"] == ("a0_reg", "b0_reg")
    assert figures["hold_path"] == ("c0_reg", "d0_reg")


def test_worst_path_and_pulse_in_both_orders():
    figures = sta_check.read_report(report(setup=(3.5, -2.25), hold=(1.7, 0.04), pulse=(0.829, 0.9)),
                                    "slow_1p08V_125C")
    assert figures["setup_slack_ns"] == pytest.approx(-2.25)
    assert figures["setup_path"] == ("a1_reg", "b1_reg")
    assert figures["hold_path"] == ("c1_reg", "d1_reg")
    assert figures["go_pulse_ns"] == pytest.approx(0.9)
    assert figures["go_pulse_slack_ns"] == pytest.approx(0.1)


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("worst slack max", "worst slack"),
    lambda text: text.replace("worst slack min 0.212", "worst slack min INF"),
    lambda text: text + "worst slack max 1.000\n",
    lambda text: text.replace("(high)", "(low)"),
    lambda text: text.replace("== worst hold paths", "== hold paths"),
    lambda text: text.replace("corner slow_1p08V_125C", "corner fast_1p32V_m40C"),
    lambda text: text.replace("worst slack max 0.620", "worst slack max 1.620"),
    lambda text: text[:len(text) // 2],
])
def test_garbled_report_fails(broken):
    with pytest.raises(ValueError):
        sta_check.read_report(broken(report()), "slow_1p08V_125C")


def test_missing_go_constraint_or_open_check_fails():
    with pytest.raises(ValueError):
        sta_check.read_report(report(go=None), "slow_1p08V_125C")
    with pytest.raises(ValueError):
        sta_check.read_report(report().replace("max_delay", "clock ref_clk (rise edge)"), "slow_1p08V_125C")
    with pytest.raises(ValueError):
        sta_check.read_report(report(extra="Warning: There are 5 unconstrained endpoints.\n"), "slow_1p08V_125C")


def run(folder, *corners):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "sta_check.py"), str(folder), *corners],
                          capture_output=True, text=True)


def test_main_passes_clean_reports(tmp_path):
    (tmp_path / "slow_1p08V_125C.rpt").write_text(report())
    (tmp_path / "fast_1p32V_m40C.rpt").write_text(report(corner="fast_1p32V_m40C", setup=(1.61,), hold=(0.043,)))
    result = run(tmp_path, "slow_1p08V_125C", "fast_1p32V_m40C")
    assert result.returncode == 0, result.stderr
    assert "sta_setup_slack_ns_fast_1p32V_m40C = 1.610" in result.stdout
    assert "sta_failures = 0" in result.stdout


@pytest.mark.parametrize("slacks", [dict(setup=(-0.01,)), dict(hold=(-0.3,)), dict(go=-0.5),
                                    dict(pulse=(1.2, 0.8))])
def test_main_fails_on_a_negative_slack(tmp_path, slacks):
    (tmp_path / "slow_1p08V_125C.rpt").write_text(report(**slacks))
    result = run(tmp_path, "slow_1p08V_125C")
    assert result.returncode == 1
    assert "sta_failures = 1" in result.stdout


def test_main_fails_on_a_missing_corner(tmp_path):
    (tmp_path / "slow_1p08V_125C.rpt").write_text(report())
    result = run(tmp_path, "slow_1p08V_125C", "fast_1p32V_m40C")
    assert result.returncode == 1
    assert "fast_1p32V_m40C" in result.stderr

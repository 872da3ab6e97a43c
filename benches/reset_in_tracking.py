#!/usr/bin/env python3
"""A reset during tracking: track_mode and out_en fall together at 20 phases of the DCO period."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopdeck  # noqa: E402
import measure  # noqa: E402
import monitor  # noqa: E402
import rawfile  # noqa: E402
import spicebench  # noqa: E402
from restart import (LOGIC_DELAY, MAX_STEP, REFERENCE_PERIOD, band_fine_sources, level_source,  # noqa: E402
                     reference_driver, source_fall, source_rise)
from spicebench import CORNERS, ROOT, BenchError  # noqa: E402

BLOCKS = ["ring_enable", "dco_core", "out_buffer"]
RATIO = 18
PERIODS_PER_CASE = 3
FIRST_CASE = 2

# The fault is a runt from the reset, so the reset may shorten the last pulse at the load by this
# much against the case's steady high pulse, and no pulse may be shorter than the output's duty limit
# allows, a share of the DCO's own period.
LAST_PULSE_CUT_MAX = 10e-12
SHORTEST_SHARE = 0.45
STEADY_PULSES_MIN = 3


def pulse_widths(rising, falling):
    """High and low pulse widths from alternating rising and falling crossings of one level.

    A high pulse runs from a rising crossing to the next falling one, a low pulse the other
    way round. Crossings that do not alternate (two rises in a row) raise, because some
    edge was lost.
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.ndim != 1 or falling.ndim != 1:
        raise ValueError("crossings must be 1-D arrays")
    times = np.concatenate([rising, falling])
    if not np.all(np.isfinite(times)):
        raise ValueError("crossings contain NaN or infinity")
    kinds = np.concatenate([np.ones(rising.size, dtype=int), np.zeros(falling.size, dtype=int)])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if np.any(np.diff(times) <= 0):
        raise ValueError("two crossings at the same time")
    if np.any(kinds[1:] == kinds[:-1]):
        raise ValueError("rising and falling crossings do not alternate")
    widths = np.diff(times)
    starts = kinds[:-1]
    return widths[starts == 1], widths[starts == 0]


DCO_CLK_LOADS = """* gate loads of the blocks left out, as copies of their dco_clk input gates
.subckt dco_clk_load dco_clk vdd vss
* divider clock and retiming inverters
xmp_divider divider_b dco_clk vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m=1
xmn_divider divider_b dco_clk vss vss sg13_lv_nmos w=1.15u l=0.13u ng=1 m=1
* monitor_counter synchroniser and count clock gates, lumped
xmp_monitor monitor_b dco_clk vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 m=1
xmn_monitor monitor_b dco_clk vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
.ends dco_clk_load
"""


def device_count(netlist, blocks):
    """Device lines inside the named subcircuits of a netlist."""
    counts, block = {}, None
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1:
            block = words[1] if words[1] in blocks else None
        elif words[:1] == [".ends"]:
            block = None
        elif block and line[:1].lower() in ("x", "m"):
            counts[block] = counts.get(block, 0) + 1
    missing = [name for name in blocks if not counts.get(name)]
    if missing:
        raise BenchError(f"{netlist} holds no devices of {', '.join(missing)}")
    return sum(counts.values())


def write_deck(run_dir, header, netlist, vdd, phases, word, period):
    """One deck, one case every three reference periods.

    Case k enters tracking at the falling edge of period j (ring starts at the next rising
    edge), and track_mode and out_en fall one period later plus k / phases of a DCO period.
    """
    track_points, gate_points, cases = [(0, 0)], [(0, 0)], []
    for k in range(phases):
        j = FIRST_CASE + PERIODS_PER_CASE * k
        enter = source_fall(j) + LOGIC_DELAY
        leave = source_fall(j + 1) + LOGIC_DELAY + period * k / phases
        track_points += [(enter, 1), (leave, 0)]
        gate_points += [(enter, 1), (leave, 0)]
        cases.append({"enter": enter, "start": source_rise(j + 1), "leave": leave,
                      "end": source_fall(j + PERIODS_PER_CASE) + LOGIC_DELAY - 0.2e-9})
    stop = source_rise(FIRST_CASE + PERIODS_PER_CASE * phases + 1)

    saves = ["ref_clk", "track_mode", "out_en", "en", "dco_clk", "clk_out", "xload.far"]
    saves = [f"v({node})" for node in saves] + ["i(vvdd)"]
    lines = [f"* Tulvane reset in tracking, {phases} phases",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'spice' / 'tile_clock_load.spice'}",
             DCO_CLK_LOADS,
             "vvdd vdd 0 {vdd}"]
    lines += reference_driver()
    lines += ["",
              "xring_enable ref_clk run track_mode en arm clear ref_cmp vdd 0 ring_enable",
              "xdco_core en band_sel0 band_sel1 band_sel2 band_sel3 band_sel4 band_sel5 band_sel6 band_sel7",
              "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 track0 track1 track2 track3 track4 track5 track6",
              "+ dco_clk vdd 0 dco_core",
              "xout_buffer dco_clk out_en clk_out vdd 0 out_buffer",
              "xload clk_out 0 tile_clock_load",
              "",
              "* logic input pin, bbpd and divider inputs, and the blocks not simulated here",
              "cpin_ref_clk ref_clk 0 5f",
              "carm arm 0 5f",
              "cclear clear 0 15f",
              "cref_cmp ref_cmp 0 5f",
              "xdco_clk_load dco_clk vdd 0 dco_clk_load",
              ""]
    lines += level_source("run", [(0, 0)], vdd)
    lines += level_source("track_mode", track_points, vdd)
    lines += level_source("out_en", gate_points, vdd)
    lines += band_fine_sources([(word >> 7, word & 0x7F)], [0.0], vdd)
    lines += ["",
              f".tran 5p {stop:.4e} 0 {MAX_STEP:.3e}",
              spicebench.OPTION_LINE + " klu",
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "save " + " ".join(saves),
              "run",
              "write reset_in_tracking.raw " + " ".join(saves),
              "rusage time",
              ".endc",
              ".end"]
    deck = run_dir / "reset_in_tracking.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, cases


def evaluate(vectors, vdd, cases):
    time = vectors["time"]
    near, far = vectors["v(clk_out)"], vectors["v(xload.far)"]
    enable_falling = measure.falling_edges(time, vectors["v(en)"], vdd)
    dco_rising = measure.rising_edges(time, vectors["v(dco_clk)"], vdd)

    results = []
    for index, case in enumerate(cases):
        inside = (time >= case["enter"]) & (time <= case["end"])
        t = time[inside]
        figures = {}
        for label, wave in (("load", far[inside]), ("clk_out", near[inside])):
            rising = measure.crossings(t, wave, vdd / 2, "rise")
            falling = measure.crossings(t, wave, vdd / 2, "fall")
            high, low = pulse_widths(rising, falling)
            if not len(high) or not len(low):
                raise BenchError(f"case {index}: no whole pulse at {label}")
            # a runt crosses 20 % of the supply without reaching 80 %
            counts = [len(measure.crossings(t, wave, share * vdd, "rise")) for share in (0.2, 0.5, 0.8)]
            if high.size < STEADY_PULSES_MIN:
                raise BenchError(f"case {index}: {high.size} high pulses at {label}, too few for a steady width")
            figures[f"{label}_high_min_ps"] = high.min() * 1e12
            figures[f"{label}_low_min_ps"] = low.min() * 1e12
            figures[f"{label}_last_cut_ps"] = (np.median(high) - high[-1]) * 1e12
            # how far the gate's opening and closing cut into the pulses this case otherwise has
            figures[f"{label}_truncation_ps"] = max(np.median(high) - high.min(), np.median(low) - low.min()) * 1e12
            figures[f"{label}_duty_pct"] = 100 * np.median(high) / (np.median(high) + np.median(low))
            figures[f"{label}_runts"] = max(counts) - min(counts)
            figures[f"{label}_last_edge"] = max(rising.max(), falling.max())
            figures[f"{label}_ends_low"] = int(wave[-1] < 0.1 * vdd)

        stops = measure.between(enable_falling, case["leave"], case["end"])
        if len(stops) != 1:
            raise BenchError(f"case {index}: {len(stops)} falling en edges after track_mode fell")
        running = measure.between(dco_rising, case["start"], stops[0] + 2e-9)
        if len(running) < 8:
            raise BenchError(f"case {index}: only {len(running)} dco_clk edges")
        steady = measure.between(running, case["start"] + 3e-9, case["leave"])
        period = 1 / measure.frequency(steady)
        window = (time >= steady[0] - 1e-12) & (time <= steady[-1] + 1e-12)
        t, wave = time[window], vectors["v(dco_clk)"][window]
        dco_high, dco_low = pulse_widths(measure.crossings(t, wave, vdd / 2, "rise"),
                                         measure.crossings(t, wave, vdd / 2, "fall"))
        figures["dco_clk_duty_pct"] = 100 * np.median(dco_high) / (np.median(dco_high) + np.median(dco_low))
        figures["dco_mhz"] = 1e-6 / period
        figures["steady_high_ps"] = period / 2 * 1e12
        figures["period_ps"] = period * 1e12
        shortest = min(figures["load_high_min_ps"], figures["load_low_min_ps"])
        figures["load_pulse_min_pct"] = 100 * shortest / figures["period_ps"]
        figures["phase"] = ((case["leave"] - case["start"]) % period) / period
        figures["ring_stop_after_gate_ns"] = (stops[0] - figures["clk_out_last_edge"]) * 1e9
        figures["last_dco_edge_after_gate_ns"] = (running[-1] - figures["clk_out_last_edge"]) * 1e9
        results.append(figures)
    return results


def judge(index, figures):
    """Failures of one case: a runt, a last pulse cut by the reset, a pulse under the duty limit."""
    failures = []
    shortest = min(figures["load_high_min_ps"], figures["load_low_min_ps"])
    if shortest < SHORTEST_SHARE * figures["period_ps"]:
        failures.append(f"case {index}: a {shortest:.1f} ps pulse at the load, under {100 * SHORTEST_SHARE:g} % "
                        f"of the {figures['period_ps']:.1f} ps period")
    if figures["load_last_cut_ps"] > LAST_PULSE_CUT_MAX * 1e12:
        failures.append(f"case {index}: the reset cut the last pulse at the load "
                        f"by {figures['load_last_cut_ps']:.1f} ps")
    runts = figures["load_runts"] + figures["clk_out_runts"]
    if runts:
        failures.append(f"case {index}: {runts} runts")
    if figures["ring_stop_after_gate_ns"] <= 0:
        failures.append(f"case {index}: the ring stopped before the gate closed")
    if not figures["load_ends_low"] or not figures["clk_out_ends_low"]:
        failures.append(f"case {index}: the load is not parked low after the gate closed")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--phases", type=int, default=20)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typical",
                        help="outside signoff only; signoff gives its own corner")
    arguments = parser.parse_args()

    run_dir = spicebench.run_folder("reset_in_tracking", arguments.run_dir)
    header, netlist, vdd = spicebench.setup(run_dir, arguments.corner, BLOCKS)
    print(f"device_count = {device_count(netlist, BLOCKS)}")

    # The search ends on the slowest word still at or above 900 MHz. The next one, just below, runs the
    # ring at the top of the tracking range at N = 18.
    table = loopdeck.band_table(run_dir)
    word, _ = monitor.dco_search(run_dir, header, netlist, vdd, table, RATIO, MAX_STEP)
    word += 1
    select = {band: code for code, band in table.items()}
    frequency = monitor.dco_trial(run_dir, header, netlist, vdd, select, word, RATIO / REFERENCE_PERIOD, MAX_STEP)
    print(f"# word {word:010b} (band {word >> 7}, fine {word & 0x7F}), {frequency / 1e6:.2f} MHz")
    deck, cases = write_deck(run_dir, header, netlist, vdd, arguments.phases, word, 1 / frequency)
    (run_dir / "reset_in_tracking.raw").unlink(missing_ok=True)
    _, _, cpu = spicebench.run_ngspice(run_dir, deck.name, outputs=["reset_in_tracking.raw"])
    vectors = spicebench.read_raw(run_dir / "reset_in_tracking.raw")
    results = evaluate(vectors, vdd, cases)

    failures = []
    print("# case  phase  dco_mhz  load_high_min_ps  load_low_min_ps  load_pulse_min_pct  load_last_cut_ps"
          "  clk_out_high_min_ps  clk_out_low_min_ps  runts  ring_stop_after_gate_ns")
    for index, figures in enumerate(results):
        runts = figures["load_runts"] + figures["clk_out_runts"]
        print(f"# {index:4d}  {figures['phase']:5.2f}  {figures['dco_mhz']:7.2f}  {figures['load_high_min_ps']:7.1f}"
              f"  {figures['load_low_min_ps']:7.1f}  {figures['load_pulse_min_pct']:6.2f}"
              f"  {figures['load_last_cut_ps']:6.2f}"
              f"  {figures['clk_out_high_min_ps']:7.1f}  {figures['clk_out_low_min_ps']:7.1f}  {runts}"
              f"  {figures['ring_stop_after_gate_ns']:6.2f}")
        for name in ("phase", "load_high_min_ps", "load_low_min_ps", "load_pulse_min_pct", "load_last_cut_ps",
                     "clk_out_last_cut_ps", "load_truncation_ps", "clk_out_high_min_ps", "clk_out_low_min_ps",
                     "ring_stop_after_gate_ns", "last_dco_edge_after_gate_ns"):
            print(f"case{index}_{name} = {figures[name]:.4g}")
        failures += judge(index, figures)

    def worst(name, pick=min):
        return pick(figures[name] for figures in results)

    print(f"load_high_min_ps = {worst('load_high_min_ps'):.4g}")
    print(f"load_low_min_ps = {worst('load_low_min_ps'):.4g}")
    print(f"load_pulse_min_ps = {min(worst('load_high_min_ps'), worst('load_low_min_ps')):.4g}")
    print(f"load_pulse_min_pct = {worst('load_pulse_min_pct'):.4g}")
    print(f"load_last_cut_max_ps = {worst('load_last_cut_ps', max):.4g}")
    print(f"clk_out_last_cut_max_ps = {worst('clk_out_last_cut_ps', max):.4g}")
    print(f"clk_out_pulse_min_ps = {min(worst('clk_out_high_min_ps'), worst('clk_out_low_min_ps')):.4g}")
    print(f"load_truncation_max_ps = {worst('load_truncation_ps', max):.4g}")
    print(f"clk_out_truncation_max_ps = {worst('clk_out_truncation_ps', max):.4g}")
    print(f"load_duty_pct = {np.mean([f['load_duty_pct'] for f in results]):.4g}")
    print(f"dco_clk_duty_pct = {np.mean([f['dco_clk_duty_pct'] for f in results]):.4g}")
    print(f"half_period_ps = {worst('steady_high_ps'):.4g}")
    print(f"runts = {sum(f['load_runts'] + f['clk_out_runts'] for f in results)}")
    print(f"ring_stop_after_gate_min_ns = {worst('ring_stop_after_gate_ns'):.4g}")
    print(f"dco_mhz = {np.mean([f['dco_mhz'] for f in results]):.6g}")
    print(f"cpu_seconds = {cpu:.1f}")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rawfile.RawFileError, KeyError, ValueError) as error:
        print(f"reset_in_tracking: {error}", file=sys.stderr)
        sys.exit(2)

#!/usr/bin/env python3
"""A reset during tracking, with the logic as RTL in d_cosim: the output gate at 20 phases of the DCO period
and the codes at the DCO until the ring has stopped."""

import argparse
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopdeck  # noqa: E402
import measure  # noqa: E402
import monitor  # noqa: E402
import rawfile  # noqa: E402
import spicebench  # noqa: E402
from loopdeck import REFERENCE_DELAY, REFERENCE_PERIOD  # noqa: E402
from monitor import TRACK_MID, dco_search, dco_trial  # noqa: E402
from restart import MAX_STEP  # noqa: E402
from spicebench import BLOCKS as NETLIST_BLOCKS, CORNERS, BenchError  # noqa: E402

BLOCKS = ["ref_buffer", "ring_enable", "dco_core", "out_buffer"]
RATIO = 18
THRESHOLD = 3

# The reference source's edges take 1.5 ns, so its 50 % points come 0.75 ns after each edge starts.
SOURCE_MIDDLE = 0.75e-9

# Each case is a run of its own: the logic starts locked in tracking in its final gear, the ring starts on
# the first rising edge (cycle 0), and rst_n falls once and stays low. A phase case resets after the
# falling edge of cycle 0, k / phases of a DCO period late. An edge case resets this much from ref_clk's
# rising edge in cycle 1, as the first phase case measured it. track_mode reaches ring_enable about
# 0.2 ns after rst_n falls, so a reset just before the edge reaches the logic before it and ring_enable
# after it, and the ring runs a period longer.
EDGE_OFFSETS = (-0.4e-9, -0.15e-9, -0.05e-9, 0.1e-9)
# The codes return on the falling edge after the third rising edge past the reset, at most 3.5 periods
# and ref_clk's delay after it. The window judged ends 3 ns after that.
CODES_BACK = 3.5 * REFERENCE_PERIOD
SETTLE = 3e-9

# The fault is a runt from the reset, so the reset may shorten the last pulse at the load by this
# much against the case's steady high pulse, and no pulse may be shorter than the output's duty limit
# allows, a share of the DCO's own period.
LAST_PULSE_CUT_MAX = 10e-12
SHORTEST_SHARE = 0.45
STEADY_PULSES_MIN = 3

# The codes must not move while the ring runs, so a DCO period between the reset and the ring's stop
# may differ from the steady one only by the simulator's noise.
HELD_PERIOD_CHANGE_MAX = 0.005
RESET_CODES = (0xFF, 0, 64)
# A tracking step the logic set on the falling edge before the reset still reaches the pins this long after it.
TRACK_GUARD = 1e-9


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


def source_rise(cycle):
    """50 % point of the reference source's rise in cycle `cycle`."""
    return REFERENCE_DELAY + cycle * REFERENCE_PERIOD + SOURCE_MIDDLE


def cases(resets):
    """Name to case times: the gate opening, the ring's start, the reset and the end of the window judged."""
    return {name: {"enter": REFERENCE_DELAY - 2e-9, "start": REFERENCE_DELAY, "leave": reset,
                   "end": reset + CODES_BACK + SETTLE} for name, reset in resets.items()}


def phase_cases(phases, period):
    return cases({f"phase{k:02d}": source_rise(0.5) + period * k / phases for k in range(phases)})


def edge_cases(edge):
    """Cases about ref_clk's rising edge at `edge`, named by their offset in ps."""
    return cases({f"edge{round(offset * 1e12):+04d}ps": edge + offset for offset in EDGE_OFFSETS})


def rising_edge(vectors, vdd, after):
    """ref_clk's first rising edge after `after`."""
    edges = measure.rising_edges(vectors["time"], vectors["v(ref_clk)"], vdd)
    edges = edges[edges > after]
    if not len(edges):
        raise BenchError(f"no rising ref_clk edge after {after * 1e9:.1f} ns")
    return edges[0]


def analog(vdd, stop, loads):
    """ref_buffer, ring_enable, dco_core and out_buffer under the name spice/tulvane.spice uses.

    loads is monitor.dco_clk_loads() of the divider and monitor counter.
    No detector or divider: fast alternates every reference period in place of the detector, and the
    count pins read 8N, so the logic stays locked in its final gear until the reset.
    """
    count = 8 * RATIO
    lines = monitor.small_analog_head("the reset bench's blocks of tulvane_analog; no divider, detector or monitor "
                                      "counter")
    lines += ["xout_buffer dco_clk out_en clk_out vdd vss out_buffer", loads[1]]
    lines += monitor.detector_stand_in(vdd, stop)
    lines += [f"* every read counts {count}"]
    lines += [f"vcount{bit} count{bit} vss {vdd * ((count >> bit) & 1):g}" for bit in range(9)]
    lines.append(".ends tulvane_analog")
    return loads[0] + "\n".join(lines) + "\n"


def stimulus(vdd, reset):
    """Pins of a logic that starts locked: no write and no go, and rst_n falling at `reset` for good."""
    lines = [line for line in monitor.quiet_stimulus(vdd) if not line.startswith("vrst_n ")]
    return [f"vrst_n rst_n 0 pwl(0 {vdd:g} {reset - 50e-12:.5e} {vdd:g} {reset + 50e-12:.5e} 0)"] + lines


SAVED = loopdeck.saves(top=["rst_n", "clk_out"], logic=["ref_clk", "track_mode", "out_en"], analog=["en", "dco_clk"],
                       buses={"band_sel": 8, "fine": 7, "track": 7}) + ["v(xload.far)"]


def run_case(name, case, run_dir, header, netlist, vdd, logic, word):
    """One run in a folder of its own, since every ngspice start copies the kit's .spiceinit there."""
    run_dir = Path(run_dir) / name
    run_dir.mkdir(parents=True, exist_ok=True)
    logic = Path(shutil.copy(logic, run_dir))
    stop = case["end"] + 0.1e-9
    deck = loopdeck.write_deck(
        run_dir, name, header, netlist, logic, stimulus(vdd, case["leave"]), stop, MAX_STEP, SAVED,
        f"Tulvane locked at N = {RATIO}, reset at {case['leave'] * 1e9:.3f} ns",
        analog=analog(vdd, stop, monitor.dco_clk_loads(netlist, ["divider", "monitor_counter"], "dco_clk_rest")))
    raw = deck.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    _, text, cpu = spicebench.run_ngspice(run_dir, deck.name, outputs=[raw.name])
    track, _ = monitor.hold_start_state(text, word, tracking=True)
    return raw, cpu, track


def waves(vectors):
    """The vectors under the names evaluate() and code_figures() read."""
    renamed = {"time": vectors["time"], "v(clk_out)": vectors["v(clk_out)"], "v(xload.far)": vectors["v(xload.far)"],
               "v(en)": vectors["v(xtulvane.xanalog.en)"], "v(dco_clk)": vectors["v(xtulvane.xanalog.dco_clk)"],
               "v(ref_clk)": vectors["v(xtulvane.ref_clk)"]}
    for prefix, bits in (("band_sel", 8), ("fine", 7), ("track", 7)):
        renamed.update({f"v({prefix}{bit})": vectors[f"v(xtulvane.{prefix}{bit})"] for bit in range(bits)})
    return renamed


def evaluate(vectors, vdd, cases):
    """The output gate's figures of each case: pulses at the load and at clk_out, the ring's stop."""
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


def code_figures(vectors, vdd, case):
    """The codes at the DCO's pins around the reset, and the DCO's period while they are held.

    code_steps_running counts band_sel and fine crossings while en is high, track_steps_after_reset the
    tracking code's crossings from TRACK_GUARD after the reset to en's fall, and code_hold_margin_ns is how
    long after en fell any code first moved (negative when it moved first, NaN when it never did).
    """
    time = vectors["time"]
    enable = vectors["v(en)"]
    starts = measure.between(measure.rising_edges(time, enable, vdd), case["enter"], case["leave"])
    stops = measure.between(measure.falling_edges(time, enable, vdd), case["leave"], case["end"])
    if len(starts) != 1 or len(stops) != 1:
        raise BenchError(f"{len(starts)} rising en edges before the reset and {len(stops)} falling after it, "
                         "expected one of each")
    start, stop = starts[0], stops[0]

    def moves(prefix, bits, t0, t1):
        return sorted(crossing for bit in range(bits) for direction in ("rise", "fall")
                      for crossing in measure.between(measure.crossings(time, vectors[f"v({prefix}{bit})"], vdd / 2,
                                                                        direction), t0, t1))

    settled = case["leave"] + TRACK_GUARD
    band_fine = moves("band_sel", 8, start, stop) + moves("fine", 7, start, stop)
    track = moves("track", 7, settled, stop)
    after = sorted(moves("band_sel", 8, case["leave"], case["end"]) + moves("fine", 7, case["leave"], case["end"])
                   + moves("track", 7, settled, case["end"]))

    at_end = [measure.bus_value([measure.sample_digital(time, vectors[f"v({prefix}{bit})"], vdd, case["end"])
                                 for bit in range(bits)])[0] for prefix, bits in (("band_sel", 8), ("fine", 7),
                                                                                  ("track", 7))]

    dco = measure.rising_edges(time, vectors["v(dco_clk)"], vdd)
    steady = 1 / measure.frequency(measure.between(dco, start + 3e-9, case["leave"]))
    held = measure.between(dco, case["leave"], stop)
    if len(held) < 2:
        raise BenchError(f"only {len(held)} dco_clk edges between the reset and en's fall")
    change = np.abs(measure.periods(held) - steady).max() / steady

    return {"code_steps_running": len(band_fine), "track_steps_after_reset": len(track),
            "code_hold_margin_ns": (after[0] - stop) * 1e9 if after else float("nan"),
            "codes_at_end": tuple(int(code) for code in at_end),
            "held_period_change_pct": 100 * change,
            "en_after_reset_ns": (stop - case["leave"]) * 1e9}


def judge(index, figures):
    """Failures of one case: a runt, a last pulse cut by the reset, a pulse under the duty limit, a code
    that moved while the ring ran, and codes that never went back to their reset values."""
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
    if "code_steps_running" not in figures:
        return failures
    if figures["code_steps_running"] or figures["track_steps_after_reset"]:
        failures.append(f"case {index}: {figures['code_steps_running']} band or fine steps while the ring ran, "
                        f"{figures['track_steps_after_reset']} tracking steps after the reset")
    if not figures["code_hold_margin_ns"] > 0:
        failures.append(f"case {index}: the codes moved {figures['code_hold_margin_ns']:.2f} ns after en fell")
    if figures["codes_at_end"] != RESET_CODES:
        failures.append(f"case {index}: codes {figures['codes_at_end']} after the ring stopped, not {RESET_CODES}")
    if figures["held_period_change_pct"] > 100 * HELD_PERIOD_CHANGE_MAX:
        failures.append(f"case {index}: a DCO period {figures['held_period_change_pct']:.2f} % off the steady one "
                        "between the reset and the ring's stop")
    return failures


def summary(results):
    """The bench's figures over every case: the worst of each, and totals."""
    def worst(name, pick=min):
        return pick(figures[name] for figures in results)

    return {"load_high_min_ps": worst("load_high_min_ps"),
            "load_low_min_ps": worst("load_low_min_ps"),
            "load_pulse_min_ps": min(worst("load_high_min_ps"), worst("load_low_min_ps")),
            "load_pulse_min_pct": worst("load_pulse_min_pct"),
            "load_last_cut_max_ps": worst("load_last_cut_ps", max),
            "clk_out_last_cut_max_ps": worst("clk_out_last_cut_ps", max),
            "clk_out_pulse_min_ps": min(worst("clk_out_high_min_ps"), worst("clk_out_low_min_ps")),
            "load_truncation_max_ps": worst("load_truncation_ps", max),
            "clk_out_truncation_max_ps": worst("clk_out_truncation_ps", max),
            "load_duty_pct": np.mean([figures["load_duty_pct"] for figures in results]),
            "dco_clk_duty_pct": np.mean([figures["dco_clk_duty_pct"] for figures in results]),
            "half_period_ps": worst("steady_high_ps"),
            "runts": sum(figures["load_runts"] + figures["clk_out_runts"] for figures in results),
            "ring_stop_after_gate_min_ns": worst("ring_stop_after_gate_ns"),
            "dco_mhz": np.mean([figures["dco_mhz"] for figures in results]),
            "code_steps_running": sum(figures["code_steps_running"] for figures in results),
            "track_steps_after_reset": sum(figures["track_steps_after_reset"] for figures in results),
            "code_hold_margin_min_ns": worst("code_hold_margin_ns"),
            "held_period_change_max_pct": worst("held_period_change_pct", max),
            "en_after_reset_max_ns": worst("en_after_reset_ns", max)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--phases", type=int, default=20)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typical",
                        help="outside signoff only; signoff gives its own corner")
    parser.add_argument("--word", type=lambda text: int(text, 0), default=None,
                        help="search word {band, fine}; without it a search of the DCO alone finds it")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    run_dir = spicebench.run_folder("reset_in_tracking", arguments.run_dir)
    header, netlist, vdd = spicebench.setup(run_dir, arguments.corner, NETLIST_BLOCKS)
    print(f"device_count = {device_count(netlist, BLOCKS)}")
    before = spicebench.children_cpu()

    # The logic starts locked in tracking at the word a search finds, with the DCO's frequency at the
    # tracking code's mid-scale and 16 above it for the wrapper's phase model.
    table = loopdeck.band_table(run_dir)
    word = arguments.word
    if word is None:
        word, _ = dco_search(run_dir, header, netlist, vdd, table, RATIO, MAX_STEP)
    if not 0 < word < 0x3FF:
        raise BenchError(f"word {word} outside the search word's range")
    select = {band: code for code, band in table.items()}
    target = RATIO / REFERENCE_PERIOD
    frequencies = [dco_trial(run_dir, header, netlist, vdd, select, word, target, MAX_STEP, track)
                   for track in (TRACK_MID, TRACK_MID + 16)]
    print(f"# word {word:010b} (band {word >> 7}, fine {word & 0x7F}): {frequencies[0] / 1e6:.2f} MHz at track 64, "
          f"{frequencies[1] / 1e6:.2f} MHz at 80")
    logic = monitor.compile_hold_start(run_dir, word, *frequencies, tracking=True, ratio=RATIO, threshold=THRESHOLD)

    # the phase cases, then the edge cases about the rising edge that the first of them shows
    if arguments.phases < 1:
        raise BenchError("at least one phase case is needed to place the edge cases")
    every = phase_cases(arguments.phases, 1 / target)
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        runs = {name: pool.submit(run_case, name, case, run_dir, header, netlist, vdd, logic, word)
                for name, case in every.items()}
        finished = {name: run.result() for name, run in runs.items()}
        vectors = waves(spicebench.read_raw(finished["phase00"][0]))
        edge = rising_edge(vectors, vdd, REFERENCE_DELAY + REFERENCE_PERIOD / 2)
        print(f"# ref_clk rises at {edge * 1e9:.3f} ns in cycle 1")
        edges = edge_cases(edge)
        runs = {name: pool.submit(run_case, name, case, run_dir, header, netlist, vdd, logic, word)
                for name, case in edges.items()}
        finished.update({name: run.result() for name, run in runs.items()})
        every.update(edges)
    names = list(every)

    results, failures, deck_cpu = [], [], 0.0
    print("# case          reset_ns  phase  dco_mhz  load_pulse_min_pct  load_last_cut_ps  runts  "
          "ring_stop_after_gate_ns  en_after_reset_ns  code_steps  track_steps  code_hold_margin_ns  "
          "held_period_change_pct  held_track")
    for index, name in enumerate(names):
        raw, cpu, held_track = finished[name]
        deck_cpu += cpu
        vectors = waves(spicebench.read_raw(raw))
        figures = evaluate(vectors, vdd, [every[name]])[0]
        figures.update(code_figures(vectors, vdd, every[name]))
        runts = figures["load_runts"] + figures["clk_out_runts"]
        print(f"# {name:12s}  {every[name]['leave'] * 1e9:8.3f}  {figures['phase']:5.2f}  {figures['dco_mhz']:7.2f}"
              f"  {figures['load_pulse_min_pct']:6.2f}  {figures['load_last_cut_ps']:6.2f}  {runts}"
              f"  {figures['ring_stop_after_gate_ns']:6.2f}  {figures['en_after_reset_ns']:6.2f}"
              f"  {figures['code_steps_running']}  {figures['track_steps_after_reset']}"
              f"  {figures['code_hold_margin_ns']:6.2f}  {figures['held_period_change_pct']:6.3f}  {held_track}")
        for figure in ("phase", "load_high_min_ps", "load_low_min_ps", "load_pulse_min_pct", "load_last_cut_ps",
                       "clk_out_last_cut_ps", "load_truncation_ps", "clk_out_high_min_ps", "clk_out_low_min_ps",
                       "ring_stop_after_gate_ns", "last_dco_edge_after_gate_ns", "en_after_reset_ns",
                       "code_hold_margin_ns", "held_period_change_pct"):
            print(f"{name}_{figure} = {figures[figure]:.4g}")
        results.append(figures)
        failures += judge(f"{index} ({name})", figures)

    for figure, value in summary(results).items():
        print(f"{figure} = {value:.6g}" if figure == "dco_mhz" else f"{figure} = {value:.4g}")
    print(f"cases = {len(results)}")
    print(f"deck_cpu_seconds = {deck_cpu:.1f}")
    print(f"cpu_seconds = {spicebench.children_cpu() - before:.1f}")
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

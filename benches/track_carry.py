#!/usr/bin/env python3
"""Tracking code stepped across its 63/64 carry while the ring runs: period deviation against the step's phase."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicebench  # noqa: E402
from dco_core_tune import BANDS, FINE_BITS, LAST_FINE, TRACK_BITS, band_select, nearest_code, process_of  # noqa: E402
from spicebench import BenchError  # noqa: E402

TARGET_HZ = 900e6
BELOW, ABOVE = 63, 64

# the logic's outputs: dac_bridge edges, then the top level's 1 kohm
EDGE = 60e-12

# rising edge of dco_clk that the first step follows, periods between the two steps, periods after
FIRST_EDGE = 4
STEP_APART = 3
AFTER = 3
# the judged window starts this many periods before the first step
QUIET_BEFORE = 2
PHASES = 24

LOAD_BLOCKS = ["divider", "monitor_counter", "out_buffer"]


def code_lines(band, fine, vdd):
    """Static band_sel and fine levels through 1 kohm."""
    select = band_select(band)
    lines = ["* band and fine levels from the logic's flip-flops through 1 kohm"]
    for bit in range(BANDS):
        lines += [f"vband_sel{bit} band_sel{bit}_drive 0 dc {vdd * (select >> bit & 1):g}",
                  f"rband_sel{bit} band_sel{bit}_drive band_sel{bit} 1k"]
    for bit in range(FINE_BITS):
        lines += [f"vfine{bit} fine{bit}_drive 0 dc {vdd * (fine >> bit & 1):g}",
                  f"rfine{bit} fine{bit}_drive fine{bit} 1k"]
    return lines


def track_lines(steps, vdd):
    """Tracking levels through 1 kohm: BELOW from the start, then each (middle time, code) in turn."""
    lines = ["* tracking code from the logic's flip-flops through 1 kohm"]
    for bit in range(TRACK_BITS):
        level = BELOW >> bit & 1
        points = [f"0 {vdd * level:g}"]
        for middle, code in steps:
            new = code >> bit & 1
            if new != level:
                start = middle - EDGE / 2
                points += [f"{start:.7e} {vdd * level:g}", f"{start + EDGE:.7e} {vdd * new:g}"]
                level = new
        lines += [f"vtrack{bit} track{bit}_drive 0 pwl({' '.join(points)})",
                  f"rtrack{bit} track{bit}_drive track{bit} 1k"]
    return lines


def carry_deck(name, header, netlist, vdd, loads, band, fine, steps, stop, max_step):
    lines = characterise.dco_deck_head(f"tracking carry, {name}", header, netlist, vdd, loads)
    lines += code_lines(band, fine, vdd) + track_lines(steps, vdd)
    lines += ["",
              *characterise.dco_core_instance(),
              spicebench.OPTION_LINE,
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "save v(dco_clk) v(track0) v(track6)",
              f"tran {max_step:.4e} {stop:.4e} 0 {max_step:.4e}",
              f"write {name}.raw v(dco_clk) v(track0) v(track6)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def step_phase(edges, time):
    """Time from the last rising edge at or before time to time."""
    edges = np.asarray(edges, dtype=float)
    before = edges[edges <= time]
    if not before.size:
        raise ValueError(f"no rising edge before {time:.4e} s")
    return float(time - before[-1])


def window_periods(edges, start, stop):
    """Periods of the edges from start to stop, both ends included; at least three edges."""
    inside = measure.between(edges, start, stop)
    if inside.size < 3:
        raise ValueError(f"{inside.size} rising edges from {start:.4e} to {stop:.4e} s, want at least 3")
    return measure.periods(inside)


def judge_run(edges, start, up, down, period, after=AFTER):
    """Spread of the periods from start to the last edge, and each step's phase.

    The run must reach after periods past the second step, so that a late kick is counted.
    """
    edges = np.asarray(edges, dtype=float)
    if not edges.size or edges[-1] < down + (after - 0.1) * period:
        raise ValueError(f"dco_clk stops before {after} periods after the second step")
    cycle = window_periods(edges, start, edges[-1])
    return {"spread": float(cycle.max() - cycle.min()), "shortest": float(cycle.min()),
            "longest": float(cycle.max()), "up_phase": step_phase(edges, up),
            "down_phase": step_phase(edges, down)}


def worst_run(judged):
    """(name, figures) of the run with the widest spread."""
    if not judged:
        raise ValueError("no runs to judge")
    return max(judged.items(), key=lambda item: item[1]["spread"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicebench.CORNERS), default="typical")
    parser.add_argument("--netlist", help="dco_core netlist instead of build/netlist/dco_core.spice")
    parser.add_argument("--run-dir", help="run folder (default runs/track_carry)")
    parser.add_argument("--phases", type=int, default=PHASES, help="step times over one DCO period")
    arguments = parser.parse_args()
    if arguments.phases < 2:
        parser.error("--phases must be at least 2")

    run_dir = spicebench.run_folder("track_carry", arguments.run_dir)
    header, netlist, vdd = spicebench.setup(run_dir, arguments.corner, ["dco_core"])
    if arguments.netlist and not spicebench.in_signoff():
        netlist = Path(arguments.netlist).resolve()
    loads = characterise.dco_clock_loads(spicebench.built_netlist_text(LOAD_BLOCKS))
    before = spicebench.children_cpu()

    # code nearest 900 MHz, from the band edges with the tracking code below its carry
    slowdown = characterise.PROCESS_SLOWDOWN.get(process_of(arguments.corner), 1.6)
    codes = [(band, fine, BELOW) for band in range(BANDS) for fine in (0, LAST_FINE)]
    guesses = [characterise.guessed_period(band, fine, slowdown) for band, fine, _ in codes]
    edges_hz = characterise.dco_runs(run_dir, "edges", header, netlist, vdd, codes, guesses, loads)
    points = [[(fine, edges_hz[(band, fine, BELOW)]) for fine in (0, LAST_FINE)] for band in range(BANDS)]
    band, fine = nearest_code(points, TARGET_HZ)
    guess = characterise.edge_periods({b: (p[0][1], p[1][1]) for b, p in enumerate(points)}, [(band, fine, BELOW)])[0]

    # undisturbed run, for the edge times that every stepped run shares
    max_step = guess / characterise.STEPS_PER_PERIOD
    stop = characterise.ENABLE_TIME + (FIRST_EDGE + STEP_APART + AFTER + 4) * guess
    characterise.run_decks(run_dir, [("quiet", carry_deck("quiet", header, netlist, vdd, loads, band, fine, [],
                                                          stop, max_step), ["quiet.raw"])])
    vectors = rawfile.read_raw(characterise.deck_folder(run_dir, "quiet") / "quiet.raw")
    quiet = measure.rising_edges(vectors["time"], vectors["v(dco_clk)"], vdd)
    if quiet.size < FIRST_EDGE + STEP_APART + AFTER + 2:
        raise BenchError(f"quiet run: {quiet.size} rising edges of dco_clk, want {FIRST_EDGE + STEP_APART + AFTER + 2}")
    period = float(np.median(np.diff(quiet[FIRST_EDGE - QUIET_BEFORE:])))
    start = quiet[FIRST_EDGE - QUIET_BEFORE]
    quiet_periods = window_periods(quiet, start, quiet[-1])

    # one run a phase: up across the carry, then back STEP_APART periods later
    decks, runs = [], []
    for index in range(arguments.phases):
        up = quiet[FIRST_EDGE] + index * period / arguments.phases
        down = up + STEP_APART * period
        name = f"phase{index:02d}"
        stop = down + (AFTER + 1) * period
        decks.append((name, carry_deck(name, header, netlist, vdd, loads, band, fine, [(up, ABOVE), (down, BELOW)],
                                       stop, max_step), [f"{name}.raw"]))
        runs.append((name, up, down))
    characterise.run_decks(run_dir, decks)
    cpu = spicebench.children_cpu() - before

    print(f"# corner {arguments.corner}, netlist {netlist}")
    print(f"# band {band}, fine {fine}, period {period * 1e12:.1f} ps, tracking {BELOW} and {ABOVE}; "
          f"each step from the middle of the code lines' edges, after the last rising dco_clk")
    print("# run      up phase   down phase   p-p      shortest   longest   (ps)")
    judged = {}
    for name, up, down in runs:
        vectors = rawfile.read_raw(characterise.deck_folder(run_dir, name) / f"{name}.raw")
        edges = measure.rising_edges(vectors["time"], vectors["v(dco_clk)"], vdd)
        judged[name] = run = judge_run(edges, start, up, down, period)
        print(f"# {name}   {run['up_phase'] * 1e12:8.1f}   {run['down_phase'] * 1e12:8.1f}   "
              f"{run['spread'] * 1e12:6.1f}   {run['shortest'] * 1e12:8.1f}   {run['longest'] * 1e12:8.1f}")
    _, worst = worst_run(judged)
    spicebench.print_figures({
        "band": band,
        "fine": fine,
        "dco_mhz": 1e-6 / period,
        "quiet_period_pp_ps": float(quiet_periods.max() - quiet_periods.min()) * 1e12,
        "det_period_pp_ps": worst["spread"] * 1e12,
        "worst_up_phase_ps": worst["up_phase"] * 1e12,
        "phases": arguments.phases,
        "cpu_seconds": cpu,
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"track_carry: {error}", file=sys.stderr)
        sys.exit(2)

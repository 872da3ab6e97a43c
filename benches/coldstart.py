#!/usr/bin/env python3
"""Cold start of the whole loop: go, band search and tracking to lock, logic as RTL in d_cosim."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopdeck  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicebench  # noqa: E402
from loopdeck import CTRL, OUT_EN, RATIO, REFERENCE_PERIOD  # noqa: E402
from spicebench import BLOCKS, BenchError  # noqa: E402
# benches/restart.py takes its corner table and header from here
from spicebench import CORNERS, KIT_NGSPICE, corner_header  # noqa: E402,F401

RESET_CYCLE = 0
WRITE_CYCLES = {RATIO: 2, CTRL: 3}
GO_CYCLE = 3
MAX_STEP = 20e-12
MEASURED_PERIODS = 10


def code_at(vectors, prefix, bits, vdd, times):
    return loopdeck.bus_at(vectors, prefix, bits, vdd, times)


def evaluate(vectors, vdd, ratio, go_time, band_table):
    time = vectors["time"]

    def node(name):
        for key in (f"v({name})", f"v(xtulvane.{name})", f"v(xtulvane.xanalog.{name})"):
            if key in vectors:
                return vectors[key]
        raise KeyError(name)

    reference_rising = measure.rising_edges(time, node("ref_clk"), vdd)
    reference_falling = measure.falling_edges(time, node("ref_clk"), vdd)
    enable_rising = measure.rising_edges(time, node("en"), vdd)
    enable_falling = measure.falling_edges(time, node("en"), vdd)
    figures = {}

    # comparisons of the search
    track_start = measure.rising_edges(time, node("track_mode"), vdd)
    search_end = track_start[0] if len(track_start) else time[-1]
    restarts = [t for t in enable_rising if go_time < t < search_end]
    compare_edges = measure.rising_edges(time, node("ref_cmp"), vdd)
    divided_edges = measure.rising_edges(time, node("div_clk"), vdd)
    dco_edges = measure.rising_edges(time, node("dco_clk"), vdd)
    restart_errors = []
    print("# comparison  restart_ns  after_ref_edge_ps  running_ns  restart_error_ps  trial_word  fast  next_trial")
    for index, start in enumerate(restarts):
        reference_edge = reference_rising[reference_rising <= start][-1]
        stops = enable_falling[enable_falling > start]
        samples = reference_falling[reference_falling > reference_edge + REFERENCE_PERIOD]
        if not len(stops) or not len(samples) or samples[0] + 1e-9 > time[-1]:
            print(f"# {index:10d}  {start * 1e9:10.2f}  run cut off by the end of the simulation")
            continue
        sample_time = samples[0]
        fast = int(measure.sample_digital(time, node("fast"), vdd, np.array([sample_time]))[0])
        trial, kept = loopdeck.search_word(vectors, vdd, np.array([start + 1e-9, sample_time + 1e-9]),
                                           band_table)
        error = measure.restart_error(reference_edge, start, stops[0], compare_edges, divided_edges,
                                      dco_edges, ratio)
        if not np.isnan(error):
            restart_errors.append(error)
        print(f"# {index:10d}  {start * 1e9:10.2f}  {(start - reference_edge) * 1e12:17.1f}"
              f"  {(stops[0] - start) * 1e9:10.2f}  {error * 1e12:16.1f}  {trial:010b}  {fast:4d}  {kept:010b}")
    figures["comparisons"] = len(restarts)
    if restart_errors:
        figures["restart_error_abs_max_ps"] = max(abs(error) for error in restart_errors) * 1e12

    # lock
    settled = reference_rising[reference_rising < time[-1] - 5e-9]
    lock_samples = measure.sample_digital(time, node("lock"), vdd, settled + 5e-9)
    cycles = measure.lock_cycles(settled, lock_samples, go_time)
    held_cycles = 0
    if cycles is not None:
        lock_time = settled[settled > go_time][cycles - 1]
        held_cycles = int(np.sum(settled > lock_time))
    figures["locked"] = 1 if cycles is not None and held_cycles >= 10 else 0
    if cycles is not None:
        figures["lock_cycles"] = cycles
    figures["mon_flags"] = int(np.sum(measure.sample_digital(time, node("mon_flag"), vdd, reference_falling)))

    # in lock: the last ten reference periods
    if not figures["locked"]:
        return figures
    t1 = reference_rising[-1]
    t0 = t1 - MEASURED_PERIODS * REFERENCE_PERIOD
    figures["analog_power_mw"] = measure.average_power(time, vectors["i(vvdd)"], vdd, t0, t1) * 1e3
    dco_edges = measure.between(measure.rising_edges(time, node("dco_clk"), vdd), t0, t1)
    figures["dco_mhz"] = measure.frequency(dco_edges) / 1e6
    figures["dco_period_pp_ps"] = measure.period_deviation_pp(dco_edges) * 1e12
    figures["phase_error_ps"] = measure.static_phase_error(compare_edges, divided_edges, t0, t1) * 1e12
    tracking = code_at(vectors, "track", 7, vdd, measure.between(reference_falling, t0, t1))
    figures["track_code_min"] = int(tracking.min())
    figures["track_code_max"] = int(tracking.max())
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, default=18)
    parser.add_argument("--cycles", type=int, default=48, help="reference cycles after go")
    parser.add_argument("--stand-ins", default="", help="blocks to simulate behaviourally, comma-separated")
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typical",
                        help="outside signoff only; signoff gives its own corner")
    parser.add_argument("--fine-periods", type=int, default=0,
                        help="last periods at about 200 steps a DCO cycle, for the period deviation")
    arguments = parser.parse_args()

    stand_ins = [block for block in arguments.stand_ins.split(",") if block]
    for block in stand_ins:
        if block not in BLOCKS:
            raise BenchError(f"unknown block {block}")
    if spicebench.in_signoff() and stand_ins:
        raise BenchError("the cold start is signed off on transistors only")
    if arguments.cycles <= MEASURED_PERIODS + 2:
        raise BenchError(f"--cycles must exceed {MEASURED_PERIODS + 2}")

    run_dir = spicebench.run_folder("coldstart", arguments.run_dir)
    header, netlist, vdd = spicebench.setup(run_dir, arguments.corner,
                                            [block for block in BLOCKS if block not in stand_ins])
    logic = loopdeck.compile_logic(run_dir)
    band_table = loopdeck.band_table(run_dir)

    go_time = loopdeck.cycle_middle(GO_CYCLE)
    stop_time = go_time + arguments.cycles * REFERENCE_PERIOD
    writes = [(WRITE_CYCLES[RATIO], RATIO, arguments.ratio), (WRITE_CYCLES[CTRL], CTRL, OUT_EN)]
    stimulus = loopdeck.stimulus(vdd, writes, [GO_CYCLE], RESET_CYCLE)
    # The loop bench judges the period deviation, so the cold start runs at 50 steps a cycle unless
    # asked for a fine window, which costs five times as much a period.
    extra_lines = []
    if arguments.fine_periods:
        extra_lines = loopdeck.fine_steps(stop_time - (arguments.fine_periods + 1.5) * REFERENCE_PERIOD)
    deck = loopdeck.write_deck(
        run_dir, "coldstart", header, netlist, logic, stimulus, stop_time, MAX_STEP, loopdeck.saves(),
        f"Tulvane cold start at N = {arguments.ratio}",
        includes=[Path(spicebench.ROOT / "spice" / "behavioural" / f"{block}.spice") for block in stand_ins],
        extra_lines=extra_lines)
    vectors, seconds = loopdeck.run(run_dir, deck)

    figures = evaluate(vectors, vdd, arguments.ratio, go_time, band_table)
    time = vectors["time"]
    steps = np.diff(time[time >= time[-1] - MEASURED_PERIODS * REFERENCE_PERIOD])
    figures["measured_step_max_ps"] = float(steps.max()) * 1e12
    figures["cpu_seconds"] = seconds
    figures["cpu_seconds_per_reference_period"] = seconds / (stop_time / REFERENCE_PERIOD)
    spicebench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rawfile.RawFileError, KeyError, ValueError) as error:
        print(f"coldstart: {error}", file=sys.stderr)
        sys.exit(2)

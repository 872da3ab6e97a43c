#!/usr/bin/env python3
"""Frequency monitor: count error of a locked 450 MHz loop, 5 % reference steps and a stopped DCO."""

import argparse
import resource
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopdeck  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicebench  # noqa: E402
from loopdeck import (CTRL, HOLD, OUT_EN, RATIO, REFERENCE_DELAY, REFERENCE_PERIOD, THRESHOLD, WARM,  # noqa: E402
                      WARM_START, cycle_middle)
from spicebench import BLOCKS, BenchError  # noqa: E402

MONITOR_RATIO = 9
MONITOR_THRESHOLD = 3
WINDOW_PERIODS = 8
WINDOW_SPACING = 9
STEP = 0.05
STEPS_PER_CYCLE = spicebench.STEPS_PER_CYCLE
TRACK_MID = 64

# reference cycles of the stimulus, and where the logic puts the windows
RESET_CYCLE = 0
WRITE_CYCLES = {RATIO: 2, WARM: 3, CTRL: 4, THRESHOLD: 5}
GO_CYCLE = 4
FIRST_WINDOW = GO_CYCLE + 4
# A flag before lock ends a warm start in a search, and hold keeps lock from rising, so hold is
# written once the first window has raised lock.
HOLD_CYCLE = FIRST_WINDOW + 9
LOCKED_WINDOWS = 3
# A step four periods into the second window leaves that window about 1.8 counts off at N = 9, so
# the threshold is not met until the next full window. A step earlier in the window can reach the
# threshold there by the count's quantisation alone.
STEP_INTO_WINDOW = 4
DCO_SEARCH_SETTLE = 2e-9
DCO_SEARCH_PERIODS = 12

SMALL_BLOCKS = ["ref_buffer", "ring_enable", "dco_core", "monitor_counter"]

DCO_CLK_LOADS = """* dco_clk gates of the blocks left out
.subckt dco_clk_rest dco_clk vdd vss
* divider clock and retiming inverters
xmp_divider divider_b dco_clk vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 m=1
xmn_divider divider_b dco_clk vss vss sg13_lv_nmos w=1.15u l=0.13u ng=1 m=1
* output buffer input inverter
xmp_out out_b dco_clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn_out out_b dco_clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends dco_clk_rest

* monitor_counter synchroniser and count clock gates, lumped
.subckt dco_clk_monitor dco_clk vdd vss
xmp_monitor monitor_b dco_clk vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 m=1
xmn_monitor monitor_b dco_clk vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
.ends dco_clk_monitor
"""

BUS_PORTS = ("band_sel0 band_sel1 band_sel2 band_sel3 band_sel4 band_sel5 band_sel6 band_sel7\n"
             "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6\n"
             "+ track0 track1 track2 track3 track4 track5 track6")
COUNT_PORTS = "count0 count1 count2 count3 count4 count5 count6 count7 count8"


def small_analog(vdd, end_time, stop_time=None):
    """ref_buffer, ring_enable, dco_core and monitor_counter under the name spice/tulvane.spice uses.

    With no detector, fast alternates every reference period, so the tracking code dithers around
    the warm preset, the gears step down and lock rises. With stop_time, a switch forces the ring's
    enable low from then on, which stops the DCO.
    """
    toggles = [(source_edge(cycle) + 3e-9, cycle % 2) for cycle in range(1, int(end_time / REFERENCE_PERIOD) + 2)]
    lines = ["* the monitor's blocks of tulvane_analog; no divider, detector or output buffer",
             f".subckt tulvane_analog ref_in run track_mode\n+ {BUS_PORTS}\n"
             f"+ n0 n1 n2 n3 n4 window count_clear out_en\n+ ref_clk fast {COUNT_PORTS}\n+ clk_out vdd vss",
             "xref_buffer ref_in ref_clk vdd vss ref_buffer",
             "xring_enable ref_clk run track_mode en arm clear ref_cmp vdd vss ring_enable",
             f"xdco_core en {BUS_PORTS.replace(chr(10) + '+', '')} dco_clk vdd vss dco_core",
             f"xmonitor_counter dco_clk window count_clear {COUNT_PORTS} vdd vss monitor_counter",
             "xdco_clk_rest dco_clk vdd vss dco_clk_rest",
             "* detector and divider inputs",
             "carm arm vss 5f",
             "cclear clear vss 15f",
             "cref_cmp ref_cmp vss 5f",
             "* fast alternates 3 ns after each rising reference edge",
             loopdeck.pwl("fast", "fast_source", toggles, vdd).replace(" 0 pwl(", " vss pwl(", 1),
             "rfast fast_source fast 1k",
             "* no output buffer: clk_out rests low",
             "rclk_out clk_out vss 10k"]
    if stop_time is not None:
        lines += ["* stopped DCO: en pulled to ground",
                  f"vstop stop vss pwl(0 0 {stop_time:.5e} 0 {stop_time + 100e-12:.5e} 1)",
                  "sstop en vss stop vss dco_stop",
                  ".model dco_stop sw(vt=0.5 vh=0 ron=10 roff=1e12)"]
    lines.append(".ends tulvane_analog")
    return DCO_CLK_LOADS + "\n".join(lines) + "\n"


# measurements

def window_counts(time, window, count_bits, reference_falling, vdd):
    """The count read after each window: (window close time, count) for every window that closed.

    The logic reads the count on the first falling reference edge after the window closes, so we
    sample it 0.5 ns before that edge.
    """
    closes = measure.falling_edges(time, window, vdd)
    reads = []
    for close in closes:
        after = reference_falling[reference_falling > close + 1e-9]
        if not len(after) or after[0] - 0.5e-9 > time[-1]:
            continue
        samples = [measure.sample_digital(time, bit, vdd, [after[0] - 0.5e-9]) for bit in count_bits]
        reads.append((float(close), int(measure.bus_value(samples)[0])))
    return reads


def margin_counts(counts, ratio, threshold):
    """Threshold less the largest |count - 8N|."""
    if len(counts) == 0:
        raise ValueError("no window was read")
    errors = np.abs(np.asarray(counts, dtype=int) - WINDOW_PERIODS * ratio)
    return threshold - int(errors.max())


def detect_cycles(step_time, flag_rising, reference_rising):
    """Reference cycles from step_time to the first flag after it, in the periods after the step.

    A flag before the step makes the run void, and no flag after it is an error.
    """
    flag_rising = np.asarray(flag_rising, dtype=float)
    if np.any(flag_rising <= step_time):
        raise BenchError(f"the monitor flagged at {flag_rising[0] * 1e9:.1f} ns, before the step")
    if not len(flag_rising):
        raise BenchError("the monitor did not flag after the step")
    after = measure.between(reference_rising, step_time, flag_rising[0])
    if len(after) < 3:
        raise BenchError("too few reference edges between the step and the flag")
    period = float(np.median(np.diff(after)))
    return (flag_rising[0] - step_time) / period


def subtraction_search(frequency_of, target, bits=10):
    """The subtraction-only search: set each bit from the MSB, keep it while the DCO is still fast."""
    word, trials = 0, []
    for bit in reversed(range(bits)):
        trial = word | (1 << bit)
        frequency = frequency_of(trial)
        trials.append((trial, frequency))
        if frequency >= target:
            word = trial
    return word, trials


# DCO search for the warm word

def dco_trial(run_dir, header, netlist, vdd, select, word, target, max_step):
    """DCO frequency at a search word, tracking code at mid-scale."""
    band, fine = word >> 7, word & 0x7F
    stop = DCO_SEARCH_SETTLE + DCO_SEARCH_PERIODS / target
    levels = {f"band_sel{bit}": (select[band] >> bit) & 1 for bit in range(8)}
    levels.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(7)})
    levels.update({f"track{bit}": (TRACK_MID >> bit) & 1 for bit in range(7)})
    name = f"dco_{word:04d}"
    lines = [f"* DCO at search word {word}",
             f".include {header}",
             f".include {netlist}",
             DCO_CLK_LOADS,
             "vvdd vdd 0 {vdd}",
             f"ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})"]
    lines += [f"v{node} {node} 0 {level * vdd}" for node, level in levels.items()]
    lines += [f"xdco_core en {BUS_PORTS.replace(chr(10) + '+', '')} dco_clk vdd 0 dco_core",
              "xrest dco_clk vdd 0 dco_clk_rest",
              "xmonitor dco_clk vdd 0 dco_clk_monitor",
              f".tran {max_step:.4g} {stop:.5e} 0 {max_step:.4g}",
              spicebench.OPTION_LINE,
              spicebench.control("run", ["set filetype=binary", f"write {name}.raw v(dco_clk)"], options=None)]
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text("\n".join(lines))
    _, _, cpu = spicebench.run_ngspice(run_dir, deck.name, outputs=[f"{name}.raw"])
    vectors = spicebench.read_raw(Path(run_dir) / f"{name}.raw")
    edges = measure.rising_edges(vectors["time"], vectors["v(dco_clk)"], vdd)
    edges = edges[edges > DCO_SEARCH_SETTLE]
    if len(edges) < 4:
        raise BenchError(f"DCO at word {word}: only {len(edges)} edges")
    return measure.frequency(edges)


def dco_search(run_dir, header, netlist, vdd, table, ratio, max_step):
    """The search word for N times the reference on the DCO alone: (word, its frequency)."""
    select = {band: code for code, band in table.items()}
    target = ratio / REFERENCE_PERIOD
    word, trials = subtraction_search(lambda trial: dco_trial(run_dir, header, netlist, vdd, select, trial,
                                                              target, max_step), target)
    for trial, frequency in trials:
        print(f"# dco search  trial {trial:010b}  {frequency / 1e6:8.2f} MHz  {'kept' if frequency >= target else ''}")
    if word in (0, 0x3FF):
        raise BenchError(f"the DCO search ended at {word:010b}, outside the DCO's range")
    return word, dict(trials)[word]


# runs

def stimulus(vdd, word, hold):
    writes = [(WRITE_CYCLES[RATIO], RATIO, MONITOR_RATIO),
              (WRITE_CYCLES[WARM], WARM, word),
              (WRITE_CYCLES[CTRL], CTRL, OUT_EN | WARM_START),
              (WRITE_CYCLES[THRESHOLD], THRESHOLD, MONITOR_THRESHOLD)]
    # a warm restart clears hold, so hold is written once the logic tracks
    if hold:
        writes.append((HOLD_CYCLE, CTRL, OUT_EN | WARM_START | HOLD))
    return loopdeck.stimulus(vdd, writes, [GO_CYCLE], RESET_CYCLE)


def source_edge(cycle, step_time=None, scale=1.0):
    """Start of the source's rise in reference cycle `cycle`, with a frequency step at step_time."""
    time = REFERENCE_DELAY + cycle * REFERENCE_PERIOD
    if step_time is None or time <= step_time:
        return time
    return step_time + (time - step_time) / scale


def run_case(case, run_dir, header, netlist, vdd, logic, word, max_step):
    """One run: 'locked' on the whole loop, or 'up', 'down' or 'stopped' on the monitor's blocks.

    Each run has a folder of its own, since every ngspice start copies the kit's .spiceinit there.
    """
    run_dir = Path(run_dir) / case
    run_dir.mkdir(parents=True, exist_ok=True)
    logic = Path(shutil.copy(logic, run_dir))
    saved_logic = ["ref_clk", "run", "track_mode", "window", "count_clear"]
    if case == "locked":
        stop = cycle_middle(FIRST_WINDOW + WINDOW_SPACING * LOCKED_WINDOWS - 1) + 5e-9
        deck = loopdeck.write_deck(
            run_dir, case, header, netlist, logic, stimulus(vdd, word, hold=False), stop, max_step,
            loopdeck.saves(logic=saved_logic + ["fast"], analog=["en", "dco_clk"]),
            f"Tulvane locked at N = {MONITOR_RATIO} from a warm start")
        return loopdeck.run_raw(run_dir, deck) + ({"stop": stop},)

    saved = loopdeck.saves(logic=saved_logic, analog=["en", "dco_clk"])
    event = source_edge(FIRST_WINDOW + WINDOW_SPACING + STEP_INTO_WINDOW)
    if case == "stopped":
        stop = cycle_middle(FIRST_WINDOW + 2 * WINDOW_SPACING - 1) + 5e-9
        deck = loopdeck.write_deck(
            run_dir, case, header, netlist, logic, stimulus(vdd, word, hold=True), stop, max_step, saved,
            f"Tulvane monitor, DCO stopped at {event * 1e9:.1f} ns", analog=small_analog(vdd, stop, event))
        return loopdeck.run_raw(run_dir, deck) + ({"stop": stop, "event": event},)

    scale = 1 + STEP if case == "up" else 1 / (1 + STEP)
    last_read = FIRST_WINDOW + 3 * WINDOW_SPACING - 1
    stop = source_edge(last_read, event, scale) + REFERENCE_PERIOD / 2 / scale + 5e-9
    deck = loopdeck.write_deck(
        run_dir, case, header, netlist, logic, stimulus(vdd, word, hold=True), stop, max_step, saved,
        f"Tulvane monitor, reference {'up' if case == 'up' else 'down'} 5 % at {event * 1e9:.1f} ns",
        reference_line=loopdeck.reference(REFERENCE_DELAY, event, step_scale=scale),
        analog=small_analog(vdd, stop))
    return loopdeck.run_raw(run_dir, deck) + ({"stop": stop, "event": event},)


def node(vectors, name):
    for key in (f"v({name})", f"v(xtulvane.{name})", f"v(xtulvane.xanalog.{name})"):
        if key in vectors:
            return vectors[key]
    raise KeyError(name)


def evaluate(case, vectors, vdd, info):
    time = vectors["time"]
    reference_rising = measure.rising_edges(time, node(vectors, "ref_clk"), vdd)
    reference_falling = measure.falling_edges(time, node(vectors, "ref_clk"), vdd)
    count_bits = [vectors[f"v(xtulvane.count{bit})"] for bit in range(9)]
    reads = window_counts(time, node(vectors, "window"), count_bits, reference_falling, vdd)
    flags = measure.rising_edges(time, node(vectors, "mon_flag"), vdd)
    tracking = measure.rising_edges(time, node(vectors, "track_mode"), vdd)
    if not len(tracking):
        raise BenchError(f"{case}: the logic never tracked")
    for close, count in reads:
        print(f"# {case:8s} window closed at {close * 1e9:7.1f} ns  count {count:3d}"
              f"  error {count - WINDOW_PERIODS * MONITOR_RATIO:+d}")
    figures = {}

    if case == "locked":
        if len(reads) < LOCKED_WINDOWS:
            raise BenchError(f"locked: only {len(reads)} monitor windows were read")
        figures["margin_counts"] = margin_counts([count for _, count in reads], MONITOR_RATIO, MONITOR_THRESHOLD)
        figures["count_error_max"] = MONITOR_THRESHOLD - figures["margin_counts"]
        figures["windows"] = len(reads)
        figures["locked_flags"] = len(flags)
        settled = reference_rising[reference_rising < time[-1] - 6e-9]
        lock = measure.sample_digital(time, node(vectors, "lock"), vdd, settled + 5e-9)
        figures["locked_lock_held"] = int(lock[-1])
        return figures

    lock_at_event = measure.sample_digital(time, node(vectors, "lock"), vdd, [info["event"]])[0]
    if not lock_at_event:
        raise BenchError(f"{case}: no lock when the reference stepped or the DCO stopped")

    # hold keeps the code still from the step on
    held = reference_falling[(reference_falling > info["event"]) & (reference_falling < time[-1] - 1e-9)] - 1e-9
    track = loopdeck.bus_at(vectors, "track", 7, vdd, held)
    figures[f"{case}_track_span"] = int(track.max() - track.min())
    if case == "stopped":
        figures["stopped_flagged"] = int(len(flags) > 0 and flags[0] > info["event"]
                                         and measure.sample_digital(time, node(vectors, "mon_flag"), vdd,
                                                                    [time[-1]])[0])
        figures["stopped_detect_cycles"] = detect_cycles(info["event"], flags, reference_rising)
        return figures
    figures[f"{case}_detect_cycles"] = detect_cycles(info["event"], flags, reference_rising)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicebench.CORNERS), default="typical",
                        help="outside signoff only; signoff gives its own corner")
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--word", type=lambda text: int(text, 0), default=None,
                        help="warm word {band, fine}; without it a search of the DCO alone finds it")
    parser.add_argument("--cases", default="locked,up,down,stopped")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    cases = [case for case in arguments.cases.split(",") if case]
    for case in cases:
        if case not in ("locked", "up", "down", "stopped"):
            raise BenchError(f"unknown case {case}")

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_dir = spicebench.run_folder("monitor", arguments.run_dir)
    header, netlist, vdd = spicebench.setup(run_dir, arguments.corner, BLOCKS)
    logic = loopdeck.compile_logic(run_dir)
    table = loopdeck.band_table(run_dir)
    max_step = REFERENCE_PERIOD / MONITOR_RATIO / STEPS_PER_CYCLE

    word = arguments.word
    if word is None:
        word, _ = dco_search(run_dir, header, netlist, vdd, table, MONITOR_RATIO, max_step)
    if not 0 < word < 0x3FF:
        raise BenchError(f"warm word {word} outside the search word's range")
    print(f"# warm word {word:010b} (band {word >> 7}, fine {word & 0x7F})")

    # the whole loop first, as it takes longest; each run in a process of its own, so that each
    # counts only its own ngspice's CPU time
    order = sorted(cases, key=lambda case: case != "locked")
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        runs = {case: pool.submit(run_case, case, run_dir, header, netlist, vdd, logic, word, max_step)
                for case in order}
        results = {case: run.result() for case, run in runs.items()}

    figures = {"warm_word": word}
    for case in order:
        raw, cpu, info = results[case]
        figures.update(evaluate(case, spicebench.read_raw(raw), vdd, info))
        figures[f"{case}_cpu_seconds"] = cpu
        figures[f"{case}_cpu_seconds_per_period"] = cpu / (info["stop"] / REFERENCE_PERIOD)
    detects = [figures[f"{case}_detect_cycles"] for case in ("up", "down") if case in cases]
    if detects:
        figures["detect_cycles"] = max(detects)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)
    spicebench.print_figures({name: figures[name] for name in sorted(figures, key=lambda name: (
        name not in ("margin_counts", "detect_cycles", "stopped_flagged", "cpu_seconds"), name))})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rawfile.RawFileError, KeyError, ValueError) as error:
        print(f"monitor: {error}", file=sys.stderr)
        sys.exit(2)

#!/usr/bin/env python3
"""Frequency monitor: count error of a locked 450 MHz loop, 5 % reference steps and a stopped DCO."""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise as blocks  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicebench  # noqa: E402
from loopdeck import REFERENCE_DELAY, REFERENCE_PERIOD  # noqa: E402
from spicebench import BLOCKS, BenchError  # noqa: E402

MONITOR_RATIO = 9
MONITOR_THRESHOLD = 3
WINDOW_PERIODS = 8
WINDOW_SPACING = 9
STEP = 0.05
STEPS_PER_CYCLE = spicebench.STEPS_PER_CYCLE
TRACK_MID = 64

LOCKED_WINDOWS = 3

# Every deck starts with the logic locked, in hold for the small decks and tracking in its final gear
# for the locked run: the ring starts on the first reference edge (cycle 0) and the first window it
# runs through opens at cycle 1. Each step point and the stop lie in that window.
HOLD_WINDOW = 1
# Step points, in periods into the window. A step up to about 3.4 periods in can flag that window or,
# by the count's quantisation, only the next one; a later step flags only the next one, 17.5 periods
# less the point after the window opened. Every window is alike, since the slot counter restarts every
# nine periods and the counter clears at every read, so one spacing covers both parities.
# The judged figure is the bound over the whole spacing from the points either side of the change
# of window (detection_bound), so the points need only bracket it: 1.5 flags its own window and 5.5
# the next. Points at 3 and 6 bounded it no tighter (16.1 against 16.0 cycles at typical) and cost a
# run of 18 periods each.
# Each point has a run of its own. A run started in hold spends one period before its window, while
# stepping back after a flag would spend a clean window before the next point could start.
STEP_POINTS = (1.0, 1.5, 5.5)
DIRECTIONS = {"up": 1 + STEP, "down": 1 / (1 + STEP)}
STOP_INTO_WINDOW = 4
FINAL_GEAR = 7
DCO_SEARCH_SETTLE = 2e-9
DCO_SEARCH_PERIODS = 5

SMALL_BLOCKS = ["ref_buffer", "ring_enable", "dco_core", "monitor_counter"]

# the blocks whose dco_clk gates stand in for them where a deck leaves them out
SMALL_LEFT_OUT = ["divider", "out_buffer"]
SEARCH_LEFT_OUT = ["divider", "out_buffer", "monitor_counter"]


def dco_clk_loads(netlist, blocks_left_out, name, ground="vss"):
    """The dco_clk gates of the named blocks, copied from the netlist: (subcircuit text, its instance line)."""
    text = blocks.next_stage_loads(Path(netlist).read_text(), blocks_left_out).replace("dco_clk_loads", name)
    lines = text.splitlines()
    instance = lines[-1].split()
    return "\n".join(lines[:-1]) + "\n", " ".join(instance[:3] + [ground] + instance[4:])


BUS_PORTS = ("band_sel0 band_sel1 band_sel2 band_sel3 band_sel4 band_sel5 band_sel6 band_sel7\n"
             "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6\n"
             "+ track0 track1 track2 track3 track4 track5 track6")
COUNT_PORTS = "count0 count1 count2 count3 count4 count5 count6 count7 count8"


def small_analog_head(title):
    """The first lines of a smaller tulvane_analog: its ports, ref_buffer, ring_enable and dco_core."""
    return [f"* {title}",
            f".subckt tulvane_analog ref_in run track_mode\n+ {BUS_PORTS}\n"
            f"+ n0 n1 n2 n3 n4 window count_clear out_en\n+ ref_clk fast {COUNT_PORTS}\n+ clk_out vdd vss",
            "xref_buffer ref_in ref_clk vdd vss ref_buffer",
            "xring_enable ref_clk run track_mode en arm clear ref_cmp vdd vss ring_enable",
            f"xdco_core en {BUS_PORTS.replace(chr(10) + '+', '')} dco_clk vdd vss dco_core"]


def detector_stand_in(vdd, end_time):
    """The detector's and divider's input loads, and fast alternating every reference period up to end_time."""
    toggles = [(source_edge(cycle) + 3e-9, cycle % 2) for cycle in range(1, int(end_time / REFERENCE_PERIOD) + 2)]
    return ["* detector and divider inputs",
            "carm arm vss 5f",
            "cclear clear vss 15f",
            "cref_cmp ref_cmp vss 5f",
            "* fast alternates 3 ns after each rising reference edge",
            loopdeck.pwl("fast", "fast_source", toggles, vdd).replace(" 0 pwl(", " vss pwl(", 1),
            "rfast fast_source fast 1k"]


def small_analog(vdd, end_time, loads, stop_time=None):
    """ref_buffer, ring_enable, dco_core and monitor_counter under the name spice/tulvane.spice uses.

    loads is dco_clk_loads() of the blocks left out.
    The logic starts in hold, so fast, which alternates every reference period in place of the
    detector, moves nothing. With stop_time, a switch forces the ring's enable low from then on,
    which stops the DCO.
    """
    lines = small_analog_head("the monitor's blocks of tulvane_analog; no divider, detector or output buffer")
    lines += [f"xmonitor_counter dco_clk window count_clear {COUNT_PORTS} vdd vss monitor_counter", loads[1]]
    lines += detector_stand_in(vdd, end_time)
    lines += ["* no output buffer: clk_out rests low",
              "rclk_out clk_out vss 10k"]
    if stop_time is not None:
        lines += ["* stopped DCO: en pulled to ground",
                  f"vstop stop vss pwl(0 0 {stop_time:.5e} 0 {stop_time + 100e-12:.5e} 1)",
                  "sstop en vss stop vss dco_stop",
                  ".model dco_stop sw(vt=0.5 vh=0 ron=10 roff=1e12)"]
    lines.append(".ends tulvane_analog")
    return loads[0] + "\n".join(lines) + "\n"


def locked_analog(loads):
    """spice/tulvane_analog.spice with the output buffer's dco_clk gates in place of the buffer.

    The locked run judges counts and flags alone, which the buffer touches only through its input,
    and the buffer with the tile clock load took a quarter of the run's CPU time. With and without
    it, the typical run read the same counts and tracking codes.
    """
    text = (spicebench.ROOT / "spice" / "tulvane_analog.spice").read_text()
    buffer = "xout_buffer dco_clk out_en clk_out vdd vss out_buffer"
    if buffer not in text:
        raise BenchError("spice/tulvane_analog.spice no longer places the output buffer as this bench expects")
    replaced = "* output buffer's input gates; clk_out rests low\n" + loads[1] + "\nrclk_out clk_out vss 10k"
    return loads[0] + text.replace(buffer, replaced)


# measurements

def window_counts(time, window, count_bits, reference_falling, vdd, after=None):
    """The count read after each window: (window close time, count) for every window that closed.

    The logic reads the count on the first falling reference edge after the window closes, so we
    sample it 0.5 ns before that edge. With after, windows that close before it are left out.
    """
    closes = measure.falling_edges(time, window, vdd)
    if after is not None:
        closes = closes[closes > after]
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

def dco_trial(run_dir, header, netlist, vdd, select, word, target, max_step, track=TRACK_MID):
    """DCO frequency at a search word and tracking code, mid-scale unless given.

    The ring's period is steady from its second cycle, so a few periods decide the trial.
    """
    band, fine = word >> 7, word & 0x7F
    stop = DCO_SEARCH_SETTLE + DCO_SEARCH_PERIODS / target
    levels = {f"band_sel{bit}": (select[band] >> bit) & 1 for bit in range(8)}
    levels.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(7)})
    levels.update({f"track{bit}": (track >> bit) & 1 for bit in range(7)})
    name = f"dco_{word:04d}" + ("" if track == TRACK_MID else f"_track{track}")
    lines = [f"* DCO at search word {word}",
             f".include {header}",
             f".include {netlist}",
             dco_clk_loads(netlist, SEARCH_LEFT_OUT, "dco_clk_rest", ground="0")[0],
             "vvdd vdd 0 {vdd}",
             f"ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})"]
    lines += [f"v{node} {node} 0 {level * vdd}" for node, level in levels.items()]
    lines += [f"xdco_core en {BUS_PORTS.replace(chr(10) + '+', '')} dco_clk vdd 0 dco_core",
              dco_clk_loads(netlist, SEARCH_LEFT_OUT, "dco_clk_rest", ground="0")[1],
              f".tran {max_step:.4g} {stop:.5e} 0 {max_step:.4g}",
              spicebench.OPTION_LINE,
              spicebench.control("run", ["set filetype=binary", f"write {name}.raw v(dco_clk)"], options=None)]
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text("\n".join(lines))
    _, _, cpu = spicebench.run_ngspice(run_dir, deck.name, outputs=[f"{name}.raw"])
    vectors = spicebench.read_raw(Path(run_dir) / f"{name}.raw")
    edges = measure.rising_edges(vectors["time"], vectors["v(dco_clk)"], vdd)
    edges = edges[edges > DCO_SEARCH_SETTLE]
    if len(edges) < 3:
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

def quiet_stimulus(vdd):
    """Pins of a logic that starts in hold: out of reset, no write and no go."""
    lines = [f"vrst_n rst_n 0 {vdd:g}", "vgo go 0 0", "vcfg_we cfg_we 0 0"]
    lines += [f"vcfg_addr{bit} cfg_addr{bit} 0 0" for bit in range(3)]
    lines += [f"vcfg_wdata{bit} cfg_wdata{bit} 0 0" for bit in range(16)]
    return lines


def source_edge(cycle, step_time=None, scale=1.0):
    """Start of the source's rise in reference cycle `cycle`, with a frequency step at step_time."""
    time = REFERENCE_DELAY + cycle * REFERENCE_PERIOD
    if step_time is None or time <= step_time:
        return time
    return step_time + (time - step_time) / scale


def point_name(direction, into_window):
    return f"{direction}_{into_window:g}".replace(".", "p")


def step_cases():
    """Every step run: name to (direction, periods into the window)."""
    return {point_name(direction, into): (direction, into) for direction in DIRECTIONS for into in STEP_POINTS}


def compile_hold_start(run_dir, word, frequency, frequency_80, tracking=False, ratio=MONITOR_RATIO,
                       threshold=MONITOR_THRESHOLD):
    """The logic for the monitor's decks: the cosim wrapper started locked at this word, in hold or
    tracking in its final gear.

    frequency and frequency_80 are the DCO's at the word with the tracking code at 64 and 80.
    """
    output = Path(run_dir) / ("tulvane_ctrl_tracking.vvp" if tracking else "tulvane_ctrl_hold.vvp")
    top = "tulvane_ctrl_cosim"
    command = ["iverilog", "-g2012", "-o", str(output), "-s", top, f"-P{top}.HOLD_START_WORD={word}",
               f"-P{top}.HOLD_START_TRACKING={int(tracking)}",
               f"-P{top}.HOLD_START_RATIO={ratio}", f"-P{top}.HOLD_START_THRESHOLD={threshold}",
               f"-P{top}.HOLD_START_FREQUENCY={frequency:.6e}", f"-P{top}.HOLD_START_FREQUENCY_80={frequency_80:.6e}"]
    result = subprocess.run(command + [str(source) for source in loopdeck.LOGIC_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog failed on the logic started in hold:\n{result.stderr}")
    return output


HOLD_START_LINE = re.compile(r"hold start: word (\d+), track (\d+), gear (\d+), lock ([01]), hold ([01])")


def hold_start_state(log_text, word, tracking=False):
    """(track code, gear) from the wrapper's line; the start must end locked at the word, in hold or,
    when tracking, out of hold in the final gear."""
    if "hold start: no lock" in log_text:
        raise BenchError("the logic started in hold never locked")
    found = HOLD_START_LINE.findall(log_text)
    if len(found) != 1:
        raise BenchError(f"expected one hold-start line in the log, found {len(found)}")
    started_word, track, gear, lock, hold = (int(value) for value in found[0])
    if started_word != word or not lock or hold == tracking or (tracking and gear != FINAL_GEAR):
        wanted = f"tracking in gear {FINAL_GEAR}" if tracking else "in hold"
        raise BenchError(f"hold start ended at word {started_word}, lock {lock}, hold {hold}, gear {gear}, not at "
                         f"word {word} locked and {wanted}")
    return track, gear


def stop_on_flag(deck, vdd):
    """Let the deck's run end once mon_flag has risen, since nothing after the flag is judged."""
    text = Path(deck).read_text()
    if "\nrun\n" not in text:
        raise BenchError(f"{deck} has no run command")
    Path(deck).write_text(text.replace("\nrun\n", f"\nstop when v(mon_flag) > {0.8 * vdd:.3f}\nrun\n", 1))


def run_case(case, run_dir, header, netlist, vdd, logic, word, max_step):
    """One run: 'locked' on the whole loop, or a step point or 'stopped' on the monitor's blocks.

    Each run has a folder of its own, since every ngspice start copies the kit's .spiceinit there.
    """
    run_dir = Path(run_dir) / case
    run_dir.mkdir(parents=True, exist_ok=True)
    logic = Path(shutil.copy(logic, run_dir))
    saved_logic = ["ref_clk", "run", "track_mode", "window", "count_clear"]
    if case == "locked":
        stop = source_edge(HOLD_WINDOW + LOCKED_WINDOWS * WINDOW_SPACING - 0.5) + 5e-9
        deck = loopdeck.write_deck(
            run_dir, case, header, netlist, logic, quiet_stimulus(vdd), stop, max_step,
            loopdeck.saves(logic=saved_logic + ["fast"], analog=["en", "dco_clk"]),
            f"Tulvane at N = {MONITOR_RATIO} started locked in the final gear, output buffer's input gates alone",
            analog=locked_analog(dco_clk_loads(netlist, ["out_buffer"], "dco_clk_out")))
        raw, cpu = loopdeck.run_raw(run_dir, deck)
        text = deck.with_suffix(".log").read_text(errors="replace")
        return raw, cpu, {"stop": stop, "hold_start": hold_start_state(text, word, tracking=True)}

    saved = loopdeck.saves(logic=saved_logic, analog=["en", "dco_clk"])
    small_loads = dco_clk_loads(netlist, SMALL_LEFT_OUT, "dco_clk_rest")
    # the read of the window after the one stepped, and the flag's delay after it
    last_read = HOLD_WINDOW + 2 * WINDOW_SPACING - 0.5
    if case == "stopped":
        event = source_edge(HOLD_WINDOW + STOP_INTO_WINDOW)
        stop = source_edge(last_read - WINDOW_SPACING) + 5e-9
        deck = loopdeck.write_deck(
            run_dir, case, header, netlist, logic, quiet_stimulus(vdd), stop, max_step, saved,
            f"Tulvane monitor in hold, DCO stopped at {event * 1e9:.1f} ns", analog=small_analog(vdd, stop, small_loads, event))
    else:
        direction, into = step_cases()[case]
        scale = DIRECTIONS[direction]
        event = source_edge(HOLD_WINDOW + into)
        stop = source_edge(last_read, event, scale) + 5e-9
        deck = loopdeck.write_deck(
            run_dir, case, header, netlist, logic, quiet_stimulus(vdd), stop, max_step, saved,
            f"Tulvane monitor in hold, reference {direction} 5 % at {event * 1e9:.1f} ns, {into:g} periods "
            "into a window", reference_line=loopdeck.reference(REFERENCE_DELAY, event, step_scale=scale),
            analog=small_analog(vdd, stop, small_loads))
    stop_on_flag(deck, vdd)
    raw = deck.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    _, text, cpu = spicebench.run_ngspice(run_dir, deck.name, outputs=[raw.name])
    return raw, cpu, {"stop": stop, "event": event, "hold_start": hold_start_state(text, word)}


def node(vectors, name):
    for key in (f"v({name})", f"v(xtulvane.{name})", f"v(xtulvane.xanalog.{name})"):
        if key in vectors:
            return vectors[key]
    raise KeyError(name)


def window_opens(time, window, vdd):
    return measure.rising_edges(time, window, vdd)


def evaluate(case, vectors, vdd, info):
    time = vectors["time"]
    reference_rising = measure.rising_edges(time, node(vectors, "ref_clk"), vdd)
    reference_falling = measure.falling_edges(time, node(vectors, "ref_clk"), vdd)
    count_bits = [vectors[f"v(xtulvane.count{bit})"] for bit in range(9)]
    # the window before the ring started was read as 8N by the logic, so it is left out
    reads = window_counts(time, node(vectors, "window"), count_bits, reference_falling, vdd,
                          after=source_edge(HOLD_WINDOW))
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

    # the window the event lies in opened on the source's rise of cycle HOLD_WINDOW
    opens = window_opens(time, node(vectors, "window"), vdd)
    planned = source_edge(HOLD_WINDOW)
    if not len(opens) or not np.any(np.abs(opens - planned - 1.5e-9) < 1.5e-9):
        raise BenchError(f"{case}: no window opened within 3 ns after the source's edge at {planned * 1e9:.1f} ns")
    enabled = measure.rising_edges(time, node(vectors, "en"), vdd)
    if not len(enabled) or enabled[0] > planned - REFERENCE_PERIOD / 2:
        raise BenchError(f"{case}: the ring did not start before the window of the event")

    lock_at_event = measure.sample_digital(time, node(vectors, "lock"), vdd, [info["event"]])[0]
    if not lock_at_event:
        raise BenchError(f"{case}: no lock when the reference stepped or the DCO stopped")

    # hold keeps the code still from the start
    held = reference_falling[reference_falling < time[-1] - 1e-9] - 1e-9
    track = loopdeck.bus_at(vectors, "track", 7, vdd, held)
    figures[f"{case}_track_span"] = int(track.max() - track.min())
    cycles = detect_cycles(info["event"], flags, reference_rising)
    if case == "stopped":
        figures["stopped_flagged"] = int(len(flags) > 0 and flags[0] > info["event"])
        figures["stopped_detect_cycles"] = cycles
        return figures
    figures[f"{case}_detect_cycles"] = cycles
    figures[f"{case}_flag_window"] = int(np.sum((opens > planned) & (opens < flags[0]))) - 1
    return figures


def worst_point(detects):
    """The slowest detection: (cycles, direction, periods into the window) from {(direction, into): cycles}."""
    if not detects:
        raise BenchError("no step point was judged")
    (direction, into), cycles = max(detects.items(), key=lambda item: (item[1], item[0][0], item[0][1]))
    return cycles, direction, into


def detection_bound(points):
    """Upper bound of the detection over the spacing, from one direction's points {into: (cycles, window)}.

    window is 0 when the stepped window flagged and 1 when the next one did. The count of the stepped
    window moves one way with the point, so between the last point flagged in its own window and the
    first flagged in the next, the detection is below the latter's plus the points' distance.
    """
    if not points:
        raise BenchError("no step point to bound the detection")
    if any(window not in (0, 1) for _, window in points.values()):
        raise BenchError("a step point flagged neither in its window nor in the next")
    bound = max(cycles for cycles, _ in points.values())
    previous = None
    for into in sorted(points):
        cycles, window = points[into]
        if window == 1 and (previous is None or points[previous][1] == 0):
            bound = max(bound, cycles + into - (previous or 0.0))
        previous = into
    return bound


def expand_cases(text):
    cases = []
    for case in (case for case in text.split(",") if case):
        if case == "points":
            cases += list(step_cases())
        elif case in ("locked", "stopped") or case in step_cases():
            cases.append(case)
        else:
            raise BenchError(f"unknown case {case}")
    return list(dict.fromkeys(cases))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicebench.CORNERS), default="typical",
                        help="outside signoff only; signoff gives its own corner")
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--word", type=lambda text: int(text, 0), default=None,
                        help="warm word {band, fine}; without it a search of the DCO alone finds it")
    parser.add_argument("--cases", default="locked,points,stopped",
                        help="locked, stopped, points (every step point) or step points such as up_1p5")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    cases = expand_cases(arguments.cases)

    start = spicebench.children_cpu()
    run_dir = spicebench.run_folder("monitor", arguments.run_dir)
    header, netlist, vdd = spicebench.setup(run_dir, arguments.corner, BLOCKS)
    table = loopdeck.band_table(run_dir)
    max_step = REFERENCE_PERIOD / MONITOR_RATIO / STEPS_PER_CYCLE

    word = arguments.word
    if word is None:
        word, _ = dco_search(run_dir, header, netlist, vdd, table, MONITOR_RATIO, max_step)
    if not 0 < word < 0x3FF:
        raise BenchError(f"warm word {word} outside the search word's range")
    print(f"# warm word {word:010b} (band {word >> 7}, fine {word & 0x7F})")
    searched = spicebench.children_cpu()
    select = {band: code for code, band in table.items()}
    target = MONITOR_RATIO / REFERENCE_PERIOD
    frequencies = [dco_trial(run_dir, header, netlist, vdd, select, word, target, max_step, track)
                   for track in (TRACK_MID, TRACK_MID + 16)]
    print(f"# DCO at the word: {frequencies[0] / 1e6:.2f} MHz at track 64, {frequencies[1] / 1e6:.2f} MHz at 80")
    held = compile_hold_start(run_dir, word, *frequencies)
    tracking = compile_hold_start(run_dir, word, *frequencies, tracking=True) if "locked" in cases else None
    logic = {case: tracking if case == "locked" else held for case in cases}

    # the whole loop first, as it takes longest; each run in a process of its own, so that each
    # counts only its own ngspice's CPU time
    order = sorted(cases, key=lambda case: case != "locked")
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        runs = {case: pool.submit(run_case, case, run_dir, header, netlist, vdd, logic[case], word, max_step)
                for case in order}
        results = {case: run.result() for case, run in runs.items()}

    figures = {"warm_word": word,
               "search_cpu_seconds": searched - start}
    detects = {}
    for case in order:
        raw, cpu, info = results[case]
        vectors = spicebench.read_raw(raw)
        figures.update(evaluate(case, vectors, vdd, info))
        figures[f"{case}_cpu_seconds"] = cpu
        figures[f"{case}_cpu_seconds_per_period"] = cpu / (vectors["time"][-1] / REFERENCE_PERIOD)
        if "hold_start" in info:
            figures[f"{case}_held_track"], figures[f"{case}_held_gear"] = info["hold_start"]
        if case in step_cases():
            detects[step_cases()[case]] = figures[f"{case}_detect_cycles"]

    for (direction, into), cycles in sorted(detects.items(), key=lambda item: (item[0][1], item[0][0])):
        window = figures[f"{point_name(direction, into)}_flag_window"]
        print(f"# step {direction:4s} {into:4.1f} periods into the window: flag at the read of window "
              f"{window}, {cycles:5.2f} cycles after the step")
    if detects:
        figures["detect_cycles"] = max(detection_bound({
            into: (cycles, figures[f"{point_name(direction, into)}_flag_window"])
            for (step, into), cycles in detects.items() if step == direction}) for direction in DIRECTIONS
            if any(step == direction for step, _ in detects))
        cycles, direction, into = worst_point(detects)
        figures["detect_measured_worst_cycles"] = cycles
        figures["detect_worst_into_window"] = into
        figures["detect_worst_step_percent"] = round((DIRECTIONS[direction] - 1) * 100, 3)
    end = spicebench.children_cpu()
    figures["cpu_seconds"] = end - start
    spicebench.print_figures({name: figures[name] for name in sorted(figures, key=lambda name: (
        name not in ("margin_counts", "detect_cycles", "stopped_flagged", "cpu_seconds"), name))})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rawfile.RawFileError, KeyError, ValueError) as error:
        print(f"monitor: {error}", file=sys.stderr)
        sys.exit(2)

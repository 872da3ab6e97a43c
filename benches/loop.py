#!/usr/bin/env python3
"""Loop bench: a warm start and a reference phase step on transistors, compared with the loop model."""

import argparse
import json
import os
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise as blocks  # noqa: E402
import loopdeck  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicebench  # noqa: E402
from dco_core_tune import band_select  # noqa: E402
from loopdeck import CTRL, OUT_EN, RATIO, REFERENCE_DELAY, REFERENCE_PERIOD, WARM, WARM_START  # noqa: E402
from spicebench import BLOCKS, BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT))
from model.dco import BANDS, DcoTable, TableError  # noqa: E402
from model.figures import search_residual  # noqa: E402
from model.loop import replayed_step_response, replayed_warm_start, start_loop  # noqa: E402

# the ratio that stresses each corner: 900 MHz where the ring is slowest, 450 MHz elsewhere
CORNER_RATIOS = {"typical": 9, "slow": 18, "fast": 9}
PROCESS_CORNERS = {"tt": "typical", "ss": "slow", "ff": "fast"}
SWEEP_RATIOS = (9, 13, 18)

STEP = 100e-12
STEPS_PER_CYCLE = 50
FINE_STEPS_PER_CYCLE = 200
MEASURED_PERIODS = 10

# phase error band that counts as settled: half the static phase error limit
SETTLE_BAND = 30e-12
SETTLE_MARGIN = 2
# the reference steps once lock has been high this many periods, and the run allows the transistors
# this many periods more than the model to lock
LOCK_HOLD = 2
LOCK_MARGIN = 4
MODEL_TAIL = 40

# reference cycles of the stimulus; the logic leaves reset two reference edges after rst_n, so the
# first write goes in cycle 3
RESET_CYCLE = 1
WRITE_CYCLES = {RATIO: 3, WARM: 4, CTRL: 5}
GO_CYCLE = 5
GO_AT = 0.25


# a corner's transistor run that would pass this takes the specification's two-run form
RUN_LIMIT_SECONDS = 30 * 60


# measurements

def phase_error_sequence(reference_edges, divided_edges, first, last=None):
    """Divided edge less reference edge at each reference edge from `first` (s) to `last`.

    Returns (reference edge times, phase errors). A reference edge with no divided edge within half
    a period is an error, since the loop then did not run through it.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.ndim != 1 or reference_edges.size < 2:
        raise ValueError("need at least two reference edges")
    errors = measure.phase_errors(reference_edges, divided_edges)
    end = reference_edges[-1] if last is None else last
    window = (reference_edges >= first) & (reference_edges <= end)
    if not np.any(window):
        raise ValueError("no reference edge in the window")
    if np.any(np.isnan(errors[window])):
        missing = reference_edges[window][np.isnan(errors[window])][0]
        raise ValueError(f"no divided edge near the reference edge at {missing * 1e9:.2f} ns")
    return reference_edges[window], errors[window]


def step_index(reference_edges, step, period=REFERENCE_PERIOD, tolerance=0.3):
    """Index of the reference edge that ends the one period stretched by the step.

    Exactly one period may differ from `period` by more than tolerance * |step|, and it must differ by
    the step within that, so a step that is missing, doubled or of the wrong sign fails.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    if step == 0:
        raise ValueError("the step must not be zero")
    if reference_edges.ndim != 1 or reference_edges.size < 2:
        raise ValueError("need at least two reference edges")
    stretch = np.diff(reference_edges) - period
    odd = np.flatnonzero(np.abs(stretch) > tolerance * abs(step))
    if odd.size != 1:
        raise ValueError(f"{odd.size} reference periods are off by more than {tolerance:.0%} of the step, not one")
    if abs(stretch[odd[0]] - step) > tolerance * abs(step):
        raise ValueError(f"the reference period at the step grew by {stretch[odd[0]] * 1e12:.1f} ps, "
                         f"not by the step of {step * 1e12:.1f} ps")
    return int(odd[0]) + 1


def align_step(transistor, transistor_step, model, model_step, minimum=5):
    """Both responses from their first stepped period on, cut to the shorter one."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if not (0 <= transistor_step < transistor.size and 0 <= model_step < model.size):
        raise ValueError("a step index lies outside its response")
    after_transistor = transistor[transistor_step:]
    after_model = model[model_step:]
    length = min(after_transistor.size, after_model.size)
    if length < minimum:
        raise ValueError(f"only {length} periods after the step, need {minimum}")
    return after_transistor[:length], after_model[:length]


def model_error_pct(transistor, model, step):
    """RMS of model less transistor phase error, in percent of the step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.ndim != 1 or transistor.size == 0:
        raise ValueError("need two responses of equal, non-zero length")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("a response holds NaN or infinity")
    if step == 0 or not np.isfinite(step):
        raise ValueError("the step must be finite and not zero")
    return float(100 * np.sqrt(np.mean((model - transistor) ** 2)) / abs(step))


def settle_periods(errors, band=SETTLE_BAND):
    """Periods until the phase error stays inside +-band to the end; None when the last one is outside."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("need a finite, non-empty phase error sequence")
    outside = np.flatnonzero(np.abs(errors) > band)
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1]) + 1


def measurement_windows(edges, fine_start, step_entry, periods=MEASURED_PERIODS):
    """Edge indices of the phase window and of the fine window, each `periods` periods long.

    The fine window is the run's last periods. The phase window is the last periods that end before
    the fine steps start, all after the step, and the fine window's first edge follows its last.
    Returns (phase window edge indices, fine window edge indices), periods + 1 of each.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("need at least two finite, rising edges")
    if not np.isfinite(fine_start):
        raise ValueError("the fine steps have no start")
    fine_first = edges.size - 1 - periods
    if fine_first < 0:
        raise ValueError(f"only {edges.size - 1} periods in the run, need {periods} for the fine window")
    if edges[fine_first] < fine_start:
        raise ValueError(f"the fine window starts at {edges[fine_first] * 1e9:.2f} ns, before the fine steps "
                         f"at {fine_start * 1e9:.2f} ns")
    phase_last = int(np.searchsorted(edges, fine_start)) - 1
    if phase_last != fine_first - 1:
        raise ValueError(f"{fine_first - 1 - phase_last} periods lie between the phase window and the fine window")
    phase_first = phase_last - periods
    if phase_first < step_entry:
        raise ValueError(f"fewer than {periods} periods between the step and the fine window")
    return np.arange(phase_first, phase_last + 1), np.arange(fine_first, edges.size)


def worst_abs(values):
    """The value of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("need finite values to pick from")
    return max(values, key=abs)


def worst_figures(results):
    """The worst of each figure over several runs: lowest lock, largest deviation, flags and error."""
    if not results:
        raise ValueError("no runs to pick from")
    names = ("locked", "det_period_pp_ps", "static_phase_error_ps", "monitor_flags", "model_error_pct")
    missing = [(index, name) for index, result in enumerate(results) for name in names if name not in result]
    if missing:
        raise ValueError(f"run {missing[0][0]} has no {missing[0][1]}")
    return {"locked": min(result["locked"] for result in results),
            "det_period_pp_ps": max(result["det_period_pp_ps"] for result in results),
            "static_phase_error_ps": worst_abs(result["static_phase_error_ps"] for result in results),
            "monitor_flags": max(result["monitor_flags"] for result in results),
            "model_error_pct": max(result["model_error_pct"] for result in results)}


# characterisation at the corner

def nominal_band(fastest, slowest, track_lsb_pct):
    """A band of the model's table from its edges alone, the fine bits binary-weighted in period."""
    if not (0 < slowest < fastest):
        raise ValueError(f"band edges {fastest:.4g} and {slowest:.4g} Hz are not a falling range")
    first, last = 1 / fastest, 1 / slowest
    fines = blocks.carry_fines() + [blocks.FINE_LAST]
    frequencies = {fine: 1 / (first + (last - first) * fine / blocks.FINE_LAST) for fine in fines}
    return blocks.band_entry(frequencies, track_lsb_pct)


def local_table(band_edges, band, fine, here, track_lsb_pct, corner):
    """The table from the band edges, scaled in the preset word's band to the frequency measured there."""
    bands = []
    for index in range(BANDS):
        entry = nominal_band(*band_edges[index], track_lsb_pct)
        bands.append(entry)
    table = DcoTable(bands, "band edges", corner)
    factor = here / table.frequency(band << blocks.FINE_BITS | fine)
    bands[band] = dict(bands[band], fine0_mhz=bands[band]["fine0_mhz"] * factor,
                       fine127_mhz=bands[band]["fine127_mhz"] * factor)
    return DcoTable(bands, "band edges, scaled at the preset word", corner)


def characterise(run_dir, header, netlist, vdd, ratio, corner):
    """Band edges, then the preset word and the DCO's frequency and gains around it.

    Returns (table, word, figures).
    """
    logic_select = {band: code for code, band in loopdeck.band_table(run_dir).items()}
    if any(band_select(band) != logic_select[band] for band in range(BANDS)):
        raise BenchError("the DCO runs would drive band_sel otherwise than the logic does")
    mid = blocks.TRACK_MID

    band_edges = blocks.band_edges(run_dir, header, netlist, vdd)
    table = DcoTable([nominal_band(*band_edges[band], 0.05) for band in range(BANDS)], "band edges", corner)
    word, _ = search_residual(table, ratio)
    band, fine = word >> blocks.FINE_BITS, word & blocks.FINE_LAST
    if word in (0, (BANDS << blocks.FINE_BITS) - 1):
        raise BenchError(f"N = {ratio} lies outside the DCO's range at this corner")

    # the gain near the word: the tracking bank either side, the word and its next fine code
    track_lsb_pct, _, _ = blocks.tracking_gain(run_dir, header, netlist, vdd, band, fine, table.frequency(word))
    near = [(band, fine, mid), (band, min(fine + 1, blocks.FINE_LAST), mid)]
    loads = blocks.dco_clock_loads(Path(netlist).read_text())
    measured = blocks.dco_runs(run_dir, "dco_near", header, netlist, vdd, near,
                               [1.15 / table.frequency(word)] * len(near), loads)
    here = measured[near[0]]
    table = local_table(band_edges, band, fine, here, track_lsb_pct, corner)
    word, place = search_residual(table, ratio)

    figures = {"dco_fastest_mhz": band_edges[0][0] / 1e6,
               "dco_slowest_mhz": band_edges[BANDS - 1][1] / 1e6,
               "preset_word": word,
               "preset_band": word >> blocks.FINE_BITS,
               "preset_fine": word & blocks.FINE_LAST,
               "preset_place": place,
               "dco_at_preset_mhz": table.frequency(word) / 1e6,
               "fine_lsb_pct": 100 * (here - measured[near[1]]) / here,
               "track_lsb_pct": track_lsb_pct}
    return table, word, figures


# the model on the same start and step

def model_warm_start(table, ratio, word, restart_error, step=0.0, step_entry=None, entries=60):
    """The model's warm start, one entry a reference period from the first decision after the restart.

    The reference is late by `step` from entry step_entry on. Returns a dict of arrays (cycle, phase,
    gear, track, lock, mon_flag) and the cycle of the restart edge, counted as the deck counts them.
    """
    loop = start_loop(table, ratio, restart_error, idle=GO_CYCLE)
    loop.logic.warm = True
    loop.logic.warm_word = word
    loop.go(ratio, GO_AT)
    record = {name: [] for name in ("cycle", "phase", "gear", "track", "lock", "mon_flag")}
    restart = None
    for _ in range(entries + 40):
        late = step_entry is not None and len(record["phase"]) >= step_entry
        loop.step(step if late else 0.0)
        phase = loop.trace["phase"][-1]
        if not record["phase"] and not np.isfinite(phase):
            restart = loop.trace["period"][-1]
            continue
        for name in ("phase", "gear", "track", "lock", "mon_flag"):
            record[name].append(loop.trace[name][-1])
        record["cycle"].append(loop.trace["period"][-1])
        if len(record["phase"]) == entries:
            break
    if len(record["phase"]) < entries or restart is None:
        raise BenchError("the model's warm start never restarted the ring")
    return {name: np.asarray(values) for name, values in record.items()}, restart


def detector_decisions(time, fast, reference_falling, edges, vdd, setup=0.3e-9):
    """The detector's fast at each decision, sampled just before the falling reference edge that takes it."""
    edges = np.asarray(edges, dtype=float)
    reference_falling = np.asarray(reference_falling, dtype=float)
    following = np.searchsorted(reference_falling, edges)
    if edges.size == 0 or following[-1] >= reference_falling.size:
        raise ValueError("a decision has no falling reference edge after it")
    taken = reference_falling[following]
    if np.any(taken - edges > REFERENCE_PERIOD / 2 + 1e-9):
        raise ValueError("a falling reference edge is missing after a decision")
    return measure.sample_digital(time, fast, vdd, taken - setup), taken


def check_replay(loop, track):
    """The replayed logic's tracking code at each decision against the transistors' track bus."""
    decided = np.flatnonzero(np.isfinite(np.asarray(loop.trace["phase"], dtype=float)))
    replayed = np.asarray(loop.trace["track"])[decided]
    track = np.asarray(track)
    if replayed.size != track.size:
        raise BenchError(f"the replay made {replayed.size} decisions, the transistors {track.size}")
    differ = np.flatnonzero(replayed != track)
    if differ.size:
        raise BenchError(f"the replayed logic sets tracking code {replayed[differ[0]]} at decision {differ[0]}, "
                         f"the transistors' logic {track[differ[0]]}")
    return np.asarray(loop.trace["gear"])[decided]


def lock_entry(locks):
    """The entry from which the lock flag stays high to the end; None when it is low at the end."""
    locks = np.asarray(locks, dtype=bool)
    if locks.size == 0 or not locks[-1]:
        return None
    low = np.flatnonzero(~locks)
    return 0 if low.size == 0 else int(low[-1]) + 1


def plan_run(table, ratio, word, restart_error, step=STEP):
    """Where the model locks and settles from the step that follows its lock, for the run's length.

    Returns (restart cycle, lock entry, step entry, settle periods or None).
    """
    free, restart = model_warm_start(table, ratio, word, restart_error, entries=MODEL_TAIL)
    locked = lock_entry(free["lock"])
    if locked is None:
        raise BenchError(f"the model does not lock from the warm start at N = {ratio}")
    entry = locked + LOCK_HOLD + 1
    response, _ = model_warm_start(table, ratio, word, restart_error, step, entry, entry + MODEL_TAIL)
    return restart, locked, entry, settle_periods(response["phase"][entry:])


# the transistor run

LOCKED_REFERENCE = """* reference source whose delay steps once lock has been high for `hold` reference periods
.subckt reference_source_locked ref_in lock vss amp=0.8 edge=1.5n delay=0 step_delay=0 hold=2 vdd=1.2
* lock time, reset whenever lock is low
Blocked vss locked I = v(lock) > {vdd / 2} ? 1e-12 / (20e-9 * {hold}) : -1e-12 * v(locked) / 100e-12
Clocked locked vss 1p
* the step, taken in the flat low stretch of the wave and then held
Bstep vss stepped I = v(locked) > 1 && v(cycle) > 0.65 && v(cycle) < 0.85 ? 1e-12 * (1 - v(stepped)) / 200e-12 : 0
Cstep stepped vss 1p
Bphase phase vss V = time < {delay} ? 0 : (time - {delay} - v(stepped) * {step_delay}) / 20e-9
Bcycle cycle vss V = v(phase) - floor(v(phase))
Bopen open vss V = time < {delay} ? 0
+ : {amp} * (v(cycle) < 0.5 ? min(1, v(cycle) * {20e-9 / edge}) : max(0, 1 - (v(cycle) - 0.5) * {20e-9 / edge}))
Rsource open ref_in 50
Cpad ref_in vss 2p
.ends reference_source_locked
"""


def stimulus(vdd, ratio, word):
    writes = [(WRITE_CYCLES[RATIO], RATIO, ratio),
              (WRITE_CYCLES[WARM], WARM, word),
              (WRITE_CYCLES[CTRL], CTRL, OUT_EN | WARM_START)]
    return loopdeck.stimulus(vdd, writes, [GO_CYCLE], RESET_CYCLE)


def source_rise(cycle):
    return REFERENCE_DELAY + cycle * REFERENCE_PERIOD


def last_run_entry(step_entry, model_settle):
    """The run's last entry: the step, its settling on the model with margins, then two windows of ten."""
    settle = MODEL_TAIL // 2 if model_settle is None else model_settle
    if not (0 <= step_entry and 0 <= settle <= MODEL_TAIL):
        raise BenchError(f"a step at entry {step_entry} settled after {settle} periods cannot be planned")
    return step_entry + settle + SETTLE_MARGIN + LOCK_MARGIN + 2 * MEASURED_PERIODS


def fine_start_time(stop_time):
    """Start of the fine steps, just before the first edge of the last ten periods."""
    # the stop time lies 8 ns after the last source edge
    return stop_time - MEASURED_PERIODS * REFERENCE_PERIOD - 10e-9


def transistor_run(run_dir, header, netlist, vdd, logic, ratio, word, step, stop_time, frequency):
    max_step = 1 / frequency / STEPS_PER_CYCLE
    fine_start = fine_start_time(stop_time)
    # ngspice takes about 21 steps a cycle of the fine-step sines
    fine_frequency = frequency * FINE_STEPS_PER_CYCLE / 20
    deck = loopdeck.write_deck(
        run_dir, "loop", header, netlist, logic, stimulus(vdd, ratio, word), stop_time, max_step,
        loopdeck.saves(), f"Tulvane warm start at N = {ratio}, reference {step * 1e12:+.0f} ps after lock",
        reference_line=(f"xreference ref_in lock 0 reference_source_locked delay={REFERENCE_DELAY:.5e} "
                        f"step_delay={step:.5e} hold={LOCK_HOLD} vdd={vdd}"),
        extra_lines=[LOCKED_REFERENCE] + loopdeck.fine_steps(fine_start, fine_frequency))
    vectors, cpu_seconds = loopdeck.run(run_dir, deck)
    return vectors, cpu_seconds, fine_start


def node(vectors, name):
    for key in (f"v({name})", f"v(xtulvane.{name})", f"v(xtulvane.xanalog.{name})"):
        if key in vectors:
            return vectors[key]
    raise BenchError(f"the raw file has no {name}")


def evaluate(vectors, vdd, ratio, step, go_time, fine_start):
    """The transistor run's figures and its phase error sequence from the first decision."""
    time = vectors["time"]
    reference_rising = measure.rising_edges(time, node(vectors, "ref_clk"), vdd)
    compare = measure.rising_edges(time, node(vectors, "ref_cmp"), vdd)
    divided = measure.rising_edges(time, node(vectors, "div_clk"), vdd)
    dco = measure.rising_edges(time, node(vectors, "dco_clk"), vdd)
    enable = measure.rising_edges(time, node(vectors, "en"), vdd)
    figures = {}

    # restart of the warm start
    restarts = enable[enable > go_time]
    if restarts.size == 0:
        raise BenchError("the ring never restarted after go")
    start = restarts[0]
    restart_edge = reference_rising[reference_rising <= start]
    if restart_edge.size == 0:
        raise BenchError("no reference edge before the restart")
    restart_edge = restart_edge[-1]
    restart_cycle = int(round((restart_edge - REFERENCE_DELAY) / REFERENCE_PERIOD))
    # the run to the first divided edge, which comes about a period after the restart
    restart_error = measure.restart_error(restart_edge, start, start + 1.5 * REFERENCE_PERIOD, compare, divided,
                                          dco, ratio)
    if not np.isfinite(restart_error):
        raise BenchError("no divided edge in the first period after the restart")
    figures["restart_cycle"] = restart_cycle
    figures["restart_error_ps"] = restart_error * 1e12

    # phase error of every decision, entry 0 at the edge after the restart edge's replica
    decided = compare[(compare > start + REFERENCE_PERIOD / 2) & (compare < time[-1] - 3e-9)]
    edges, phase = phase_error_sequence(decided, divided, decided[0])

    # lock and tracking code at each decision; lock is set on the falling edge before, so entry i's
    # sample is the model's entry i - 1
    lock = measure.sample_digital(time, node(vectors, "lock"), vdd, edges + 5e-9)
    locked = lock_entry(lock)
    if locked is not None:
        figures["lock_entry"] = locked - 1
    reference_after_go = reference_rising[(reference_rising > go_time) & (reference_rising < time[-1] - 6e-9)]
    cycles = measure.lock_cycles(reference_after_go, measure.sample_digital(
        time, node(vectors, "lock"), vdd, reference_after_go + 5e-9), go_time)
    if cycles is not None:
        figures["lock_cycles"] = cycles
    track = loopdeck.bus_at(vectors, "track", 7, vdd, np.minimum(edges + 8e-9, time[-1]))
    flags = measure.rising_edges(time, node(vectors, "mon_flag"), vdd)
    figures["monitor_flags"] = int(np.sum(flags > go_time))

    # without lock the reference never steps, and only the figures above stand
    if locked is None:
        figures["locked"] = 0
        return figures, phase, track, restart_error, edges
    entry = step_index(edges, step)
    figures["step_entry"] = entry
    held_before_step = locked <= entry

    # phase window, then fine window
    # The phase is judged on the ten periods before the fine steps. Those shift the ring's integrated
    # frequency by a few hundredths of a percent, which the loop in its slowest gear follows only as a
    # phase drift of several ps a period that the circuit at its normal step does not have.
    phase_window, fine_window = measurement_windows(edges, fine_start, entry)
    judged = phase[phase_window[1:]]
    settle = settle_periods(phase[entry:phase_window[-1] + 1])
    figures["settle_periods"] = -1 if settle is None else settle
    figures["locked"] = int(held_before_step and np.all(np.abs(judged) <= SETTLE_BAND))
    figures["static_phase_error_ps"] = measure.static_phase_error(
        decided, divided, edges[phase_window[1]], edges[phase_window[-1]]) * 1e12
    settled_edges = measure.between(dco, edges[phase_window[0]], edges[phase_window[-1]])
    figures["dco_mhz"] = measure.frequency(settled_edges) / 1e6
    figures["track_code_min"] = int(track[phase_window[1:]].min())
    figures["track_code_max"] = int(track[phase_window[1:]].max())
    figures["phase_window_start_ns"] = edges[phase_window[0]] * 1e9
    figures["phase_window_end_ns"] = edges[phase_window[-1]] * 1e9
    figures["phase_window_first_entry"] = int(phase_window[1])

    fine_edges = measure.between(dco, edges[fine_window[0]], edges[fine_window[-1]])
    figures["det_period_pp_ps"] = measure.period_deviation_pp(fine_edges) * 1e12
    figures["fine_window_start_ns"] = edges[fine_window[0]] * 1e9
    figures["fine_window_end_ns"] = edges[fine_window[-1]] * 1e9
    figures["fine_window_first_entry"] = int(fine_window[1])
    points = np.sum((time >= edges[fine_window[0]]) & (time <= edges[fine_window[-1]]))
    figures["fine_steps_per_dco_cycle"] = points / (fine_edges.size - 1)
    if figures["fine_steps_per_dco_cycle"] < 0.9 * FINE_STEPS_PER_CYCLE:
        raise BenchError(f"only {figures['fine_steps_per_dco_cycle']:.0f} time steps a DCO cycle in the last "
                         f"ten periods, not {FINE_STEPS_PER_CYCLE}")
    return figures, phase, track, restart_error, edges


# the bench

def corner_of(arguments):
    process = os.environ.get("SIGNOFF_PROCESS")
    if spicebench.in_signoff():
        if process not in PROCESS_CORNERS:
            raise BenchError(f"signoff gave the process {process!r}, which has no loop corner")
        return PROCESS_CORNERS[process]
    return arguments.corner


def bench(corner, ratio, run_dir, step=STEP, reuse=False):
    """Characterise, plan the step on the model, run the transistors and compare.

    With reuse, the table, plan and raw file of an earlier run in run_dir are read instead.
    """
    started = clock.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    plan_path = run_dir / "plan.json"
    if reuse:
        plan = json.loads(plan_path.read_text())
        table = DcoTable.load(run_dir / "dco_table.json")
        vdd = plan["vdd"]
        vectors = rawfile.read_raw(run_dir / "loop.raw")
        figures = plan["figures"]
        step, ratio = plan["step"], plan["ratio"]
    else:
        header, netlist, vdd = spicebench.setup(run_dir, corner, BLOCKS)
        logic = loopdeck.compile_logic(run_dir)

        table, word, figures = characterise(run_dir, header, netlist, vdd, ratio, corner)
        table.save(run_dir / "dco_table.json")
        print(f"# preset word {word:010b} (band {word >> 7}, fine {word & 0x7F}), "
              f"{figures['dco_at_preset_mhz']:.2f} MHz at tracking code 64")

        restart_cycle, model_lock, step_entry, model_settle = plan_run(table, ratio, word, 0.0, step)
        last_entry = last_run_entry(step_entry, model_settle)
        print(f"# model: restart at cycle {restart_cycle}, lock at entry {model_lock}, step at entry "
              f"{step_entry}, settled {model_settle} periods later")
        figures.update({"model_settle_periods": -1 if model_settle is None else model_settle,
                        "step_ps": step * 1e12, "ratio": ratio})
        plan = {"vdd": vdd, "step": step, "ratio": ratio, "word": word,
                "stop_time": source_rise(restart_cycle + 1 + last_entry) + 8e-9,
                "go_time": loopdeck.cycle_middle(GO_CYCLE), "figures": figures}
        plan_path.write_text(json.dumps(plan, indent=1) + "\n")

        vectors, deck_seconds, plan["fine_start"] = transistor_run(
            run_dir, header, netlist, vdd, logic, ratio, word, step, plan["stop_time"], table.frequency(word))
        figures["deck_cpu_seconds"] = deck_seconds
        plan_path.write_text(json.dumps(plan, indent=1) + "\n")
    word = plan["word"]
    fine_start = plan.get("fine_start", fine_start_time(plan["stop_time"]))
    measured, phase, track, restart_error, edges = evaluate(vectors, vdd, ratio, step, plan["go_time"], fine_start)
    figures.update(measured)
    if "step_entry" not in measured:
        return finish(figures, plan, plan_path, before, started, reuse)

    # the model from the transistors' state at the step: their decisions replayed through the logic up
    # to it and the DCO's phase error set to theirs at the last one. A bang-bang loop's path before the
    # step turns on sub-LSB details, so a model that only starts as they did compares another path.
    entry = measured["step_entry"]
    time = vectors["time"]
    falling = measure.falling_edges(time, node(vectors, "ref_clk"), vdd)
    complete = int(np.sum(falling + 2e-9 < time[-1]))
    taken_edges = edges[:int(np.searchsorted(edges, falling[complete - 1]))]
    if taken_edges.size < entry:
        raise BenchError("the run ends before the logic takes the decisions up to the step")
    decisions, taken = detector_decisions(time, node(vectors, "fast"), falling, taken_edges, vdd)
    codes = loopdeck.bus_at(vectors, "track", 7, vdd, taken + 2e-9)
    gears = check_replay(replayed_warm_start(table, ratio, word, decisions, restart_error, GO_AT, GO_CYCLE), codes)
    after = phase.size - entry
    response = replayed_step_response(table, ratio, word, decisions[:entry], phase[entry - 1], step, after,
                                      restart_error, GO_AT, GO_CYCLE)
    stepped = {name: np.asarray(response.trace[name][-after:]) for name in ("phase", "gear", "track")}
    figures["model_error_pct"] = model_error_pct(phase[entry:], stepped["phase"], step)
    figures["transistor_step_gear"] = int(gears[entry - 1])

    # the model from the transistors' restart error alone, stepped as long after its own lock
    free, _ = model_warm_start(table, ratio, word, restart_error, entries=MODEL_TAIL)
    model_lock = lock_entry(free["lock"])
    if model_lock is None or "lock_entry" not in measured:
        raise BenchError("the model or the transistors did not lock, so there is no step to compare")
    model_entry = model_lock + entry - measured["lock_entry"]
    free_response, model_restart = model_warm_start(table, ratio, word, restart_error, step, model_entry,
                                                    model_entry + phase.size - entry)
    transistor_after, free_after = align_step(phase, entry, free_response["phase"], model_entry)
    figures["model_error_free_pct"] = model_error_pct(transistor_after, free_after, step)
    figures["model_lock_entry"] = model_lock
    figures["model_step_entry"] = model_entry
    figures["model_restart_cycle"] = model_restart

    print("# transistors: entry  cycle  phase_ps  gear  track    model from their state: phase_ps  gear  track"
          "    model alone: phase_ps  gear")
    for index in range(phase.size):
        text = f"#              {index:5d}  {measured['restart_cycle'] + 1 + index:5d}  {phase[index] * 1e12:8.1f}"
        text += f"  {gears[index]:4d}  {codes[index]:5d}" if index < gears.size else f"  {'':4s}  {'':5s}"
        if index >= entry:
            at = index - entry
            text += (f"                          {stepped['phase'][at] * 1e12:8.1f}  {stepped['gear'][at]:4d}"
                     f"  {stepped['track'][at]:5d}")
        else:
            text += " " * 47
        other = index - entry + model_entry
        if 0 <= other < free_response["phase"].size:
            text += f"    {free_response['phase'][other] * 1e12:8.1f}  {free_response['gear'][other]:4d}"
        if index == entry:
            text += "  step"
        if measured["phase_window_first_entry"] <= index < measured["phase_window_first_entry"] + MEASURED_PERIODS:
            text += "  phase window"
        if index >= measured["fine_window_first_entry"]:
            text += "  fine window"
        print(text)

    return finish(figures, plan, plan_path, before, started, reuse)


def finish(figures, plan, plan_path, before, started, reuse):
    """CPU and wall time of the bench, kept in the plan for a later reuse."""
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_seconds"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime) \
        + own.ru_utime + own.ru_stime
    if reuse:
        figures["cpu_seconds"] = plan.get("cpu_seconds", float("nan"))
    else:
        plan["cpu_seconds"] = figures["cpu_seconds"]
        plan_path.write_text(json.dumps(plan, indent=1) + "\n")
    figures["wall_seconds"] = clock.time() - started
    return figures


FIRST = ("locked", "det_period_pp_ps", "static_phase_error_ps", "monitor_flags", "model_error_pct", "cpu_seconds")


def sweep(run_root):
    """Every corner at every sweep ratio, one run at a time; prints each run and the worst of all."""
    results, failures = [], []
    for corner in CORNER_RATIOS:
        for ratio in SWEEP_RATIOS:
            run_dir = Path(run_root) / f"{corner}_n{ratio}"
            run_dir.mkdir(parents=True, exist_ok=True)
            command = [sys.executable, str(Path(__file__).resolve()), "--corner", corner, "--ratio", str(ratio),
                       "--run-dir", str(run_dir), "--json", str(run_dir / "figures.json")]
            with open(run_dir / "bench.log", "w") as log:
                done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                failures.append(f"{corner} N = {ratio}")
                print(f"# {corner:8s} N = {ratio:2d}  failed, see {run_dir / 'bench.log'}")
                continue
            result = json.loads((run_dir / "figures.json").read_text())
            results.append(result)
            print(f"# {corner:8s} N = {ratio:2d}  " + "  ".join(f"{name} {result[name]:.4g}" for name in FIRST))
    if results:
        spicebench.print_figures({f"worst_{name}": value for name, value in worst_figures(results).items()})
    if failures:
        raise BenchError("runs failed: " + ", ".join(failures))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNER_RATIOS), default="typical",
                        help="outside signoff only; signoff gives its own corner")
    parser.add_argument("--ratio", type=int, default=None, help="N; default the corner's (18 slow, 9 otherwise)")
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12)
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--json", default=None, help="also write the figures to this file")
    parser.add_argument("--sweep", action="store_true", help="N = 9, 13 and 18 at every corner, one at a time")
    parser.add_argument("--reuse", action="store_true",
                        help="evaluate the last run in the run folder again, without simulating")
    arguments = parser.parse_args()

    if arguments.sweep:
        sweep(spicebench.run_folder("loop/sweep", arguments.run_dir))
        return
    corner = corner_of(arguments)
    ratio = arguments.ratio or CORNER_RATIOS[corner]
    if not 9 <= ratio <= 18:
        raise BenchError(f"N = {ratio} is outside 9 to 18")
    run_dir = spicebench.run_folder(f"loop/{corner}_n{ratio}", arguments.run_dir)
    if arguments.reuse and spicebench.in_signoff():
        raise BenchError("a signed-off run simulates, it never reuses a run")
    figures = bench(corner, ratio, run_dir, arguments.step_ps * 1e-12, arguments.reuse)
    if figures["cpu_seconds"] > RUN_LIMIT_SECONDS:
        print(f"# this run took {figures['cpu_seconds'] / 60:.1f} CPU-minutes, over the 30 that call for the "
              "two-run form")
    ordered = {name: figures[name] for name in FIRST if name in figures}
    ordered.update({name: value for name, value in figures.items() if name not in ordered})
    spicebench.print_figures(ordered)
    if arguments.json:
        Path(arguments.json).write_text(json.dumps(ordered, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TableError, rawfile.RawFileError, KeyError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(2)

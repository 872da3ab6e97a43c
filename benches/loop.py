#!/usr/bin/env python3
"""Loop bench: ten locked cycles on transistors, and a settling run with a reference phase step, compared with the model."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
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
STEPS_PER_CYCLE = spicebench.STEPS_PER_CYCLE
MEASURED_PERIODS = 10

# phase error band that counts as settled: half the static phase error limit
SETTLE_BAND = 30e-12
# the transistors may lock this many periods after the model
LOCK_MARGIN = 4
MODEL_TAIL = 40
# The reference steps once lock has been high this many periods, and the step then has this many to
# settle. The model's step set settles within 41 and, with the DCO shifted by parts of an LSB, 44; a
# settling run at typical took 46.
STEP_AFTER_LOCK = 12
SETTLE_ALLOWANCE = 60
# The model is compared over a fixed span from the step, so that the run's length does not move the
# figure: 50 periods to settle, the ten judged periods and the lock margin, as before the allowance grew.
COMPARED_PERIODS = 64
# a decision counts against the detector only where the phase is clearly on one side
SIGN_MARGIN = 10e-12
# judged windows must have at least this many time steps a DCO cycle
MINIMUM_STEPS_PER_CYCLE = 40

# reference cycles of the stimulus; the logic leaves reset two reference edges after rst_n, so the
# first write goes in cycle 3
RESET_CYCLE = 1
WRITE_CYCLES = {RATIO: 3, WARM: 4, CTRL: 5}
GO_CYCLE = 5
GO_AT = 0.25

# blocks of the two-run form's settling run that are behavioural
STAND_INS = ("dco_core", "divider", "monitor_counter")

# Where the whole transistor run of warm start, step and settling would take longer than this, the
# bench takes the specification's two-run form. CPU seconds a reference period of the whole loop,
# from this bench's whole runs at the corner's ratio (typical 2169 s and fast 2281 s for 94 periods)
# and the ten locked cycles at slow (707 s for 31).
RUN_LIMIT_SECONDS = 30 * 60
SECONDS_PER_PERIOD = {"typical": 23.0, "slow": 23.0, "fast": 24.0}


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


def compared_error_pct(circuit, model, step, periods=COMPARED_PERIODS):
    """model_error_pct over the first `periods` periods from the step; fails on a shorter response."""
    if min(len(circuit), len(model)) < periods:
        raise ValueError(f"the responses hold {min(len(circuit), len(model))} periods after the step, "
                         f"fewer than the {periods} compared")
    return model_error_pct(np.asarray(circuit)[:periods], np.asarray(model)[:periods], step)


def model_error_pct(circuit, model, step):
    """RMS of model less circuit phase error, in percent of the step."""
    circuit = np.asarray(circuit, dtype=float)
    model = np.asarray(model, dtype=float)
    if circuit.shape != model.shape or circuit.ndim != 1 or circuit.size == 0:
        raise ValueError("need two responses of equal, non-zero length")
    if not (np.all(np.isfinite(circuit)) and np.all(np.isfinite(model))):
        raise ValueError("a response holds NaN or infinity")
    if step == 0 or not np.isfinite(step):
        raise ValueError("the step must be finite and not zero")
    return float(100 * np.sqrt(np.mean((model - circuit) ** 2)) / abs(step))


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


def last_window(entries, first_allowed, periods=MEASURED_PERIODS):
    """Entry indices of the last `periods` entries, which must all come at or after first_allowed."""
    if periods < 1 or entries < periods:
        raise ValueError(f"only {entries} entries in the run, need {periods}")
    window = np.arange(entries - periods, entries)
    if window[0] < first_allowed:
        raise ValueError(f"the last {periods} entries start at {window[0]}, before entry {first_allowed}")
    return window


def count_errors(dco_edges, divided_edges, ratio):
    """Divided periods whose count of rising DCO edges differs from the ratio.

    An edge exactly on a divided edge counts in the period it ends. Needs two divided edges at least.
    """
    dco_edges = np.asarray(dco_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    for name, edges in (("DCO", dco_edges), ("divided", divided_edges)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name} edges must be finite and rising")
    if divided_edges.size < 2:
        raise ValueError("need two divided edges at least")
    if ratio < 1:
        raise ValueError("the ratio must be at least 1")
    counts = np.diff(np.searchsorted(dco_edges, divided_edges, side="right"))
    return int(np.sum(counts != ratio)), counts


def sign_errors(phases, fast, margin=SIGN_MARGIN):
    """Decisions that disagree with the sign of a phase error larger than margin.

    A divided edge early against the reference (phase below zero) must read fast.
    """
    phases = np.asarray(phases, dtype=float)
    fast = np.asarray(fast)
    if phases.ndim != 1 or phases.shape != fast.shape or phases.size == 0:
        raise ValueError("need one decision for each phase error")
    if not np.all(np.isfinite(phases)) or not np.all(np.isin(fast, (0, 1))):
        raise ValueError("phase errors must be finite and decisions 0 or 1")
    clear = np.abs(phases) > margin
    return int(np.sum(clear & ((phases < 0) != fast.astype(bool))))


def detector_threshold(phases, fast):
    """The phase at which a run's detector turns from fast to slow, from its decisions.

    The threshold is the midpoint of the gap that leaves the fewest decisions on the wrong side (fast
    above it or slow below it), the middle such gap where several tie. Needs both readings.
    """
    phases = np.asarray(phases, dtype=float)
    fast = np.asarray(fast)
    if phases.ndim != 1 or phases.shape != fast.shape or not np.all(np.isfinite(phases)):
        raise ValueError("need one finite phase for each decision")
    if not np.all(np.isin(fast, (0, 1))) or fast.all() or not fast.any():
        raise ValueError("need both fast and slow decisions, as 0 or 1")
    order = np.argsort(phases)
    phases, fast = phases[order], fast[order].astype(bool)
    # errors with the threshold in gap k, between phases k - 1 and k: slow below it, fast above it
    slow_below = np.concatenate(([0], np.cumsum(~fast)))
    fast_above = np.concatenate((np.cumsum(fast[::-1])[::-1], [0]))
    errors = slow_below + fast_above
    best = np.flatnonzero(errors == errors.min())
    # the two outermost gaps are open, so a best gap there takes the outermost phase
    gap = int(best[best.size // 2])
    if gap == 0:
        return float(phases[0])
    if gap == phases.size:
        return float(phases[-1])
    return float((phases[gap - 1] + phases[gap]) / 2)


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


def first_edge_delay(raw_path, vdd, enable_time=blocks.ENABLE_TIME):
    """Time from the enable source's edge to the ring's first rising dco_clk edge in a DCO run."""
    vectors = rawfile.read_raw(raw_path)
    edges = measure.rising_edges(vectors["time"], vectors["v(dco_clk)"], vdd)
    edges = edges[edges > enable_time]
    if edges.size == 0:
        raise BenchError(f"{raw_path} has no dco_clk edge after the enable")
    return float(edges[0] - enable_time)


def next_stages(netlist_text, vdd, ratio):
    """The divider counting at the ratio, the monitor counter with its window open and the output buffer
    into the tile-clock load, all on dco_clk, with the detector's gates on the divided clock.

    Gate copies with floating drains, as the model bench uses, leave out the Miller charge of the
    switching stages, and the ring then runs 0.045 % fast at the fast corner. The stages' supply ramps
    up in the first 0.5 ns, since their latches leave ngspice no operating point with it at full.
    """
    bits = [f"vn_load{bit} n_load{bit} 0 pwl(0 0 0.5n {vdd if ratio >> bit & 1 else 0})" for bit in range(5)]
    detector = blocks.next_stage_loads(netlist_text, ["bbpd"], port="div_clk")
    instance = "xdiv_clk_loads div_clk vdd 0 div_clk_loads"
    if instance not in detector:
        raise BenchError("the detector's load copy has no instance on div_clk")
    lines = ["* the DCO's next stages as in the loop",
             f".include {ROOT / 'spice' / 'tile_clock_load.spice'}",
             f"vvdd_load vdd_load 0 pwl(0 0 0.5n {vdd})",
             "xdivider_load dco_clk n_load0 n_load1 n_load2 n_load3 n_load4 clear_load div_load vdd_load 0 divider",
             *bits,
             "vclear_load clear_load 0 0",
             detector.replace(instance, "xdiv_clk_loads div_load vdd_load 0 div_clk_loads"),
             "xmonitor_load dco_clk window_load count_clear_load",
             "+ count_load0 count_load1 count_load2 count_load3 count_load4 count_load5 count_load6 count_load7",
             "+ count_load8 vdd_load 0 monitor_counter",
             f"vwindow_load window_load 0 pwl(0 0 0.5n {vdd})",
             "vcount_clear_load count_clear_load 0 0",
             "xout_load dco_clk out_en_load clk_out_load vdd_load 0 out_buffer",
             f"vout_en_load out_en_load 0 pwl(0 0 0.5n {vdd})",
             "xtile_load clk_out_load 0 tile_clock_load"]
    return "\n".join(lines)


def characterise(run_dir, header, netlist, vdd, ratio, corner):
    """Band edges, then the preset word and the DCO's frequency, gains and start around it.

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

    # The gain near the word: the tracking bank either side, the word and its next fine code. The
    # ring's simulated frequency moves with the time step (0.02 % between 50 and 200 steps a cycle),
    # so these runs take the loop run's step.
    step = 1 / table.frequency(word) / STEPS_PER_CYCLE
    loads = next_stages(Path(netlist).read_text(), vdd, ratio)
    track_codes = blocks.tracking_codes(band, fine)
    tracked = blocks.dco_runs(run_dir, "dco_track", header, netlist, vdd, track_codes,
                              [1.15 / table.frequency(word)] * 2, loads, step=step)
    track_lsb_pct = blocks.track_lsb_percent(tracked[track_codes[0]], tracked[track_codes[1]])
    near = [(band, fine, mid), (band, min(fine + 1, blocks.FINE_LAST), mid)]
    measured = blocks.dco_runs(run_dir, "dco_near", header, netlist, vdd, near,
                               [1.15 / table.frequency(word)] * len(near), loads, step=step)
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
               "track_lsb_pct": track_lsb_pct,
               "first_edge_ps": first_edge_delay(blocks.deck_folder(run_dir, "dco_near_0") / "dco_near_0_0.raw",
                                                 vdd) * 1e12}
    return table, word, figures


# the settling run's behavioural blocks

# the fitted DCO's clock rises at this fraction of its first cycle, and its output RC adds this delay
FIRST_RISE = 1 - math.asin(0.05) / (2 * math.pi)
CLOCK_RC_DELAY = 1e3 * 10e-15 * math.log(2)


def start_delay_for(first_edge, frequency):
    """The fitted DCO's start delay that puts its first rising edge first_edge after en."""
    return first_edge - FIRST_RISE / frequency - CLOCK_RC_DELAY

def fitted_dco(table, start_delay, name="dco_core_fitted"):
    """A behavioural dco_core whose period at every code is this corner's table.

    The ring's phase in cycles integrates on a capacitor while en is high and is cleared while it is
    low. The first rising edge comes start_delay, FIRST_RISE of a period and CLOCK_RC_DELAY after en
    rises (start_delay_for), where the ring's own first edge comes in the DCO runs.
    """
    if not 0 < start_delay < 5e-9:
        raise BenchError(f"a start delay of {start_delay * 1e12:.0f} ps is no ring's")
    ports = (" ".join(f"band_sel{bit}" for bit in range(BANDS)) + " "
             + " ".join(f"fine{bit}" for bit in range(blocks.FINE_BITS)) + " "
             + " ".join(f"track{bit}" for bit in range(blocks.FINE_BITS)))
    high = "{vdd}/2"
    band_terms = " - ".join(f"u(v(band_sel{bit})-{high})" for bit in range(BANDS - 1))
    fine_bits = [f"u(v(fine{bit})-{high})" for bit in range(blocks.FINE_BITS)]
    track_terms = " + ".join(f"u(v(track{bit})-{high})*{1 << bit}" for bit in range(blocks.FINE_BITS))

    def band_period(band):
        terms = [f"{table.fastest_period[band] * 1e9:.9f}"]
        terms += [f"{table.weights[band][bit] * 1e9:.9f}*{fine_bits[bit]}" for bit in range(blocks.FINE_BITS)]
        return "(" + " + ".join(terms) + f")*(1 + {table.track_gain[band]:.9f}*(v(track) - 64))"

    period = band_period(BANDS - 1)
    for band in range(BANDS - 2, -1, -1):
        period = f"(v(band) < {band + 0.5} ? {band_period(band)} : {period})"
    lines = [f"* behavioural dco_core fitted to the table '{table.source}' at {table.corner}",
             f".subckt {name} en {ports} dco_clk vdd vss",
             "* thermometer select: band b turns on paths b to 7",
             f"bband band vss v = {BANDS - 1} - {band_terms}",
             f"btrack track vss v = {track_terms}",
             "* period in ns at this code",
             f"bperiod period vss v = {period}",
             f"ben_square en_square vss v = {{vdd}}*u(v(en)-{high})",
             "ren_delay en_square en_late 1k",
             f"cen_delay en_late vss {start_delay / 693.1:.5e}",
             "* phase in cycles, cleared while en is low",
             f"bphase vss phase i = u(v(en_late)-{high})/v(period) - (1-u(v(en_late)-{high}))*v(phase)*10",
             "cphase phase vss 1n",
             "bclk clk_raw vss v = {vdd}/2*(1+tanh(30*(sin(2*pi*v(phase))+0.05)))",
             "rclk clk_raw dco_clk 1k",
             "cclk dco_clk vss 10f",
             f".ends {name}"]
    return "\n".join(lines) + "\n"


# the divider stand-in's output flip-flop and its clock-to-output delay
RETIME_MODEL = ".model rising d_dff clk_delay=50p"
RETIME_DELAY = 50e-12


def stand_in_text(divider_delay=0.0):
    """The behavioural divider, monitor counter and output buffer, renamed BLOCK_standin.

    divider_delay is added to the divider's output flip-flop, so that its output edge comes when the
    divider's own does.
    """
    if not -RETIME_DELAY < divider_delay < 1e-9:
        raise BenchError(f"a divider delay of {divider_delay * 1e12:.0f} ps more than the stand-in's is no fit")
    texts = []
    for block in STAND_INS[1:]:
        text = (ROOT / "spice" / "behavioural" / f"{block}.spice").read_text()
        text, opened = re.subn(rf"^\.subckt {block}\b", f".subckt {block}_standin", text, flags=re.M)
        text, closed = re.subn(rf"^\.ends {block}\b", f".ends {block}_standin", text, flags=re.M)
        if opened != 1 or closed != 1:
            raise BenchError(f"spice/behavioural/{block}.spice has no single subcircuit {block}")
        if block == "divider":
            if text.count(RETIME_MODEL) != 1:
                raise BenchError("the divider stand-in has no single output flip-flop model to fit")
            fitted = (RETIME_DELAY + divider_delay) * 1e12
            text = text.replace(RETIME_MODEL, f".model rising d_dff clk_delay={fitted:.1f}p")
        texts.append(text)
    return "\n".join(texts)


def divider_delays(run_dir, header, netlist, vdd, ratio, frequency):
    """The divided edge's delay after the ratio-th clock edge of a restart: (divider, stand-in)."""
    netlist_text = Path(netlist).read_text()
    loads = "\n".join([blocks.next_stage_loads(netlist_text, ["monitor_counter", "out_buffer"]),
                       blocks.next_stage_loads(netlist_text, ["bbpd"], port="div_clk")])
    decks = []
    for name in ("divider_delay", "divider_delay_standin"):
        text, windows = blocks.divider_deck(name, header, netlist, vdd, [ratio], frequency, loads, runs=1)
        if name.endswith("standin"):
            path = Path(run_dir) / f"{name}.spice"
            path.write_text(stand_in_text())
            text = text.replace(f".include {netlist}\n", f".include {netlist}\n.include {path}\n", 1)
            text = text.replace(" div_clk vdd 0 divider\n", " div_clk vdd 0 divider_standin\n", 1)
            if "divider_standin" not in text or str(path) not in text:
                raise BenchError("the divider deck did not take the stand-in")
        decks.append((name, text, [f"{name}.raw"]))
    blocks.run_decks(run_dir, decks)
    release = windows[0][0]
    delays = []
    for name, _, _ in decks:
        vectors = rawfile.read_raw(blocks.deck_folder(run_dir, name) / f"{name}.raw")
        delays.append(first_divided_delay(vectors["time"], vectors["v(dco_clk)"], vectors["v(div_clk)"],
                                          vdd, release, ratio))
    return tuple(delays)


def first_divided_delay(time, clock, divided, vdd, release, ratio):
    """First divided rising edge after release, less the ratio-th rising clock edge after it."""
    clock_edges = measure.rising_edges(time, clock, vdd)
    divided_edges = measure.rising_edges(time, divided, vdd)
    clock_edges = clock_edges[clock_edges > release]
    divided_edges = divided_edges[divided_edges > release]
    if clock_edges.size < ratio or divided_edges.size == 0:
        raise BenchError(f"the divider run has {clock_edges.size} clock and {divided_edges.size} divided edges")
    return float(divided_edges[0] - clock_edges[ratio - 1])


def stand_in_analog():
    """tulvane_analog with the stand-ins in place of the DCO, the divider, the monitor counter and the buffer."""
    text = (ROOT / "spice" / "tulvane_analog.spice").read_text()
    names = {"dco_core": "dco_core_fitted", **{block: f"{block}_standin" for block in STAND_INS[1:]}}
    for block, stand_in in names.items():
        text, count = re.subn(rf"(vdd vss) {block}$", rf"\1 {stand_in}", text, flags=re.M)
        if count != 1:
            raise BenchError(f"tulvane_analog has {count} instances of {block}, not one")
    return text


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
    """The replayed logic's tracking code at each decision against the circuit's track bus."""
    decided = np.flatnonzero(np.isfinite(np.asarray(loop.trace["phase"], dtype=float)))
    replayed = np.asarray(loop.trace["track"])[decided]
    track = np.asarray(track)
    if replayed.size != track.size:
        raise BenchError(f"the replay made {replayed.size} decisions, the circuit {track.size}")
    differ = np.flatnonzero(replayed != track)
    if differ.size:
        raise BenchError(f"the replayed logic sets tracking code {replayed[differ[0]]} at decision {differ[0]}, "
                         f"the circuit's logic {track[differ[0]]}")
    return np.asarray(loop.trace["gear"])[decided]


def lock_entry(locks):
    """The entry from which the lock flag stays high to the end; None when it is low at the end."""
    locks = np.asarray(locks, dtype=bool)
    if locks.size == 0 or not locks[-1]:
        return None
    low = np.flatnonzero(~locks)
    return 0 if low.size == 0 else int(low[-1]) + 1


def plan_runs(table, ratio, word, restart_error=0.0):
    """Lengths of the runs from where the model locks: (restart cycle, model lock entry, last entry of
    ten locked cycles, last entry of the run with the step)."""
    free, restart = model_warm_start(table, ratio, word, restart_error, entries=MODEL_TAIL)
    locked = lock_entry(free["lock"])
    if locked is None:
        raise BenchError(f"the model does not lock from the warm start at N = {ratio}")
    ten = locked + LOCK_MARGIN + MEASURED_PERIODS
    settling = locked + LOCK_MARGIN + STEP_AFTER_LOCK + SETTLE_ALLOWANCE + MEASURED_PERIODS
    return restart, locked, ten, settling


def two_run_form(corner, last_entry, seconds_per_period=None):
    """Whether the whole transistor run to last_entry would pass RUN_LIMIT_SECONDS: (bool, estimate)."""
    rates = SECONDS_PER_PERIOD if seconds_per_period is None else seconds_per_period
    if corner not in rates:
        raise BenchError(f"no CPU estimate for the corner {corner!r}")
    if last_entry < 1:
        raise BenchError("a run needs at least one entry")
    estimate = (last_entry + 1) * rates[corner]
    return estimate > RUN_LIMIT_SECONDS, estimate


# the runs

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


def stop_time(restart_cycle, last_entry):
    """8 ns past the source edge of the run's last entry."""
    return source_rise(restart_cycle + 1 + last_entry) + 8e-9


def write_run(run_dir, name, header, netlist, logic, vdd, ratio, word, step, stop, frequency, stand_ins=None,
              divider_delay=0.0):
    """The deck of one run, all transistors or with the stand-ins' text; a step of 0 holds the reference."""
    includes, analog = [], None
    title = f"Tulvane warm start at N = {ratio}, all transistors, reference {step * 1e12:+.0f} ps once locked"
    if stand_ins:
        path = Path(run_dir) / f"{name}_stand_ins.spice"
        path.write_text(stand_ins + stand_in_text(divider_delay))
        includes, analog = [path], stand_in_analog()
        title = (f"Tulvane settling run at N = {ratio}, behavioural DCO, divider and monitor counter, "
                 f"reference {step * 1e12:+.0f} ps once locked")
    hold = STEP_AFTER_LOCK
    return loopdeck.write_deck(
        run_dir, name, header, netlist, logic, stimulus(vdd, ratio, word), stop, 1 / frequency / STEPS_PER_CYCLE,
        loopdeck.saves(), title,
        reference_line=(f"xreference ref_in lock 0 reference_source_locked delay={REFERENCE_DELAY:.5e} "
                        f"step_delay={step:.5e} hold={hold} vdd={vdd}"),
        includes=includes, extra_lines=[LOCKED_REFERENCE], analog=analog)


def node(vectors, name):
    for key in (f"v({name})", f"v(xtulvane.{name})", f"v(xtulvane.xanalog.{name})"):
        if key in vectors:
            return vectors[key]
    raise BenchError(f"the raw file has no {name}")


def decisions_of(vectors, vdd, ratio, go_time):
    """Restart, and the phase error and lock at each decision from the first after it.

    Returns (figures, reference edges of the decisions, phase errors, the entry from which lock stays
    high, restart error, and the compare, divided and DCO rising edges).
    """
    time = vectors["time"]
    reference_rising = measure.rising_edges(time, node(vectors, "ref_clk"), vdd)
    compare = measure.rising_edges(time, node(vectors, "ref_cmp"), vdd)
    divided = measure.rising_edges(time, node(vectors, "div_clk"), vdd)
    dco = measure.rising_edges(time, node(vectors, "dco_clk"), vdd)
    enable = measure.rising_edges(time, node(vectors, "en"), vdd)
    figures = {}

    restarts = enable[enable > go_time]
    if restarts.size == 0:
        raise BenchError("the ring never restarted after go")
    start = restarts[0]
    restart_edge = reference_rising[reference_rising <= start]
    if restart_edge.size == 0:
        raise BenchError("no reference edge before the restart")
    restart_edge = restart_edge[-1]
    figures["restart_cycle"] = int(round((restart_edge - REFERENCE_DELAY) / REFERENCE_PERIOD))
    # the run to the first divided edge, which comes about a period after the restart
    restart_error = measure.restart_error(restart_edge, start, start + 1.5 * REFERENCE_PERIOD, compare, divided,
                                          dco, ratio)
    if not np.isfinite(restart_error):
        raise BenchError("no divided edge in the first period after the restart")
    figures["restart_error_ps"] = restart_error * 1e12

    # entry 0 is the decision at the edge after the restart edge's replica
    decided = compare[(compare > start + REFERENCE_PERIOD / 2) & (compare < time[-1] - 3e-9)]
    edges, phase = phase_error_sequence(decided, divided, decided[0])

    # lock is set on the falling edge before a decision, so entry i's sample is the model's entry i - 1
    lock = measure.sample_digital(time, node(vectors, "lock"), vdd, edges + 5e-9)
    locked = lock_entry(lock)
    if locked is not None:
        figures["lock_entry"] = locked - 1
    reference_after_go = reference_rising[(reference_rising > go_time) & (reference_rising < time[-1] - 6e-9)]
    cycles = measure.lock_cycles(reference_after_go, measure.sample_digital(
        time, node(vectors, "lock"), vdd, reference_after_go + 5e-9), go_time)
    if cycles is not None:
        figures["lock_cycles"] = cycles
    flags = measure.rising_edges(time, node(vectors, "mon_flag"), vdd)
    figures["monitor_flags"] = int(np.sum(flags > go_time))
    return figures, edges, phase, locked, restart_error, decided, divided, dco


def steps_per_cycle(time, dco_edges, start, stop):
    """Time steps a DCO cycle between start and stop."""
    cycles = measure.between(dco_edges, start, stop)
    if cycles.size < 2:
        raise ValueError("fewer than two DCO edges in the window")
    points = np.sum((np.asarray(time) >= cycles[0]) & (np.asarray(time) <= cycles[-1]))
    return float(points / (cycles.size - 1))


def evaluate_window(vectors, vdd, ratio, run, first_allowed, track_lsb_pct):
    """The last ten entries of a run: lock over them, their count, the corrections' sign, the phase and
    the period deviation."""
    figures = {}
    time = vectors["time"]
    window = last_window(run["edges"].size, first_allowed)
    figures["window_first_entry"] = int(window[0])
    figures["window_locked"] = int(run["lock_entry"] is not None and run["lock_entry"] <= window[0])
    window_edges = run["edges"][window[0]:]
    figures["steps_per_dco_cycle"] = steps_per_cycle(time, run["dco"], window_edges[0], window_edges[-1])
    if figures["steps_per_dco_cycle"] < MINIMUM_STEPS_PER_CYCLE:
        raise BenchError(f"only {figures['steps_per_dco_cycle']:.0f} time steps a DCO cycle in the last ten "
                         f"periods, not {STEPS_PER_CYCLE}")

    # count and sign
    divided_window = measure.between(run["divided"], window_edges[0] - REFERENCE_PERIOD / 2, time[-1])
    figures["count_errors"], counts = count_errors(run["dco"], divided_window, ratio)
    figures["count_min"], figures["count_max"] = int(counts.min()), int(counts.max())
    falling = measure.falling_edges(time, node(vectors, "ref_clk"), vdd)
    taken_edges = window_edges[window_edges < falling[-1] - 1e-9]
    fast, _ = detector_decisions(time, node(vectors, "fast"), falling, taken_edges, vdd)
    figures["sign_errors"] = sign_errors(run["phase"][window[0]:window[0] + taken_edges.size], fast.astype(int))
    # raising the tracking code must slow the ring, or every correction goes the wrong way
    figures["correction_sign_errors"] = figures["sign_errors"] + int(track_lsb_pct <= 0)

    dco_window = measure.between(run["dco"], window_edges[0], window_edges[-1])
    figures["det_period_pp_ps"] = measure.period_deviation_pp(dco_window) * 1e12
    figures["static_phase_error_ps"] = measure.static_phase_error(
        run["decided"], run["divided"], window_edges[0], window_edges[-1]) * 1e12
    figures["settled_band"] = int(np.all(np.abs(run["phase"][window]) <= SETTLE_BAND))
    figures["dco_mhz"] = measure.frequency(dco_window) / 1e6
    track = loopdeck.bus_at(vectors, "track", 7, vdd, np.minimum(window_edges + 8e-9, time[-1]))
    figures["track_code_min"], figures["track_code_max"] = int(track.min()), int(track.max())
    return figures


def read_run(vectors, vdd, ratio, go_time, restart_cycle):
    """A run's decisions, checked to restart on the planned reference edge, as a dict."""
    figures, edges, phase, locked, restart_error, decided, divided, dco = decisions_of(vectors, vdd, ratio, go_time)
    if figures["restart_cycle"] != restart_cycle:
        raise BenchError(f"the ring restarted in cycle {figures['restart_cycle']}, the plan's is {restart_cycle}")
    return {"figures": figures, "edges": edges, "phase": phase, "lock_entry": locked, "restart_error": restart_error,
            "decided": decided, "divided": divided, "dco": dco}


def step_figures(run, step):
    """The step's entry and settling; None for the entry when the run never locked, so never stepped."""
    if run["lock_entry"] is None:
        return {"settled": 0}, None
    entry = step_index(run["edges"], step)
    settle = settle_periods(run["phase"][entry:])
    return {"step_entry": entry, "settle_periods": -1 if settle is None else settle,
            "stepped_in_lock": int(run["lock_entry"] <= entry)}, entry


# the bench

def corner_of(arguments):
    process = os.environ.get("SIGNOFF_PROCESS")
    if spicebench.in_signoff():
        if process not in PROCESS_CORNERS:
            raise BenchError(f"signoff gave the process {process!r}, which has no loop corner")
        return PROCESS_CORNERS[process]
    return arguments.corner


def compare_with_model(vectors, vdd, table, ratio, word, step, phase, edges, restart_error, entry):
    """The model from the run's state at the step: its decisions replayed through the logic up to it and
    the DCO's phase error set to the run's at the last one. A bang-bang loop's path before
    the step turns on sub-LSB details, so a model that only starts as the run did compares another path.

    Returns (model error in percent, the model's phase, gear and track after the step, the run's gears
    and tracking codes, the detector's threshold).
    """
    time = vectors["time"]
    falling = measure.falling_edges(time, node(vectors, "ref_clk"), vdd)
    complete = int(np.sum(falling + 2e-9 < time[-1]))
    taken_edges = edges[:int(np.searchsorted(edges, falling[complete - 1]))]
    if taken_edges.size < entry:
        raise BenchError("the run ends before the logic takes the decisions up to the step")
    decisions, taken = detector_decisions(time, node(vectors, "fast"), falling, taken_edges, vdd)
    codes = loopdeck.bus_at(vectors, "track", 7, vdd, taken + 2e-9)
    gears = check_replay(replayed_warm_start(table, ratio, word, decisions, restart_error, GO_AT, GO_CYCLE), codes)
    # the model's detector turns where the run's own did before the step
    offset = detector_threshold(phase[:entry], decisions[:entry].astype(int))
    after = phase.size - entry
    response = replayed_step_response(table, ratio, word, decisions[:entry], phase[entry - 1], step, after,
                                      restart_error, GO_AT, GO_CYCLE, offset)
    stepped = {name: np.asarray(response.trace[name][-after:]) for name in ("phase", "gear", "track")}
    return compared_error_pct(phase[entry:], stepped["phase"], step), stepped, gears, codes, offset


def bench(corner, ratio, run_dir, step=STEP, reuse=False):
    """Characterise, plan on the model, run the whole transistor loop, or both runs of the two-run form
    side by side, and compare the run with the step with the model.

    With reuse, the table, plan and raw files of an earlier run in run_dir are read instead.
    """
    started = clock.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    plan_path = run_dir / "plan.json"
    if reuse:
        plan = json.loads(plan_path.read_text())
        table = DcoTable.load(run_dir / "dco_table.json")
        vdd, step, ratio, word = plan["vdd"], plan["step"], plan["ratio"], plan["word"]
        figures = plan["figures"]
        raws = {name: run_dir / f"{name}.raw" for name in plan["runs"]}
    else:
        header, netlist, vdd = spicebench.setup(run_dir, corner, BLOCKS)
        logic = loopdeck.compile_logic(run_dir)

        table, word, figures = characterise(run_dir, header, netlist, vdd, ratio, corner)
        table.save(run_dir / "dco_table.json")
        frequency = table.frequency(word)
        print(f"# preset word {word:010b} (band {word >> 7}, fine {word & 0x7F}), "
              f"{frequency / 1e6:.2f} MHz at tracking code 64")

        restart_cycle, model_lock, ten_last, step_last = plan_runs(table, ratio, word)
        two_runs, estimate = two_run_form(corner, step_last)
        figures.update({"step_ps": step * 1e12, "ratio": ratio, "two_run_form": int(two_runs),
                        "whole_run_estimate_cpu_seconds": estimate, "restart_cycle": restart_cycle})
        print(f"# model: restart at cycle {restart_cycle}, lock at entry {model_lock}; the whole transistor run to "
              f"entry {step_last} would take about {estimate / 60:.0f} CPU-minutes, so the bench takes "
              + ("the two-run form" if two_runs else "it whole"))
        decks = {}
        if two_runs:
            start_delay = start_delay_for(figures["first_edge_ps"] * 1e-12, frequency)
            divider, stand_in = divider_delays(run_dir, header, netlist, vdd, ratio, frequency)
            figures.update({"start_delay_ps": start_delay * 1e12, "divider_delay_ps": divider * 1e12,
                            "divider_standin_delay_ps": stand_in * 1e12})
            decks["ten_cycles"] = write_run(run_dir, "ten_cycles", header, netlist, logic, vdd, ratio, word, 0.0,
                                            stop_time(restart_cycle, ten_last), frequency)
            decks["settling"] = write_run(run_dir, "settling", header, netlist, logic, vdd, ratio, word, step,
                                          stop_time(restart_cycle, step_last), frequency,
                                          fitted_dco(table, start_delay), divider - stand_in)
        else:
            decks["loop"] = write_run(run_dir, "loop", header, netlist, logic, vdd, ratio, word, step,
                                      stop_time(restart_cycle, step_last), frequency)
        with ProcessPoolExecutor(max_workers=len(decks)) as pool:
            runs = {name: pool.submit(loopdeck.run_raw, run_dir, deck) for name, deck in decks.items()}
            results = {name: run.result() for name, run in runs.items()}
        raws = {name: result[0] for name, result in results.items()}
        for name, result in results.items():
            figures[f"{name}_cpu_seconds"] = result[1]
        plan = {"vdd": vdd, "step": step, "ratio": ratio, "word": word, "runs": sorted(decks),
                "go_time": loopdeck.cycle_middle(GO_CYCLE), "figures": figures}
        plan_path.write_text(json.dumps(plan, indent=1) + "\n")
    go_time, restart_cycle = plan["go_time"], figures["restart_cycle"]

    # the run with the step: settling, and the model from its state
    stepped_name = "settling" if "settling" in raws else "loop"
    vectors = spicebench.read_raw(raws[stepped_name])
    stepped = read_run(vectors, vdd, ratio, go_time, restart_cycle)
    step_result, entry = step_figures(stepped, step)
    step_result.update({name: value for name, value in stepped["figures"].items() if name != "restart_cycle"})
    if entry is not None:
        step_result.update(evaluate_window(vectors, vdd, ratio, stepped, entry + 1, figures["track_lsb_pct"]))

    # ten locked cycles on transistors: the last ten of the whole run, or a run of their own
    if stepped_name == "loop":
        locked_run, locked_result = stepped, dict(step_result)
    else:
        locked_vectors = spicebench.read_raw(raws["ten_cycles"])
        locked_run = read_run(locked_vectors, vdd, ratio, go_time, restart_cycle)
        locked_result = dict(locked_run["figures"])
        locked_result.update(evaluate_window(locked_vectors, vdd, ratio, locked_run, 0, figures["track_lsb_pct"]))

    prefix = {"loop": "", "settling": "settling_"}[stepped_name]
    if stepped_name == "settling":
        # the behavioural divider's edge is not the one the detector sees in the circuit
        for name in ("sign_errors", "correction_sign_errors"):
            step_result.pop(name, None)
    figures.update({f"{prefix}{name}": value for name, value in step_result.items()})
    if stepped_name == "settling":
        figures.update({f"ten_cycle_{name}": value for name, value in locked_result.items()})
    # each figure of the specification from its run: the step's from the run with it, the rest from
    # the transistors' ten locked cycles
    settled = int(entry is not None and step_result["stepped_in_lock"] == 1 and step_result["window_locked"] == 1
                  and step_result["settled_band"] == 1)
    figures["locked"] = int(settled and locked_result.get("window_locked") == 1
                            and locked_result.get("count_errors") == 0
                            and locked_result.get("correction_sign_errors") == 0)
    figures["det_period_pp_ps"] = locked_result.get("det_period_pp_ps", float("nan"))
    if entry is not None:
        figures["static_phase_error_ps"] = step_result["static_phase_error_ps"]
    figures["monitor_flags"] = stepped["figures"]["monitor_flags"] + (
        locked_run["figures"]["monitor_flags"] if locked_run is not stepped else 0)
    if entry is None:
        return finish(figures, plan, plan_path, before, started, reuse)

    phase, edges = stepped["phase"], stepped["edges"]
    figures["model_error_pct"], model, gears, codes, offset = compare_with_model(
        vectors, vdd, table, ratio, word, step, phase, edges, stepped["restart_error"], entry)
    figures["detector_threshold_ps"] = offset * 1e12
    figures["step_gear"] = int(gears[entry - 1])

    print(f"# {stepped_name} run: entry  cycle  phase_ps  gear  track    model from its state: phase_ps  gear  track")
    for index in range(phase.size):
        text = f"#  {index:5d}  {restart_cycle + 1 + index:5d}  {phase[index] * 1e12:8.1f}"
        text += f"  {gears[index]:4d}  {codes[index]:5d}" if index < gears.size else f"  {'':4s}  {'':5s}"
        if index >= entry:
            at = index - entry
            text += (f"                         {model['phase'][at] * 1e12:8.1f}  {model['gear'][at]:4d}"
                     f"  {model['track'][at]:5d}")
        if index == entry:
            text += "  step"
        if index >= step_result["window_first_entry"]:
            text += "  window"
        print(text)
    if locked_run is not stepped:
        print("# ten locked cycles run: entry  phase_ps" + "".join(
            f"\n#  {index:5d}  {value * 1e12:8.1f}" for index, value in enumerate(locked_run["phase"])))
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
    """Every corner at every sweep ratio, one at a time; prints each run and the worst of all."""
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

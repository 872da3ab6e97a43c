#!/usr/bin/env python3
"""Loop bench: a warm start, a reference phase step at lock and ten settled periods on transistors, against the model."""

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
STEPS_PER_CYCLE = spicebench.STEPS_PER_CYCLE
MEASURED_PERIODS = 10
# run past the planned end, for the judged periods after a late slip
SLIP_PERIODS = 14

# phase error band that counts as settled: half the static phase error limit
SETTLE_BAND = 30e-12
# The run must settle within the model's settling plus a margin, or the bench fails. A bang-bang
# loop's path after the step turns on sub-LSB details of its start, so the model's settling is the
# later of its run from the measured start and the median over starts around it: the restart error
# moved by up to 20 ps and the DCO by 0.05 %, about one tracking LSB.
SETTLE_MARGIN = 6
ENSEMBLE_RESTART_ERRORS = (-20e-12, -10e-12, 0.0, 10e-12, 20e-12)
ENSEMBLE_SCALES = (0.9995, 1.0, 1.0005)
# the transistors may lock this many periods after the model
LOCK_MARGIN = 1
# model periods after its step, more than any allowance needs
MODEL_PERIODS = 120
# a decision counts against the detector only where the phase is clearly on one side
SIGN_MARGIN = 10e-12
# judged windows must have at least this many time steps a DCO cycle
MINIMUM_STEPS_PER_CYCLE = 40

# Reference cycles of the stimulus. The logic leaves reset two reference edges after rst_n, so the
# first write goes in cycle 2, and go comes with the last write.
RESET_CYCLE = 0
WRITE_CYCLES = {RATIO: 2, WARM: 3, CTRL: 4}
GO_CYCLE = 4
GO_AT = 0.25
# The reference source steps once lock has been high this many periods. Lock rises just after a
# falling edge, so the step stretches the period that ends on the next rising edge.
STEP_HOLD = 0.15

# words the table may be scaled at before the search stays where it was measured
WORD_ATTEMPTS = 4
# first DCO period guesses against typical; a guess too short costs a rerun
GUESS_MARGINS = {"typical": 1.15, "slow": 1.6, "fast": 0.95}
# detector run: overdriven decisions both ways for the decision time, then a sweep up and down
DETECTOR_OVERDRIVE = 30e-12
DETECTOR_SWEEP = 12e-12
DETECTOR_SWEEP_STEP = 1e-12
# the logic samples fast this long before the falling reference edge, the model at the edge, and
# the tracking code has changed this long after it
SAMPLE_SETUP = 0.3e-9
CODE_DELAY = 1e-9

WORKERS = 2
RUN_LIMIT_SECONDS = 30 * 60


# measurements

def phase_error_sequence(reference_edges, divided_edges, first, last=None, stopped=()):
    """Divided edge less reference edge at each reference edge from `first` (s) to `last`.

    Returns (reference edge times, phase errors). A reference edge with no divided edge within half
    a period is an error, since the loop then did not run through it, unless it lies in one of the
    (begin, end) spans of `stopped`, where the logic had stopped the ring; its phase error is NaN.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.ndim != 1 or reference_edges.size < 2:
        raise ValueError("need at least two reference edges")
    errors = measure.phase_errors(reference_edges, divided_edges)
    end = reference_edges[-1] if last is None else last
    window = (reference_edges >= first) & (reference_edges <= end)
    if not np.any(window):
        raise ValueError("no reference edge in the window")
    missing = reference_edges[window][np.isnan(errors[window])]
    excused = np.zeros(missing.size, dtype=bool)
    for begin, end in stopped:
        excused |= (missing >= begin) & (missing <= end)
    if np.any(~excused):
        raise ValueError(f"no divided edge near the reference edge at {missing[~excused][0] * 1e9:.2f} ns")
    return reference_edges[window], errors[window]


def without_slips(errors, outside=REFERENCE_PERIOD):
    """Phase errors with each entry of a stopped ring (NaN) put outside every band, for settling."""
    return np.where(np.isnan(np.asarray(errors, dtype=float)), outside, errors)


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


def model_error(circuit, model, step, band=SETTLE_BAND, extra=MEASURED_PERIODS):
    """The model's phase error after the step against the circuit's, both from the step's entry on.

    The transient runs from the step until the later of the two has settled into +-band, plus extra
    periods, and is compared by the RMS of model less circuit. The tail after it is compared by the
    difference of its means. The two add in quadrature, in percent of the step. The model may be
    longer than the circuit and is cut to it. Returns a dict of the figure and its parts.
    """
    circuit = np.asarray(circuit, dtype=float)
    model = np.asarray(model, dtype=float)
    if circuit.ndim != 1 or model.ndim != 1 or circuit.size == 0 or model.size < circuit.size:
        raise ValueError("need a non-empty circuit response and a model response at least as long")
    model = model[:circuit.size]
    if not (np.all(np.isfinite(circuit)) and np.all(np.isfinite(model))):
        raise ValueError("a response holds NaN or infinity")
    if step == 0 or not np.isfinite(step):
        raise ValueError("the step must be finite and not zero")
    settled = {"circuit": settle_periods(circuit, band), "model": settle_periods(model, band)}
    unsettled = [name for name, periods in settled.items() if periods is None]
    if unsettled:
        raise ValueError(f"the {' and the '.join(unsettled)} never settled, so there is no transient to compare")
    span = max(settled.values()) + extra
    if span > circuit.size:
        raise ValueError(f"the transient takes {span} periods, the responses only {circuit.size}")
    difference = model - circuit
    transient = float(np.sqrt(np.mean(difference[:span] ** 2)))
    tail = float(np.mean(model[span:]) - np.mean(circuit[span:])) if span < circuit.size else 0.0
    scale = 100 / abs(step)
    return {"model_error_pct": scale * float(np.hypot(transient, tail)),
            "model_transient_rms_pct": scale * transient,
            "model_tail_mean_pct": scale * tail,
            "model_compared_periods": span,
            "model_tail_periods": circuit.size - span}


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


def code_answers(fast, before, after):
    """How the tracking code answers each decision: (wrong-way moves, fast answered, slow answered).

    A fast decision must raise the code, which slows the ring, and a slow one lower it. The dither
    may move the code one LSB against a small filter step, so only a move of two or more LSB the
    wrong way counts as wrong. A sign is answered when at least one of its decisions moved the code
    its own way.
    """
    fast = np.asarray(fast)
    before = np.asarray(before, dtype=int)
    after = np.asarray(after, dtype=int)
    if fast.ndim != 1 or fast.size == 0 or fast.shape != before.shape or fast.shape != after.shape:
        raise ValueError("need one code before and after each decision")
    if not np.all(np.isin(fast, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    toward = np.where(fast.astype(bool), 1, -1) * (after - before)
    wrong = int(np.sum(toward <= -2))
    return wrong, bool(np.any(fast.astype(bool) & (toward > 0))), bool(np.any(~fast.astype(bool) & (toward > 0)))


def detector_crossing(skews, fast):
    """Skew where the detector turns from fast (divided edge first) to slow, placed by the count of
    fast readings, as the detector bench places it. None when the readings hold one sign only."""
    skews = np.asarray(skews, dtype=float)
    fast = np.asarray(fast)
    if skews.ndim != 1 or skews.shape != fast.shape or skews.size < 2 or not np.all(np.isfinite(skews)):
        raise ValueError("need one finite skew for each reading")
    if not np.all(np.isin(fast, (0, 1))):
        raise ValueError("readings must be 0 or 1")
    order = np.argsort(skews)
    skews, fast = skews[order], fast[order].astype(int)
    ones = int(fast.sum())
    if ones in (0, fast.size):
        return None
    return float((skews[ones - 1] + skews[ones]) / 2)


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


# block runs at the corner

def nominal_band(fastest, slowest, track_lsb_pct):
    """A band of the model's table from its edges alone, the fine bits binary-weighted in period."""
    if not (0 < slowest < fastest):
        raise ValueError(f"band edges {fastest:.4g} and {slowest:.4g} Hz are not a falling range")
    first, last = 1 / fastest, 1 / slowest
    fines = blocks.carry_fines() + [blocks.FINE_LAST]
    frequencies = {fine: 1 / (first + (last - first) * fine / blocks.FINE_LAST) for fine in fines}
    return blocks.band_entry(frequencies, track_lsb_pct)


def near_bands(band):
    """The band and its neighbours inside the DCO's range."""
    return [index for index in (band - 1, band, band + 1) if 0 <= index < BANDS]


def corner_table(band_edges, carries, track_lsb_pct, corner):
    """The model's table: measured carries in the bands that have them, the band edges elsewhere."""
    bands = []
    for band in range(BANDS):
        measured = {fine: frequency for (index, fine, _), frequency in carries.items() if index == band}
        if measured:
            measured[0], measured[blocks.FINE_LAST] = band_edges[band]
            bands.append(blocks.band_entry(measured, track_lsb_pct))
        else:
            bands.append(nominal_band(*band_edges[band], track_lsb_pct))
    return DcoTable(bands, "band edges and carries near the target", corner)


def anchored_table(table, word, measured):
    """The table with the word's band scaled so that the word runs at its measured frequency."""
    band = word >> blocks.FINE_BITS
    factor = measured / table.frequency(word)
    bands = [dict(entry) for entry in table.bands]
    bands[band].update(fine0_mhz=bands[band]["fine0_mhz"] * factor, fine127_mhz=bands[band]["fine127_mhz"] * factor)
    return DcoTable(bands, table.source + ", scaled at the preset word", table.corner)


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


def characterise(run_dir, header, netlist, vdd, ratio, corner, workers=WORKERS):
    """The DCO near the target, from this corner's block runs: band edges, the carries of the target band
    and its neighbours, the preset word measured with the loop's loads and the tracking gain there.

    Returns (table, word, figures).
    """
    logic_select = {band: code for code, band in loopdeck.band_table(run_dir).items()}
    if any(band_select(band) != logic_select[band] for band in range(BANDS)):
        raise BenchError("the DCO runs would drive band_sel otherwise than the logic does")
    mid = blocks.TRACK_MID
    netlist_text = Path(netlist).read_text()

    # band edges, then the carries of the target band and its neighbours
    ends = [(band, fine, mid) for band in range(BANDS) for fine in (0, blocks.FINE_LAST)]
    guesses = [blocks.guessed_period(band, fine, GUESS_MARGINS[corner]) for band, fine, _ in ends]
    ran = blocks.dco_runs(run_dir, "dco_edges", header, netlist, vdd, ends, guesses,
                          blocks.dco_clock_loads(netlist_text), parts=workers)
    edges = {band: (ran[(band, 0, mid)], ran[(band, blocks.FINE_LAST, mid)]) for band in range(BANDS)}
    table = DcoTable([nominal_band(*edges[band], 0.05) for band in range(BANDS)], "band edges", corner)
    word, _ = search_residual(table, ratio)
    if word in (0, (BANDS << blocks.FINE_BITS) - 1):
        raise BenchError(f"N = {ratio} lies outside the DCO's range at this corner")
    codes = [(band, fine, mid) for band in near_bands(word >> blocks.FINE_BITS)
             for fine in blocks.carry_fines() if fine != 0]
    carries = blocks.dco_runs(run_dir, "dco_carries", header, netlist, vdd, codes, blocks.edge_periods(edges, codes),
                              blocks.dco_clock_loads(netlist_text), parts=workers)
    table = corner_table(edges, carries, 0.05, corner)
    word, _ = search_residual(table, ratio)
    band, fine = word >> blocks.FINE_BITS, word & blocks.FINE_LAST

    # The word and its next fine code, then the tracking bank either side of the word, with the loop's
    # next stages as loads and the loop run's time step, since the ring's simulated frequency moves
    # with the step. The table is scaled at the word until the search ends where it was measured.
    step = 1 / table.frequency(word) / STEPS_PER_CYCLE
    loads = next_stages(netlist_text, vdd, ratio)
    carried = table
    measured, tried = {}, []
    while word not in tried:
        if len(tried) == WORD_ATTEMPTS:
            raise BenchError(f"the table scaled at words {tried} never keeps the search where it was measured")
        tried.append(word)
        band, fine = word >> blocks.FINE_BITS, word & blocks.FINE_LAST
        near = [(band, fine, mid), (band, min(fine + 1, blocks.FINE_LAST), mid)]
        measured.update(blocks.dco_runs(run_dir, f"dco_word{len(tried)}", header, netlist, vdd, near,
                                        [1.15 / table.frequency(word)] * len(near), loads, parts=workers, step=step))
        table = anchored_table(carried, word, measured[near[0]])
        word, place = search_residual(table, ratio)
    if word != tried[-1]:
        raise BenchError(f"the table scaled at word {tried[-1]} moves the search back to word {word}")
    tracking = blocks.tracking_codes(band, fine)
    measured.update(blocks.dco_runs(run_dir, "dco_track", header, netlist, vdd, tracking,
                                    [1.15 / table.frequency(word)] * len(tracking), loads, parts=workers, step=step))
    track_lsb_pct = blocks.track_lsb_percent(measured[tracking[0]], measured[tracking[1]])
    if track_lsb_pct <= 0:
        raise BenchError(f"raising the tracking code speeds the ring ({track_lsb_pct:.4f} % an LSB), "
                         "so every correction would go the wrong way")
    carried = corner_table(edges, carries, track_lsb_pct, corner)
    table = anchored_table(carried, word, measured[near[0]])
    if search_residual(table, ratio)[0] != word:
        raise BenchError("the tracking gain moves the search off the measured word")

    figures = {"dco_fastest_mhz": edges[0][0] / 1e6,
               "dco_slowest_mhz": edges[BANDS - 1][1] / 1e6,
               "preset_word": word,
               "preset_band": band,
               "preset_fine": fine,
               "preset_place": place,
               "dco_at_preset_mhz": measured[near[0]] / 1e6,
               "table_error_at_preset_pct": 100 * (carried.frequency(word) / measured[near[0]] - 1),
               "fine_lsb_pct": 100 * (measured[near[0]] - measured[near[1]]) / measured[near[0]],
               "track_lsb_pct": track_lsb_pct}
    return table, word, figures


def restart_run(run_dir, header, netlist, vdd, ratio, word):
    """The restart error at the preset word from a restart run with the detector's gates as loads."""
    netlist_text = Path(netlist).read_text()
    loads = "\n".join([blocks.next_stage_loads(netlist_text, ["monitor_counter", "out_buffer"]),
                       blocks.next_stage_loads(netlist_text, ["bbpd"], port="div_clk"),
                       blocks.next_stage_loads(netlist_text, ["bbpd"], port="ref_cmp")])
    comparisons = [(ratio, word >> blocks.FINE_BITS, word & blocks.FINE_LAST)]
    text, starts = blocks.restart_deck("restart", header, netlist, vdd, comparisons, loads)
    blocks.run_decks(run_dir, [("restart", text, ["restart.raw"])], workers=1)
    vectors = rawfile.read_raw(blocks.deck_folder(run_dir, "restart") / "restart.raw")
    return blocks.restart_errors(vectors, vdd, comparisons, starts)[0]


def detector_skews(overdrive=DETECTOR_OVERDRIVE, sweep=DETECTOR_SWEEP, step=DETECTOR_SWEEP_STEP):
    """Divided less reference skew of each period: overdriven both ways twice, then a sweep up and back down."""
    count = int(round(2 * sweep / step))
    upward = [-sweep + index * step for index in range(count + 1)]
    return [overdrive, -overdrive, overdrive, -overdrive] + upward + upward[::-1]


def detector_deck(name, header, netlist, vdd, skews):
    """The detector in tracking, armed and never cleared, one reference period a skew.

    Both clocks come through a pair of kit inverters. Returns the deck and the source's reference
    rising edge of each period.
    """
    start = 5e-9
    rises = [start + index * REFERENCE_PERIOD for index in range(len(skews))]
    stop = rises[-1] + REFERENCE_PERIOD
    lines = [f"* Tulvane detector in tracking, {name}",
             f".include {header}",
             f".include {netlist}",
             f".include {blocks.STANDARD_CELLS}",
             f"vvdd vdd 0 {vdd}",
             "",
             "* clocks through a pair of kit inverters, 50 ps edges at the first"]
    for pin, node_name, shifts in (("ref", "ref_cmp", [0.0] * len(skews)), ("div", "div_clk", skews)):
        points = ["0 0"]
        for rise, shift in zip(rises, shifts):
            edge = rise + shift
            points += [f"{edge - 25e-12:.7e} 0", f"{edge + 25e-12:.7e} {vdd:g}",
                       f"{edge + REFERENCE_PERIOD / 2 - 25e-12:.7e} {vdd:g}",
                       f"{edge + REFERENCE_PERIOD / 2 + 25e-12:.7e} 0"]
        lines += [f"v{pin} {pin}_source 0 pwl({' '.join(points)})",
                  f"x{pin}_1 {pin}_middle {pin}_source vdd 0 sg13g2_inv_1",
                  f"x{pin}_2 {node_name} {pin}_middle vdd 0 sg13g2_inv_2"]
    lines += [f"varm arm 0 {vdd}",
              "vclear clear 0 0"] + blocks.detector_run_lines(name, stop)
    return "\n".join(lines), rises


def detector_figures(vectors, vdd, rises, overdriven=4):
    """Offset, sweep hysteresis and decision time of a detector_deck run.

    The skew is read at the detector's pins and the decision just before the falling edge where the
    logic samples it. The decision time runs from the later pin edge to fast crossing mid-rail, in the
    overdriven periods, where fast turns every period.
    """
    time = vectors["time"]
    reference = measure.rising_edges(time, vectors["v(ref_cmp)"], vdd)
    divided = measure.rising_edges(time, vectors["v(div_clk)"], vdd)
    rising = measure.rising_edges(time, vectors["v(fast)"], vdd)
    falling = measure.falling_edges(time, vectors["v(fast)"], vdd)
    skews, readings, decisions = [], [], []
    for index, rise in enumerate(rises):
        near_reference = measure.between(reference, rise - 1e-9, rise + 1e-9)
        near_divided = measure.between(divided, rise - 1e-9, rise + 1e-9)
        if len(near_reference) != 1 or len(near_divided) != 1:
            raise BenchError(f"no single reference and divided edge at {rise * 1e9:.1f} ns")
        later = max(near_reference[0], near_divided[0])
        sample = rise + REFERENCE_PERIOD / 2 - SAMPLE_SETUP
        fast = bool(measure.sample_digital(time, vectors["v(fast)"], vdd, [sample])[0])
        skews.append(float(near_divided[0] - near_reference[0]))
        readings.append(int(fast))
        if 0 < index < overdriven:
            turns = measure.between(rising if fast else falling, later, sample)
            if len(turns) != 1:
                raise BenchError(f"fast did not turn once in overdriven period {index}")
            decisions.append(float(turns[0] - later))
    wrong = sum(int(fast != (skew < 0)) for skew, fast in zip(skews[:overdriven], readings[:overdriven]))
    half = (len(rises) - overdriven) // 2
    sweeps = [slice(overdriven, overdriven + half), slice(overdriven + half, len(rises))]
    crossings = [detector_crossing(np.asarray(skews)[part], np.asarray(readings)[part]) for part in sweeps]
    if any(crossing is None for crossing in crossings):
        raise BenchError(f"the detector did not turn within +-{DETECTOR_SWEEP * 1e12:g} ps")
    return {"detector_offset_ps": 1e12 * sum(crossings) / 2,
            "detector_hysteresis_ps": 1e12 * abs(crossings[0] - crossings[1]),
            "detector_decision_ps": 1e12 * max(decisions),
            "detector_wrong_decisions": wrong}


def detector_run(run_dir, header, netlist, vdd):
    text, rises = detector_deck("detector", header, netlist, vdd, detector_skews())
    blocks.run_decks(run_dir, [("detector", text, ["detector.raw"])], workers=1)
    vectors = rawfile.read_raw(blocks.deck_folder(run_dir, "detector") / "detector.raw")
    figures = detector_figures(vectors, vdd, rises)
    if figures["detector_wrong_decisions"]:
        raise BenchError("the detector decides against an overdriven skew")
    if figures["detector_decision_ps"] * 1e-12 > REFERENCE_PERIOD / 2 - SAMPLE_SETUP:
        raise BenchError(f"the detector takes {figures['detector_decision_ps']:.0f} ps to decide, past the "
                         "falling edge where the logic samples it")
    return figures


# the model from the same start and step

def model_warm_start(table, ratio, word, restart_error, offset=0.0, step=0.0, step_entry=None, entries=60):
    """The model's warm start, one entry a reference period from the first decision after the restart.

    The reference is late by `step` from entry step_entry on. Returns a dict of arrays (cycle, phase,
    gear, track, lock, mon_flag) and the cycle of the restart edge, counted as the deck counts them.
    """
    loop = start_loop(table, ratio, restart_error, idle=GO_CYCLE, offset=offset)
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


def lock_entry(locks):
    """The entry from which the lock flag stays high to the end; None when it is low at the end."""
    locks = np.asarray(locks, dtype=bool)
    if locks.size == 0 or not locks[-1]:
        return None
    low = np.flatnonzero(~locks)
    return 0 if low.size == 0 else int(low[-1]) + 1


def model_step(table, ratio, word, restart_error, offset, step, periods=MODEL_PERIODS):
    """The model's warm start with the step on the reference edge after its lock rises.

    The entry of the step is counted as the transistor run counts it: the logic sets lock on the
    falling edge after decision j, and the reference edge after that is decision j + 1's. Returns
    (restart cycle, step entry, the phase errors from the step's entry on, their settling, the
    model's own record).
    """
    free, restart = model_warm_start(table, ratio, word, restart_error, offset, entries=60)
    locked = np.flatnonzero(free["lock"])
    if locked.size == 0:
        raise BenchError(f"the model does not lock from the warm start at N = {ratio}")
    entry = int(locked[0]) + 1
    record, stepped_restart = model_warm_start(table, ratio, word, restart_error, offset, step, entry,
                                               entries=entry + periods)
    if stepped_restart != restart or not np.array_equal(record["phase"][:entry], free["phase"][:entry]):
        raise BenchError("the model's stepped run departs from its free run before the step")
    response = record["phase"][entry:]
    settled = settle_periods(response)
    if settled is None:
        raise BenchError(f"the model does not settle within {periods} periods of the step")
    return restart, entry, response, settled, record


def predicted_settling(table, ratio, word, restart_error, offset, step):
    """The model's settling after the step: the median over the starts around the measured one."""
    settled = []
    for moved in ENSEMBLE_RESTART_ERRORS:
        for scale in ENSEMBLE_SCALES:
            settled.append(model_step(table.scaled(scale), ratio, word, restart_error + moved, offset, step)[3])
    return int(np.ceil(np.median(settled))), settled


def settle_allowance(predicted, model_settled, margin=SETTLE_MARGIN):
    """Periods the run has to settle: the later of the ensemble's median and the model's own run, and the margin."""
    if predicted < 0 or model_settled < 0 or margin < 0:
        raise ValueError("settling periods and the margin are counts")
    return max(predicted, model_settled) + margin


# the run

def stimulus(vdd, ratio, word):
    writes = [(WRITE_CYCLES[RATIO], RATIO, ratio),
              (WRITE_CYCLES[WARM], WARM, word),
              (WRITE_CYCLES[CTRL], CTRL, OUT_EN | WARM_START)]
    return loopdeck.stimulus(vdd, writes, [GO_CYCLE], RESET_CYCLE)


def source_rise(cycle):
    return REFERENCE_DELAY + cycle * REFERENCE_PERIOD


def stop_time(restart_cycle, last):
    """Past the falling edge that takes the run's last decision, with time for the logic to answer it."""
    return source_rise(restart_cycle + 1 + last) + REFERENCE_PERIOD / 2 + 4e-9


def last_entry(model_step_entry, allowance):
    """The run's last entry: the model's step, the lock margin, the allowance and the judged periods."""
    return model_step_entry + LOCK_MARGIN + allowance + MEASURED_PERIODS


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


def write_run(run_dir, name, header, netlist, logic, vdd, ratio, word, step, stop, frequency):
    """The deck of the whole run on transistors, the reference stepped once lock rises, for a paused run."""
    title = f"Tulvane warm start at N = {ratio}, all transistors, reference {step * 1e12:+.0f} ps at lock"
    return loopdeck.write_deck(
        run_dir, name, header, netlist, logic, stimulus(vdd, ratio, word), stop, 1 / frequency / STEPS_PER_CYCLE,
        loopdeck.saves(), title,
        reference_line=(f"xreference ref_in lock 0 reference_source_locked delay={REFERENCE_DELAY:.5e} "
                        f"step_delay={step:.5e} hold={STEP_HOLD} vdd={vdd}"),
        extra_lines=[LOCKED_REFERENCE], paused=True)


def run_finished(vectors, vdd, ratio, go_time, step, allowance, model_settled, planned_last):
    """Whether a run paused here may end: the step taken, the phase settled inside the allowance, and
    the judged periods run after the later of its settling and the model's, or the planned last entry
    reached with no slip in the judged periods."""
    try:
        run = read_run(vectors, vdd, ratio, go_time)
        entry = step_index(run["edges"], step)
    except (BenchError, ValueError):
        return False
    if judged_after_settling(without_slips(run["phase"][entry:]), allowance, model_settled):
        return True
    # past the planned end, an unsettled run ends once its last judged periods ran without a slip
    return run["phase"].size > planned_last and not np.any(np.isnan(run["phase"][-MEASURED_PERIODS:]))


def judged_after_settling(response, allowance, model_settled, periods=MEASURED_PERIODS):
    """Whether the phase errors from the step on settled inside the allowance and hold `periods` more
    entries than the later of their settling and the model's."""
    settled = settle_periods(response)
    return settled is not None and settled <= allowance and len(response) >= max(settled, model_settled) + periods


def run_paused(run_dir, deck, restart_cycle, first, last, finished):
    """The whole run, paused after each decision from entry `first` to `last` - 1 until finished(vectors).

    Returns (CPU seconds, the last entry the run reached).
    """
    pauses = {stop_time(restart_cycle, entry): entry for entry in range(first, last)}

    def check(raw):
        return finished(spicebench.read_raw(raw))

    _, cpu, ended_at = spicebench.run_ngspice_paused(
        run_dir, Path(deck).name, pauses, loopdeck.write_command("loop", loopdeck.saves()), "loop.raw", check)
    return cpu, last if ended_at is None else pauses[ended_at]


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

    # A slip stops the ring and restarts it on a reference edge; the decisions until its first
    # divided edge have no phase.
    stops = measure.falling_edges(time, node(vectors, "en"), vdd)
    stops = stops[stops > start]
    stopped = []
    for stop in stops:
        later = restarts[restarts > stop]
        stopped.append((stop, later[0] + 1.5 * REFERENCE_PERIOD if later.size else time[-1]))
    figures["slips"] = int(stops.size)

    # entry 0 is the decision at the edge after the restart edge's replica
    decided = compare[(compare > start + REFERENCE_PERIOD / 2) & (compare < time[-1] - 3e-9)]
    edges, phase = phase_error_sequence(decided, divided, decided[0], stopped=stopped)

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




def detector_decisions(time, fast, reference_falling, edges, vdd, setup=SAMPLE_SETUP):
    """The detector's fast at each decision, sampled just before the falling reference edge that takes it.

    Returns (decisions, times of those falling edges).
    """
    edges = np.asarray(edges, dtype=float)
    reference_falling = np.asarray(reference_falling, dtype=float)
    following = np.searchsorted(reference_falling, edges)
    if edges.size == 0 or following[-1] >= reference_falling.size:
        raise ValueError("a decision has no falling reference edge after it")
    taken = reference_falling[following]
    if np.any(taken - edges > REFERENCE_PERIOD / 2 + 1e-9):
        raise ValueError("a falling reference edge is missing after a decision")
    return measure.sample_digital(time, fast, vdd, taken - setup), taken


def evaluate_window(vectors, vdd, ratio, run, first_allowed):
    """The last ten entries of a run: lock over them, their count, the decisions' sign against the phase
    and the tracking code's answer to each, the phase and the period deviation."""
    figures = {}
    time = vectors["time"]
    try:
        window = last_window(run["edges"].size, first_allowed)
    except ValueError as error:
        raise BenchError(f"the run ends too early for ten judged periods after settling: {error}") from None
    if np.any(np.isnan(run["phase"][window])):
        raise BenchError("the ring was stopped by a slip in the judged periods")
    figures["window_first_entry"] = int(window[0])
    window_edges = run["edges"][window[0]:]
    figures["steps_per_dco_cycle"] = steps_per_cycle(time, run["dco"], window_edges[0], window_edges[-1])
    if figures["steps_per_dco_cycle"] < MINIMUM_STEPS_PER_CYCLE:
        raise BenchError(f"only {figures['steps_per_dco_cycle']:.0f} time steps a DCO cycle in the judged "
                         f"periods, not {STEPS_PER_CYCLE}")

    # count
    divided_window = measure.between(run["divided"], window_edges[0] - REFERENCE_PERIOD / 2, time[-1])
    figures["count_errors"], counts = count_errors(run["dco"], divided_window, ratio)
    figures["count_min"], figures["count_max"] = int(counts.min()), int(counts.max())

    # each decision against the phase, and the tracking code's answer
    falling = measure.falling_edges(time, node(vectors, "ref_clk"), vdd)
    try:
        fast, taken = detector_decisions(time, node(vectors, "fast"), falling, window_edges, vdd)
    except ValueError as error:
        raise BenchError(f"the judged decisions: {error}") from None
    fast = fast.astype(int)
    figures["sign_errors"] = sign_errors(run["phase"][window], fast)
    figures["fast_decisions"] = int(fast.sum())
    figures["slow_decisions"] = int(fast.size - fast.sum())
    before = loopdeck.bus_at(vectors, "track", 7, vdd, taken - SAMPLE_SETUP)
    after = loopdeck.bus_at(vectors, "track", 7, vdd, taken + CODE_DELAY)
    wrong, fast_answered, slow_answered = code_answers(fast, before, after)
    figures["code_wrong_way"] = wrong
    figures["code_answers_fast"] = int(fast_answered)
    figures["code_answers_slow"] = int(slow_answered)
    figures["track_code_min"] = int(min(before.min(), after.min()))
    figures["track_code_max"] = int(max(before.max(), after.max()))

    dco_window = measure.between(run["dco"], window_edges[0], window_edges[-1])
    figures["det_period_pp_ps"] = measure.period_deviation_pp(dco_window) * 1e12
    figures["static_phase_error_ps"] = measure.static_phase_error(
        run["decided"], run["divided"], window_edges[0], window_edges[-1]) * 1e12
    figures["window_phase_pp_ps"] = float(np.ptp(run["phase"][window])) * 1e12
    figures["dco_mhz"] = measure.frequency(dco_window) / 1e6
    return figures, fast, before, after


def replay_mismatch(loop, track):
    """The first decision at which the replayed logic's tracking code differs from the transistors'
    track bus, or None; a replay that made another count of decisions differs at the shorter's end."""
    decided = np.flatnonzero(np.isfinite(np.asarray(loop.trace["phase"], dtype=float)))
    replayed = np.asarray(loop.trace["track"])[decided]
    track = np.asarray(track)
    common = min(replayed.size, track.size)
    differ = np.flatnonzero(replayed[:common] != track[:common])
    if differ.size:
        return int(differ[0])
    return None if replayed.size == track.size else common


def model_from_state(vectors, vdd, plan, table, run, entry):
    """The model's answer to the step from the transistors' state at it: its logic replayed on their
    decisions up to the step and its DCO phase set to theirs at the last one. A figure beside the
    row's, which takes the model from the same warm start. Returns its figures."""
    time = vectors["time"]
    falling = measure.falling_edges(time, node(vectors, "ref_clk"), vdd)
    decisions, taken = detector_decisions(time, node(vectors, "fast"), falling, run["edges"][:entry], vdd)
    codes = loopdeck.bus_at(vectors, "track", 7, vdd, taken + CODE_DELAY)
    replay = replayed_warm_start(table, plan["ratio"], plan["word"], decisions.astype(int), plan["restart_error"],
                                 GO_AT, GO_CYCLE)
    mismatch = replay_mismatch(replay, codes)
    if mismatch is not None:
        return {"model_state_replay_mismatch": mismatch}
    after = run["phase"].size - entry
    stepped = replayed_step_response(table, plan["ratio"], plan["word"], decisions.astype(int),
                                     run["phase"][entry - 1], plan["step"], after, plan["restart_error"], GO_AT,
                                     GO_CYCLE, plan["offset"])
    response = np.asarray(stepped.trace["phase"][-after:], dtype=float)
    figures = {"model_state_replay_mismatch": -1, "model_from_state_settle_periods": -1}
    settled = settle_periods(response)
    if settled is not None:
        figures["model_from_state_settle_periods"] = settled
    try:
        compared = model_error(run["phase"][entry:], response, plan["step"])
    except ValueError:
        return figures
    figures["model_from_state_error_pct"] = compared["model_error_pct"]
    return figures


def read_run(vectors, vdd, ratio, go_time):
    """A run's decisions from the restart on, as a dict."""
    figures, edges, phase, locked, restart_error, decided, divided, dco = decisions_of(vectors, vdd, ratio, go_time)
    lock = measure.sample_digital(vectors["time"], node(vectors, "lock"), vdd, edges + 5e-9)
    track = loopdeck.bus_at(vectors, "track", 7, vdd, np.minimum(edges + 12e-9, vectors["time"][-1]))
    return {"figures": figures, "edges": edges, "phase": phase, "lock_entry": locked, "lock": lock, "track": track,
            "restart_error": restart_error, "decided": decided, "divided": divided, "dco": dco}


def judge(vectors, vdd, ratio, plan, model_response, table=None):
    """Every figure of the run with the step, and the model against it. Returns (figures, printed rows)."""
    run = read_run(vectors, vdd, ratio, plan["go_time"])
    figures = dict(run["figures"])
    if figures["restart_cycle"] != plan["restart_cycle"]:
        raise BenchError(f"the ring restarted in cycle {figures['restart_cycle']}, the model's in "
                         f"{plan['restart_cycle']}")
    figures.pop("restart_cycle")
    figures["loop_restart_error_ps"] = figures.pop("restart_error_ps")
    figures["monitor_flags"] = run["figures"]["monitor_flags"]
    lock = np.asarray(run["lock"], dtype=bool)
    if not lock.any():
        figures.update(locked=0)
        return figures, run, None
    first_lock = int(np.flatnonzero(lock)[0])
    try:
        entry = step_index(run["edges"], plan["step"])
    except ValueError as error:
        raise BenchError(f"the step: {error}") from None
    if entry != first_lock:
        raise BenchError(f"the step came at entry {entry}, and lock rose before entry {first_lock}")
    allowance = plan["settle_allowance"]
    response = run["phase"][entry:]
    settled = settle_periods(without_slips(response))
    figures.update({"step_entry": entry, "model_step_entry": plan["model_step_entry"],
                    "settle_periods": -1 if settled is None else settled,
                    "model_settle_periods": plan["model_settle_periods"], "settle_allowance": allowance,
                    "settled": int(settled is not None and settled <= allowance),
                    "lock_held": int(run["lock_entry"] is not None and run["lock_entry"] <= entry)})
    judged_from = settled if settled is not None and settled <= allowance else allowance
    window, fast, before, after = evaluate_window(vectors, vdd, ratio, run, entry + judged_from)
    figures.update(window)
    if figures["settled"] and not np.any(np.isnan(response)):
        figures.update(model_error(response, model_response, plan["step"]))
    if table is not None:
        figures.update(model_from_state(vectors, vdd, plan, table, run, entry))
    figures["locked"] = int(figures["settled"] == 1 and figures["lock_held"] == 1 and figures["count_errors"] == 0
                            and figures["sign_errors"] == 0 and figures["fast_decisions"] > 0
                            and figures["slow_decisions"] > 0 and figures["code_wrong_way"] == 0
                            and figures["code_answers_fast"] == 1 and figures["code_answers_slow"] == 1)
    return figures, run, entry


def print_rows(run, entry, model_response, restart_cycle, window_first):
    print("# entry  cycle  phase_ps  lock  track    model_phase_ps")
    for index in range(run["phase"].size):
        text = (f"# {index:5d}  {restart_cycle + 1 + index:5d}  {run['phase'][index] * 1e12:8.1f}"
                f"  {int(run['lock'][index]):4d}  {int(run['track'][index]):5d}")
        if entry is not None and index >= entry and index - entry < len(model_response):
            text += f"    {model_response[index - entry] * 1e12:8.1f}"
        if index == entry:
            text += "  step"
        if window_first is not None and index >= window_first:
            text += "  judged"
        print(text)


# the bench

def corner_of(arguments):
    process = os.environ.get("SIGNOFF_PROCESS")
    if spicebench.in_signoff():
        if process not in PROCESS_CORNERS:
            raise BenchError(f"signoff gave the process {process!r}, which has no loop corner")
        return PROCESS_CORNERS[process]
    return arguments.corner


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def simulate(corner, ratio, run_dir, step, workers):
    """The block runs, the model's plan from them, then the whole run on transistors. Returns the plan."""
    before = spicebench.children_cpu()
    header, netlist, vdd = spicebench.setup(run_dir, corner, BLOCKS)
    logic = loopdeck.compile_logic(run_dir)

    table, word, figures = characterise(run_dir, header, netlist, vdd, ratio, corner, workers)
    table.save(run_dir / "dco_table.json")
    restart_error = restart_run(run_dir, header, netlist, vdd, ratio, word)
    figures["restart_error_ps"] = restart_error * 1e12
    figures.update(detector_run(run_dir, header, netlist, vdd))
    offset = figures["detector_offset_ps"] * 1e-12

    restart_cycle, model_entry, _, model_settled, _ = model_step(table, ratio, word, restart_error, offset, step)
    predicted, ensemble = predicted_settling(table, ratio, word, restart_error, offset, step)
    allowance = settle_allowance(predicted, model_settled)
    figures.update({"predicted_settle_periods": predicted, "ensemble_settle_min": min(ensemble),
                    "ensemble_settle_max": max(ensemble)})
    last = last_entry(model_entry, allowance)
    figures["block_cpu_seconds"] = spicebench.children_cpu() - before
    frequency = table.frequency(word)
    print(f"# preset word {word:010b} (band {word >> 7}, fine {word & 0x7F}), {frequency / 1e6:.2f} MHz; "
          f"restart error {restart_error * 1e12:+.1f} ps, detector offset {offset * 1e12:+.2f} ps")
    print(f"# model: restart at cycle {restart_cycle}, step at entry {model_entry}, settled in {model_settled} "
          f"periods, {predicted} the median of its starts; allowance {allowance}, run to entry {last} (cycle {restart_cycle + 1 + last})")

    # The run ends once the phase has settled and the judged periods are in, or at the last entry,
    # where an unsettled run is judged.
    # A slip late in the run leaves too few periods after its restart to judge, so the deck runs
    # SLIP_PERIODS past the planned end, which only a slip uses.
    deck = write_run(run_dir, "loop", header, netlist, logic, vdd, ratio, word, step,
                     stop_time(restart_cycle, last + SLIP_PERIODS), frequency)
    go_time = loopdeck.cycle_middle(GO_CYCLE)
    figures["loop_run_cpu_seconds"], figures["run_last_entry"] = run_paused(
        run_dir, deck, restart_cycle, model_entry + MEASURED_PERIODS, last + SLIP_PERIODS,
        lambda vectors: run_finished(vectors, vdd, ratio, go_time, step, allowance, model_settled, last))
    figures["planned_last_entry"] = last
    figures["whole_run_over_limit"] = int(figures["loop_run_cpu_seconds"] > RUN_LIMIT_SECONDS)
    return {"vdd": vdd, "step": step, "ratio": ratio, "word": word, "corner": corner,
            "restart_error": restart_error, "offset": offset, "restart_cycle": restart_cycle,
            "model_step_entry": model_entry, "model_settle_periods": model_settled, "settle_allowance": allowance,
            "last_entry": last, "go_time": loopdeck.cycle_middle(GO_CYCLE), "reltol": spicebench.RELTOL,
            "figures": figures, "simulated_cpu_seconds": spicebench.children_cpu() - before}


def bench(corner, ratio, run_dir, step=STEP, reuse=False, workers=WORKERS):
    """The bench at one corner and ratio; with reuse, the plan and raw file of an earlier run are judged again."""
    started = clock.time()
    plan_path = run_dir / "plan.json"
    if reuse:
        plan = json.loads(plan_path.read_text())
    else:
        plan = simulate(corner, ratio, run_dir, step, workers)
        plan_path.write_text(json.dumps(plan, indent=1) + "\n")
    table = DcoTable.load(run_dir / "dco_table.json")

    # the model from the block runs alone, planned before the run
    restart_cycle, model_entry, model_response, model_settled, _ = model_step(
        table, plan["ratio"], plan["word"], plan["restart_error"], plan["offset"], plan["step"])
    if (restart_cycle, model_entry, model_settled) != (plan["restart_cycle"], plan["model_step_entry"],
                                                       plan["model_settle_periods"]):
        raise BenchError("the model no longer gives the plan it gave before the run")

    vectors = spicebench.read_raw(run_dir / "loop.raw")
    judged, run, entry = judge(vectors, plan["vdd"], plan["ratio"], plan, model_response, table)
    print_rows(run, entry, model_response, restart_cycle, judged.get("window_first_entry"))
    figures = dict(plan["figures"])
    figures.update(judged)
    figures.update({"step_ps": plan["step"] * 1e12, "ratio": plan["ratio"],
                    "cpu_seconds": plan["simulated_cpu_seconds"] + own_cpu(),
                    "wall_seconds": clock.time() - started})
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
                        help="judge the last run in the run folder again, without simulating")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice processes for the DCO runs")
    parser.add_argument("--reltol", default=None,
                        help="outside signoff only: every run at this reltol instead of the bench module's, "
                             "to measure the simulator setting")
    arguments = parser.parse_args()

    if arguments.reltol is not None:
        if spicebench.in_signoff():
            raise BenchError("a signed-off run takes the bench module's simulator setting")
        spicebench.RELTOL = arguments.reltol
        spicebench.OPTION_LINE = f".option method={spicebench.METHOD} reltol={arguments.reltol}"
    if arguments.sweep:
        sweep(spicebench.run_folder("loop/sweep", arguments.run_dir))
        return 0
    corner = corner_of(arguments)
    ratio = arguments.ratio or CORNER_RATIOS[corner]
    if not 9 <= ratio <= 18:
        raise BenchError(f"N = {ratio} is outside 9 to 18")
    if arguments.step_ps == 0 or not np.isfinite(arguments.step_ps):
        raise BenchError("the step must be finite and not zero")
    run_dir = spicebench.run_folder(f"loop/{corner}_n{ratio}", arguments.run_dir)
    if arguments.reuse and spicebench.in_signoff():
        raise BenchError("a signed-off run simulates, it never reuses a run")
    figures = bench(corner, ratio, run_dir, arguments.step_ps * 1e-12, arguments.reuse, arguments.workers)
    ordered = {name: figures[name] for name in FIRST if name in figures}
    ordered.update({name: value for name, value in figures.items() if name not in ordered})
    spicebench.print_figures(ordered)
    if arguments.json:
        Path(arguments.json).write_text(json.dumps(ordered, indent=1) + "\n")
    # a run that simulated but missed lock fails its row through loop.locked, so the other rows
    # of the run are still judged
    if ordered.get("locked") != 1:
        print("loop: the run did not hold lock, settle inside its allowance and answer every decision",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, TableError, rawfile.RawFileError, KeyError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(2)

#!/usr/bin/env python3
"""Bench model: characterise the blocks on transistors at one corner, then run the loop model on them."""

import argparse
import os
import shlex
import sys
from pathlib import Path

import characterise as blocks
import measure
import rawfile
import spicebench
from spicebench import BenchError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(1, str(ROOT))
from model.dco import BANDS, DcoTable, TableError  # noqa: E402
from model.figures import corner_figures, search_residual  # noqa: E402

RATIOS = (9, 18)
TOP_TRIAL_LIMIT = 1.3e9
TOP_TRIAL_MARGIN = 1.1
DETECTOR_SKEWS = (-20e-12, 20e-12, -20e-12)
# the table must place every checked code within this many fine steps of its run
SUPERPOSITION_LIMIT_STEPS = 0.5


def word_of(band, fine):
    return band << blocks.FINE_BITS | fine


def table_from(frequencies, gains, source, corner):
    """The model's DCO table from {(band, fine, track): frequency} and the gain of each band, with every
    band's measured carry codes."""
    bands = []
    for band in range(BANDS):
        by_fine = {fine: f for (b, fine, track), f in frequencies.items()
                   if b == band and track == blocks.TRACK_MID}
        entry = blocks.band_entry(by_fine, gains[band])
        entry["measured_mhz"] = {fine: by_fine[fine] / 1e6 for fine in blocks.carry_fines() + [blocks.FINE_LAST]}
        bands.append(entry)
    return DcoTable(bands, source, corner)


def superposition_steps(table, measured):
    """{word: table less run, in fine steps} of each checked code, from {(band, fine, track): frequency}."""
    if not measured:
        raise ValueError("no codes to check")
    errors = {}
    for (band, fine, track), frequency in measured.items():
        if track != blocks.TRACK_MID:
            raise ValueError(f"checked code {(band, fine, track)} is off tracking mid-scale")
        if not (frequency > 0 and frequency < float("inf")):
            raise ValueError(f"bad frequency {frequency} at code {(band, fine, track)}")
        errors[word_of(band, fine)] = table.fine_steps(word_of(band, fine), 1 / frequency)
    return errors


def failures(figures):
    """Why the block runs do not describe this corner, one sentence each; none when they do."""
    problems = []
    if figures["divider_wrong_counts"] or figures["detector_wrong_decisions"]:
        problems.append("the divider or the detector is wrong, so the loop model does not describe this corner")
    error = figures["superposition_error_steps"]
    if not abs(error) <= SUPERPOSITION_LIMIT_STEPS:
        problems.append(f"the DCO table misses a checked code by {error:+.2f} fine steps, more than "
                        f"{SUPERPOSITION_LIMIT_STEPS}, so it does not describe the DCO at this corner")
    return problems


def restart_comparisons(table):
    """(ratio, band, fine) of each restart comparison: the search's first trial (code 0) at N = 18,
    and where the search ends for 900 and for 450 MHz."""
    comparisons = [(max(RATIOS), 0, 0)]
    for ratio in sorted(RATIOS, reverse=True):
        word, _ = search_residual(table, ratio)
        comparisons.append((ratio, word >> blocks.FINE_BITS, word & blocks.FINE_LAST))
    return comparisons


def characterise(run_dir, header, netlist, vdd, corner, process):
    """Every block run at this corner; returns (table, figures, restart error in s)."""
    netlist_text = Path(netlist).read_text()
    dco_loads = blocks.dco_clock_loads(netlist_text)
    figures = {}

    # every band's edges, major carries and checked codes, one stepped run a band; nothing else runs
    # meanwhile, so the children's CPU time over it is the table's
    before = spicebench.children_cpu()
    checked = blocks.check_codes()
    frequencies = blocks.table_runs(run_dir, header, netlist, vdd, blocks.PROCESS_SLOWDOWN.get(process, 1.6),
                                    dco_loads, extra=checked)
    after = spicebench.children_cpu()
    figures["cpu_seconds_dco_table"] = after - before
    provisional = table_from(frequencies, [0.0] * BANDS, "", corner)

    # tracking gain, restart error, divider and detector side by side
    track_codes, track_bands = [], {}
    for ratio in RATIOS:
        word, _ = search_residual(provisional, ratio)
        band, fine = word >> blocks.FINE_BITS, word & blocks.FINE_LAST
        track_codes += blocks.tracking_codes(band, fine)
        track_bands[ratio] = (band, fine)
    track_periods = [1.15 / provisional.frequency(word_of(band, fine)) for band, fine, _ in track_codes]
    track_decks = blocks.dco_decks("dco_track", header, netlist, vdd, track_codes, track_periods, dco_loads,
                                   parts=1)

    comparisons = restart_comparisons(provisional)
    restart_loads = "\n".join([blocks.next_stage_loads(netlist_text, ["monitor_counter", "out_buffer"]),
                               blocks.next_stage_loads(netlist_text, ["bbpd"], port="div_clk"),
                               blocks.next_stage_loads(netlist_text, ["bbpd"], port="ref_cmp")])
    restart_text, starts = blocks.restart_deck("restart", header, netlist, vdd, comparisons, restart_loads)

    top_trial = TOP_TRIAL_MARGIN * min(TOP_TRIAL_LIMIT, provisional.fastest_mhz() * 1e6)
    divider_loads = "\n".join([blocks.next_stage_loads(netlist_text, ["monitor_counter", "out_buffer"]),
                               blocks.next_stage_loads(netlist_text, ["bbpd"], port="div_clk")])
    divider_text, windows = blocks.divider_deck("divider", header, netlist, vdd, RATIOS, top_trial,
                                                divider_loads)
    detector_text, r1_times = blocks.detector_deck("detector", header, netlist, vdd, DETECTOR_SKEWS)

    blocks.run_decks(run_dir, [("restart", restart_text, ["restart.raw"])] + track_decks
                     + [("divider", divider_text, ["divider.raw"]), ("detector", detector_text, ["detector.raw"])],
                     workers=3)

    tracked = blocks.dco_runs(run_dir, "dco_track", header, netlist, vdd, track_codes, track_periods, dco_loads,
                              ran=True, parts=1)
    gains = {}
    for ratio, (band, fine) in track_bands.items():
        faster, slower = blocks.tracking_codes(band, fine)
        gain = blocks.track_lsb_percent(tracked[faster], tracked[slower])
        gains[band] = gain
        figures[f"track_lsb_pct_n{ratio}"] = gain
        figures[f"track_lsb_mhz_n{ratio}"] = (tracked[faster] - tracked[slower]) / (2 * blocks.TRACK_SPAN) / 1e6
        figures[f"track_band_n{ratio}"] = band
        figures[f"track_fine_n{ratio}"] = fine

    restart_vectors = rawfile.read_raw(blocks.deck_folder(run_dir, "restart") / "restart.raw")
    errors = blocks.restart_errors(restart_vectors, vdd, comparisons, starts)
    for (ratio, band, fine), error in zip(comparisons, errors):
        figures[f"restart_error_n{ratio}_band{band}_fine{fine}_ps"] = error * 1e12
    restart_error = blocks.worst(errors)

    divider_vectors = rawfile.read_raw(blocks.deck_folder(run_dir, "divider") / "divider.raw")
    clock = measure.rising_edges(divider_vectors["time"], divider_vectors["v(dco_clk)"], vdd)
    divided = measure.rising_edges(divider_vectors["time"], divider_vectors["v(div_clk)"], vdd)
    # the search needs the first divided edge right; tracking never runs this fast
    wrong_first, wrong_steady = 0, 0
    for ratio, (release, stop) in zip(RATIOS, windows):
        counts = blocks.divider_counts(clock, divided, release, stop)
        wrong_first += int(counts[:1] != [ratio])
        wrong_steady += int(counts[1:2] != [2 * ratio])
    figures["divider_top_trial_mhz"] = top_trial / 1e6
    figures["divider_wrong_counts"] = wrong_first
    figures["divider_wrong_steady_counts"] = wrong_steady

    detector_vectors = rawfile.read_raw(blocks.deck_folder(run_dir, "detector") / "detector.raw")
    readings = blocks.detector_readings(detector_vectors, vdd, r1_times)
    for index, (skew, _) in enumerate(readings):
        figures[f"detector_skew{index}_ps"] = skew * 1e12
    figures["detector_wrong_decisions"] = blocks.wrong_decisions(readings)

    with open(run_dir / "dco_codes.csv", "w") as listing:
        listing.write("band,fine,track,f_mhz\n")
        for (band, fine, track), frequency in sorted({**frequencies, **tracked}.items()):
            listing.write(f"{band},{fine},{track},{frequency / 1e6:.5f}\n")

    table = table_from(frequencies, blocks.band_gains(gains), "", corner)
    measured = {word_of(band, fine): frequencies[(band, fine, track)] for band, fine, track in checked}
    predicted = {word: table.frequency(word) for word in measured}
    figures["superposition_error_pct"] = blocks.superposition_error_pct(measured, predicted)
    errors = superposition_steps(table, {code: frequencies[code] for code in checked})
    for word, error in errors.items():
        figures[f"superposition_band{word >> blocks.FINE_BITS}_fine{word & blocks.FINE_LAST}_steps"] = error
    figures["superposition_error_steps"] = blocks.worst(errors.values())
    return table, figures, restart_error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicebench.CORNERS), default="typical")
    parser.add_argument("--run-dir", help="run folder (default runs/model/CORNER)")
    arguments = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", arguments.corner)
    run_dir = spicebench.run_folder(f"model/{arguments.corner}", arguments.run_dir)
    header, netlist, vdd = spicebench.setup(run_dir, arguments.corner, spicebench.BLOCKS)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()

    before = spicebench.children_cpu()
    process = os.environ.get("SIGNOFF_PROCESS", spicebench.CORNERS[arguments.corner][0])
    table, figures, restart_error = characterise(run_dir, header, netlist, vdd, corner, process)
    after = spicebench.children_cpu()
    cpu_seconds = after - before

    table.source = " ".join(shlex.quote(part) for part in ["python3", "benches/model_bench.py"] + sys.argv[1:])
    table.save(run_dir / "dco_table.json")
    spicebench.print_figures(figures)
    spicebench.print_figures(corner_figures(table, restart_error))
    spicebench.print_figures({"restart_error_ps": abs(restart_error) * 1e12, "cpu_seconds": cpu_seconds})
    problems = failures(figures)
    for problem in problems:
        print(f"model: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, TableError, rawfile.RawFileError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(2)

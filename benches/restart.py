#!/usr/bin/env python3
"""Restart error and back-to-back band-search comparisons, ring_enable to bbpd on transistors."""

import argparse
import csv
import hashlib
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicebench  # noqa: E402
from dco_core_tune import band_select  # noqa: E402
from spicebench import CORNERS, KIT_NGSPICE, BenchError, corner_header  # noqa: E402,F401

ROOT = spicebench.ROOT
BLOCKS = ["ring_enable", "dco_core", "divider", "bbpd"]

# 50 % points of the reference pulse
REFERENCE_PERIOD = 20e-9
FIRST_RISE = 5.75e-9

# clock to output of the logic's falling-edge flip-flops
LOGIC_DELAY = 0.3e-9

RESTART_BUDGET = 80e-12
# ngspice processes side by side
PROCESSES = 2
MAX_STEP = 20e-12


def source_rise(index):
    return FIRST_RISE + index * REFERENCE_PERIOD


def source_fall(index):
    return source_rise(index) + REFERENCE_PERIOD / 2


def copy_netlists(run_dir, blocks):
    """Snapshot the built netlists, since the cells are being reworked while we run."""
    parts, used = [], []
    for block in blocks:
        source = ROOT / "build" / "netlist" / f"{block}.spice"
        if not source.is_file():
            raise BenchError(f"{source} is missing; run make build/netlist/{block}.spice")
        text = source.read_text()
        schematic = ROOT / "cells" / f"{block}.sch"
        stale = schematic.is_file() and schematic.stat().st_mtime > source.stat().st_mtime
        devices = sum(1 for line in text.splitlines() if line[:1] in "XxMm")
        used.append((block, hashlib.sha256(text.encode()).hexdigest()[:12], devices, stale))
        parts.append(text)
    path = run_dir / "cells.spice"
    path.write_text("\n".join(parts))
    for block, digest, devices, stale in used:
        note = "  (older than its schematic)" if stale else ""
        print(f"# netlist {block}: sha256 {digest}, {devices} devices{note}")
    return path, sum(devices for _, _, devices, _ in used)


def run_ngspice(run_dir, deck, raw):
    """Run one deck in batch mode through the shared runner; returns the CPU seconds it took."""
    (run_dir / raw).unlink(missing_ok=True)
    _, _, cpu_seconds = spicebench.run_ngspice(run_dir, Path(deck).name, outputs=[raw])
    return cpu_seconds


def level_source(node, points, vdd):
    """A flip-flop output: PWL levels with 100 ps edges behind 1 kohm, from (time, bit) pairs."""
    level = points[0][1]
    text = [f"0 {level * vdd:g}"]
    for time, new_level in points[1:]:
        if new_level != level:
            text += [f"{time:.7e} {level * vdd:g}", f"{time + 100e-12:.7e} {new_level * vdd:g}"]
            level = new_level
    return [f"v{node} {node}_drive 0 pwl({' '.join(text)})", f"rdrive_{node} {node}_drive {node} 1k"]


def code_points(values, times):
    """(time, bit) lists per bit for a code that takes values[k] from times[k]."""
    return lambda bit: [(time, (value >> bit) & 1) for time, value in zip(times, values)]


def band_fine_sources(codes, times, vdd):
    """band_sel, fine and track levels for (band, fine) codes, tracking at mid-scale."""
    select = code_points([band_select(band) for band, _ in codes], times)
    fine = code_points([fine for _, fine in codes], times)
    track = code_points([64] * len(codes), times)
    lines = []
    for bit in range(8):
        lines += level_source(f"band_sel{bit}", select(bit), vdd)
    for bit in range(7):
        lines += level_source(f"fine{bit}", fine(bit), vdd)
        lines += level_source(f"track{bit}", track(bit), vdd)
    return lines


STANDARD_CELLS = KIT_NGSPICE.parent.parent / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def reference_driver():
    """ref_clk from a pulse through a pair of kit inverters.

    We leave ref_buffer out because its AC-coupled input settles slowly after power-up
    (its edges still move by 80 ps a period at 66 ns), which would bias the comparisons.
    """
    return [f".include {STANDARD_CELLS}",
            f"vreference ref_source 0 PULSE(0 {{vdd}} {FIRST_RISE - 50e-12:.6e} 100p 100p"
            f" {REFERENCE_PERIOD / 2 - 100e-12:.6e} {REFERENCE_PERIOD:.6e})",
            "xreference_1 ref_middle ref_source vdd 0 sg13g2_inv_2",
            "xreference_2 ref_clk ref_middle vdd 0 sg13g2_inv_4"]


LEFT_OUT = ["monitor_counter", "out_buffer"]


def dco_clk_loads():
    """The dco_clk gates of the blocks left out, copied from their built netlists."""
    import characterise  # imports this module
    return characterise.next_stage_loads(spicebench.built_netlist_text(LEFT_OUT), LEFT_OUT)


def write_deck(run_dir, name, header, netlist, vdd, ratio, codes, comparisons):
    """A deck for back-to-back comparisons, codes[k] for comparison k."""
    # ring_enable can power up with en high, so the first start waits two periods
    starts = [2 + 2 * k for k in range(comparisons)]
    code_times = [0.0] + [source_fall(start + 1) + LOGIC_DELAY for start in starts[:-1]]
    last_sample = source_fall(starts[-1] + 1)
    run_points = [(0, 0), (source_fall(starts[0] - 1) + LOGIC_DELAY, 1), (last_sample + LOGIC_DELAY, 0)]
    stop = last_sample + 3e-9

    saves = ["ref_clk", "run", "en", "arm", "clear", "ref_cmp", "dco_clk", "div_clk", "fast",
             "xbbpd.ref_q", "xbbpd.div_q", "xdco_core.fb"]
    saves = [f"v({node})" for node in saves] + ["i(vvdd)"]
    lines = [f"* Tulvane restart, {name}: N = {ratio}, codes {codes}",
             f".include {header}",
             f".include {netlist}",
             dco_clk_loads(),
             "* The operating point of these latches sometimes fails to converge, so the supply",
             "* ramps up from zero instead. Power-up states are random anyway.",
             f"vvdd vdd 0 pwl(0 0 1n {vdd})"]
    lines += reference_driver()
    lines += ["",
              "xring_enable ref_clk run track_mode en arm clear ref_cmp vdd 0 ring_enable",
              "xdco_core en band_sel0 band_sel1 band_sel2 band_sel3 band_sel4 band_sel5 band_sel6 band_sel7",
              "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 track0 track1 track2 track3 track4 track5 track6",
              "+ dco_clk vdd 0 dco_core",
              "xdivider dco_clk n0 n1 n2 n3 n4 clear div_clk vdd 0 divider",
              "xbbpd ref_cmp div_clk arm clear fast vdd 0 bbpd",
              "",
              "* logic input pins and the blocks not simulated here",
              "cpin_ref_clk ref_clk 0 5f",
              "cpin_fast fast 0 2f",
              ""]
    lines += level_source("run", run_points, vdd)
    lines += level_source("track_mode", [(0, 0)], vdd)
    for bit in range(5):
        lines += level_source(f"n{bit}", [(0, (ratio >> bit) & 1)], vdd)
    lines += band_fine_sources(codes, code_times, vdd)
    lines += ["",
              f".tran 5p {stop:.4e} 0 {MAX_STEP:.3e}",
              spicebench.OPTION_LINE + " klu",
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "save " + " ".join(saves),
              "run",
              f"write {name}.raw " + " ".join(saves),
              "rusage time",
              ".endc",
              ".end"]
    deck = run_dir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, starts


def one_after(edges, time, within, what):
    """The first edge in (time, time + within]."""
    found = measure.between(edges, time + 1e-15, time + within)
    if not len(found):
        raise BenchError(f"no {what} within {within * 1e9:.1f} ns after {time * 1e9:.2f} ns")
    return found[0]


def evaluate(vectors, vdd, ratio, starts):
    """Figures of each comparison: restart error, edge lead at R1, fast at its sample, captures."""
    time = vectors["time"]

    def edges(node, direction="rise"):
        values = vectors[f"v({node})"]
        return (measure.rising_edges if direction == "rise" else measure.falling_edges)(time, values, vdd)

    reference_rising, reference_falling = edges("ref_clk"), edges("ref_clk", "fall")
    enable_rising, enable_falling = edges("en"), edges("en", "fall")
    compare_rising = edges("ref_cmp")
    dco_rising, divided_rising = edges("dco_clk"), edges("div_clk")
    reference_captures = edges("xbbpd.ref_q")
    feedback_rising = edges("xdco_core.fb")

    results = []
    for start in starts:
        r0 = one_after(reference_rising, source_rise(start), 3e-9, "rising ref_clk at R0")
        r1 = one_after(reference_rising, r0 + 0.5 * REFERENCE_PERIOD, REFERENCE_PERIOD, "rising ref_clk at R1")
        sample = one_after(reference_falling, r1, REFERENCE_PERIOD, "falling ref_clk after R1")
        enable = one_after(enable_rising, r0, 2e-9, "rising en")
        stop = one_after(enable_falling, sample, 2e-9, "falling en")
        compare_r0 = one_after(compare_rising, r0, 2e-9, "ref_cmp edge of R0")
        compare_r1 = one_after(compare_rising, r1, 2e-9, "ref_cmp edge of R1")

        running = measure.between(dco_rising, enable, stop)
        if len(running) < 4:
            raise BenchError(f"only {len(running)} dco_clk edges in the run from {enable * 1e9:.2f} ns")
        # the first periods after the start are left out where the run has them
        period = 1 / measure.frequency(running[min(4, len(running) - 2):])
        divided = measure.between(divided_rising, enable, sample)
        first_divided = divided[0] if len(divided) else None

        fast = int(measure.sample_digital(time, vectors["v(fast)"], vdd, [sample])[0])
        stray = measure.between(reference_captures, compare_r0 - 1e-9, compare_r1 - 0.5e-9)
        result = {"dco_mhz": 1e-6 / period, "fast": fast, "r0_captured": int(len(stray) > 0),
                  "r1_captured": int(len(measure.between(reference_captures, compare_r1 - 0.2e-9,
                                                          compare_r1 + 3e-9)) > 0),
                  "divided_edges_before_sample": len(divided), "en_to_ref_cmp_ps": (compare_r0 - enable) * 1e12}
        if first_divided is not None:
            result["restart_error_ps"] = (first_divided - compare_r0 - ratio * period) * 1e12
            result["edge_lead_ps"] = (compare_r1 - first_divided) * 1e12

            # the error split along the path: ring start, then the divider's retiming
            if len(running) < ratio:
                raise BenchError(f"fewer than {ratio} dco_clk edges before the first divided edge")
            result["dco_start_ps"] = (running[ratio - 1] - enable - ratio * period) * 1e12
            result["divider_ps"] = (first_divided - running[ratio - 1]) * 1e12
            feedback = measure.between(feedback_rising, enable, running[ratio - 1])
            result["dco_buffer_ps"] = (running[ratio - 1] - feedback[-1]) * 1e12
        results.append(result)
    return results


BANDS = 8
LAST_FINE = 127
SLOWEST = (BANDS - 1, LAST_FINE)
TARGETS = {18: 900e6, 9: 450e6}
# the trial that reads slow in the DR15 case sits this far under 900 MHz
DR15_SHORTFALL = 0.01


def read_curve(path):
    """{band: [(fine, Hz), ...]} at tracking code 64 from a dco_core_tune.py tuning-curve CSV."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; run benches/dco_core_tune.py --corner CORNER first")
    curve = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if int(row["track"]) == 64:
                curve.setdefault(int(row["band"]), []).append((int(row["fine"]), float(row["f_mhz"]) * 1e6))
    for band in range(BANDS):
        points = sorted(curve.get(band, []))
        if len(points) < 2 or points[0][0] != 0 or points[-1][0] != LAST_FINE:
            raise BenchError(f"{path}: band {band} needs fine codes 0 and {LAST_FINE}")
        curve[band] = points
    return curve


def frequency(curve, band, fine):
    """Frequency of a code, linear between the measured fine codes of its band."""
    points = curve[band]
    for (fine_a, f_a), (fine_b, f_b) in zip(points, points[1:]):
        if fine_a <= fine <= fine_b:
            return f_a + (f_b - f_a) * (fine - fine_a) / (fine_b - fine_a)
    raise BenchError(f"fine code {fine} outside band {band}'s curve")


def search(curve, target):
    """The subtraction-only search: each bit MSB first, kept while the code is still fast."""
    code = 0
    for bit in reversed(range(10)):
        trial = code | 1 << bit
        if frequency(curve, trial >> 7, trial & LAST_FINE) >= target:
            code = trial
    return code >> 7, code & LAST_FINE


def fine_for(curve, band, target):
    """The slowest fine code of a band still at or above target."""
    fines = [fine for fine in range(LAST_FINE + 1) if frequency(curve, band, fine) >= target]
    if not fines:
        raise BenchError(f"band {band} does not reach {target / 1e6:.0f} MHz")
    return fines[-1]


def corner_cases(curve):
    """(name, N, [(band, fine) per comparison], expected fast per comparison or None)."""
    cases = []
    for end, ratio in (("high", 18), ("low", 9)):
        band, _ = search(curve, TARGETS[ratio])
        # At fine code 127 the ring runs a third slow, and at N = 18 its divided edge would pass the
        # sample; the error does not depend on N, so that end is run at N = 9.
        cases += [(f"restart_{end}_band_fine0", ratio, [(band, 0)], None),
                  (f"restart_{end}_band_fine{LAST_FINE}", 9, [(band, LAST_FINE)], None)]
    band, fine = search(curve, TARGETS[18])
    fast, slow = (band, max(fine - 2, 0)), (band, min(fine + 3, LAST_FINE))
    cases += [("fast_then_slow", 18, [fast, slow], [1, 0]),
              ("slow_then_fast", 18, [slow, fast], [0, 1]),
              ("fast_then_no_edge", 18, [fast, SLOWEST], [1, 0])]

    # DR15: a band trial just slow of 900 MHz, then the trial two bands faster at fine code 0
    shortfall = TARGETS[18] * (1 - DR15_SHORTFALL)
    # where that band is band 0 or 1, code 0 is the fastest trial the search can make
    band = max(b for b in range(BANDS) if frequency(curve, b, 0) >= shortfall)
    cases.append(("band_trial_overspeed", 18, [(band, fine_for(curve, band, shortfall)), (max(band - 2, 0), 0)],
                  [0, 1]))
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=str(ROOT / "runs" / "restart"))
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typical")
    parser.add_argument("--tuning", help="tuning-curve CSV (default runs/dco_core/tuning_curve_CORNER.csv)")
    parser.add_argument("--cases", help="comma-separated case names (default all)")
    arguments = parser.parse_args()

    run_dir = Path(arguments.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header, vdd = corner_header(run_dir, arguments.corner)
    netlist, device_count = copy_netlists(run_dir, BLOCKS)
    print(f"device_count = {device_count}")
    tuning = arguments.tuning or ROOT / "runs" / "dco_core" / f"tuning_curve_{arguments.corner}.csv"
    cases = corner_cases(read_curve(tuning))
    chosen = [case for case in cases if arguments.cases is None or case[0] in arguments.cases.split(",")]
    if not chosen:
        raise BenchError(f"no case among {arguments.cases}")

    failures = []
    restart_errors = []
    captured_r0 = wrong_readings = 0
    print("# case  N  comparison  band fine  dco_mhz  restart_error_ps  edge_lead_ps  div_edges  fast  expected"
          "  r0_captured  r1_captured")
    # a folder for each case, since runs side by side each copy the kit's .spiceinit
    decks = {}
    for name, ratio, codes, expected in chosen:
        (run_dir / name).mkdir(exist_ok=True)
        decks[name] = write_deck(run_dir / name, name, header, netlist, vdd, ratio, codes, len(codes))
    before = spicebench.children_cpu()
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        runs = {name: pool.submit(run_ngspice, deck.parent, deck, f"{name}.raw") for name, (deck, _) in decks.items()}
        for run in runs.values():
            run.result()
    after = spicebench.children_cpu()
    cpu_total = after - before
    for name, ratio, codes, expected in chosen:
        starts = decks[name][1]
        vectors = rawfile.read_raw(run_dir / name / f"{name}.raw")
        results = evaluate(vectors, vdd, ratio, starts)

        for index, (code, result) in enumerate(zip(codes, results)):
            want = "-" if expected is None else expected[index]
            error = result.get("restart_error_ps", float("nan"))
            lead = result.get("edge_lead_ps", float("nan"))
            print(f"# {name}  {ratio}  {index}  {code[0]} {code[1]:3d}  {result['dco_mhz']:8.2f}  {error:8.1f}"
                  f"  {lead:8.1f}  {result['divided_edges_before_sample']:3d}  {result['fast']}  {want}"
                  f"  {result['r0_captured']}  {result['r1_captured']}")
            prefix = f"{name}_{index}"
            print(f"{prefix}_dco_mhz = {result['dco_mhz']:.6g}")
            print(f"{prefix}_fast = {result['fast']}")
            print(f"{prefix}_r0_captured = {result['r0_captured']}")
            print(f"{prefix}_divided_edges_before_sample = {result['divided_edges_before_sample']}")
            if "restart_error_ps" in result:
                print(f"{prefix}_restart_error_ps = {error:.4g}")
                print(f"{prefix}_edge_lead_ps = {lead:.4g}")
                for figure in ("en_to_ref_cmp_ps", "dco_start_ps", "dco_buffer_ps", "divider_ps"):
                    print(f"{prefix}_{figure} = {result[figure]:.4g}")
                restart_errors.append(error)
            captured_r0 += result["r0_captured"]
            if result["r0_captured"]:
                failures.append(f"{prefix}: R0 captured by the detector")
            if not result["r1_captured"]:
                failures.append(f"{prefix}: R1 not captured by the detector")
            if expected is not None and result["fast"] != expected[index]:
                wrong_readings += 1
                failures.append(f"{prefix}: fast read {result['fast']}, expected {expected[index]}")
            if expected is not None and code == SLOWEST and result["divided_edges_before_sample"]:
                failures.append(f"{prefix}: the slowest code gave a divided edge before the sample")
        if expected is None:
            error = results[0].get("restart_error_ps")
            if error is None:
                raise BenchError(f"{name}: no divided edge, so no restart error")
            print(f"restart_error_ps_{name.removeprefix('restart_')} = {error:.4g}")
            if abs(error) > RESTART_BUDGET * 1e12:
                failures.append(f"{name}: restart error {error:.1f} ps beyond the budget")

    if restart_errors:
        print(f"restart_error_abs_max_ps = {max(abs(e) for e in restart_errors):.4g}")
    print(f"r0_captured_count = {captured_r0}")
    print(f"wrong_readings = {wrong_readings}")
    print(f"cpu_seconds_total = {cpu_total:.1f}")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    return len(failures)


if __name__ == "__main__":
    try:
        sys.exit(1 if main() else 0)
    except (BenchError, rawfile.RawFileError, KeyError, ValueError) as error:
        print(f"restart: {error}", file=sys.stderr)
        sys.exit(2)

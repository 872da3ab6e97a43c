#!/usr/bin/env python3
"""Restart error and back-to-back band-search comparisons, ring_enable to bbpd on transistors."""

import argparse
import hashlib
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
from coldstart import CORNERS, KIT_NGSPICE, corner_header  # noqa: E402,F401
ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["ring_enable", "dco_core", "divider", "bbpd"]

# 50 % points of the reference pulse
REFERENCE_PERIOD = 20e-9
FIRST_RISE = 5.75e-9

# clock to output of the logic's falling-edge flip-flops
LOGIC_DELAY = 0.3e-9

RESTART_BUDGET = 80e-12
MAX_STEP = 20e-12


class BenchError(RuntimeError):
    """A simulation that failed or a figure that could not be measured."""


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
    """Run one deck in batch mode; returns the CPU seconds it took."""
    shutil.copy(KIT_NGSPICE / ".spiceinit", run_dir / ".spiceinit")
    (run_dir / raw).unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_path = run_dir / (Path(deck).stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log_path.read_text(errors="replace")
    failed = ("Simulation interrupted" in text or "Transient solution failed" in text
              or "timestep too small" in text.lower())
    if result.returncode != 0 or failed or not (run_dir / raw).is_file():
        print(text[-2000:], file=sys.stderr)
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log_path}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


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
    band_select = code_points([1 << band for band, _ in codes], times)
    fine = code_points([fine for _, fine in codes], times)
    track = code_points([64] * len(codes), times)
    lines = []
    for bit in range(8):
        lines += level_source(f"band_sel{bit}", band_select(bit), vdd)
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


DCO_CLK_LOADS = """* gate loads of the blocks left out, as copies of their dco_clk input gates
.subckt dco_clk_load dco_clk vdd vss
* out_buffer input inverter
xmp_out out_b dco_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmn_out out_b dco_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* monitor_counter synchroniser and count clock gates, lumped
xmp_monitor monitor_b dco_clk vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 m=1
xmn_monitor monitor_b dco_clk vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
.ends dco_clk_load
"""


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
             DCO_CLK_LOADS,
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
              "xdco_clk_load dco_clk vdd 0 dco_clk_load",
              ""]
    lines += level_source("run", run_points, vdd)
    lines += level_source("track_mode", [(0, 0)], vdd)
    for bit in range(5):
        lines += level_source(f"n{bit}", [(0, (ratio >> bit) & 1)], vdd)
    lines += band_fine_sources(codes, code_times, vdd)
    lines += ["",
              f".tran 5p {stop:.4e} 0 {MAX_STEP:.3e}",
              ".option method=trap klu",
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
        if len(running) < 8:
            raise BenchError(f"only {len(running)} dco_clk edges in the run from {enable * 1e9:.2f} ns")
        period = 1 / measure.frequency(running[4:])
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


# (name, N, [(band, fine) per comparison], expected fast per comparison or None)
TARGET_900 = (1, 112)
TARGET_450 = (5, 112)
FAST_900 = (1, 109)
SLOW_900 = (1, 113)
SLOWEST = (7, 127)
CASES = [
    ("restart_n18", 18, [TARGET_900], None),
    ("restart_n9", 9, [TARGET_450], None),
    ("fast_then_slow", 18, [FAST_900, SLOW_900], [1, 0]),
    ("slow_then_fast", 18, [SLOW_900, FAST_900], [0, 1]),
    ("fast_then_no_edge", 18, [FAST_900, SLOWEST], [1, 0]),
]

# the other bands that reach the targets, on request
EXTRA_CASES = [
    ("restart_n18_band3", 18, [(3, 0)], None),
    ("restart_n9_band6", 9, [(6, 64)], None),
    ("restart_n9_band7", 9, [(7, 16)], None),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=str(ROOT / "runs" / "restart"))
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typical")
    parser.add_argument("--cases", default=",".join(case[0] for case in CASES),
                        help="comma-separated, from " + ",".join(case[0] for case in CASES + EXTRA_CASES))
    arguments = parser.parse_args()

    run_dir = Path(arguments.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header, vdd = corner_header(run_dir, arguments.corner)
    netlist, device_count = copy_netlists(run_dir, BLOCKS)
    print(f"device_count = {device_count}")
    chosen = [case for case in CASES + EXTRA_CASES if case[0] in arguments.cases.split(",")]
    if not chosen:
        raise BenchError(f"no case among {arguments.cases}")

    failures = []
    cpu_total = 0.0
    restart_errors = []
    captured_r0 = wrong_readings = 0
    print("# case  comparison  band fine  dco_mhz  restart_error_ps  edge_lead_ps  div_edges  fast  expected"
          "  r0_captured  r1_captured")
    for name, ratio, codes, expected in chosen:
        deck, starts = write_deck(run_dir, name, header, netlist, vdd, ratio, codes, len(codes))
        cpu = run_ngspice(run_dir, deck, f"{name}.raw")
        cpu_total += cpu
        vectors = rawfile.read_raw(run_dir / f"{name}.raw")
        results = evaluate(vectors, vdd, ratio, starts)

        for index, (code, result) in enumerate(zip(codes, results)):
            want = "-" if expected is None else expected[index]
            error = result.get("restart_error_ps", float("nan"))
            lead = result.get("edge_lead_ps", float("nan"))
            print(f"# {name}  {index}  {code[0]} {code[1]:3d}  {result['dco_mhz']:8.2f}  {error:8.1f}"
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
            if code == SLOWEST and result["divided_edges_before_sample"]:
                failures.append(f"{prefix}: the slowest code gave a divided edge before the sample")
        if expected is None:
            error = results[0].get("restart_error_ps")
            if error is None:
                raise BenchError(f"{name}: no divided edge, so no restart error")
            print(f"restart_error_ps_{name.removeprefix('restart_')} = {error:.4g}")
            if abs(error) > RESTART_BUDGET * 1e12:
                failures.append(f"{name}: restart error {error:.1f} ps beyond the budget")
        print(f"cpu_seconds_{name} = {cpu:.1f}")

    if restart_errors:
        print(f"restart_error_abs_max_ps = {max(abs(e) for e in restart_errors):.4g}")
    print(f"r0_captured_count = {captured_r0}")
    print(f"wrong_readings = {wrong_readings}")
    print(f"cpu_seconds_total = {cpu_total:.1f}")
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, rawfile.RawFileError, KeyError, ValueError) as error:
        print(f"restart: {error}", file=sys.stderr)
        sys.exit(2)

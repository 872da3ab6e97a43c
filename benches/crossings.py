#!/usr/bin/env python3
"""Shortest bench of each block at the four corner crossings, two at a time, with a table of results."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicebench  # noqa: E402

CROSSINGS = ["slow_cold", "fast_hot_low", "slow_bcs_passives", "fast_wcs_passives"]
FOLDER_OPTIONS = ["--run-dir", "--workdir", "--rundir", "--folder", "--out"]

# bench name: script, arguments, key figures shown in the table
BENCHES = {
    "ref_buffer": ("ref_buffer.py", [], ["worst_duty_error_pct", "worst_supply_current_ua", "worst_settle_ns"]),
    "divider": ("divider.py", ["--at-speed"], ["at_speed_mhz", "failures"]),
    "bbpd": ("bbpd.py", ["--quick"], ["search_failures", "offset_ps", "decision_ps_max"]),
    "monitor_counter": ("monitor_counter.py", ["--frequencies", "1.43e9", "--no-stopped"],
                        ["count_1430mhz_window1", "count_error_1430mhz_window1", "failures"]),
    "out_buffer": ("out_buffer.py", ["--freq", "900e6"],
                   ["f900mhz_duty_far_pct", "f900mhz_delay_ps", "shortest_pulse_ps"]),
    "dco_core_tune": ("dco_core_tune.py", ["--quick"], ["f_fastest_mhz", "f_slowest_mhz", "fastest_mhz",
                                                        "slowest_mhz"]),
    "ring_enable": ("ring_enable.py", [], ["failures"]),
    "restart": ("restart.py", ["--cases", "restart_high_band_fine0,restart_low_band_fine0,band_trial_overspeed"],
                ["restart_error_abs_max_ps", "wrong_readings", "failures"]),
}
# the divider takes code 0 from the tuning curve that the DCO bench writes at the same corner, and
# runs at 1.1 times it when it is under 1.3 GHz; the restart bench takes its codes from that curve
NEEDS = {"divider": "dco_core_tune", "restart": "dco_core_tune"}


def help_text(script):
    result = subprocess.run([sys.executable, str(script), "--help"], capture_output=True, text=True,
                            timeout=60)
    return result.stdout + result.stderr


def command(bench, corner, out):
    script, extra, _ = BENCHES[bench]
    path = spicebench.ROOT / "benches" / script
    if not path.is_file():
        return None, f"{script} is missing"
    text = help_text(path)
    if "--corner" not in text:
        return None, f"{script} has no --corner"
    arguments = [sys.executable, str(path), "--corner", corner] + extra
    folder = next((option for option in FOLDER_OPTIONS if option in text), None)
    if folder is None:
        return None, f"{script} takes no run folder, so two corners would share one"
    arguments += [folder, str(out / corner / bench)]
    if bench in NEEDS and "--tuning" in text:
        arguments += ["--tuning", str(out / corner / NEEDS[bench] / f"tuning_curve_{corner}.csv")]
    return arguments, None


def run_all(benches, corners, out, jobs):
    """Run every bench at every corner, at most `jobs` at once; a bench waits for the one it needs."""
    pending = [(bench, corner) for corner in corners for bench in benches]
    pending.sort(key=lambda item: item[0] in NEEDS)
    running, results = {}, {}
    while pending or running:
        for key, (process, log, started) in list(running.items()):
            if process.poll() is None:
                continue
            log.write(f"# exit {process.returncode}\n")
            log.close()
            text = (out / key[1] / f"{key[0]}.txt").read_text(errors="replace")
            results[key].update(exit=process.returncode, seconds=time.time() - started,
                                figures=spicebench.printed_values(text))
            del running[key]
        while pending and len(running) < jobs:
            ready = [item for item in pending if NEEDS.get(item[0]) not in benches
                     or (NEEDS[item[0]], item[1]) in results and (NEEDS[item[0]], item[1]) not in running]
            if not ready:
                break
            key = ready[0]
            pending.remove(key)
            arguments, problem = command(key[0], key[1], out)
            if problem:
                results[key] = {"exit": None, "problem": problem, "figures": {}, "seconds": 0.0}
                continue
            (out / key[1]).mkdir(parents=True, exist_ok=True)
            log = open(out / key[1] / f"{key[0]}.txt", "w")
            log.write("# " + " ".join(arguments[1:]) + "\n")
            log.flush()
            process = subprocess.Popen(arguments, stdout=log, stderr=subprocess.STDOUT,
                                       cwd=spicebench.ROOT)
            results[key] = {"command": " ".join(arguments[1:])}
            running[key] = (process, log, time.time())
        time.sleep(1)
    return results


def cpu_of(figures):
    """CPU seconds that a bench printed, its total when it gives one."""
    for name in ("cpu_seconds_total", "cpu_seconds"):
        if name in figures:
            return figures[name]
    parts = [value for name, value in figures.items() if name.startswith("cpu_seconds_")
             and "per_period" not in name]
    return sum(parts) if parts else None


def table(results, benches, corners):
    lines = ["| bench | corner | result | key figures | CPU s | wall s |", "|---|---|---|---|---|---|"]
    for bench in benches:
        for corner in corners:
            result = results[(bench, corner)]
            if result.get("problem"):
                verdict = f"not run: {result['problem']}"
            else:
                verdict = "pass" if result["exit"] == 0 else f"FAIL (exit {result['exit']})"
            figures = result["figures"]
            shown = ", ".join(f"{name} {figures[name]:.4g}" for name in BENCHES[bench][2] if name in figures)
            cpu = cpu_of(figures)
            lines.append(f"| {bench} | {corner} | {verdict} | {shown} | "
                         f"{'' if cpu is None else f'{cpu:.0f}'} | {result['seconds']:.0f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CROSSINGS, choices=list(spicebench.CORNERS))
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=list(BENCHES))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(spicebench.ROOT / "runs" / "crossings"))
    args = parser.parse_args()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    results = run_all(args.benches, args.corners, out, args.jobs)
    text = table(results, args.benches, args.corners)
    (out / "table.md").write_text(text)
    print(text, end="")
    failed = sum(1 for result in results.values() if result.get("exit") != 0)
    print(f"failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""CPU seconds of every bench run under a signoff build folder, by bench, and their total."""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_seconds = ([0-9.eE+-]+)$", re.MULTILINE)


def run_cpu(log_text):
    """The bench's own CPU seconds, printed as 'cpu_seconds = N' (the last such line)."""
    values = CPU_LINE.findall(log_text)
    if not values:
        return None
    return float(values[-1])


def bench_runs(build_dir):
    """(group, bench, run, CPU seconds or None) for every command.log, group 'spec' or 'fault NAME'."""
    build_dir = Path(build_dir)
    rows = []
    for log in sorted(build_dir.glob("**/command.log")):
        parts = log.relative_to(build_dir).parts
        if "spec" not in parts:
            continue
        index = parts.index("spec")
        if index + 2 >= len(parts):
            continue
        group = f"fault {parts[1]}" if parts[0] == "faults" else "spec"
        rows.append((group, parts[index + 1], parts[index + 2], run_cpu(log.read_text(errors="replace"))))
    return rows


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_table.py SIGNOFF_BUILD_DIR")
    rows = bench_runs(sys.argv[1])
    if not rows:
        sys.exit(f"{sys.argv[1]}: no bench run found")
    totals = defaultdict(float)
    print("CPU seconds of each bench run, as the bench printed them:")
    for group, bench, run, seconds in rows:
        shown = "not printed" if seconds is None else f"{seconds:.0f}"
        print(f"  {group:32s} {bench:10s} {run:28s} {shown}")
        totals[(group, bench)] += seconds or 0.0
    for (group, bench), seconds in sorted(totals.items()):
        print(f"  total {group} {bench}: {seconds / 60:.1f} CPU-minutes")
    print(f"  total of all bench runs: {sum(totals.values()) / 60:.1f} CPU-minutes")


if __name__ == "__main__":
    main()

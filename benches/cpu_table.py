#!/usr/bin/env python3
"""CPU seconds of every bench run in a signoff report, and their total."""

import json
import sys
from collections import defaultdict


def numbers(node, path):
    if isinstance(node, bool):
        return
    if isinstance(node, (int, float)):
        yield path, float(node)
    elif isinstance(node, dict):
        for key, value in node.items():
            yield from numbers(value, path + (str(key),))
    elif isinstance(node, list):
        for index, value in enumerate(node):
            yield from numbers(value, path + (str(index),))


def names_cpu(key):
    return "cpu_seconds" in key and "per_" not in key


def cpu_figures(node, path=()):
    """(path, value) for every number under a key that names CPU seconds, anywhere in the report."""
    if isinstance(node, dict):
        for key, value in node.items():
            here = path + (str(key),)
            if names_cpu(str(key)):
                yield from numbers(value, here)
            else:
                yield from cpu_figures(value, here)
    elif isinstance(node, list):
        for index, value in enumerate(node):
            if isinstance(value, dict) and "name" in value and "value" in value:
                name = str(value["name"])
                if names_cpu(name) and isinstance(value["value"], (int, float)):
                    yield path + (name,), float(value["value"])
                    continue
            yield from cpu_figures(value, path + (str(index),))


def bench_of(path):
    for part in path:
        if "cpu_seconds" in part and "." in part:
            return part.split(".")[0]
    return path[0] if path else "?"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cpu_table.py REPORT_JSON")
    with open(sys.argv[1]) as handle:
        report = json.load(handle)
    rows = sorted(set(cpu_figures(report)))
    if not rows:
        sys.exit(f"{sys.argv[1]}: no CPU figure found")
    totals = defaultdict(float)
    print("CPU seconds by bench run, from the signoff report:")
    for path, value in rows:
        print(f"  {'/'.join(path)}: {value:.0f}")
        totals[bench_of(path)] += value
    for bench, value in sorted(totals.items()):
        print(f"  total {bench}: {value:.0f} s ({value / 60:.1f} min)")
    print(f"  total of the benches' own figures: {sum(totals.values()) / 60:.1f} CPU-minutes")


if __name__ == "__main__":
    main()

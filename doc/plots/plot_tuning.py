#!/usr/bin/env python3
"""Writes tuning_curve.png from the CSV of benches/dco_core_tune.py."""

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    rows = list(csv.DictReader(open(source)))
    if not rows:
        sys.exit(f"{source}: no rows")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((int(row["fine"]), float(row["f_mhz"])) for row in rows if int(row["band"]) == band)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", label=f"band {band}")
    axes.axhspan(450, 900, color="0.9", label="450 to 900 MHz")
    axes.set_xlabel("fine code (tracking code 64)")
    axes.set_ylabel("DCO frequency (MHz)")
    axes.set_title("DCO tuning, schematic, tt 1.20 V 25 C")
    axes.legend(fontsize=7, ncol=3)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

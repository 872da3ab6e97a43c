#!/usr/bin/env python3
"""Generates doc/plots/tuning_curve.png from the tuning-curve CSVs of benches/dco_core_tune.py."""

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"slow": "tab:blue", "typical": "tab:green", "fast": "tab:red"}
CORNER_NAMES = {"typical": "typical: tt, 1.20 V, 25 C", "slow": "slow: ss, 1.14 V, 125 C",
                "fast": "fast: ff, 1.26 V, -40 C"}


def read(source):
    rows = [row for row in csv.DictReader(open(source)) if int(row["track"]) == 64]
    if not rows:
        sys.exit(f"{source}: no rows at tracking code 64")
    corners = {row["corner"] for row in rows}
    if len(corners) != 1:
        sys.exit(f"{source}: one corner expected, found {sorted(corners)}")
    return corners.pop(), rows


def main(sources, target):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.axhspan(450, 900, color="0.9", label="450 to 900 MHz")
    for source in sources:
        corner, rows = read(source)
        for band in sorted({int(row["band"]) for row in rows}):
            points = sorted((band * 128 + int(row["fine"]), float(row["f_mhz"]))
                            for row in rows if int(row["band"]) == band)
            axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", markersize=3,
                      color=COLOURS.get(corner, "k"), label=CORNER_NAMES.get(corner, corner) if band == 0 else None)
    axes.set_xlabel("search word {band, fine} (tracking code 64)")
    axes.set_ylabel("DCO frequency (MHz)")
    axes.set_title("DCO tuning, schematic with wire loads", fontsize=10)
    axes.set_xticks(range(0, 1024, 128))
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_tuning.py CSV [CSV ...] PNG")
    main(sys.argv[1:-1], Path(sys.argv[-1]))

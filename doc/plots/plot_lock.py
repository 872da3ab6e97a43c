#!/usr/bin/env python3
"""Writes lock_transient.png from the raw file of a cold-start run (benches/coldstart.py)."""

import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402
import rawfile  # noqa: E402
import loopdeck  # noqa: E402
from loopdeck import REFERENCE_PERIOD, bus_at, search_word  # noqa: E402


def main(source, target, vdd=1.2):
    vectors = rawfile.read_raw(source)
    time = vectors["time"]
    reference = measure.rising_edges(time, vectors["v(xtulvane.ref_clk)"], vdd)
    samples = measure.falling_edges(time, vectors["v(xtulvane.ref_clk)"], vdd)
    samples = samples[samples < time[-1] - 1e-9] + 1e-9
    go = measure.rising_edges(time, vectors["v(go)"], vdd)[0]
    cycles = (samples - go) / REFERENCE_PERIOD

    with tempfile.TemporaryDirectory() as folder:
        table = loopdeck.band_table(folder)
    word = search_word(vectors, vdd, samples, table)
    track = bus_at(vectors, "track", 7, vdd, samples)
    fast = measure.sample_digital(time, vectors["v(xtulvane.fast)"], vdd, samples - 1e-9).astype(int)
    lock = measure.sample_digital(time, vectors["v(lock)"], vdd, samples).astype(int)

    # DCO frequency over each reference period in which it ran throughout
    dco = measure.rising_edges(time, vectors["v(xtulvane.xanalog.dco_clk)"], vdd)
    enable = vectors["v(xtulvane.xanalog.en)"]
    centres, frequencies = [], []
    for start, stop in zip(reference[:-1], reference[1:]):
        edges = measure.between(dco, start + 1e-9, stop)
        running = np.interp([start + 1e-9, stop], time, enable).min() > vdd / 2
        if running and len(edges) > 4:
            centres.append((0.5 * (start + stop) - go) / REFERENCE_PERIOD)
            frequencies.append(measure.frequency(edges) / 1e6)

    figure, axes = plt.subplots(4, 1, figsize=(6, 6), dpi=100, sharex=True)
    axes[0].step(cycles, word, where="post")
    axes[0].set_ylabel("search word")
    axes[1].step(cycles, track, where="post")
    axes[1].set_ylabel("tracking code")
    axes[2].step(cycles, fast, where="post", label="fast")
    axes[2].step(cycles, lock + 1.5, where="post", label="lock")
    axes[2].set_yticks([0, 1, 1.5, 2.5], ["0", "fast", "0", "lock"])
    axes[3].plot(centres, frequencies, ".")
    axes[3].set_ylabel("DCO (MHz)")
    axes[3].set_xlabel("reference cycles after go")
    axes[0].set_title("Cold start at N = 18, transistors, tt 1.20 V 25 C")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

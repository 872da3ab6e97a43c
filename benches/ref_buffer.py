#!/usr/bin/env python3
"""Testbench of ref_buffer: duty, delay, supply current and start-up settling."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicebench  # noqa: E402

ROOT = spicebench.ROOT
CPU_SECONDS = []
PERIOD = 20e-9
STOP = 500e-9
CASES = [(0.4, 1e-9), (0.4, 2e-9), (1.2, 1e-9), (1.2, 2e-9)]

DECK = """ref_buffer testbench
.include {header}
.include {netlist}
.include {source}

Vdd vdd 0 {vdd}
Xsrc ref_in 0 reference_source amp={amp} edge={edge} delay=0
Xdut ref_in ref_clk vdd 0 ref_buffer
* clock tree and ring_enable inputs, estimated gate load
Cload ref_clk 0 30f

.control
set num_threads=1
set wr_singlescale
tran 5p {stop} 0 20p
meas tran delay_rise TRIG v(xsrc.open) VAL={half} RISE=1 TD=390n TARG v(ref_clk) VAL={mid} RISE=1 TD=390n
meas tran delay_fall TRIG v(xsrc.open) VAL={half} FALL=1 TD=390n TARG v(ref_clk) VAL={mid} FALL=1 TD=390n
meas tran supply_current AVG i(Vdd) FROM=400n TO=500n
wrdata {wave} v(ref_clk) v(xsrc.open)
.endc
.end
"""


def crossings(t, v, level, rising):
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def settling(t, clk, src, vdd, amp):
    """Times from which every period of ref_clk keeps its final duty within 1 % (and its period
    within 1 %), and its duty within 50 +- 5 %."""
    rise = crossings(t, clk, vdd / 2, True)
    fall = crossings(t, clk, vdd / 2, False)
    src_rise = crossings(t, src, amp / 2, True)
    if len(rise) < 10:
        raise RuntimeError("fewer than 10 ref_clk edges")
    duty, start = [], []
    for k in range(len(rise) - 1):
        f = fall[(fall > rise[k]) & (fall < rise[k + 1])]
        if len(f) != 1:
            duty.append(np.nan)
        else:
            duty.append((f[0] - rise[k]) / (rise[k + 1] - rise[k]))
        start.append(rise[k])
    duty = np.array(duty)
    period = np.diff(rise)
    final = np.mean(duty[-5:])
    good = (np.abs(duty - final) < 0.01) & (np.abs(period - PERIOD) < 0.01 * PERIOD)
    bad = np.nonzero(~good)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if first >= len(good) - 5:
        raise RuntimeError("ref_clk never settles")
    settle = start[first]
    outside = np.nonzero(~(np.abs(duty - 0.5) < 0.05))[0]
    in_limit = start[0] if len(outside) == 0 else start[min(outside[-1] + 1, len(start) - 1)]
    missing = np.sum(src_rise > settle) - np.sum(rise > settle)
    return final, settle, in_limit, rise[0], int(missing)


def run(args, amp, edge, workdir):
    tag = f"a{int(amp * 1000)}mv_e{int(edge * 1e10)}"
    wave = workdir / f"{tag}.dat"
    deck = workdir / f"{tag}.sp"
    deck.write_text(DECK.format(header=args.header, netlist=args.netlist,
                                source=ROOT / "spice/reference_source.spice",
                                vdd=args.vdd, amp=amp, edge=edge, stop=STOP, half=amp / 2,
                                mid=args.vdd / 2, wave=wave))
    measures = ("delay_rise", "delay_fall", "supply_current")
    meas, _, seconds = spicebench.run_ngspice(workdir, deck.name, measures=measures, outputs=[wave.name])
    CPU_SECONDS.append(seconds)
    data = np.loadtxt(wave)
    duty, settle, in_limit, first, missing = settling(data[:, 0], data[:, 1], data[:, 2], args.vdd, amp)
    return tag, {"duty_pct": 100 * duty, "delay_rise_ns": meas["delay_rise"] * 1e9,
                 "delay_fall_ns": meas["delay_fall"] * 1e9,
                 "supply_current_ua": -meas["supply_current"] * 1e6,
                 "settle_ns": settle * 1e9, "duty_in_limit_ns": in_limit * 1e9,
                 "first_edge_ns": first * 1e9,
                 "missing_edges": missing}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", help="run folder, runs/ref_buffer/CORNER by default")
    parser.add_argument("--corner", choices=list(spicebench.CORNERS), default="typical")
    args = parser.parse_args()
    workdir = spicebench.run_folder(f"ref_buffer/{args.corner}", args.workdir)
    args.header, args.netlist, args.vdd = spicebench.setup(workdir, args.corner, ["ref_buffer"])

    worst = {}
    for amp, edge in CASES:
        tag, res = run(args, amp, edge, workdir)
        for key, value in res.items():
            print(f"{tag}_{key} = {value:.4g}")
        worst["duty_error_pct"] = max(worst.get("duty_error_pct", 0), abs(res["duty_pct"] - 50))
        worst["supply_current_ua"] = max(worst.get("supply_current_ua", 0), res["supply_current_ua"])
        worst["settle_ns"] = max(worst.get("settle_ns", 0), res["settle_ns"])
        worst["missing_edges"] = max(worst.get("missing_edges", 0), abs(res["missing_edges"]))
    for key, value in worst.items():
        print(f"worst_{key} = {value:.4g}")
    print(f"cpu_seconds = {sum(CPU_SECONDS):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, spicebench.BenchError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)

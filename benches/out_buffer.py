#!/usr/bin/env python3
"""Testbench of out_buffer driven by the DCO core: duty and delay at the far end of the tile-clock
load, supply power, and the shortest pulse while out_en toggles at 20 phases of dco_clk."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopdeck  # noqa: E402
import monitor  # noqa: E402
import spicebench  # noqa: E402
from restart import band_fine_sources, level_source  # noqa: E402


ROOT = spicebench.ROOT
CPU_SECONDS = []
PHASES = 20
BLOCK = 12          # dco_clk periods per out_en toggle
FIRST_BLOCK = 50    # periods before the phase sweep
STEADY = (20, 40)   # periods used for duty, delay and power
STEPS_PER_PERIOD = 50

DECK = """out_buffer testbench
.include {header}
.include {netlist}
.include {load}
{dco_clk_loads}
* stand-in for a logic output stage
.subckt driver a y vdd vss wn=1u wp=2.2u
XMP1 mid a vdd vdd sg13_lv_pmos w={{wp}} l=0.13u ng=1 m=1
XMN1 mid a vss vss sg13_lv_nmos w={{wn}} l=0.13u ng=1 m=1
XMP2 y mid vdd vdd sg13_lv_pmos w={{wp}} l=0.13u ng=1 m=1
XMN2 y mid vss vss sg13_lv_nmos w={{wn}} l=0.13u ng=1 m=1
.ends driver

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vdco vdco 0 {vdd}
{codes}
Xdco en band_sel0 band_sel1 band_sel2 band_sel3 band_sel4 band_sel5 band_sel6 band_sel7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 track0 track1 track2 track3 track4 track5 track6
+ dco_clk vdco 0 dco_core
Xdco_clk_load dco_clk vdco 0 dco_clk_load
Vout_en out_en_src 0 PWL({pwl})
Xout_en out_en_src out_en vdrv 0 driver wn=0.5u wp=1.1u

Xdut dco_clk out_en clk_out vdd 0 out_buffer
Xload clk_out 0 tile_clock_load

.option method=trap
.control
set num_threads=1
set wr_singlescale
* at the default reltol the 450 MHz run stopped on a time step too small once the wire loads were in
option reltol=1e-4
tran 2p {stop} 0 {step}
meas tran supply_current AVG i(Vdd) FROM={t0} TO={t1}
wrdata {wave} v(dco_clk) v(out_en) v(clk_out) v(xload.far)
.endc
.end
"""


def crossings(t, v, level, rising):
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = idx[above[idx + 1] == rising]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def duty(t, v, level, start, stop):
    rise = crossings(t, v, level, True)
    fall = crossings(t, v, level, False)
    rise = rise[(rise >= start) & (rise <= stop)]
    if len(rise) < 3:
        raise RuntimeError("too few edges for duty")
    high = [fall[(fall > a) & (fall < b)] for a, b in zip(rise[:-1], rise[1:])]
    if any(len(f) != 1 for f in high):
        raise RuntimeError("irregular edges in the steady window")
    widths = np.array([f[0] for f in high]) - rise[:-1]
    return np.mean(widths / np.diff(rise))


def pulses(t, v, vdd, start):
    """Shortest high and low pulse at mid-supply after start, and how many rising edges cross
    20 % of the supply without reaching 80 % (runts), over the whole run."""
    counts = [len(crossings(t, v, f * vdd, True)) for f in (0.2, 0.5, 0.8)]
    rise = crossings(t, v, vdd / 2, True)
    fall = crossings(t, v, vdd / 2, False)
    rise, fall = rise[rise > start], fall[fall > start]
    edges = sorted([(x, 1) for x in rise] + [(x, 0) for x in fall])
    high = [b[0] - a[0] for a, b in zip(edges[:-1], edges[1:]) if a[1] == 1 and b[1] == 0]
    low = [b[0] - a[0] for a, b in zip(edges[:-1], edges[1:]) if a[1] == 0 and b[1] == 1]
    if not high or not low:
        raise RuntimeError("no pulses at the load")
    return min(high), min(low), len(rise), int(max(counts) - min(counts))


def dco_word(args, freq, workdir):
    """The first search word below freq, as the loop's search leaves it, and its frequency alone."""
    max_step = 1 / freq / STEPS_PER_PERIOD
    table = loopdeck.band_table(workdir)
    word, _ = monitor.dco_search(workdir, args.header, args.netlist, args.vdd, table,
                                 freq * monitor.REFERENCE_PERIOD, max_step)
    word += 1
    select = {band: code for code, band in table.items()}
    frequency = monitor.dco_trial(workdir, args.header, args.netlist, args.vdd, select, word, freq, max_step)
    return word, frequency


def run(args, freq, workdir):
    phases = args.phases
    word, dco_frequency = dco_word(args, freq, workdir)
    period = 1 / dco_frequency
    tag = f"f{int(round(freq / 1e6))}mhz"
    times = [(0, 0.0), (3.3 * period, 0.0), (3.3 * period + 50e-12, args.vdd),
             (45.6 * period, args.vdd), (45.6 * period + 50e-12, 0.0)]
    opens = []
    for k in range(phases):
        base = (FIRST_BLOCK + BLOCK * k) * period
        phase = args.phase_start + args.phase_span * k / phases
        t_on = base + phase * period
        t_off = base + 6 * period + ((phase + args.off_offset) % 1) * period
        opens.append(t_on)
        times += [(t_on, 0.0), (t_on + 50e-12, args.vdd), (t_off, args.vdd), (t_off + 50e-12, 0.0)]
    stop = (FIRST_BLOCK + BLOCK * phases + 4) * period
    pwl = " ".join(f"{t:.6e} {v:g}" for t, v in times)
    codes = level_source("en", [(0, 0), (0.5e-9, 1)], args.vdd)
    codes += band_fine_sources([(word >> 7, word & 0x7F)], [0.0], args.vdd)
    wave = workdir / f"{tag}.dat"
    deck = workdir / f"{tag}.sp"
    t0, t1 = STEADY[0] * period, STEADY[1] * period
    loads, _ = monitor.dco_clk_loads(args.netlist, ["divider", "monitor_counter"], "dco_clk_load")
    deck.write_text(DECK.format(header=args.header, netlist=args.netlist,
                                load=ROOT / "spice/tile_clock_load.spice", dco_clk_loads=loads,
                                vdd=args.vdd, codes="\n".join(codes), pwl=pwl, stop=stop,
                                step=period / STEPS_PER_PERIOD, t0=t0, t1=t1, wave=wave))
    meas, _, seconds = spicebench.run_ngspice(workdir, deck.name, measures=["supply_current"],
                                              outputs=[wave.name])
    CPU_SECONDS.append(seconds)
    current = -meas["supply_current"]
    data = np.loadtxt(wave)
    t, clk, far, near = data[:, 0], data[:, 1], data[:, 4], data[:, 3]
    mid = args.vdd / 2
    clk_rise = crossings(t, clk, mid, True)
    far_rise = crossings(t, far, mid, True)
    clk_rise = clk_rise[(clk_rise > t0) & (clk_rise < t1)]
    delay = np.mean([far_rise[far_rise > e][0] - e for e in clk_rise])
    shortest_high, shortest_low, edges, runts = pulses(t, far, args.vdd, 45 * period)
    steady_high, steady_low, _, _ = pulses(t[t < t1], far[t < t1], args.vdd, t0)
    return tag, {
        "dco_word": word,
        "dco_mhz": 1e-6 / np.median(np.diff(clk_rise)),
        "duty_far_pct": 100 * duty(t, far, mid, t0, t1),
        "duty_near_pct": 100 * duty(t, near, mid, t0, t1),
        "duty_dco_clk_pct": 100 * duty(t, clk, mid, t0, t1),
        "delay_ps": delay * 1e12,
        "supply_power_mw": current * args.vdd * 1e3,
        "shortest_high_ps": shortest_high * 1e12,
        "shortest_low_ps": shortest_low * 1e12,
        "half_period_ps": period / 2 * 1e12,
        "truncation_ps": max(steady_high - shortest_high, steady_low - shortest_low) * 1e12,
        "gated_edges": edges,
        "runts": runts,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", help="run folder, runs/out_buffer/CORNER by default")
    parser.add_argument("--corner", choices=list(spicebench.CORNERS), default="typical")
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--phase-start", type=float, default=0.0)
    parser.add_argument("--phase-span", type=float, default=1.0)
    parser.add_argument("--off-offset", type=float, default=0.525,
                        help="phase of the closing edge after the opening edge")
    parser.add_argument("--freq", type=float, nargs="+", default=[900e6, 450e6],
                        help="DCO targets; each run takes the first search word below its target")
    args = parser.parse_args()
    workdir = spicebench.run_folder(f"out_buffer/{args.corner}", args.workdir)
    args.header, args.netlist, args.vdd = spicebench.setup(workdir, args.corner, spicebench.BLOCKS)

    shortest = None
    for freq in args.freq:
        tag, res = run(args, freq, workdir)
        for key, value in res.items():
            print(f"{tag}_{key} = {value:.4g}")
        pulse = min(res["shortest_high_ps"], res["shortest_low_ps"])
        shortest = pulse if shortest is None else min(shortest, pulse)
    print(f"shortest_pulse_ps = {shortest:.4g}")
    print(f"cpu_seconds = {sum(CPU_SECONDS):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, spicebench.BenchError) as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)

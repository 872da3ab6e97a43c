#!/usr/bin/env python3
"""DCO core tuning bench: band edges, fine carries, tracking bank, restart, power."""
import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]

HEADER = """* dco_core tuning bench
.lib cornerMOSlv.lib mos_{process}
.lib cornerRES.lib res_{res}
.include {netlist}
.temp {temp}
.param vsup={vdd}
.option method=trap

vdd vdd 0 {{vsup}}
vload vdd_load 0 {{vsup}}

* en from a logic gate, 50 ps edges through 1 kohm
ven en_drive 0 PULSE(0 {{vsup}} {t_en}n 50p 50p 1 2)
ren en_drive en 1k

{controls}

xdut en {bands} {fines} {tracks} dco_clk vdd 0 dco_core

* next stages: divider, monitor counter, output buffer inputs
xload1 dco_clk load1 vdd_load 0 load_inverter
xload2 dco_clk load2 vdd_load 0 load_inverter
xload3 dco_clk load3 vdd_load 0 load_inverter
* estimated wire load of the dco_clk route
cwire dco_clk 0 5f

.subckt load_inverter a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
cnext y vss 2f
.ends

.control
set num_threads=1
{runs}
quit
.endc
.end
"""

# cycles skipped before the period is measured, and cycles averaged
SKIP = 4
CYCLES = 10
# time steps a period at most
STEPS = 80


def control_sources():
    lines = ["* static code levels from flip-flops through 1 kohm"]
    for name in [f"band_sel{i}" for i in range(8)] + [f"fine{i}" for i in range(7)] \
            + [f"track{i}" for i in range(7)]:
        lines.append(f"v_{name} {name}_drive 0 dc 0")
        lines.append(f"r_{name} {name}_drive {name} 1k")
    return "\n".join(lines)


def estimate_period_ns(band, fine):
    return 0.75 * 1.19 ** band * (1 + 0.32 * fine / 127)


def run_block(tag, band, fine, track, vdd, t_en, cycles=CYCLES, maxstep=None, scale=1.0):
    """ngspice control lines for one code: set levels, run, measure."""
    period = estimate_period_ns(band, fine) * scale
    tstop = t_en + (SKIP + cycles + 3) * period * 1.6 + 1.0
    if maxstep is None:
        maxstep = period * 1000 / STEPS
    out = []
    for i in range(8):
        out.append(f"alter v_band_sel{i} dc = {vdd if i == band else 0}")
    for i in range(7):
        out.append(f"alter v_fine{i} dc = {vdd if fine >> i & 1 else 0}")
        out.append(f"alter v_track{i} dc = {vdd if track >> i & 1 else 0}")
    out.append("rusage trantime")
    out.append(f"tran 1p {tstop:.3f}n 0 {maxstep:.2f}p")
    mid = vdd / 2
    out += [
        f"meas tran t_en when v(en)={mid} rise=1",
        f"meas tran t_first when v(dco_clk)={mid} rise=1",
        f"meas tran t_a when v(dco_clk)={mid} rise={SKIP + 1}",
        f"meas tran t_b when v(dco_clk)={mid} rise={SKIP + 1 + cycles}",
        f"meas tran t_fb when v(xdut.fb)={mid} rise={SKIP + 1}",
        f"meas tran t_fall when v(dco_clk)={mid} fall={SKIP + 2}",
        f"meas tran t_fb_fall when v(xdut.fb)={mid} fall={SKIP + 2}",
        f"meas tran fb_low min v(xdut.fb) from=$&t_a to=$&t_b",
        f"meas tran fb_high max v(xdut.fb) from=$&t_a to=$&t_b",
        f"meas tran i_avg avg i(vdd) from=$&t_a to=$&t_b",
        f"echo RES {tag} t_en $&t_en",
        f"echo RES {tag} t_first $&t_first",
        f"echo RES {tag} t_a $&t_a",
        f"echo RES {tag} t_b $&t_b",
        f"echo RES {tag} t_fb $&t_fb",
        f"echo RES {tag} t_fall $&t_fall",
        f"echo RES {tag} t_fb_fall $&t_fb_fall",
        f"echo RES {tag} fb_low $&fb_low",
        f"echo RES {tag} fb_high $&fb_high",
        f"echo RES {tag} i_avg $&i_avg",
        "rusage trantime",
        "destroy all",
        # a failed measure must never leave an old value behind
        "unlet t_en t_first t_a t_b t_fb t_fall t_fb_fall fb_low fb_high i_avg",
    ]
    return out, cycles, tstop * 1e-9


def simulate(codes, args, workdir, name, scale=1.0):
    """Run every code in one ngspice process; returns {tag: figures}.

    A code whose run was too short for its measures is run again, longer.
    """
    runs, meta = [], {}
    for tag, (band, fine, track) in codes.items():
        lines, cycles, tstop = run_block(tag, band, fine, track, args.vdd, args.t_en, scale=scale)
        runs += lines
        meta[tag] = (cycles, tstop)
    deck = HEADER.format(
        process=args.process, res={"tt": "typ", "ss": "wcs", "ff": "bcs"}.get(args.process, "typ"),
        netlist=args.netlist, temp=args.temp, vdd=args.vdd, t_en=args.t_en,
        controls=control_sources(),
        bands=" ".join(f"band_sel{i}" for i in range(8)),
        fines=" ".join(f"fine{i}" for i in range(7)),
        tracks=" ".join(f"track{i}" for i in range(7)),
        runs="\n".join(runs))
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    before = os.times()
    proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, env=env,
                          capture_output=True, text=True)
    after = os.times()
    (workdir / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        sys.exit(f"ngspice failed on {deck_path}, see {name}.log")
    results = {tag: {} for tag in codes}
    tran_times = [float(m) for m in re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", proc.stdout)]
    for line in proc.stdout.splitlines():
        m = re.match(r"RES (\S+) (\S+) (\S+)", line)
        if m:
            try:
                results[m.group(1)][m.group(2)] = float(m.group(3))
            except ValueError:
                pass
    # rusage trantime is cumulative; it is printed before and after every run
    for k, tag in enumerate(codes):
        if len(tran_times) >= 2 * k + 2:
            results[tag]["cpu"] = tran_times[2 * k + 1] - tran_times[2 * k]
    need = ["t_en", "t_first", "t_a", "t_b", "t_fb", "t_fall", "t_fb_fall", "fb_low", "fb_high", "i_avg"]
    short = {tag: codes[tag] for tag, res in results.items() if any(n not in res for n in need)}
    if short:
        if scale > 5:
            sys.exit(f"measures missing for {sorted(short)} (see {name}.log)")
        results.update(simulate(short, args, workdir, name + "_long", scale * 2.5))
    for tag, res in results.items():
        if tag in short:
            continue
        cycles, res["tstop"] = meta[tag]
        res["period"] = (res["t_b"] - res["t_a"]) / cycles
        res["f"] = 1 / res["period"]
        res["t_buf"] = res["t_a"] - res["t_fb"]
        res["t_buf_fall"] = res["t_fall"] - res["t_fb_fall"]
        res["duty"] = (res["t_fall"] - res["t_a"]) / res["period"]
        # what the loop sees: first rising dco_clk edge less one period after en
        res["start"] = res["t_first"] - res["t_en"] - res["period"]
        res["restart"] = res["t_first"] - res["t_en"] - res["t_buf"] - res["period"]
        res["power"] = -res["i_avg"] * args.vdd
        res["cpu_total"] = after.children_user + after.children_system \
            - before.children_user - before.children_system
    return results


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", default=os.environ.get(
        "SIGNOFF_NETLIST", str(REPO / "build/netlist/dco_core.spice")))
    ap.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS", "tt"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.2)))
    ap.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", 25)))
    ap.add_argument("--workdir", default=str(REPO / "runs/dco_core"))
    ap.add_argument("--csv", default=None)
    ap.add_argument("--quick", action="store_true", help="band edges only")
    ap.add_argument("--carry-bands", default="0,7")
    ap.add_argument("--t-en", dest="t_en", type=float, default=1.0)
    args = ap.parse_args()
    args.netlist = str(Path(args.netlist).resolve())
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    corner = f"{args.process}_{args.vdd:.2f}V_{args.temp:g}C"

    def pct(a, b):
        return 100 * (a - b) / a

    figures = []

    def put(name, value):
        figures.append((name, value))
        print(f"{name} = {value:.6g}", flush=True)

    # band edges and tuning curve
    fines = list(range(0, 128, 16)) + [127]
    codes = {}
    for band in range(8):
        for fine in ([0, 127] if args.quick else fines):
            codes[f"b{band}f{fine}t64"] = (band, fine, 64)
    # codes used from 450 to 900 MHz
    spread_codes = [(1, 112), (3, 0), (5, 112), (7, 16)]
    for band, fine in spread_codes:
        codes[f"b{band}f{fine}t64"] = (band, fine, 64)
    res = simulate(codes, args, workdir, f"curve_{corner}")
    for band in range(8):
        put(f"f_band{band}_fine0_mhz", res[f"b{band}f0t64"]["f"] / 1e6)
        put(f"f_band{band}_fine127_mhz", res[f"b{band}f127t64"]["f"] / 1e6)
    for band in range(7):
        put(f"band_step{band}_pct", pct(res[f"b{band}f0t64"]["f"], res[f"b{band + 1}f0t64"]["f"]))
        put(f"overlap{band}_ratio", pct(res[f"b{band}f0t64"]["f"], res[f"b{band}f127t64"]["f"])
            / pct(res[f"b{band}f0t64"]["f"], res[f"b{band + 1}f0t64"]["f"]))
    for band in range(8):
        put(f"fine_lsb_band{band}_pct",
            pct(res[f"b{band}f0t64"]["f"], res[f"b{band}f127t64"]["f"]) / 127)
    put("f_fastest_mhz", res["b0f0t64"]["f"] / 1e6)
    put("f_slowest_mhz", res["b7f127t64"]["f"] / 1e6)
    put("fb_swing_min_v", min(r["fb_high"] - r["fb_low"] for r in res.values()))
    put("restart_offset_max_ps", max(abs(r["restart"]) for r in res.values()) * 1e12)
    put("restart_offset_band0_ps", res["b0f0t64"]["restart"] * 1e12)
    put("restart_offset_band7_ps", res["b7f127t64"]["restart"] * 1e12)
    put("buffer_delay_band0_ps", res["b0f0t64"]["t_buf"] * 1e12)
    for band, fine in spread_codes:
        r = res[f"b{band}f{fine}t64"]
        name = f"band{band}_fine{fine}"
        put(f"f_{name}_mhz", r["f"] / 1e6)
        put(f"buffer_rise_{name}_ps", r["t_buf"] * 1e12)
        put(f"buffer_fall_{name}_ps", r["t_buf_fall"] * 1e12)
        put(f"start_{name}_ps", r["start"] * 1e12)
        put(f"duty_{name}_pct", r["duty"] * 100)
    starts = [res[f"b{band}f{fine}t64"]["start"] for band, fine in spread_codes]
    put("start_spread_ps", (max(starts) - min(starts)) * 1e12)
    put("duty_error_max_pct", max(abs(r["duty"] - 0.5) for r in res.values()) * 100)
    if not args.quick:
        csv_path = Path(args.csv) if args.csv else workdir / f"tuning_curve_{corner}.csv"
        with open(csv_path, "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(["band", "fine", "track", "f_mhz", "restart_ps", "power_mw"])
            for tag, (band, fine, track) in codes.items():
                r = res[tag]
                w.writerow([band, fine, track, f"{r['f'] / 1e6:.4f}", f"{r['restart'] * 1e12:.3f}",
                            f"{r['power'] * 1e3:.4f}"])
        # gaps from 450 to 900 MHz: every fine code of a band lies between its edges
        gaps = []
        for target in range(450, 901, 5):
            inside = [b for b in range(8) if res[f"b{b}f127t64"]["f"] / 1e6 <= target
                      <= res[f"b{b}f0t64"]["f"] / 1e6]
            gaps.append(0 if inside else 1)
        put("uncovered_points_450_900", sum(gaps))
        # monotonic on the coarse curve
        wrong = 0
        for band in range(8):
            fs = [res[f"b{band}f{fine}t64"]["f"] for fine in fines]
            wrong += sum(1 for a, b in zip(fs, fs[1:]) if b >= a)
        wrong += sum(1 for b in range(7) if res[f"b{b + 1}f0t64"]["f"] >= res[f"b{b}f0t64"]["f"])
        put("curve_wrong_way_steps", wrong)
    if args.quick:
        return

    # fine carries, tracking bank
    codes = {}
    carry_bands = [int(b) for b in args.carry_bands.split(",")]
    for band in carry_bands:
        for k in range(1, 7):
            codes[f"b{band}f{2 ** k - 1}t64"] = (band, 2 ** k - 1, 64)
            codes[f"b{band}f{2 ** k}t64"] = (band, 2 ** k, 64)
        codes[f"b{band}f0t64"] = (band, 0, 64)
        codes[f"b{band}f1t64"] = (band, 1, 64)
        codes[f"b{band}f127t64"] = (band, 127, 64)
        for track in (0, 63, 65, 127):
            codes[f"b{band}f0t{track}"] = (band, 0, track)
    res = simulate(codes, args, workdir, f"carry_{corner}")
    for band in carry_bands:
        f0 = res[f"b{band}f0t64"]["f"]
        lsb = pct(f0, res[f"b{band}f127t64"]["f"]) / 127
        put(f"fine_bit0_band{band}_pct", pct(res[f"b{band}f0t64"]["f"], res[f"b{band}f1t64"]["f"]))
        for k in range(1, 7):
            lo, hi = res[f"b{band}f{2 ** k - 1}t64"]["f"], res[f"b{band}f{2 ** k}t64"]["f"]
            step = pct(lo, hi)
            put(f"fine_carry{k}_band{band}_pct", step)
            put(f"fine_carry{k}_band{band}_lsb", step / lsb)
        tr = {t: res[f"b{band}f0t{t}"]["f"] for t in (0, 63, 65, 127)}
        tr[64] = f0
        put(f"track_lsb_band{band}_pct", pct(tr[0], tr[127]) / 127)
        put(f"track_carry6_band{band}_pct", pct(tr[63], tr[64]))
        put(f"track_step65_band{band}_pct", pct(tr[64], tr[65]))
        put(f"track_span_up_band{band}_pct", 100 * (tr[0] - tr[64]) / tr[64])
        put(f"track_span_down_band{band}_pct", 100 * (tr[64] - tr[127]) / tr[64])

    # power and run time near 900 MHz, DCO alone
    band, fine = pick_900(csv_path)
    res = simulate({"p900": (band, fine, 64)}, args, workdir, f"power_{corner}")["p900"]
    put("power_code_band", band)
    put("power_code_fine", fine)
    put("power_f_mhz", res["f"] / 1e6)
    put("power_mw", res["power"] * 1e3)
    put("restart_offset_900_ps", res["restart"] * 1e12)
    put("cpu_s_per_period", res["cpu"] / (res["tstop"] * res["f"]))


def pick_900(csv_path):
    """Code closest to 900 MHz on the tuning curve just written."""
    rows = list(csv.DictReader(open(csv_path)))
    row = min(rows, key=lambda r: abs(float(r["f_mhz"]) - 900))
    return int(row["band"]), int(row["fine"])


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Bang-bang phase detector testbench: search comparisons, ties, offset and decision time."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicebench  # noqa: E402

EDGE = 80e-12
PERIOD = 20e-9


def header(args):
    return f"""* bbpd bench
.include {args.header}
.include {args.netlist}

vvdd vdd 0 {args.vdd}
vvss vss 0 0

* logic-gate drivers
.subckt drive in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

xref ref_src ref_cmp vdd vss drive
xdiv div_src div_clk vdd vss drive
xarm arm_src arm vdd vss drive
xclr clear_src clear vdd vss drive

xdut ref_cmp div_clk arm clear fast vdd vss bbpd

* next stage input
cfast fast 0 5f
"""


def pwl(name, node, initial, edges, stop, vdd):
    """Source with linear edges; edges is a sorted list of (time, level)."""
    level = initial * vdd
    points = [(0.0, level)]
    for time, new in edges:
        if time + EDGE >= stop:
            break
        new *= vdd
        if new == level:
            continue
        points += [(time, level), (time + EDGE, new)]
        level = new
    points.append((stop, level))
    body = " ".join(f"{t:.15g} {v:g}" for t, v in points)
    return f"v{name} {node} 0 pwl({body})\n"


def clock_edges(start, stop, offsets=None):
    """50 % duty clock rising at start + k PERIOD (+ offsets[k])."""
    edges = []
    k = 0
    while start + k * PERIOD < stop:
        t = start + k * PERIOD + (offsets[k] if offsets and k < len(offsets) else 0.0)
        edges += [(t, 1), (t + PERIOD / 2, 0)]
        k += 1
    return edges


def run(deck, name, rundir, measures):
    path = rundir / f"{name}.sp"
    path.write_text(deck)
    values, _, seconds = spicebench.run_ngspice(rundir, path.name, measures=measures)
    CPU_SECONDS.append(seconds)
    return values


CPU_SECONDS = []


def control(tran, measures):
    # tight reltol: the arbiter must resolve sub-picosecond skews, and the loose default
    # gives readings that are not monotonic at 0.2 ps steps
    return spicebench.control(tran, measures, options="reltol=1e-4")


def search(args, rundir):
    # each comparison: R0, arm up at R0+10n, ref edge R1 = R0+20n, divided edge at R1+delta,
    # arm down and clear up at R1+10n, clear down at R1+20n (the next R0)
    cases = [(-200e-12, 1), (200e-12, 0), (200e-12, 0), (-200e-12, 1),
             (20e-12, 0), (-20e-12, 1), (None, 0), (-5e-9, 1), (5e-9, 0),
             (-20e-12, 1), (20e-12, 0)]
    start = 10e-9
    stop = start + 40e-9 * len(cases) + 10e-9
    arm, clear, div = [], [(start, 0)], []
    for i, (delta, _) in enumerate(cases):
        r0 = start + 40e-9 * i
        r1 = r0 + 20e-9
        arm += [(r0 + 10e-9, 1), (r1 + 10e-9, 0)]
        clear += [(r1 + 10e-9, 1), (r1 + 20e-9, 0)] if i < len(cases) - 1 else [(r1 + 10e-9, 1)]
        if delta is not None:
            div += [(r1 + delta, 1), (r1 + delta + 4e-9, 0)]
    deck = header(args)
    deck += pwl("ref", "ref_src", 0, clock_edges(start, stop), stop, args.vdd)
    deck += pwl("div", "div_src", 0, div, stop, args.vdd)
    deck += pwl("arm", "arm_src", 0, arm, stop, args.vdd)
    deck += pwl("clr", "clear_src", 1, clear, stop, args.vdd)
    half = args.vdd / 2

    meas, names = [], []
    for i, (delta, _) in enumerate(cases):
        r0 = start + 40e-9 * i
        r1 = r0 + 20e-9
        meas.append(f"meas tran fast_{i} find v(fast) at={r1 + 9.9e-9:.6g}")
        meas.append(f"meas tran held_{i} find v(fast) at={r1 + 19.9e-9:.6g}")
        meas.append(f"meas tran early_{i} find v(fast) at={r0 + 19.5e-9:.6g}")
        meas.append(f"meas tran refq_r0_{i} max v(xdut.ref_q) from={r0:.6g} to={r0 + 9e-9:.6g}")
        meas.append(f"meas tran tref_{i} when v(ref_cmp)={half} rise=1 td={r1 - 2e-9:.6g}")
        names += [f"fast_{i}", f"held_{i}", f"early_{i}", f"refq_r0_{i}", f"tref_{i}"]
        if delta is not None:
            meas.append(f"meas tran tdiv_{i} when v(div_clk)={half} rise=1 td={r1 + delta - 2e-9:.6g}")
            names.append(f"tdiv_{i}")
        previous = cases[i - 1][1] if i else None
        if previous is not None and previous != cases[i][1]:
            # settled: within 10 % of the rail
            level = 0.9 * args.vdd if cases[i][1] else 0.1 * args.vdd
            meas.append(f"meas tran tfast_{i} when v(fast)={level:.4g} cross=1 td={r1 - 2e-9:.6g}")
            names.append(f"tfast_{i}")
    meas.append(f"meas tran ivdd_search avg i(vvdd) from={start:.6g} to={stop - 10e-9:.6g}")
    names.append("ivdd_search")
    deck += control(f"tran 1p {stop:.6g} 0 100p", meas)
    v = run(deck, "search", rundir, names)

    failures = 0
    decisions = []
    for i, (delta, want) in enumerate(cases):
        got = int(v[f"fast_{i}"] > half)
        held = int(v[f"held_{i}"] > half)
        if got != want or held != want:
            failures += 1
            print(f"# comparison {i} delta {delta}: read {got}, after clear {held}, want {want}")
        if i and int(v[f"early_{i}"] > half) != cases[i - 1][1]:
            failures += 1
            print(f"# comparison {i}: fast moved between R0 and R1")
        if v[f"refq_r0_{i}"] > half:
            failures += 1
            print(f"# comparison {i}: restart edge captured")
        if f"tfast_{i}" in v:
            later = max(v[f"tref_{i}"], v.get(f"tdiv_{i}", 0.0))
            decisions.append((v[f"tfast_{i}"] - later, v[f"tfast_{i}"] - v[f"tref_{i}"], delta))
    ref_only = [d[1] for d in decisions if d[2] is None]
    return {
        "search_failures": failures,
        "search_comparisons": len(cases),
        "decision_ps_max": max(d[0] for d in decisions) * 1e12,
        "decision_from_ref_ps_max": max(d[1] for d in decisions) * 1e12,
        "decision_ref_only_ps": ref_only[0] * 1e12 if ref_only else float("nan"),
        "search_power_uw": -v["ivdd_search"] * args.vdd * 1e6,
    }


def tracking(args, rundir, offsets, name):
    """Tracking mode: armed, never cleared; divided edge offsets[k] from the k-th reference edge."""
    start = 10e-9
    stop = start + PERIOD * len(offsets) + 2e-9
    deck = header(args)
    deck += pwl("ref", "ref_src", 0, clock_edges(start, stop), stop, args.vdd)
    deck += pwl("div", "div_src", 0, clock_edges(start, stop, offsets), stop, args.vdd)
    deck += pwl("arm", "arm_src", 1, [], stop, args.vdd)
    deck += pwl("clr", "clear_src", 0, [], stop, args.vdd)
    half = args.vdd / 2
    meas, names = [], []
    for k in range(len(offsets)):
        edge = start + k * PERIOD
        meas.append(f"meas tran fast_{k} find v(fast) at={edge + 5e-9:.6g}")
        meas.append(f"meas tran skew_{k} trig v(ref_cmp) val={half} rise=1 td={edge - 1e-9:.6g} "
                    f"targ v(div_clk) val={half} rise=1 td={edge - 1e-9:.6g}")
        meas.append(f"meas tran qclear_{k} find v(xdut.ref_q) at={edge + 15e-9:.6g}")
        names += [f"fast_{k}", f"skew_{k}", f"qclear_{k}"]
    meas.append(f"meas tran ivdd_track avg i(vvdd) from={start:.6g} to={stop - 2e-9:.6g}")
    names.append("ivdd_track")
    deck += control(f"tran 1p {stop:.6g} 0 {args.step}", meas)
    v = run(deck, name, rundir, names)
    points = [(v[f"skew_{k}"], int(v[f"fast_{k}"] > half)) for k in range(len(offsets))]
    stuck = sum(v[f"qclear_{k}"] > half for k in range(len(offsets)))
    return points, stuck, -v["ivdd_track"] * args.vdd


def crossing(points):
    """Skew where fast switches from 1 (divided edge first, negative skew) to 0.

    Near the tie the reading can flip back and forth over a fraction of a picosecond of
    numerical noise, so we place the crossing by the count of ones and report the width of
    the mixed band separately.
    """
    points = sorted(points)
    ones = sum(f for _, f in points)
    if ones == 0 or ones == len(points):
        return None, 0.0
    estimate = 0.5 * (points[ones - 1][0] + points[ones][0])
    last_one = max(s for s, f in points if f == 1)
    first_zero = min(s for s, f in points if f == 0)
    return estimate, max(0.0, last_one - first_zero)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=list(spicebench.CORNERS), default="typical")
    parser.add_argument("--rundir", help="run folder, runs/bbpd/CORNER by default")
    parser.add_argument("--step", default="100p", help="tracking sweep maximum step")
    parser.add_argument("--quick", action="store_true",
                        help="search comparisons and the coarse offset sweep only")
    args = parser.parse_args()
    rundir = spicebench.run_folder(f"bbpd/{args.corner}", args.rundir)
    args.header, args.netlist, args.vdd = spicebench.setup(rundir, args.corner, ["bbpd"])

    results = search(args, rundir)

    # ties at +-20 ps and the offset, coarse then fine
    coarse = [k * 2e-12 for k in range(-10, 11)]
    points, stuck, power = tracking(args, rundir, coarse, "track_coarse")
    mid, bad = crossing(points)
    if mid is None:
        sys.exit("tracking: no crossing in +-20 ps")
    tie_failures = sum(1 for s, f in points if abs(s) > 19e-12 and f != int(s < 0))

    if args.quick:
        up = down = mid
        up_bad = down_bad = up_stuck = down_stuck = 0
    else:
        # the last decision leaves a little memory, so sweep both ways and take the mean
        fine = [mid - 2e-12 + k * 0.2e-12 for k in range(21)]
        up_points, up_stuck, _ = tracking(args, rundir, fine, "track_up")
        down_points, down_stuck, _ = tracking(args, rundir, fine[::-1], "track_down")
        up, up_bad = crossing(up_points)
        down, down_bad = crossing(down_points)
        if up is None or down is None:
            sys.exit("tracking: no crossing in the fine sweeps")

    results.update({
        "tie_20ps_failures": tie_failures,
        "offset_ps": 0.5 * (up + down) * 1e12,
        "offset_hysteresis_ps": abs(up - down) * 1e12,
        "offset_mixed_band_ps": max(bad, up_bad, down_bad) * 1e12,
        "track_reset_failures": stuck + up_stuck + down_stuck,
        "track_power_uw": power * 1e6,
        "cpu_seconds": sum(CPU_SECONDS),
    })
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    failed = (results["search_failures"] or results["tie_20ps_failures"]
              or results["track_reset_failures"] or abs(results["offset_ps"]) > 20
              or results["decision_ps_max"] > 2000)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    try:
        main()
    except spicebench.BenchError as error:
        sys.exit(f"bbpd: {error}")

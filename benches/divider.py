#!/usr/bin/env python3
"""Divider testbench: first edge after a restart, steady ratio and power, and every ratio at speed."""
import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicebench  # noqa: E402
from restart import read_curve  # noqa: E402
from spicebench import ROOT, BenchError  # noqa: E402

RATIOS = (9, 12, 16, 18)
FREQUENCIES = (450e6, 900e6, 1.5e9)
# both ends of N at both ends of the clock range, power at the nominal top
REDUCED = ((9, 450e6), (18, 450e6), (9, 1.5e9), (18, 1.5e9), (18, 900e6))
ALL_RATIOS = tuple(range(9, 19))
TRIAL_CAP = 1.3e9
CLEAR_TIME = 10e-9
EDGE = 50e-12
STEADY_EDGES = 2


def at_speed(code0):
    """1.1 times the lower of the fastest search trial and the DCO's code 0, as measured."""
    if code0 is None or not code0 > 0:
        raise BenchError(f"no measured code 0 ({code0}) for the at-speed run")
    return 1.1 * min(TRIAL_CAP, code0)


def code0_from_curve(path, corner):
    """DCO code 0 in Hz from a dco_core_tune.py tuning-curve CSV of this corner."""
    path = Path(path)
    curve = read_curve(path)
    with open(path) as handle:
        corners = {row["corner"] for row in csv.DictReader(handle)}
    if corners != {corner}:
        raise BenchError(f"{path} holds corners {sorted(corners)}, not {corner}")
    return curve[0][0][1]


def schedule(ratio, period):
    """Clock and clear as the search drives them, two restarts in a row.

    The clock rests high while clear is high. After clear falls the clock
    falls half a period later and rises one period later. The first run stops
    a few edges past the first divided edge, so the second restart has to
    rebuild the chain from a state that is not the reset one.
    """
    first_run = ratio + 3
    second_run = (STEADY_EDGES + 1) * ratio + 2
    release = [CLEAR_TIME]
    stop = CLEAR_TIME + first_run * period + period / 4
    release.append(stop + CLEAR_TIME)
    end = release[1] + (second_run + 1) * period
    return first_run, second_run, release, stop, end


def pwl(points):
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


def clock_points(vdd, period, release, runs, end):
    """Clock at the driver input, inverted twice on the way to dco_clk."""
    points = [(0.0, vdd)]
    for start, cycles in zip(release, runs):
        for k in range(cycles):
            fall = start + k * period + period / 2
            rise = start + (k + 1) * period
            points += [(fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0),
                       (rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd)]
    points.append((end, vdd))
    return points


def deck(corner, ratio, frequency, header, netlist, vdd):
    period = 1 / frequency
    first_run, second_run, release, stop, end = schedule(ratio, period)
    clock = clock_points(vdd, period, release, (first_run, second_run), end)
    clear = [(0.0, vdd), (release[0] - EDGE / 2, vdd), (release[0] + EDGE / 2, 0.0),
             (stop - EDGE / 2, 0.0), (stop + EDGE / 2, vdd),
             (release[1] - EDGE / 2, vdd), (release[1] + EDGE / 2, 0.0), (end, 0.0)]
    bits = [(ratio >> k) & 1 for k in range(5)]

    # edge counts at the divider pins
    first = ratio
    restart = first_run + ratio
    lines = [
        f"* divider, N = {ratio}, {frequency / 1e6:g} MHz, {corner}",
        f".include {header}",
        f".include {netlist}",
        ".include sg13g2_stdcell.spice",
        "",
        "* supplies, the divider's own is measured",
        f"vdd vdd 0 {vdd}",
        f"vdrive vdrive 0 {vdd}",
        "",
        "* dco_clk through two kit inverters, plus the monitor and output buffer inputs",
        f"vclock clock_src 0 pwl({pwl(clock)})",
        "xclock1 clock_b clock_src vdrive 0 sg13g2_inv_2",
        "xclock2 dco_clk clock_b vdrive 0 sg13g2_inv_4",
        "cother dco_clk 0 10f",
        "",
        "* clear from the ring_enable side, two kit inverters",
        f"vclear clear_src 0 pwl({pwl(clear)})",
        "xclear1 clear_b clear_src vdrive 0 sg13g2_inv_1",
        "xclear2 clear clear_b vdrive 0 sg13g2_inv_1",
        "",
        "* ratio bits from logic outputs",
    ]
    for k, bit in enumerate(bits):
        lines.append(f"vn{k} n{k}_src 0 {0 if bit else vdd}")
        lines.append(f"xn{k} n{k} n{k}_src vdrive 0 sg13g2_inv_1")
    lines += [
        "",
        "xdut dco_clk n0 n1 n2 n3 n4 clear div_clk vdd 0 divider",
        "",
        "* detector capture flop clock input and its wire",
        "xload load_q div_clk 0 vdrive vdrive 0 sg13g2_dfrbpq_1",
        "cwire div_clk 0 2f",
        "",
        "* trtol=1 holds edge times within about 2 ps at this step",
        ".option trtol=1",
        f".tran 1p {end:.6g} 0 {min(period / 60, 20e-12):.6g}",
        "",
        f".meas tran dco_first when v(dco_clk)={vdd / 2} rise={first}",
        f".meas tran div_first when v(div_clk)={vdd / 2} rise=1",
        f".meas tran div_first_fall when v(div_clk)={vdd / 2} fall=1",
        f".meas tran dco_restart when v(dco_clk)={vdd / 2} rise={restart}",
        f".meas tran div_restart when v(div_clk)={vdd / 2} rise=2",
    ]
    for k in range(1, STEADY_EDGES + 1):
        lines.append(f".meas tran dco_steady{k} when v(dco_clk)={vdd / 2} rise={restart + k * ratio}")
        lines.append(f".meas tran div_steady{k} when v(div_clk)={vdd / 2} rise={2 + k}")
    lines += [
        f".meas tran div_last when v(div_clk)={vdd / 2} rise=last",
        f".meas tran div_clear_max max v(div_clk) from={stop + 1e-9:.6g} to={release[1]:.6g}",
        f".meas tran div_reset_max max v(div_clk) from=1n to={release[0]:.6g}",
        f".meas tran supply_current avg i(vdd) from={release[1] + period * ratio:.6g}"
        f" to={release[1] + period * (STEADY_EDGES + 1) * ratio:.6g}",
        "",
    ]
    lines.append(spicebench.control("run", options=""))
    info = {"period": period, "vdd": vdd, "stop": stop, "release": release}
    return "\n".join(lines), info


def measures():
    names = ["dco_first", "div_first", "div_first_fall", "dco_restart", "div_restart",
             "div_last", "div_clear_max", "div_reset_max", "supply_current"]
    return names + [f"{kind}_steady{k}" for kind in ("dco", "div") for k in range(1, STEADY_EDGES + 1)]


def evaluate(ratio, values, info):
    """Derived figures and the checks that they must pass."""
    missing = [name for name in measures() if name not in values]
    if missing:
        return None, [f"missing measures: {', '.join(missing)}"]

    period = info["period"]
    figures = {
        "tcq_first": values["div_first"] - values["dco_first"],
        "tcq_restart": values["div_restart"] - values["dco_restart"],
        "pulse_width": values["div_first_fall"] - values["div_first"],
    }
    offsets = [values[f"div_steady{k}"] - values[f"dco_steady{k}"] for k in range(1, STEADY_EDGES + 1)]
    figures["tcq_spread"] = max(offsets) - min(offsets)
    dco_period = (values[f"dco_steady{STEADY_EDGES}"] - values["dco_restart"]) / (STEADY_EDGES * ratio)
    div_period = (values[f"div_steady{STEADY_EDGES}"] - values["div_restart"]) / STEADY_EDGES
    figures["ratio"] = div_period / dco_period
    figures["power_mw"] = -values["supply_current"] * info["vdd"] * 1e3

    failures = []
    for name in ("tcq_first", "tcq_restart"):
        if not 0 < figures[name] < 0.5 * period:
            failures.append(f"{name} {figures[name]:.4g} s is not on the right dco_clk edge")
    if abs(figures["ratio"] - ratio) > 1e-3:
        failures.append(f"ratio {figures['ratio']:.5f} is not {ratio}")
    if figures["tcq_spread"] > 5e-12:
        failures.append(f"steady edges spread {figures['tcq_spread']:.3g} s")
    if abs(figures["tcq_first"] - figures["tcq_restart"]) > 5e-12:
        failures.append("first and restarted edges differ")
    if values["div_first"] < info["release"][0] or values["div_restart"] < info["release"][1]:
        failures.append("div_clk rose while clear was high")
    if max(values["div_clear_max"], values["div_reset_max"]) > 0.1 * info["vdd"]:
        failures.append("div_clk not held low by clear")
    if values["div_last"] > values[f"div_steady{STEADY_EDGES}"] + 0.5 * period:
        failures.append("more divided edges than dco_clk edges allow")
    return figures, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(spicebench.CORNERS), default="typical")
    parser.add_argument("--folder", help="run folder, runs/divider by default")
    parser.add_argument("--full", action="store_true",
                        help=f"every ratio in {RATIOS} at every frequency")
    parser.add_argument("--ratios", type=int, nargs="*", help="sweep these ratios")
    parser.add_argument("--frequencies", type=float, nargs="*", help="sweep these frequencies")
    parser.add_argument("--at-speed", action="store_true",
                        help="every ratio from 9 to 18 at 1.1 times the lower of 1.3 GHz and code 0")
    parser.add_argument("--code0", type=float, help="DCO code 0 at this corner in Hz, for --at-speed")
    parser.add_argument("--tuning", help="the DCO run's tuning-curve CSV that gives code 0 for --at-speed "
                        "(default runs/dco_core/tuning_curve_CORNER.csv)")
    args = parser.parse_args()

    if args.at_speed:
        try:
            code0 = args.code0 or code0_from_curve(
                args.tuning or ROOT / "runs" / "dco_core" / f"tuning_curve_{args.corner}.csv", args.corner)
            frequency = at_speed(code0)
        except BenchError as error:
            print(f"divider: {error}", file=sys.stderr)
            return 2
        print(f"code0_mhz = {code0 / 1e6:.1f}")
        print(f"at_speed_mhz = {frequency / 1e6:.1f}")
        cases = [(ratio, frequency) for ratio in args.ratios or ALL_RATIOS]
    elif args.full or args.ratios or args.frequencies:
        cases = [(ratio, frequency) for frequency in args.frequencies or FREQUENCIES
                 for ratio in args.ratios or RATIOS]
    else:
        cases = list(REDUCED)

    folder = spicebench.run_folder(f"divider/{args.corner}", args.folder)
    header, netlist, vdd = spicebench.setup(folder, args.corner, ["divider"])

    failed = 0
    cpu = 0.0
    for ratio, frequency in cases:
        tag = f"n{ratio}_{frequency / 1e6:.0f}mhz"
        text, info = deck(args.corner, ratio, frequency, header, netlist, vdd)
        name = f"divider_{tag}.sp"
        (folder / name).write_text(text)
        try:
            values, _, seconds = spicebench.run_ngspice(folder, name, measures=measures())
            cpu += seconds
            figures, failures = evaluate(ratio, values, info)
        except spicebench.BenchError as error:
            figures, failures = None, [str(error)]
        if figures:
            print(f"tcq_{tag} = {figures['tcq_first'] * 1e12:.2f}")
            print(f"tcq_restart_{tag} = {figures['tcq_restart'] * 1e12:.2f}")
            print(f"ratio_{tag} = {figures['ratio']:.5f}")
            print(f"pulse_width_{tag} = {figures['pulse_width'] * 1e12:.1f}")
            print(f"power_{tag} = {figures['power_mw']:.4f}")
        for failure in failures:
            print(f"FAIL {tag}: {failure}", file=sys.stderr)
        failed += bool(failures)
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""DCO core tuning bench: band edges, fine carries, tracking bank, restart offset, power."""

import argparse
import csv
import os
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicebench  # noqa: E402
from spicebench import BenchError  # noqa: E402

BANDS = 8
FINE_BITS = 7
TRACK_BITS = 7
TRACK_MID = 64
LAST_FINE = 2 ** FINE_BITS - 1

# periods skipped after the start, then periods averaged
SKIP = 4
CYCLES = 10
STEPS_PER_PERIOD = 60

# period at code 0 and last code at typical, and each corner's speed against typical, for run lengths
TYPICAL_FASTEST_NS = 0.62
TYPICAL_SLOWEST_NS = 3.3
PROCESS_SLOWDOWN = {"tt": 1.0, "ss": 1.5, "ff": 0.8}
RUN_MARGIN = 1.5

CURVE_FINES = (0, 32, 64, 96, LAST_FINE)
# codes the loop uses between 450 and 900 MHz, for buffer delay and duty
SPREAD_CODES = ((1, 100), (3, 40), (5, 60), (6, 100))
MEASURES = ("t_en", "t_first", "t_a", "t_b", "t_fb", "t_fall", "t_fb_fall", "fb_low", "fb_high", "i_avg")

NEXT_STAGES = """* next stages: divider, monitor counter, output buffer inputs, and the dco_clk route between blocks
xload1 dco_clk load1 vdd_load 0 load_inverter
xload2 dco_clk load2 vdd_load 0 load_inverter
xload3 dco_clk load3 vdd_load 0 load_inverter
cwire dco_clk 0 5f

.subckt load_inverter a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
cnext y vss 2f
.ends
"""

DECK = """* dco_core tuning, {name}
.include {header}
.include {netlist}
.option method=trap

vvdd vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}

* en from a logic gate, 50 ps edges through 1 kohm
ven en_drive 0 PULSE(0 {{vdd}} {t_en}n 50p 50p 1 2)
ren en_drive en 1k

{levels}

xdut en {bands} {fines} {tracks} dco_clk vdd 0 dco_core

{next_stages}"""


def band_select(band):
    """Thermometer band select: band b turns on paths b to 7, so band 0 uses every path."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
    return (0xFF << band) & 0xFF


def band_of_select(select):
    """The band that band_select() maps to this select word."""
    for band in range(BANDS):
        if band_select(band) == select:
            return band
    raise ValueError(f"band select {select:#04x} is not a thermometer code")


def process_of(corner):
    """The MOS corner, signoff's when it runs the bench."""
    if spicebench.in_signoff():
        return os.environ["SIGNOFF_PROCESS"]
    return spicebench.CORNERS[corner][0]


def estimate_period_ns(band, fine, corner):
    """A generous guess of the period, for the run length only."""
    ratio = (TYPICAL_SLOWEST_NS / TYPICAL_FASTEST_NS) ** ((band + fine / LAST_FINE * 1.4) / (BANDS - 1 + 1.4))
    return TYPICAL_FASTEST_NS * ratio * PROCESS_SLOWDOWN[process_of(corner)]


def level_lines():
    lines = ["* static code levels from flip-flops through 1 kohm"]
    for name in bus("band_sel", BANDS) + bus("fine", FINE_BITS) + bus("track", TRACK_BITS):
        lines += [f"v_{name} {name}_drive 0 dc 0", f"r_{name} {name}_drive {name} 1k"]
    return "\n".join(lines)


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width)]


def code_levels(band, fine, track, vdd):
    select = band_select(band)
    levels = {f"band_sel{bit}": select >> bit & 1 for bit in range(BANDS)}
    levels.update({f"fine{bit}": fine >> bit & 1 for bit in range(FINE_BITS)})
    levels.update({f"track{bit}": track >> bit & 1 for bit in range(TRACK_BITS)})
    return [f"alter v_{name} dc = {vdd * level:g}" for name, level in levels.items()]


def code_commands(tag, code, vdd, corner, t_en):
    """ngspice commands for one code: set levels, run, measure, print as 'tag_name = value'."""
    band, fine, track = code
    period = estimate_period_ns(band, fine, corner)
    stop = t_en + (SKIP + CYCLES + 2) * period * RUN_MARGIN + 0.5
    middle = vdd / 2
    lines = code_levels(band, fine, track, vdd)
    lines.append(f"tran 1p {stop:.3f}n 0 {period * 1000 / STEPS_PER_PERIOD:.2f}p")
    lines += [
        f"meas tran t_en when v(en)={middle} rise=1",
        f"meas tran t_first when v(dco_clk)={middle} rise=1",
        f"meas tran t_a when v(dco_clk)={middle} rise={SKIP + 1}",
        f"meas tran t_b when v(dco_clk)={middle} rise={SKIP + 1 + CYCLES}",
        f"meas tran t_fb when v(xdut.fb)={middle} rise={SKIP + 1}",
        f"meas tran t_fall when v(dco_clk)={middle} fall={SKIP + 2}",
        f"meas tran t_fb_fall when v(xdut.fb)={middle} fall={SKIP + 2}",
        "meas tran fb_low min v(xdut.fb) from=$&t_a to=$&t_b",
        "meas tran fb_high max v(xdut.fb) from=$&t_a to=$&t_b",
        "meas tran i_avg avg i(vvdd) from=$&t_a to=$&t_b",
    ]
    lines += [f"echo {tag}_{name} = $&{name}" for name in MEASURES]
    # a failed measure must never leave the last code's value behind
    lines += ["destroy all", "unlet " + " ".join(MEASURES)]
    return lines, stop * 1e-9


def code_figures(times, vdd):
    """Figures of one code from its measured times (s), levels (V) and supply current (A)."""
    period = (times["t_b"] - times["t_a"]) / CYCLES
    if not period > 0:
        raise BenchError(f"period {period} from t_a {times['t_a']} and t_b {times['t_b']}")
    buffer_rise = times["t_a"] - times["t_fb"]
    return {
        "f": 1 / period,
        "period": period,
        "buffer_rise": buffer_rise,
        "buffer_fall": times["t_fall"] - times["t_fb_fall"],
        "duty": (times["t_fall"] - times["t_a"]) / period,
        # first rising dco_clk against one steady period after en, with and without the buffer
        "start": times["t_first"] - times["t_en"] - period,
        "restart": times["t_first"] - times["t_en"] - buffer_rise - period,
        "fb_swing": times["fb_high"] - times["fb_low"],
        "power": -times["i_avg"] * vdd,
    }


def simulate(codes, run_dir, name, header, netlist, vdd, corner, t_en, processes=2):
    """Run the codes in up to two ngspice processes; returns ({tag: figures}, CPU s, periods)."""
    tags = list(codes)
    groups = [tags[index::processes] for index in range(processes) if tags[index::processes]]
    results, errors, stops = {}, [], {}

    def run(index, group):
        lines, measures = [".control", "set num_threads=1", f"option reltol={spicebench.RELTOL}"], []
        for tag in group:
            commands, stops[tag] = code_commands(tag, codes[tag], vdd, corner, t_en)
            lines += commands
            measures += [f"{tag}_{measure}" for measure in MEASURES]
        lines += [".endc", ".end", ""]
        # a folder for each process, since both copy the kit's .spiceinit
        process_dir = run_dir / f"{name}_{index}"
        process_dir.mkdir(exist_ok=True)
        deck_name = f"{name}_{index}.sp"
        deck = DECK.format(next_stages=NEXT_STAGES, name=name, header=header, netlist=netlist, t_en=t_en, levels=level_lines(),
                           bands=" ".join(bus("band_sel", BANDS)), fines=" ".join(bus("fine", FINE_BITS)),
                           tracks=" ".join(bus("track", TRACK_BITS)))
        (process_dir / deck_name).write_text(deck + "\n".join(lines))
        try:
            values, _, _ = spicebench.run_ngspice(process_dir, deck_name, measures=measures)
        except BenchError as error:
            errors.append(error)
            return
        for tag in group:
            results[tag] = {measure: values[f"{tag}_{measure}".lower()] for measure in MEASURES}

    before = spicebench.children_cpu()
    threads = [threading.Thread(target=run, args=(index, group)) for index, group in enumerate(groups)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    after = spicebench.children_cpu()
    if errors:
        raise errors[0]
    cpu = after - before
    figures = {tag: code_figures(results[tag], vdd) for tag in tags}
    return figures, cpu, sum(stops[tag] * figures[tag]["f"] for tag in tags)


def tag_of(band, fine, track=TRACK_MID):
    return f"b{band}f{fine}t{track}"


def step_pct(faster, slower):
    """Frequency removed going from faster to slower, in percent of the faster."""
    return 100 * (faster - slower) / faster


def monotonic_errors(curves, band_starts):
    """Steps the wrong way: along each band's fine codes and band by band at fine code 0.

    curves[band] is the frequency at increasing fine codes; band_starts the fine-0 frequency per band.
    """
    wrong = sum(1 for curve in curves for faster, slower in zip(curve, curve[1:]) if slower >= faster)
    return wrong + sum(1 for faster, slower in zip(band_starts, band_starts[1:]) if slower >= faster)


def code_frequencies(points):
    """Every fine code's frequency from a band's measured (fine, Hz) points, the period linear between them.

    The fine bank adds capacitance in equal units, so the period, not the frequency, is linear in the code.
    """
    points = sorted(points)
    if len(points) < 2 or points[0][0] != 0 or points[-1][0] != LAST_FINE:
        raise BenchError(f"fine codes 0 and {LAST_FINE} are needed, got {[fine for fine, _ in points]}")
    frequencies = []
    for (fine_a, f_a), (fine_b, f_b) in zip(points, points[1:]):
        for fine in range(fine_a, fine_b):
            period = 1 / f_a + (1 / f_b - 1 / f_a) * (fine - fine_a) / (fine_b - fine_a)
            frequencies.append(1 / period)
    return frequencies + [points[-1][1]]


def widest_gap_steps(curves, low, high):
    """Widest interval of [low, high] that no code reaches, in nominal fine steps.

    curves[band] holds the band's measured (fine, Hz) points. A band's nominal step is its span
    over 127, and a gap between codes of two bands is measured in the coarser band's step. A range
    end that no code reaches gives an infinite gap.
    """
    codes = []
    for band, points in enumerate(curves):
        frequencies = code_frequencies(points)
        step = (frequencies[0] - frequencies[-1]) / LAST_FINE
        if not step > 0:
            raise BenchError(f"band {band} has no fine span")
        codes += [(f, step) for f in frequencies]
    codes.sort(reverse=True)
    if codes[0][0] < high or codes[-1][0] > low:
        return float("inf")
    worst = 0.0
    for (upper, upper_step), (lower, lower_step) in zip(codes, codes[1:]):
        if lower < high and upper > low:
            worst = max(worst, (upper - lower) / max(upper_step, lower_step))
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicebench.CORNERS),
                        default="typical")
    parser.add_argument("--netlist", help="dco_core netlist instead of build/netlist/dco_core.spice")
    parser.add_argument("--workdir", "--run-dir", dest="run_dir", help="run folder (default runs/dco_core)")
    parser.add_argument("--csv", help="tuning-curve CSV (default runs/dco_core/tuning_curve_CORNER.csv)")
    parser.add_argument("--quick", action="store_true", help="band edges only")
    parser.add_argument("--curve-only", action="store_true", help="the tuning curve, without carries and power")
    parser.add_argument("--carry-bands", default="0,7")
    parser.add_argument("--t-en", dest="t_en", type=float, default=1.0, help="en rising edge, ns")
    arguments = parser.parse_args()

    corner = arguments.corner
    run_dir = spicebench.run_folder("dco_core", arguments.run_dir)
    header, netlist, vdd = spicebench.setup(run_dir, corner, ["dco_core"])
    if arguments.netlist and not spicebench.in_signoff():
        netlist = Path(arguments.netlist).resolve()
    print(f"# corner {corner}")

    def put(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    def run(codes, name):
        figures, cpu, periods = simulate(codes, run_dir, f"{name}_{corner}", header, netlist, vdd, corner,
                                         arguments.t_en)
        put(f"cpu_seconds_{name}", cpu)
        put(f"cpu_seconds_per_period_{name}", cpu / periods)
        return figures

    # band edges and tuning curve
    fines = (0, LAST_FINE) if arguments.quick else CURVE_FINES
    codes = {tag_of(band, fine): (band, fine, TRACK_MID) for band in range(BANDS) for fine in fines}
    codes.update({tag_of(band, fine): (band, fine, TRACK_MID) for band, fine in SPREAD_CODES})
    curve = run(codes, "curve")

    def f(band, fine, track=TRACK_MID, figures=curve):
        return figures[tag_of(band, fine, track)]["f"]

    for band in range(BANDS):
        put(f"f_band{band}_fine0_mhz", f(band, 0) / 1e6)
        put(f"f_band{band}_fine{LAST_FINE}_mhz", f(band, LAST_FINE) / 1e6)
    for band in range(BANDS - 1):
        put(f"band_step{band}_pct", step_pct(f(band, 0), f(band + 1, 0)))
        put(f"overlap{band}_ratio", step_pct(f(band, 0), f(band, LAST_FINE)) / step_pct(f(band, 0), f(band + 1, 0)))
    lsb = {band: step_pct(f(band, 0), f(band, LAST_FINE)) / LAST_FINE for band in range(BANDS)}
    for band in range(BANDS):
        put(f"fine_lsb_band{band}_pct", lsb[band])
    put("f_fastest_mhz", f(0, 0) / 1e6)
    put("f_slowest_mhz", f(BANDS - 1, LAST_FINE) / 1e6)
    put("tuning_ratio", f(0, 0) / f(BANDS - 1, LAST_FINE))
    put("band_step_min_pct", min(step_pct(f(b, 0), f(b + 1, 0)) for b in range(BANDS - 1)))
    put("band_step_max_pct", max(step_pct(f(b, 0), f(b + 1, 0)) for b in range(BANDS - 1)))
    put("overlap_min_ratio", min(step_pct(f(b, 0), f(b, LAST_FINE)) / step_pct(f(b, 0), f(b + 1, 0))
                                 for b in range(BANDS - 1)))
    curves = [[f(band, fine) for fine in fines] for band in range(BANDS)]
    put("curve_wrong_way_steps", monotonic_errors(curves, [f(band, 0) for band in range(BANDS)]))
    points = [[(fine, f(band, fine)) for fine in fines] for band in range(BANDS)]
    put("widest_gap_450_900_fine_steps", widest_gap_steps(points, 450e6, 900e6))
    put("fb_swing_min_v", min(r["fb_swing"] for r in curve.values()))
    put("restart_offset_max_ps", max(abs(r["restart"]) for r in curve.values()) * 1e12)
    put("restart_offset_band0_ps", curve[tag_of(0, 0)]["restart"] * 1e12)
    put(f"restart_offset_band7_fine{LAST_FINE}_ps", curve[tag_of(BANDS - 1, LAST_FINE)]["restart"] * 1e12)
    for band, fine in SPREAD_CODES:
        figures = curve[tag_of(band, fine)]
        name = f"band{band}_fine{fine}"
        put(f"f_{name}_mhz", figures["f"] / 1e6)
        put(f"buffer_rise_{name}_ps", figures["buffer_rise"] * 1e12)
        put(f"buffer_fall_{name}_ps", figures["buffer_fall"] * 1e12)
        put(f"start_{name}_ps", figures["start"] * 1e12)
        put(f"duty_{name}_pct", figures["duty"] * 100)
    starts = [curve[tag_of(band, fine)]["start"] for band, fine in SPREAD_CODES]
    put("start_spread_ps", (max(starts) - min(starts)) * 1e12)
    put("duty_error_max_pct", max(abs(r["duty"] - 0.5) for r in curve.values()) * 100)

    csv_path = Path(arguments.csv) if arguments.csv else run_dir / f"tuning_curve_{corner}.csv"
    with open(csv_path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "band", "fine", "track", "f_mhz", "restart_ps", "power_mw"])
        for tag, (band, fine, track) in codes.items():
            figures = curve[tag]
            writer.writerow([corner, band, fine, track, f"{figures['f'] / 1e6:.4f}",
                             f"{figures['restart'] * 1e12:.3f}", f"{figures['power'] * 1e3:.4f}"])
    if arguments.quick or arguments.curve_only:
        return

    # fine carries and tracking bank
    carry_bands = [int(band) for band in arguments.carry_bands.split(",")]
    codes = {}
    for band in carry_bands:
        for fine in [0, 1, LAST_FINE] + [value for k in range(1, FINE_BITS) for value in (2 ** k - 1, 2 ** k)]:
            codes[tag_of(band, fine)] = (band, fine, TRACK_MID)
        for track in (0, TRACK_MID - 1, TRACK_MID + 1, 2 ** TRACK_BITS - 1):
            codes[tag_of(band, 0, track)] = (band, 0, track)
    carry = run(codes, "carry")
    for band in carry_bands:
        weight = step_pct(f(band, 0, figures=carry), f(band, LAST_FINE, figures=carry)) / LAST_FINE
        bit0 = step_pct(f(band, 0, figures=carry), f(band, 1, figures=carry))
        put(f"fine_bit0_band{band}_pct", bit0)
        put(f"fine_bit0_band{band}_lsb", bit0 / weight)
        for k in range(1, FINE_BITS):
            step = step_pct(f(band, 2 ** k - 1, figures=carry), f(band, 2 ** k, figures=carry))
            put(f"fine_carry{k}_band{band}_pct", step)
            put(f"fine_carry{k}_band{band}_lsb", step / weight)
        track = {t: f(band, 0, t, figures=carry) for t in (0, TRACK_MID - 1, TRACK_MID + 1, 2 ** TRACK_BITS - 1)}
        track[TRACK_MID] = f(band, 0, figures=carry)
        put(f"track_lsb_band{band}_pct", step_pct(track[0], track[2 ** TRACK_BITS - 1]) / (2 ** TRACK_BITS - 1))
        put(f"track_carry6_band{band}_pct", step_pct(track[TRACK_MID - 1], track[TRACK_MID]))
        put(f"track_step65_band{band}_pct", step_pct(track[TRACK_MID], track[TRACK_MID + 1]))
        put(f"track_span_up_band{band}_pct", 100 * (track[0] - track[TRACK_MID]) / track[TRACK_MID])
        put(f"track_span_down_band{band}_pct", 100 * (track[TRACK_MID] - track[2 ** TRACK_BITS - 1]) / track[TRACK_MID])

    # power near 900 MHz, DCO alone
    band, fine = nearest_code(points, 900e6)
    power = run({tag_of(band, fine): (band, fine, TRACK_MID)}, "power")[tag_of(band, fine)]
    put("power_code_band", band)
    put("power_code_fine", fine)
    put("power_f_mhz", power["f"] / 1e6)
    put("power_mw", power["power"] * 1e3)


def nearest_code(curves, target):
    """(band, fine) closest to target, in the slowest band that reaches it."""
    band = max((b for b, points in enumerate(curves) if max(f for _, f in points) >= target), default=0)
    frequencies = code_frequencies(curves[band])
    return band, min(range(LAST_FINE + 1), key=lambda fine: abs(frequencies[fine] - target))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"dco_core_tune: {error}", file=sys.stderr)
        sys.exit(2)

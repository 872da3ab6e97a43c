#!/usr/bin/env python3
"""Frequency monitor counter testbench: window counts, stopped clock and power."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicebench  # noqa: E402

REFERENCE = 20e-9
FRAME = 9 * REFERENCE
WINDOW = 8 * REFERENCE
FIRST_OPEN = 20e-9
CONTROL_EDGE = 100e-12
CLOCK_EDGE = 50e-12
CPU_SECONDS = []


def window_times(frame):
    opens = FIRST_OPEN + frame * FRAME
    return opens, opens + WINDOW, opens + WINDOW + REFERENCE / 2


def control_sources(frames, stop, vdd):
    """Window and count_clear as PWL sources, each behind 1 kohm like a logic output."""
    window = [(0.0, 0.0)]
    clear = [(0.0, vdd), (FIRST_OPEN, vdd), (FIRST_OPEN + CONTROL_EDGE, 0.0)]
    for frame in range(frames):
        opens, closes, read = window_times(frame)
        window += [(opens, 0.0), (opens + CONTROL_EDGE, vdd), (closes, vdd), (closes + CONTROL_EDGE, 0.0)]
        if frame < frames - 1:
            clear += [(read, 0.0), (read + CONTROL_EDGE, vdd),
                      (opens + FRAME, vdd), (opens + FRAME + CONTROL_EDGE, 0.0)]
    window.append((stop, 0.0))
    clear.append((stop, 0.0))

    def text(points):
        return " ".join(f"{t:.12g} {v:g}" for t, v in points)

    return (f"vwindow window_src 0 pwl({text(window)})\nrwindow window_src window 1k\n"
            f"vclear clear_src 0 pwl({text(clear)})\nrclear clear_src count_clear 1k\n")


def deck(args, frequency, frames, rest, name):
    vdd = args.vdd
    period = 1 / frequency
    stop = window_times(frames - 1)[2] + 2e-9
    # keep clock edges away from the control edges
    delay = 0.37 * period
    width = period / 2 - CLOCK_EDGE
    if rest is None:
        clock = f"pulse(0 {vdd} {delay:.6g} {CLOCK_EDGE} {CLOCK_EDGE} {width:.6g} {period:.6g})"
    else:
        # the clock stops 5 ns after the first window closes, resting high or low
        cycles = int((window_times(0)[1] + 5e-9 - delay) / period)
        low, high = (0, vdd) if rest == "low" else (vdd, 0)
        clock = f"pulse({low} {high} {delay:.6g} {CLOCK_EDGE} {CLOCK_EDGE} {width:.6g} {period:.6g} {cycles})"

    measures = []
    for frame in range(frames):
        opens, closes, read = window_times(frame)
        for bit in range(9):
            measures.append(f".meas tran read{frame}_bit{bit} find v(count{bit}) at={read - 50e-12:.6g}")
            measures.append(f".meas tran early{frame}_bit{bit} find v(count{bit}) at={closes + 6e-9:.6g}")
            if frame > 0:
                measures.append(f".meas tran cleared{frame}_bit{bit} find v(count{bit}) at={opens - 0.2e-9:.6g}")
    if frames > 2:
        opens, _, _ = window_times(1)
        measures.append(f".meas tran supply_current avg i(vvdd) from={opens:.6g} to={opens + FRAME:.6g}")

    step = period / 50
    return f"""* monitor_counter bench
.include {args.header}
.include {args.netlist}

vvdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vvss vss 0 0

* dco_clk through two kit inverters, as from the ring's output buffer
vclock clock_src 0 {clock}
xp1 clock_mid clock_src vdrive vdrive sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn1 clock_mid clock_src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp2 dco_clk clock_mid vdrive vdrive sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn2 dco_clk clock_mid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

{control_sources(frames, stop, vdd)}
xdut dco_clk window count_clear count0 count1 count2 count3 count4 count5 count6 count7 count8 vdd vss monitor_counter

* logic inputs
{chr(10).join(f"cload{bit} count{bit} 0 3f" for bit in range(9))}

{chr(10).join(measures)}

.control
set num_threads=1
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {name}_gated.txt v(xdut.count_clk_b)
.endc
.end
"""


def run(args, name, frequency, frames, rest=None):
    folder = args.out
    text = deck(args, frequency, frames, rest, name)
    path = folder / f"{name}.sp"
    path.write_text(text)
    expected = [line.split()[2] for line in text.splitlines() if line.startswith(".meas")]
    values, _, seconds = spicebench.run_ngspice(folder, path.name, measures=expected,
                                                outputs=[f"{name}_gated.txt"])
    CPU_SECONDS.append(seconds)
    print(f"cpu_seconds_{name} = {seconds:.1f}")
    return values


def word(values, prefix, vdd):
    """Read nine output levels as a number; a level away from both rails is an error."""
    count = 0
    for bit in range(9):
        level = values[f"{prefix}_bit{bit}"]
        if 0.1 * vdd < level < 0.9 * vdd:
            raise spicebench.BenchError(f"{prefix}: count{bit} at {level:.3f} V is not a logic level")
        count |= (level > vdd / 2) << bit
    return count


def pulse_widths(path, vdd):
    """Shortest high and low time of the gated clock, from its inverted waveform."""
    times, levels = [], []
    for line in Path(path).read_text().split("\n"):
        parts = line.split()
        if len(parts) >= 2:
            times.append(float(parts[0]))
            levels.append(vdd - float(parts[1]))
    crossings = []
    for k in range(1, len(times)):
        a, b = levels[k - 1] - vdd / 2, levels[k] - vdd / 2
        if (a < 0) != (b < 0):
            t = times[k - 1] + a / (a - b) * (times[k] - times[k - 1])
            crossings.append((t, b > 0))
    high = [t1 - t0 for (t0, rise), (t1, _) in zip(crossings, crossings[1:]) if rise]
    low = [t1 - t0 for (t0, rise), (t1, _) in zip(crossings, crossings[1:]) if not rise]
    rising = [t for t, rise in crossings if rise]
    return min(high), min(low), rising


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(spicebench.CORNERS), default="typical")
    parser.add_argument("--out", help="run folder, runs/monitor_counter/CORNER by default")
    parser.add_argument("--frequencies", default="450e6,900e6,1.5e9", help="dco_clk in Hz, comma separated")
    parser.add_argument("--no-stopped", action="store_true", help="skip the stopped-clock runs")
    args = parser.parse_args()
    out = args.out = spicebench.run_folder(f"monitor_counter/{args.corner}", args.out)
    args.header, args.netlist, args.vdd = spicebench.setup(out, args.corner, ["monitor_counter"])
    vdd = args.vdd
    failures = 0

    # three windows in a row at each frequency
    for frequency in (float(f) for f in args.frequencies.split(",") if f):
        tag = f"{frequency / 1e6:.0f}mhz"
        values = run(args, f"count_{tag}", frequency, 3)
        expected = round(WINDOW * frequency)
        high, low, rising = pulse_widths(out / f"count_{tag}_gated.txt", vdd)
        for frame in range(3):
            count = word(values, f"read{frame}", vdd)
            early = word(values, f"early{frame}", vdd)
            opens, closes, _ = window_times(frame)
            edges = sum(opens < t < closes + 5e-9 for t in rising)
            print(f"count_{tag}_window{frame} = {count}")
            print(f"count_error_{tag}_window{frame} = {count - expected}")
            print(f"gated_edges_{tag}_window{frame} = {edges}")
            if abs(count - expected) > 1 or early != count or edges != count:
                failures += 1
            if frame > 0:
                cleared = word(values, f"cleared{frame}", vdd)
                print(f"count_before_open_{tag}_window{frame} = {cleared}")
                failures += cleared != 0
        print(f"gated_clock_min_high_ps_{tag} = {high * 1e12:.1f}")
        print(f"gated_clock_min_low_ps_{tag} = {low * 1e12:.1f}")
        failures += high < 0.3 / frequency or low < 0.3 / frequency
        if abs(frequency - 900e6) < 1:
            power = -values["supply_current"] * vdd
            print(f"supply_power_mw_{tag} = {power * 1e3:.4f}")
            failures += power > 0.6e-3

    # dco_clk stopped before the clear, resting either way
    for rest in () if args.no_stopped else ("high", "low"):
        values = run(args, f"stopped_{rest}", 900e6, 2, rest)
        first = word(values, "read0", vdd)
        cleared = word(values, "cleared1", vdd)
        second = word(values, "read1", vdd)
        print(f"stopped_{rest}_window0 = {first}")
        print(f"stopped_{rest}_after_clear = {cleared}")
        print(f"stopped_{rest}_window1 = {second}")
        failures += abs(first - 144) > 1 or cleared != 0 or second != 0

    print(f"cpu_seconds_total = {sum(CPU_SECONDS):.1f}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spicebench.BenchError as error:
        sys.exit(f"monitor_counter: {error}")

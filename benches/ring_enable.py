#!/usr/bin/env python3
"""Transient testbench of ring_enable: search runs, tracking entry and exit, power-on settling."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RUN_DIR = None
HEADER = None
NETLIST = None
VDD = 1.2

PERIOD = 20e-9
T0 = 5e-9                  # first rising edge of the reference source
LOGIC_DELAY = 0.2e-9       # run and track_mode move this long after a falling edge
WINDOW = 2e-9              # an output edge must follow its reference edge within this
MAX_STEP = float(os.environ.get("RING_ENABLE_MAX_STEP", "25e-12"))

failures = []
cpu_seconds = {}
COLUMNS = {"ref_clk": "v(ref_clk)", "en": "v(en)", "arm": "v(arm)", "clear": "v(clear)",
           "ref_cmp": "v(ref_cmp)", "run": "v(run)", "track_mode": "v(track_mode)", "idd": "i(vdut)",
           "en_copy": "v(xdut.en_copy)", "dco_copy": "v(xdut.clk_copy)", "en_nand": "v(en_nand)"}


def rise(k):
    return T0 + k * PERIOD


def fall(k):
    return T0 + k * PERIOD + PERIOD / 2


def pwl(changes, start):
    """PWL text for a level that starts at `start` and toggles at the given times (100 ps edges)."""
    points = [(0.0, start)]
    level = start
    for t in changes:
        points.append((t, level))
        level = VDD - level
        points.append((t + 100e-12, level))
    return "PWL(" + " ".join(f"{t:.4e} {v:.3f}" for t, v in points) + ")"


def deck(name, stop, run_changes, track_changes, initial=""):
    stdcells = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return f"""* ring_enable {name}
.include {HEADER}
.include {stdcells}
.include {NETLIST}

* supplies, the block on its own source
Vdut vdd 0 {VDD}
Vdrv vdd_drv 0 {VDD}

* reference from a pair of standard-cell inverters
Vref ref_src 0 PULSE(0 {VDD} {T0 - 50e-12:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})
Xdrv1 ref_mid ref_src vdd_drv 0 sg13g2_inv_2
Xdrv2 ref_clk ref_mid vdd_drv 0 sg13g2_inv_4

* logic levels through a gate-like source resistance
Vrun run_src 0 {pwl(run_changes, 0.0)}
Rrun run_src run 1k
Vtrack track_src 0 {pwl(track_changes, 0.0)}
Rtrack track_src track_mode 1k

Xdut ref_clk run track_mode en arm clear ref_cmp vdd 0 ring_enable

* next-stage loads: ring NAND behind its rppd, bbpd inputs, divider reset
Xen_r en en_nand 0 rppd w=1.1e-6 l=0.5e-6 m=1 b=0
Cen en_nand 0 30f
Carm arm 0 5f
Cclear clear 0 15f
Cref_cmp ref_cmp 0 5f
{initial}
.control
set num_threads=1
set filetype=binary
tran 5p {stop:.4e} 0 {MAX_STEP:.3e}
write {name}.raw {" ".join(COLUMNS.values())}
quit
.endc
.end
"""


def simulate(name, text):
    path = RUN_DIR / f"{name}.sp"
    path.write_text(text)
    (RUN_DIR / f"{name}.raw").unlink(missing_ok=True)
    _, _, cpu_seconds[name] = spicebench.run_ngspice(RUN_DIR, path.name, outputs=[f"{name}.raw"])
    vectors = spicebench.read_raw(RUN_DIR / f"{name}.raw")
    wave = {"time": vectors["time"]}
    wave.update({column: vectors[vector] for column, vector in COLUMNS.items()})
    return wave


def crossings(t, v, direction):
    """Times where v crosses VDD/2 upwards (+1) or downwards (-1), linearly interpolated."""
    above = v > VDD / 2
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if (direction > 0) == bool(above[i + 1]):
            frac = (VDD / 2 - v[i]) / (v[i + 1] - v[i])
            out.append(t[i] + frac * (t[i + 1] - t[i]))
    return np.array(out)


def check(cond, message):
    if not cond:
        failures.append(message)
        print(f"FAIL {message}", file=sys.stderr)


def power_uw(wave, t_start, t_stop):
    t = wave["time"]
    sel = (t >= t_start) & (t <= t_stop)
    energy = np.trapezoid(-wave["idd"][sel] * VDD, t[sel])
    return energy / (t[sel][-1] - t[sel][0]) * 1e6


def sequence():
    """Three search runs, tracking entry, tracking exit."""
    run_changes = [fall(2) + LOGIC_DELAY, fall(8) + LOGIC_DELAY]
    track_changes = [fall(8) + LOGIC_DELAY, fall(12) + LOGIC_DELAY]
    wave = simulate("sequence", deck("sequence", rise(16) + 5e-9, run_changes, track_changes))
    t = wave["time"]
    ref_rise = crossings(t, wave["ref_clk"], +1)
    ref_fall = crossings(t, wave["ref_clk"], -1)

    # idle after power-on, two periods with run low
    settle = rise(2) - 1e-9
    i = np.searchsorted(t, settle)
    check(wave["en"][i] < 0.1 * VDD and wave["arm"][i] < 0.1 * VDD and wave["clear"][i] > 0.9 * VDD,
          "not idle two periods after power-on")

    starts = [3, 5, 7]
    en_rise = [(f"s{n + 1}", rise(k)) for n, k in enumerate(starts)] + [("track", rise(9))]
    en_fall = [(f"s{n + 1}", fall(k + 1)) for n, k in enumerate(starts)] + [("exit", rise(14))]
    arm_rise = [(f"s{n + 1}", fall(k)) for n, k in enumerate(starts)] + [("track", fall(9))]

    results = {}
    for signal, direction, expected, refs in [
            ("en", +1, en_rise, ref_rise), ("en", -1, en_fall, ref_fall),
            ("arm", +1, arm_rise, ref_fall), ("arm", -1, en_fall, ref_fall),
            ("clear", -1, en_rise, ref_rise), ("clear", +1, en_fall, ref_fall)]:
        kind = "rise" if direction > 0 else "fall"
        # the exit edges follow a rising reference edge
        delays = []
        for label, nominal in expected:
            edge_refs = ref_rise if label == "exit" else refs
            delays += match_edge(wave, signal, direction, label, nominal, edge_refs, settle)
        total = crossings(t, wave[signal], direction)
        check(np.sum(total > settle) == len(expected),
              f"{signal} {kind}: {np.sum(total > settle)} edges, expected {len(expected)}")
        for label, d in delays:
            results[f"{signal}_{kind}_{label}_ps"] = d * 1e12

    # between its own edges every output sits near a rail
    for signal in ("en", "arm", "clear", "ref_cmp"):
        check_levels(wave, signal, settle)

    # replica: every rising reference edge after settling gives one rising ref_cmp
    cmp_rise = crossings(t, wave["ref_cmp"], +1)
    cmp_delays = []
    for r in ref_rise[ref_rise > settle]:
        hits = cmp_rise[(cmp_rise > r) & (cmp_rise < r + WINDOW)]
        check(len(hits) == 1, f"ref_cmp: no rising edge after ref_clk rise at {r * 1e9:.2f} ns")
        if len(hits):
            cmp_delays.append(hits[0] - r)
    check(np.sum(cmp_rise > settle) == np.sum(ref_rise > settle), "ref_cmp: extra rising edges")
    cmp_fall = crossings(t, wave["ref_cmp"], -1)
    for r in ref_rise[ref_rise > settle][1:]:
        check(np.any((cmp_fall > r - PERIOD) & (cmp_fall < r - 1e-9)),
              f"ref_cmp: not low before the ref_clk rise at {r * 1e9:.2f} ns")
    cmp_delays = np.array(cmp_delays)

    # replica stages, for trimming against the real restart path
    stages = []
    for node in ("en_copy", "dco_copy", "ref_cmp"):
        edges = crossings(t, wave[node], +1)
        stages.append(np.mean([edges[(edges > r) & (edges < r + WINDOW)][0] - r
                               for r in ref_rise[ref_rise > settle]]))
    results["replica_en_copy_ps"] = stages[0] * 1e12
    results["replica_en_copy_minus_en_ps"] = stages[0] * 1e12 - np.mean(
        [results[f"en_rise_{label}_ps"] for label in ("s1", "s2", "s3", "track")])
    results["replica_dco_buffer_ps"] = (stages[1] - stages[0]) * 1e12
    results["replica_retime_and_buffer_ps"] = (stages[2] - stages[1]) * 1e12

    en_delays = np.array([results[f"en_rise_{label}_ps"] for label, _ in en_rise])
    results["ref_clk_to_en_rise_ps"] = float(np.mean(en_delays))
    results["ref_clk_to_en_rise_spread_ps"] = float(np.ptp(en_delays))
    results["ref_clk_to_ref_cmp_rise_ps"] = float(np.mean(cmp_delays) * 1e12)
    results["ref_clk_to_ref_cmp_rise_spread_ps"] = float(np.ptp(cmp_delays) * 1e12)
    results["ref_cmp_minus_en_ps"] = results["ref_clk_to_ref_cmp_rise_ps"] - results["ref_clk_to_en_rise_ps"]
    results["supply_power_search_uw"] = power_uw(wave, rise(3), rise(9))
    results["supply_power_tracking_uw"] = power_uw(wave, rise(10), rise(14))
    results["supply_power_idle_uw"] = power_uw(wave, rise(15), rise(16))
    return results


def check_levels(wave, signal, after):
    """No excursion beyond 15 % of the supply except within 1 ns of a full edge."""
    t, v = wave["time"], wave[signal]
    edges = np.concatenate([crossings(t, v, +1), crossings(t, v, -1)])
    busy = np.zeros(len(t), dtype=bool)
    for e in edges:
        busy |= (t > e - 0.3e-9) & (t < e + 1e-9)
    quiet = (t > after) & ~busy
    middle = (v > 0.15 * VDD) & (v < 0.85 * VDD)
    bad = quiet & middle
    check(not np.any(bad), f"{signal}: glitch or slow level near {t[bad][0] * 1e9:.2f} ns" if np.any(bad) else "")


def match_edge(wave, signal, direction, label, nominal, ref_edges, after):
    edges = crossings(wave["time"], wave[signal], direction)
    edges = edges[edges > after]
    ref = ref_edges[np.argmin(abs(ref_edges - nominal))]
    hits = edges[(edges > ref) & (edges < ref + WINDOW)]
    kind = "rise" if direction > 0 else "fall"
    check(len(hits) == 1, f"{signal} {kind} {label}: no edge within {WINDOW * 1e9:.0f} ns of its reference edge")
    return [(label, hits[0] - ref if len(hits) else float("nan"))]


# Power-on states with en high. ref_clk starts low, so the nodes that hold are the
# falling-edge master mf (en = mf) and the track history t, t1.
POWER_ON_STATES = {
    "en_high_track_history": {"mf": 1, "t": 1, "t1": 1},
    "en_high_track_entry": {"mf": 1, "t": 1, "t1": 0},
    "en_high_exit_pending": {"mf": 1, "t": 0, "t1": 1},
    "en_high_no_history": {"mf": 1, "t": 0, "t1": 0},
}


def power_on():
    worst = 0
    for name, state in POWER_ON_STATES.items():
        ic = ".ic " + " ".join(f"v(xdut.{node})={level * VDD:.2f}" for node, level in state.items())
        wave = simulate(f"power_on_{name}", deck(f"power_on_{name}", rise(3), [], [], ic))
        t = wave["time"]
        settle = rise(2) - 1e-9
        i = np.searchsorted(t, settle)
        idle = (wave["en"][i] < 0.1 * VDD and wave["arm"][i] < 0.1 * VDD and wave["clear"][i] > 0.9 * VDD)
        check(idle, f"power-on state {name} not idle after two periods")
        later = t > settle
        moved = any(len(crossings(t[later], wave[s][later], d)) for s in ("en", "arm", "clear") for d in (1, -1))
        check(not moved, f"power-on state {name} moves after settling")
        started_high = wave["en"][np.searchsorted(t, 1e-9)] > VDD / 2
        check(started_high, f"power-on state {name} did not start with en high")
        en_fall = crossings(t, wave["en"], -1)
        periods = (en_fall[0] - 0.0) / PERIOD if len(en_fall) else float("nan")
        worst = max(worst, periods)
    return {"power_on_settle_periods_worst": worst}


def count_devices():
    """Device lines inside the ring_enable subcircuit."""
    inside, count = False, 0
    for line in Path(NETLIST).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "ring_enable"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and line[:1] in ("X", "C", "R", "M", "x", "c", "r", "m"):
            count += 1
    if count == 0:
        raise BenchError(f"{NETLIST} holds no ring_enable devices")
    return count


def main():
    global RUN_DIR, HEADER, NETLIST, VDD
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--corner", choices=sorted(spicebench.CORNERS), default="typical",
                        help="outside signoff only; signoff gives its own corner")
    arguments = parser.parse_args()
    RUN_DIR = spicebench.run_folder("ring_enable", arguments.run_dir)
    HEADER, NETLIST, VDD = spicebench.setup(RUN_DIR, arguments.corner, ["ring_enable"])

    results = sequence()
    results.update(power_on())
    results["device_count"] = count_devices()
    results["cpu_seconds_sequence"] = cpu_seconds["sequence"]
    results["cpu_seconds_total"] = sum(cpu_seconds.values())
    for key, value in results.items():
        print(f"{key} = {value:.4g}")
        check(np.isfinite(value), f"{key} missing")
    print(f"failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, rawfile.RawFileError, KeyError, ValueError) as error:
        print(f"ring_enable: {error}", file=sys.stderr)
        sys.exit(2)

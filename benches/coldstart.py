#!/usr/bin/env python3
"""Cold start of the whole loop: go, band search and tracking to lock, logic as RTL in d_cosim."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["ref_buffer", "ring_enable", "dco_core", "divider", "bbpd", "monitor_counter", "out_buffer"]
KIT_NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
REFERENCE_PERIOD = 20e-9
REFERENCE_DELAY = 5e-9

# register map of ctrl_regs
CTRL_ADDRESS = 0
RATIO_ADDRESS = 1
CTRL_OUT_EN = 1 << 0

ANALOG_SIGNALS = ["en", "arm", "clear", "ref_cmp", "dco_clk", "div_clk"]
BUS_SIGNALS = ([f"band_sel{bit}" for bit in range(8)] + [f"fine{bit}" for bit in range(7)]
               + [f"track{bit}" for bit in range(7)] + [f"count{bit}" for bit in range(9)])


CORNERS = {"typical": ("tt", "typ", 1.20, 25), "slow": ("ss", "wcs", 1.14, 125), "fast": ("ff", "bcs", 1.26, -40)}


def corner_header(run_dir, corner):
    """The corner header that signoff writes, for runs outside it."""
    process, passives, vdd, temperature = CORNERS[corner]
    models = KIT_NGSPICE / "models"
    lines = [f"* {corner}",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{passives}",
             f".lib {models}/cornerCAP.lib cap_{passives}",
             f".temp {temperature}",
             f".param vdd={vdd}"]
    path = run_dir / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, vdd


def built_netlist(run_dir, transistor_blocks):
    path = run_dir / "cells.spice"
    parts = []
    for block in transistor_blocks:
        netlist = ROOT / "build" / "netlist" / f"{block}.spice"
        if not netlist.is_file():
            sys.exit(f"coldstart: {netlist} is missing; run make netlists")
        parts.append(netlist.read_text())
    path.write_text("\n".join(parts))
    return path


def compile_verilog(run_dir, top, sources, output):
    command = ["iverilog", "-g2012", "-o", str(run_dir / output), "-s", top] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"coldstart: iverilog failed for {top}:\n{result.stderr}")
    return run_dir / output


def pwl(name, node, points, vdd):
    """A piecewise-linear logic source with 100 ps edges from (time, level) pairs."""
    text = ["0", "0" if points[0][1] == 0 else f"{vdd}"]
    level = points[0][1]
    for time, new_level in points[1:]:
        if new_level == level:
            continue
        text += [f"{time:.4e}", f"{level * vdd}", f"{time + 100e-12:.4e}", f"{new_level * vdd}"]
        level = new_level
    return f"v{name} {node} 0 pwl({' '.join(text)})"


def stimulus(vdd, ratio, go_time):
    """Reset, the register writes and the go strobe, changing between reference edges."""
    def middle(cycle):
        return REFERENCE_DELAY + (cycle + 0.5) * REFERENCE_PERIOD

    writes = [(RATIO_ADDRESS, ratio), (CTRL_ADDRESS, CTRL_OUT_EN)]
    first_write = 3
    write_enable = [(0, 0)]
    addresses = {bit: [(0, 0)] for bit in range(3)}
    data = {bit: [(0, 0)] for bit in range(16)}
    for index, (address, value) in enumerate(writes):
        start, end = middle(first_write + 2 * index), middle(first_write + 2 * index + 1)
        write_enable += [(start, 1), (end, 0)]
        for bit in range(3):
            addresses[bit].append((start, (address >> bit) & 1))
        for bit in range(16):
            data[bit].append((start, (value >> bit) & 1))

    lines = [pwl("rst_n", "rst_n", [(0, 0), (middle(1), 1)], vdd),
             pwl("go", "go", [(0, 0), (go_time, 1), (go_time + REFERENCE_PERIOD, 0)], vdd),
             pwl("cfg_we", "cfg_we", write_enable, vdd)]
    lines += [pwl(f"cfg_addr{bit}", f"cfg_addr{bit}", addresses[bit], vdd) for bit in range(3)]
    lines += [pwl(f"cfg_wdata{bit}", f"cfg_wdata{bit}", data[bit], vdd) for bit in range(16)]
    return lines


def write_deck(run_dir, header, netlist, stand_ins, vdd, ratio, go_time, stop_time, logic_vvp):
    ports = ("ref_in rst_n go cfg_we cfg_addr2 cfg_addr1 cfg_addr0 "
             + " ".join(f"cfg_wdata{bit}" for bit in range(15, -1, -1)) + " clk_out lock mon_flag vdd 0")
    saves = [f"v({name})" for name in ["ref_in", "rst_n", "go", "clk_out", "lock", "mon_flag"]]
    saves += [f"v(xtulvane.{name})" for name in ["ref_clk", "run", "track_mode", "window", "count_clear", "fast"]]
    saves += [f"v(xtulvane.xanalog.{name})" for name in ANALOG_SIGNALS]
    saves += [f"v(xtulvane.{name})" for name in BUS_SIGNALS]
    saves.append("i(vvdd)")

    lines = [f"* Tulvane cold start at N = {ratio}",
             f".include {header}",
             f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / 'behavioural' / block}.spice" for block in stand_ins]
    lines += [f".include {ROOT / 'spice' / name}" for name in
              ["tulvane_analog.spice", "tulvane.spice", "reference_source.spice", "tile_clock_load.spice"]]
    # flip-flop clock to output
    # ngspice lower-cases the path, so it names the program in the run folder, where ngspice starts
    lines.append(f'.model tulvane_logic d_cosim simulation="ivlng" sim_args=["{logic_vvp.name}"] delay=150p')
    lines += ["",
              # supply ramped from zero, so the operating point is trivial and the dynamic nodes settle
              "vvdd vdd 0 pwl(0 0 2n {vdd})",
              f"xreference ref_in 0 reference_source delay={REFERENCE_DELAY}",
              f"xtulvane {ports} tulvane",
              "xload clk_out 0 tile_clock_load",
              ""]
    lines += stimulus(vdd, ratio, go_time)
    lines += ["",
              f".tran 20p {stop_time:.4e} 0 25p",
              ".option method=trap",
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "save " + " ".join(saves),
              "run",
              "write coldstart.raw " + " ".join(saves),
              "rusage time",
              ".endc",
              ".end"]
    deck = run_dir / "coldstart.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(run_dir, deck):
    shutil.copy(KIT_NGSPICE / ".spiceinit", run_dir / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(run_dir / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    text = (run_dir / "ngspice.log").read_text(errors="replace")
    # d_cosim only warns when it cannot load the logic, and the loop then runs without it
    cosim_failed = "Unable to open" in text or "mismatched XSPICE/co-simulator" in text
    if (result.returncode != 0 or cosim_failed or "Simulation interrupted" in text
            or not (run_dir / "coldstart.raw").is_file()):
        print(text[-3000:])
        sys.exit(f"coldstart: ngspice failed (exit {result.returncode}), see {run_dir / 'ngspice.log'}")
    seconds = [float(line.split("=")[1]) for line in text.splitlines() if "Total analysis time" in line]
    if len(seconds) != 1:
        sys.exit("coldstart: ngspice printed no analysis time")
    return seconds[0]


def code_at(vectors, prefix, bits, vdd, times):
    samples = [measure.sample_digital(vectors["time"], vectors[f"v(xtulvane.{prefix}{bit})"], vdd, times)
               for bit in range(bits)]
    return measure.bus_value(samples)


def search_word(vectors, vdd, times):
    """The search word {band[2:0], fine[6:0]} from the one-hot band select and the fine code."""
    band_select = code_at(vectors, "band_sel", 8, vdd, times)
    if np.any((band_select & (band_select - 1)) != 0) or np.any(band_select == 0):
        raise ValueError(f"band select is not one-hot: {band_select}")
    band = np.log2(band_select).astype(int)
    return (band << 7) | code_at(vectors, "fine", 7, vdd, times)


def evaluate(vectors, vdd, ratio, go_time):
    time = vectors["time"]

    def node(name):
        for key in (f"v({name})", f"v(xtulvane.{name})", f"v(xtulvane.xanalog.{name})"):
            if key in vectors:
                return vectors[key]
        raise KeyError(name)

    reference_rising = measure.rising_edges(time, node("ref_clk"), vdd)
    reference_falling = measure.falling_edges(time, node("ref_clk"), vdd)
    enable_rising = measure.rising_edges(time, node("en"), vdd)
    enable_falling = measure.falling_edges(time, node("en"), vdd)
    figures = {}

    # comparisons of the search
    track_start = measure.rising_edges(time, node("track_mode"), vdd)
    search_end = track_start[0] if len(track_start) else time[-1]
    restarts = [t for t in enable_rising if go_time < t < search_end]
    compare_edges = measure.rising_edges(time, node("ref_cmp"), vdd)
    divided_edges = measure.rising_edges(time, node("div_clk"), vdd)
    dco_edges = measure.rising_edges(time, node("dco_clk"), vdd)
    restart_errors = []
    print("# comparison  restart_ns  after_ref_edge_ps  running_ns  restart_error_ps  trial_word  fast  next_trial")
    for index, start in enumerate(restarts):
        reference_edge = reference_rising[reference_rising <= start][-1]
        stops = enable_falling[enable_falling > start]
        samples = reference_falling[reference_falling > reference_edge + REFERENCE_PERIOD]
        if not len(stops) or not len(samples) or samples[0] + 1e-9 > time[-1]:
            print(f"# {index:10d}  {start * 1e9:10.2f}  run cut off by the end of the simulation")
            continue
        sample_time = samples[0]
        fast = int(measure.sample_digital(time, node("fast"), vdd, np.array([sample_time]))[0])
        trial, kept = search_word(vectors, vdd, np.array([start + 1e-9, sample_time + 1e-9]))
        error = measure.restart_error(reference_edge, start, stops[0], compare_edges, divided_edges,
                                      dco_edges, ratio)
        if not np.isnan(error):
            restart_errors.append(error)
        print(f"# {index:10d}  {start * 1e9:10.2f}  {(start - reference_edge) * 1e12:17.1f}"
              f"  {(stops[0] - start) * 1e9:10.2f}  {error * 1e12:16.1f}  {trial:010b}  {fast:4d}  {kept:010b}")
    figures["comparisons"] = len(restarts)
    if restart_errors:
        figures["restart_error_abs_max_ps"] = max(abs(error) for error in restart_errors) * 1e12

    # lock
    settled = reference_rising[reference_rising < time[-1] - 5e-9]
    lock_samples = measure.sample_digital(time, node("lock"), vdd, settled + 5e-9)
    cycles = measure.lock_cycles(settled, lock_samples, go_time)
    held_cycles = 0
    if cycles is not None:
        lock_time = settled[settled > go_time][cycles - 1]
        held_cycles = int(np.sum(settled > lock_time))
    figures["locked"] = 1 if cycles is not None and held_cycles >= 10 else 0
    if cycles is not None:
        figures["lock_cycles"] = cycles
    figures["mon_flags"] = int(np.sum(measure.sample_digital(time, node("mon_flag"), vdd, reference_falling)))

    # in lock: the last ten reference periods
    if not figures["locked"]:
        return figures
    t1 = reference_rising[-1]
    t0 = t1 - 10 * REFERENCE_PERIOD
    figures["analog_power_mw"] = measure.average_power(time, vectors["i(vvdd)"], vdd, t0, t1) * 1e3
    dco_edges = measure.between(measure.rising_edges(time, node("dco_clk"), vdd), t0, t1)
    figures["dco_mhz"] = measure.frequency(dco_edges) / 1e6
    figures["dco_period_pp_ps"] = measure.period_deviation_pp(dco_edges) * 1e12
    figures["phase_error_ps"] = measure.static_phase_error(compare_edges, divided_edges, t0, t1) * 1e12
    tracking = code_at(vectors, "track", 7, vdd, measure.between(reference_falling, t0, t1))
    figures["track_code_min"] = int(tracking.min())
    figures["track_code_max"] = int(tracking.max())
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, default=18)
    parser.add_argument("--cycles", type=int, default=60, help="reference cycles after go")
    parser.add_argument("--stand-ins", default="", help="blocks to simulate behaviourally, comma-separated")
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typical",
                        help="outside signoff only; signoff gives its own corner")
    arguments = parser.parse_args()

    stand_ins = [block for block in arguments.stand_ins.split(",") if block]
    for block in stand_ins:
        if block not in BLOCKS:
            sys.exit(f"coldstart: unknown block {block}")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir and stand_ins:
        sys.exit("coldstart: stand-ins are never part of a signed-off run")

    run_dir = Path(arguments.run_dir or signoff_dir or ROOT / "runs" / "coldstart").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if signoff_dir:
        header, vdd = Path(os.environ["SIGNOFF_HEADER"]), float(os.environ["SIGNOFF_VDD"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        header, vdd = corner_header(run_dir, arguments.corner)
        netlist = built_netlist(run_dir, [block for block in BLOCKS if block not in stand_ins])

    logic_vvp = compile_verilog(run_dir, "tulvane_ctrl_cosim",
                                sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "tulvane_ctrl_cosim.sv"],
                                "tulvane_ctrl.vvp")

    go_time = REFERENCE_DELAY + 7.5 * REFERENCE_PERIOD
    stop_time = go_time + arguments.cycles * REFERENCE_PERIOD
    deck = write_deck(run_dir, header, netlist, stand_ins, vdd, arguments.ratio, go_time, stop_time,
                      logic_vvp)
    seconds = run_ngspice(run_dir, deck)

    vectors = rawfile.read_raw(run_dir / "coldstart.raw")
    figures = evaluate(vectors, vdd, arguments.ratio, go_time)
    figures["cpu_seconds"] = seconds
    figures["cpu_seconds_per_reference_period"] = seconds / (stop_time / REFERENCE_PERIOD)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()

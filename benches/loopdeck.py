"""Whole-loop decks: the blocks under spice/tulvane.spice with the logic as RTL in d_cosim."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import measure
import spicebench
from spicebench import ROOT, BenchError

REFERENCE_PERIOD = 20e-9
REFERENCE_DELAY = 5e-9

# register map of ctrl_regs
CTRL = 0
RATIO = 1
THRESHOLD = 2
STATUS = 3
CODE = 4
TRACK = 5
COUNT = 6
WARM = 7

# CTRL bits
OUT_EN = 1 << 0
AUTO_RELOCK = 1 << 1
WARM_START = 1 << 2
HOLD = 1 << 3

LOGIC_SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "tulvane_ctrl_cosim.sv"]

SAVED_TOP = ["ref_in", "rst_n", "go", "clk_out", "lock", "mon_flag"]
SAVED_LOGIC = ["ref_clk", "run", "track_mode", "window", "count_clear", "fast"]
SAVED_ANALOG = ["en", "arm", "clear", "ref_cmp", "dco_clk", "div_clk"]
SAVED_BUSES = {"band_sel": 8, "fine": 7, "track": 7, "count": 9}


def cycle_middle(cycle):
    """Halfway through reference cycle `cycle`, where the source starts to fall."""
    return REFERENCE_DELAY + (cycle + 0.5) * REFERENCE_PERIOD


def compile_logic(run_dir, name="tulvane_ctrl.vvp"):
    """Compile the logic for d_cosim into the run folder."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed")
    output = Path(run_dir) / name
    command = ["iverilog", "-g2012", "-o", str(output), "-s", "tulvane_ctrl_cosim"] + [str(s) for s in LOGIC_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog failed on the logic:\n{result.stderr}")
    return output


BAND_PROBE = """`timescale 1ns/1ps
module band_probe;
  logic clk = 1'b1;
  logic [9:0] word_next = 10'd0;
  logic [6:0] track_next = 7'd64;
  logic [7:0] band_sel;
  logic [6:0] fine, track;
  code_map dut(.clk(clk), .hold(1'b0), .word_next(word_next), .track_next(track_next),
               .band_sel(band_sel), .fine(fine), .track(track));
  integer band;
  initial begin
    #1;
    for (band = 0; band < 8; band = band + 1) begin
      word_next = {band[2:0], 7'd0};
      #1 clk = 1'b0;
      #1 clk = 1'b1;
      $display("band %0d band_sel %0d", band, band_sel);
    end
    $finish;
  end
endmodule
"""


def band_table(run_dir, source=ROOT / "rtl" / "code_map.sv"):
    """band_sel value to band, as code_map drives it (one-hot, thermometer or other)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog is not installed")
    run_dir = Path(run_dir)
    probe = run_dir / "band_probe.sv"
    probe.write_text(BAND_PROBE)
    program = run_dir / "band_probe.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "band_probe", "-o", str(program),
                             str(source), str(probe)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the band probe:\n{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    return parse_band_table(result.stdout)


def parse_band_table(text):
    table = {}
    for line in text.splitlines():
        match = re.fullmatch(r"band (\d+) band_sel (\d+)", line.strip())
        if match:
            table[int(match.group(2))] = int(match.group(1))
    if sorted(table.values()) != list(range(8)):
        raise BenchError(f"code_map gives no distinct band_sel for each of the 8 bands:\n{text}")
    return table


def bus_at(vectors, prefix, bits, vdd, times, scope="xtulvane"):
    """A bus sampled at the given times, LSB first, from v(scope.prefixN)."""
    samples = [measure.sample_digital(vectors["time"], vectors[f"v({scope}.{prefix}{bit})"], vdd, times)
               for bit in range(bits)]
    return measure.bus_value(samples)


def search_word(vectors, vdd, times, table, scope="xtulvane"):
    """The search word {band[2:0], fine[6:0]} from band_sel, read through band_table, and the fine code."""
    band_select = bus_at(vectors, "band_sel", 8, vdd, times, scope)
    unknown = [int(value) for value in band_select if int(value) not in table]
    if unknown:
        raise ValueError(f"band_sel {unknown[0]:08b} is no band of the logic's coding")
    band = np.array([table[int(value)] for value in band_select], dtype=np.int64)
    return (band << 7) | bus_at(vectors, "fine", 7, vdd, times, scope)


def pwl(name, node, changes, vdd, edge=100e-12):
    """A logic source from (time, level) changes, level 0 or 1, with `edge` long ramps."""
    changes = sorted(changes, key=lambda change: change[0])
    level = 0
    points = ["0", "0"]
    for time, new_level in changes:
        if new_level == level:
            continue
        points += [f"{time:.5e}", f"{level * vdd:g}", f"{time + edge:.5e}", f"{new_level * vdd:g}"]
        level = new_level
    return f"v{name} {node} 0 pwl({' '.join(points)})"


def stimulus(vdd, writes, go_cycles, reset_cycle=1):
    """Reset, register writes and go, each changing halfway through a reference cycle.

    writes holds (cycle, address, value), one write to a cycle; the write enable is high for that
    cycle. go is high for one cycle from each of go_cycles. The logic holds its registers in reset
    for two rising edges after rst_n, so the first write comes two cycles after the reset cycle.
    """
    by_cycle = {}
    for cycle, address, value in writes:
        if cycle < reset_cycle + 2:
            raise BenchError(f"a write in cycle {cycle} is lost in the logic's reset")
        if cycle in by_cycle:
            raise BenchError(f"two register writes in cycle {cycle}")
        if not 0 <= address < 8 or not 0 <= value < 1 << 16:
            raise BenchError(f"register write {address}, {value} out of range")
        by_cycle[cycle] = (address, value)

    enable, addresses, data = [], {bit: [] for bit in range(3)}, {bit: [] for bit in range(16)}
    for cycle in sorted(by_cycle):
        address, value = by_cycle[cycle]
        enable.append((cycle_middle(cycle), 1))
        if cycle + 1 not in by_cycle:
            enable.append((cycle_middle(cycle + 1), 0))
        for bit in range(3):
            addresses[bit].append((cycle_middle(cycle), (address >> bit) & 1))
        for bit in range(16):
            data[bit].append((cycle_middle(cycle), (value >> bit) & 1))

    go = []
    for cycle in sorted(go_cycles):
        go += [(cycle_middle(cycle), 1), (cycle_middle(cycle + 1), 0)]
    lines = [pwl("rst_n", "rst_n", [(cycle_middle(reset_cycle), 1)], vdd),
             pwl("go", "go", go, vdd),
             pwl("cfg_we", "cfg_we", enable, vdd)]
    lines += [pwl(f"cfg_addr{bit}", f"cfg_addr{bit}", addresses[bit], vdd) for bit in range(3)]
    lines += [pwl(f"cfg_wdata{bit}", f"cfg_wdata{bit}", data[bit], vdd) for bit in range(16)]
    return lines


def reference(delay=REFERENCE_DELAY, step_time=None, step_delay=0.0, step_scale=1.0):
    """The reference instance: steady, or with a delay step or frequency scale from step_time."""
    if step_time is None:
        return f"xreference ref_in 0 reference_source delay={delay:.5e}"
    return (f"xreference ref_in 0 reference_source_step delay={delay:.5e} step_time={step_time:.5e}"
            f" step_delay={step_delay:.5e} step_scale={step_scale:.6g}")


def fine_steps(start_time, frequency=8e9):
    """Sources that hold the time step near 5 ps (200 a 900 MHz cycle) from start_time on.

    ngspice keeps one maximum step for a whole run, so we let its truncation-error control do it: two
    sines in quadrature into RCs of their own, which touch no other node, set the step from start_time.
    """
    return ["* time step from the fine-step sines",
            f"vfine_sine fine_sine 0 sin(0 1 {frequency:g} {start_time:.5e} 0 0)",
            "rfine_sine fine_sine fine_sine_rc 100",
            "cfine_sine fine_sine_rc 0 100f",
            f"vfine_cosine fine_cosine 0 sin(0 1 {frequency:g} {start_time:.5e} 0 90)",
            "rfine_cosine fine_cosine fine_cosine_rc 100",
            "cfine_cosine fine_cosine_rc 0 100f"]


def saves(top=SAVED_TOP, logic=SAVED_LOGIC, analog=SAVED_ANALOG, buses=SAVED_BUSES):
    names = [f"v({name})" for name in top]
    names += [f"v(xtulvane.{name})" for name in logic]
    names += [f"v(xtulvane.xanalog.{name})" for name in analog]
    names += [f"v(xtulvane.{prefix}{bit})" for prefix, bits in buses.items() for bit in range(bits)]
    return names + ["i(vvdd)"]


def write_command(name, saved):
    return f"write {name}.raw " + " ".join(saved)


def write_deck(run_dir, name, header, netlist, logic, stimulus_lines, stop_time, max_step,
               saved, title, reference_line=None, includes=(), extra_lines=(), analog=None, paused=False):
    """The deck run_dir/name.sp, writing name.raw.

    analog, when given, is SPICE text that replaces spice/tulvane_analog.spice (a bench's smaller
    set of blocks under the same subcircuit name). A paused deck has no run or write in its .control
    block, for spicebench.run_ngspice_paused, which gives them.
    """
    run_dir = Path(run_dir)
    ports = ("ref_in rst_n go cfg_we cfg_addr2 cfg_addr1 cfg_addr0 "
             + " ".join(f"cfg_wdata{bit}" for bit in range(15, -1, -1)) + " clk_out lock mon_flag vdd 0")
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    if analog is None:
        lines.append(f".include {ROOT / 'spice' / 'tulvane_analog.spice'}")
    else:
        (run_dir / f"{name}_analog.spice").write_text(analog)
        lines.append(f".include {run_dir / (name + '_analog.spice')}")
    lines += [f".include {ROOT / 'spice' / file}" for file in
              ["tulvane.spice", "reference_source.spice", "reference_source_step.spice", "tile_clock_load.spice"]]
    # flip-flop clock to output
    # ngspice lower-cases the path, so it names the program in the run folder, where ngspice starts
    lines.append(f'.model tulvane_logic d_cosim simulation="ivlng" sim_args=["{Path(logic).name}"] delay=150p')
    lines += ["",
              "* supply ramped from zero, so the operating point is trivial and the dynamic nodes settle",
              "vvdd vdd 0 pwl(0 0 2n {vdd})",
              reference_line or reference(),
              f"xtulvane {ports} tulvane",
              "xload clk_out 0 tile_clock_load",
              ""]
    lines += list(stimulus_lines)
    lines += [""] + list(extra_lines)
    lines += ["",
              f".tran {max_step:.4g} {stop_time:.5e} 0 {max_step:.4g}",
              spicebench.OPTION_LINE]
    lines += [".control",
              "set num_threads=1",
              "set filetype=binary",
              "save " + " ".join(saved)]
    if not paused:
        lines += ["run", write_command(name, saved), "rusage time"]
    lines += [".endc",
              ".end",
              ""]
    deck = run_dir / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def run_raw(run_dir, deck):
    """Run a loop deck; returns (path of its raw file, CPU seconds)."""
    raw = Path(deck).with_suffix(".raw")
    raw.unlink(missing_ok=True)
    _, _, cpu_seconds = spicebench.run_ngspice(run_dir, Path(deck).name, outputs=[raw.name])
    return raw, cpu_seconds


def run(run_dir, deck):
    """Run a loop deck; returns (vectors, CPU seconds)."""
    raw, cpu_seconds = run_raw(run_dir, deck)
    return spicebench.read_raw(raw), cpu_seconds

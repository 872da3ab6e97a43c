"""Shared bench plumbing: corner headers, block netlists, the one-thread ngspice runner, raw files."""

import os
import re
import resource
import shutil
import subprocess
import threading
from time import monotonic as clock
from pathlib import Path

import rawfile

ROOT = Path(__file__).resolve().parent.parent
KIT_NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BLOCKS = ["ref_buffer", "ring_enable", "dco_core", "divider", "bbpd", "monitor_counter", "out_buffer"]

# name: (MOS corner, passive corner, supply, temperature)
CORNERS = {
    "typical": ("tt", "typ", 1.20, 25),
    "slow": ("ss", "wcs", 1.14, 125),
    "fast": ("ff", "bcs", 1.26, -40),
    # crossings the specification's ranges allow
    "slow_cold": ("ss", "wcs", 1.14, -40),
    "fast_hot_low": ("ff", "bcs", 1.14, 125),
    "slow_bcs_passives": ("ss", "bcs", 1.14, 125),
    "fast_wcs_passives": ("ff", "wcs", 1.26, -40),
}

# One simulator setting for every block and loop run, so the model is fed the oscillator the loop runs.
# 1e-4 moved the DCO's widest gap by 0.011 fine steps against 1e-3, but made every loop deck 1.65 times
# dearer, which took CI past its wall time on this machine, so the setting is 1e-3.
METHOD = "trap"
RELTOL = "1e-3"
STEPS_PER_CYCLE = 50
OPTION_LINE = f".option method={METHOD} reltol={RELTOL}"

read_raw = rawfile.read_raw
read_plots = rawfile.read_plots


class BenchError(RuntimeError):
    pass


def in_signoff():
    return "SIGNOFF_DIR" in os.environ


def corner_header(run_dir, corner, seed=None):
    """The corner header that signoff writes, for runs outside it. Returns (path, vdd).

    With a seed it loads the kit's mismatch libraries and sets that seed, as signoff does for a sample.
    """
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")
    if seed is not None and int(seed) < 1:
        raise BenchError(f"seed {seed} must be a positive integer")
    process, passives, vdd, temperature = CORNERS[corner]
    models = KIT_NGSPICE / "models"
    variant = "" if seed is None else "_mismatch"
    lines = [f"* {corner}" + ("" if seed is None else f" sample {int(seed)}"),
             f".lib {models}/cornerMOSlv.lib mos_{process}{variant}",
             f".lib {models}/cornerRES.lib res_{passives}{variant}",
             f".lib {models}/cornerCAP.lib cap_{passives}{variant}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {temperature}", f".param vdd={vdd}"]
    path = Path(run_dir) / ("header.spice" if seed is None else f"header_seed{int(seed)}.spice")
    path.write_text("\n".join(lines) + "\n")
    return path, vdd


def built_netlist_text(blocks):
    """The xschem netlists of the named blocks, from build/netlist, as one text."""
    parts = []
    for block in blocks:
        netlist = ROOT / "build" / "netlist" / f"{block}.spice"
        if not netlist.is_file():
            raise BenchError(f"{netlist} is missing; run make netlists")
        parts.append(netlist.read_text())
    return "\n".join(parts)


def built_netlist(run_dir, blocks):
    """One file with the xschem netlists of the named blocks, from build/netlist."""
    path = Path(run_dir) / "cells.spice"
    path.write_text(built_netlist_text(blocks))
    return path


def setup(run_dir, corner, blocks):
    """Header, netlist and supply: signoff's when it runs the bench, else this corner's and build/netlist.

    Returns (header path, netlist path, vdd).
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if in_signoff():
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                float(os.environ["SIGNOFF_VDD"]))
    header, vdd = corner_header(run_dir, corner)
    return header, built_netlist(run_dir, blocks), vdd


def run_folder(default_name, given=None):
    """The bench's run folder: as given, signoff's, or runs/NAME."""
    folder = Path(given or os.environ.get("SIGNOFF_DIR") or ROOT / "runs" / default_name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def control(analysis, commands=(), options=f"reltol={RELTOL}"):
    """A .control block for a batch run on one thread."""
    lines = [".control", "set num_threads=1"]
    if options:
        lines.append(f"option {options}")
    lines.append(analysis)
    lines += list(commands)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_values(text):
    """Every 'name = number' line of an ngspice log, by lower-case name (measures, print, echo)."""
    values = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([A-Za-z_][\w.\[\]()]*)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def install_spiceinit(run_dir):
    """The kit's .spiceinit in run_dir, written once and atomically.

    Runs that share a folder would otherwise see it half-copied and lose the PSP models.
    """
    target = Path(run_dir) / ".spiceinit"
    source = KIT_NGSPICE / ".spiceinit"
    if target.is_file() and target.read_bytes() == source.read_bytes():
        return
    temporary = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    shutil.copy(source, temporary)
    os.replace(temporary, target)


# a stop condition that was met pauses the run with these lines, which are then no fault
STOPPED_ON_CONDITION = re.compile(r"condition met: stop\s+when", re.IGNORECASE)
PAUSE_LINES = re.compile(r"condition met: stop\s+when|pause requested|simulation interrupted", re.IGNORECASE)
LOG_PROBLEMS = (r"^\s*Error\b", r"Simulation interrupted", r"doAnalyses:.*aborted", r"Unable to open",
                r"mismatched XSPICE/co-simulator", r"timestep too small")


def log_problems(text, exit_code=0):
    """What is wrong in a run's log; the pause of a stop condition that was met is none."""
    stopped = STOPPED_ON_CONDITION.search(text) is not None
    lines = [line for line in text.splitlines() if not (stopped and PAUSE_LINES.search(line))]
    problems = [f"exit {exit_code}"] if exit_code else []
    for pattern in LOG_PROBLEMS:
        hit = next((line for line in lines if re.search(pattern, line, re.IGNORECASE)), None)
        if hit is not None:
            problems.append(f"log says '{hit.strip()}'")
    return problems


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(run_dir, deck_name, measures=(), outputs=(), timeout=None):
    """Run ngspice in batch mode in run_dir and return (printed values, log text, CPU seconds).

    Fails on a non-zero exit, an error or interruption in the log (other than the pause of a stop
    condition the deck set), a measure that failed or is missing, and an output file that was not
    written.
    """
    run_dir = Path(run_dir)
    install_spiceinit(run_dir)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    log_path = run_dir / (Path(deck_name).stem + ".log")
    before = children_cpu()
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck_name)], cwd=run_dir, stdout=log,
                                    stderr=subprocess.STDOUT, env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{run_dir / deck_name}: ngspice passed its time-out of {timeout} s") from None
    cpu_seconds = children_cpu() - before
    text = log_path.read_text(errors="replace")

    problems = log_problems(text, result.returncode)
    values = printed_values(text)
    failed = set(re.findall(r"^\s*(\w+)\s*(?:=\s*)?failed", text, re.MULTILINE | re.IGNORECASE))
    for name in measures:
        if name.lower() not in values or name.lower() in {f.lower() for f in failed}:
            problems.append(f"measure {name} failed or missing")
    for output in outputs:
        if not (run_dir / output).is_file():
            problems.append(f"{output} was not written")
    if problems:
        raise BenchError(f"{log_path}: " + "; ".join(problems[:8]))
    return values, text, cpu_seconds


def run_ngspice_paused(run_dir, deck_name, pauses, write_command, raw_name, finished, timeout=None):
    """Run a deck in ngspice's pipe mode, pausing at each time of `pauses` to ask whether it may end.

    The deck's .control block sets up the run but has no run command. At each pause ngspice writes
    the raw file with write_command, and finished(path of the raw file) decides: True ends the run
    there, False lets it go on. After the last pause the run goes to the end of its .tran. Returns
    (log text, CPU seconds, the time of the pause it ended at or None).
    """
    run_dir = Path(run_dir)
    install_spiceinit(run_dir)
    log_path = run_dir / (Path(deck_name).stem + ".log")
    raw = run_dir / raw_name
    raw.unlink(missing_ok=True)
    pauses = sorted(float(time) for time in pauses)
    deadline = None if timeout is None else clock() + timeout
    before = children_cpu()
    ended_at = None
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-p", str(deck_name)], cwd=run_dir, stdin=subprocess.PIPE,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                   env=dict(os.environ, PDK="ihp-sg13g2"))
        lines = []

        def send(*commands):
            process.stdin.write("".join(f"{command}\n" for command in commands))
            process.stdin.flush()

        def wait_for(marker):
            while True:
                if deadline is not None and clock() > deadline:
                    process.kill()
                    raise BenchError(f"{run_dir / deck_name}: ngspice passed its time-out of {timeout} s")
                line = process.stdout.readline()
                if not line:
                    raise BenchError(f"{log_path}: ngspice ended before {marker}")
                log.write(line)
                lines.append(line)
                if line.strip() == marker:
                    return

        def check(marker):
            wait_for(marker)
            problems = log_problems("".join(lines))
            if problems:
                process.kill()
                raise BenchError(f"{log_path}: " + "; ".join(problems[:8]))

        try:
            for index, time in enumerate(pauses):
                send(f"stop when time > {time:.6e}", "run" if index == 0 else "resume",
                     write_command, f"echo pause{index}")
                check(f"pause{index}")
                if not raw.is_file():
                    raise BenchError(f"{log_path}: {raw_name} was not written at the pause at {time:.4e} s")
                if finished(raw):
                    ended_at = time
                    break
                send("delete all")
            if ended_at is None:
                send("run" if not pauses else "resume", write_command, "echo finished")
                check("finished")
            send("rusage time", "quit")
            process.stdin.close()
            for line in process.stdout:
                log.write(line)
                lines.append(line)
            exit_code = process.wait(timeout=60)
        finally:
            if process.poll() is None:
                process.kill()
    cpu_seconds = children_cpu() - before
    text = "".join(lines)
    problems = log_problems(text, exit_code)
    if not raw.is_file():
        problems.append(f"{raw_name} was not written")
    if problems:
        raise BenchError(f"{log_path}: " + "; ".join(problems[:8]))
    return text, cpu_seconds, ended_at


def print_figures(figures):
    """Figures as 'name = number' lines, the form signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def setup_sample(run_dir, corner, blocks, seed=None):
    """As setup(), with the kit's mismatch at this seed outside signoff (none without a seed).

    Under signoff the header is signoff's own, which carries the sample's seed.
    """
    if in_signoff() or seed is None:
        return setup(run_dir, corner, blocks)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    header, vdd = corner_header(run_dir, corner, seed)
    return header, built_netlist(run_dir, blocks), vdd

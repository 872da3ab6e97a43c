#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and the self-checking closed-loop bench of tulvane_ctrl."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = {"reset_test": ROOT / "tests" / "logic" / "reset_test.sv",
         "tulvane_ctrl_tb": ROOT / "tests" / "logic" / "tulvane_ctrl_tb.sv"}
SUMMARY = re.compile(r"^(?:[\w ]+: )?(\d+) passed, (\d+) failed", re.MULTILINE)


def figure(text, name):
    """The value of a 'name = number' line, which must appear exactly once."""
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def summary(text):
    """(passed, failed) from the closing line, which must appear exactly once."""
    lines = SUMMARY.findall(text)
    if len(lines) != 1:
        raise ValueError(f"expected one 'N passed, N failed' line, found {len(lines)}")
    return int(lines[0][0]), int(lines[0][1])


def simulate(top, bench, work):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(bench)]
    program = work / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed for {top}:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed for {top}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def run(work):
    reset = simulate("reset_test", TESTS["reset_test"], work)
    loop = simulate("tulvane_ctrl_tb", TESTS["tulvane_ctrl_tb"], work)
    passed, failed = summary(loop)
    summary(reset)
    return {"reset_unknowns": figure(reset, "reset_unknowns"),
            "invariant_violations": figure(loop, "invariant_violations"),
            "behavioural_loop_passed": passed,
            "behavioural_loop_failed": failed}, loop


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="tulvane_logic_"))
    try:
        figures, log = run(work)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic bench: {error}")
    (work / "tulvane_ctrl_tb.log").write_text(log)
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(f"# {line}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()

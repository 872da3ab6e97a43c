#!/usr/bin/env python3
"""Logic bench: the Icarus reset test, the SystemVerilog bench and the cocotb bench around the loop model."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = {"reset_test": ROOT / "tests" / "logic" / "reset_test.sv",
         "tulvane_ctrl_tb": ROOT / "tests" / "logic" / "tulvane_ctrl_tb.sv"}
COCOTB_DIR = ROOT / "tests" / "cocotb"
COCOTB_MODULE = "closed_loop"
INVARIANTS = ("lock_with_flag", "kept_bit_cleared", "code_outside_band", "lock_on_lost_phase", "slow_recapture")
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


def cocotb_results(xml_text):
    """(names of all test cases, names of failed ones) from a cocotb results file."""
    try:
        root = ElementTree.fromstring(xml_text)
    except ElementTree.ParseError as error:
        raise ValueError(f"cocotb results unreadable: {error}") from error
    names, failed = [], []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ValueError("cocotb results: a test case without a name")
        names.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
        elif case.find("skipped") is not None:
            raise ValueError(f"cocotb results: {name} was skipped")
    if not names:
        raise ValueError("cocotb results: no test case ran")
    return names, failed


def invariant_counts(log_text, passed_names):
    """Sum of each invariant's violations over the cases, and the cases that recorded."""
    totals = dict.fromkeys(INVARIANTS, 0)
    recorded = set()
    for line in log_text.splitlines():
        if not line.strip():
            continue
        entry = json.loads(line)
        for name in INVARIANTS:
            if not isinstance(entry.get(name), int):
                raise ValueError(f"invariant log: {name} missing in {line!r}")
            totals[name] += entry[name]
        recorded.add(entry["test"])
    if len(recorded) < len(passed_names):
        raise ValueError(f"invariant log: {len(recorded)} cases recorded, {len(passed_names)} passed")
    return totals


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


def run_cocotb(work, cases=None):
    from cocotb_tools.runner import get_runner

    build = work / "cocotb"
    build.mkdir(parents=True, exist_ok=True)
    results = build / "results.xml"
    invariants = build / "invariants.jsonl"
    for stale in (results, invariants):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="tulvane_ctrl",
                 build_dir=build, timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
    # the runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT), str(COCOTB_DIR)):
        if path not in sys.path:
            sys.path.insert(0, path)
    # Under pytest the runner exits on the first failed case, so it is told it is not.
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(test_module=COCOTB_MODULE, hdl_toplevel="tulvane_ctrl", build_dir=build,
                    test_dir=build, results_xml=str(results), log_file=build / "test.log", test_filter=cases,
                    extra_env={"LOGIC_INVARIANT_LOG": str(invariants)})
    except SystemExit as error:
        raise RuntimeError(f"cocotb run failed ({error}), see {build / 'test.log'}") from error
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test
    if not results.exists():
        log = (build / "test.log").read_text() if (build / "test.log").exists() else ""
        errors = [line.strip() for line in log.splitlines() if "Error" in line][-3:]
        raise RuntimeError(f"cocotb wrote no results ({'; '.join(errors)}), see {build / 'test.log'}")
    names, failed = cocotb_results(results.read_text())
    passed = [name for name in names if name not in failed]
    totals = invariant_counts(invariants.read_text() if invariants.exists() else "", passed)
    return names, failed, totals, (build / "test.log").read_text()


def run(work, cases=None):
    reset = simulate("reset_test", TESTS["reset_test"], work)
    loop = simulate("tulvane_ctrl_tb", TESTS["tulvane_ctrl_tb"], work)
    sv_passed, sv_failed = summary(loop)
    _, reset_failed = summary(reset)
    names, failed, totals, cocotb_log = run_cocotb(work, cases)
    sv_violations = figure(loop, "invariant_violations")
    figures = {"failures": len(failed) + (1 if sv_failed else 0) + (1 if reset_failed else 0),
               "reset_unknowns": figure(reset, "reset_unknowns"),
               "invariant_violations": sum(totals.values()) + sv_violations,
               "cocotb_tests": len(names),
               "cocotb_failed": len(failed),
               "behavioural_loop_passed": sv_passed,
               "behavioural_loop_failed": sv_failed}
    for name, value in totals.items():
        figures[f"{name}_violations"] = value
    return figures, failed, loop, cocotb_log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", help="regular expression that picks the cocotb cases to run (default: all)")
    arguments = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="tulvane_logic_"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures, failed, log, cocotb_log = run(work, arguments.cases)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic bench: {error}")
    (work / "tulvane_ctrl_tb.log").write_text(log)
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(f"# {line}")
    for name in failed:
        print(f"# FAIL cocotb {name}")
    for line in cocotb_log.splitlines():
        if "figure " in line:
            print("# " + line.split("figure ", 1)[1])
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()

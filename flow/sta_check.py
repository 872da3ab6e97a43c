#!/usr/bin/env python3
"""Reads the OpenSTA reports of flow/sta.tcl, prints their figures and fails on a negative slack."""
import argparse
import re
import sys
from pathlib import Path

NUMBER = r"(-?\d+(?:\.\d+)?)"
TOGGLE = "sequencer.go_toggle_reg/CLK"


def single(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{what}: {len(found)} matches, want one")
    return found[0]


def section(text, title):
    """The lines under '== title' up to the next heading."""
    parts = re.split(r"^== (.*)$", text, flags=re.MULTILINE)
    bodies = [body for name, body in zip(parts[1::2], parts[2::2]) if name.strip() == title]
    if len(bodies) != 1:
        raise ValueError(f"section {title!r}: {len(bodies)} found, want one")
    return bodies[0]


def paths(text):
    """(slack, startpoint, endpoint) of every path in a report_checks listing."""
    found = []
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]:
        start = single(block, r"^Startpoint: (\S+)", "startpoint")
        end = single(block, r"^Endpoint: (\S+)", "endpoint")
        slack = single(block, rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)", "path slack")
        found.append((float(slack), start, end))
    if not found:
        raise ValueError("no paths listed")
    return found


def pulse_width(text):
    """Required width and slack of the toggle's worse pulse, high or low."""
    rows = re.findall(rf"^{re.escape(TOGGLE)} \((high|low)\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((?:MET|VIOLATED)\)",
                      text, re.MULTILINE)
    if sorted(row[0] for row in rows) != ["high", "low"]:
        raise ValueError("toggle pulse width: want one high and one low row")
    required = max(float(row[1]) for row in rows)
    slack = min(float(row[3]) for row in rows)
    return required, slack


def read_report(text, corner):
    if single(text, r"^corner (\S+)$", "corner") != corner:
        raise ValueError(f"report is not of corner {corner}")
    warnings = re.findall(r"^Warning: (.*)$", text, re.MULTILINE)
    if warnings:
        raise ValueError(f"constraints incomplete: {warnings[0]}")
    setup = float(single(text, rf"^worst slack max {NUMBER}$", "worst setup slack"))
    hold = float(single(text, rf"^worst slack min {NUMBER}$", "worst hold slack"))
    required, pulse_slack = pulse_width(section(text, "go toggle pulse width"))
    setup_paths = paths(section(text, "worst setup paths"))
    hold_paths = paths(section(text, "worst hold paths"))
    worst_setup, worst_hold = min(setup_paths), min(hold_paths)
    if abs(worst_setup[0] - setup) > 0.0015 or abs(worst_hold[0] - hold) > 0.0015:
        raise ValueError("the listed paths do not include the worst slack")
    go_text = section(text, "go path")
    go_paths = paths(go_text)
    if len(go_paths) != 1 or not re.search(r"^\s*\S+\s+\S+\s+max_delay$", go_text, re.MULTILINE):
        raise ValueError("go path: want one path under its maximum delay")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "go_pulse_ns": required,
            "go_pulse_slack_ns": pulse_slack, "go_path_slack_ns": go_paths[0][0],
            "setup_path": worst_setup[1:], "hold_path": worst_hold[1:]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of CORNER.rpt")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()

    failures = 0
    for corner in args.corners:
        path = args.folder / f"{corner}.rpt"
        try:
            figures = read_report(path.read_text(), corner)
        except (OSError, ValueError) as error:
            print(f"sta {corner}: {error}", file=sys.stderr)
            failures += 1
            continue
        for name in ("setup_slack_ns", "hold_slack_ns", "go_pulse_ns", "go_pulse_slack_ns", "go_path_slack_ns"):
            print(f"sta_{name}_{corner} = {figures[name]:.3f}")
        print(f"# {corner} worst setup path {figures['setup_path'][0]} to {figures['setup_path'][1]}")
        print(f"# {corner} worst hold path {figures['hold_path'][0]} to {figures['hold_path'][1]}")
        negative = [name for name in ("setup_slack_ns", "hold_slack_ns", "go_pulse_slack_ns", "go_path_slack_ns")
                    if figures[name] < 0]
        if negative:
            print(f"sta {corner}: negative {', '.join(negative)}", file=sys.stderr)
            failures += 1
    print(f"sta_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

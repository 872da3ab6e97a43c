#!/usr/bin/env python3
"""Bang-bang detector offset under the kit's mismatch, by bisection on the input skew."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicebench  # noqa: E402
from spicebench import BenchError  # noqa: E402

EDGE = 80e-12
PERIOD = 20e-9
FIRST_EDGE = 3e-9
PULSE_WIDTH = 8e-9
RAMP = 200e-12
CLEAR_END = 800e-12
READ_AFTER = 3e-9
HISTORY_SKEW = 1e-9
BRACKET = 100e-12
STEPS = 7
TRIALS = STEPS + 2
# the drivers' delay difference at the pins, which only the detector's input loads move
PATH_SPREAD = 5e-12

# history pair ahead of each trial: divided edge first (fast read 1), then divided edge late (0)
HISTORIES = ((-HISTORY_SKEW, 1), (HISTORY_SKEW, 0))

DECK = """* bbpd offset
.include {header}
.include {netlist}
.option method=trap

* Each trial starts from all nodes at zero with a supply ramp and a clear pulse, because the
* operating point needs source stepping through the latches and costs as much as the trial.
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss vss 0 0

* logic-gate drivers, free of mismatch so that the sample's mismatch is the detector's alone
.subckt drive in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 mm_ok=0
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 mm_ok=0
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 mm_ok=0
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 mm_ok=0
.ends

xref ref_src ref_cmp vdd vss drive
xdiv div_src div_clk vdd vss drive
xarm arm_src arm vdd vss drive
xclr clear_src clear vdd vss drive

* tracking, armed and never cleared, with the divided clock as a history pulse plus a trial pulse
vref ref_src 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {ref_width} {period})
vhistory div_src div_mid pulse(0 {vdd} {history_delay} {edge} {edge} {pulse_width} 1)
vtrial div_mid 0 pulse(0 {vdd} {trial_delay} {edge} {edge} {pulse_width} 1)
varm arm_src 0 pwl(0 0 {ramp} {vdd})
vclear clear_src 0 pwl(0 0 {ramp} {vdd} {clear_end} {vdd} {clear_fall} 0)

xdut ref_cmp div_clk arm clear fast vdd vss bbpd

* next stage: the logic's input pin and its route
cfast fast 0 5f
"""


@dataclass
class Trial:
    history: int
    step: int
    source_skew: float
    pin_skew: float
    history_fast: float
    fast: float


def pulse_vector(name, delay, vdd):
    """ngspice commands that move a one-shot pulse to cross mid-rail at delay, an expression."""
    values = ["0", repr(vdd), f"{delay} - {EDGE / 2!r}", repr(EDGE), repr(EDGE), repr(PULSE_WIDTH), "1"]
    lines = [f"let pv_{name}[{index}] = {value}" for index, value in enumerate(values)]
    return lines + [f"alter @v{name}[pulse] = pv_{name}"]


def control_block(vdd):
    """The bisection in ngspice's control language, one transient per trial, mismatch drawn once.

    Trials 0 and 1 read the bracket's ends, each later one its middle, and every trial prints
    'trial HISTORY STEP SOURCE_SKEW PIN_SKEW HISTORY_FAST FAST'.
    """
    middle = vdd / 2
    trial_edge = FIRST_EDGE + PERIOD
    stop = trial_edge + READ_AFTER + 0.5e-9
    lines = [".control", "set num_threads=1", f"option reltol={spicebench.RELTOL}",
             f"let lo = {-BRACKET!r}", f"let hi = {BRACKET!r}", "let skew = 0", "let k = 0",
             "let history = 0", "let pv_history = vector(7)", "let pv_trial = vector(7)"]
    for index, (history_skew, _) in enumerate(HISTORIES):
        lines += [f"let history = {index}", f"let lo = {-BRACKET!r}", f"let hi = {BRACKET!r}", "let k = 0"]
        lines += pulse_vector("history", repr(FIRST_EDGE + history_skew), vdd)
        lines += [f"while k < {TRIALS}",
                  "if k = 0", "let skew = lo", "else", "if k = 1", "let skew = hi", "else",
                  "let skew = (lo + hi) / 2", "end", "end"]
        lines += pulse_vector("trial", f"{trial_edge!r} + skew", vdd)
        lines += [f"tran 1p {stop:.6g} 0 100p uic",
                  f"meas tran m_history find v(fast) at={FIRST_EDGE + HISTORY_SKEW + READ_AFTER:.6g}",
                  f"meas tran m_fast find v(fast) at={trial_edge + READ_AFTER:.6g}",
                  f"meas tran m_skew trig v(ref_cmp) val={middle:.6g} rise=2 "
                  f"targ v(div_clk) val={middle:.6g} rise=2",
                  "echo trial $&history $&k $&skew $&m_skew $&m_history $&m_fast",
                  "if k > 1", f"if m_fast > {middle:.6g}", "let lo = skew", "else", "let hi = skew", "end", "end",
                  "let k = k + 1",
                  # a failed measure must not leave the last trial's value behind
                  "destroy all", "end"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


NUMBER = spicebench.NUMBER
TRIAL_LINE = re.compile(rf"^trial\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")


def parse_trials(text):
    """The trial lines of an ngspice log; a line that starts with 'trial' and does not parse fails."""
    trials = []
    for line in text.splitlines():
        if not line.startswith("trial"):
            continue
        match = TRIAL_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unreadable trial line '{line.strip()}'")
        history, step, source, pin, history_fast, fast = (float(value) for value in match.groups())
        if history != int(history) or step != int(step):
            raise BenchError(f"trial line '{line.strip()}' has a fractional index")
        trials.append(Trial(int(history), int(step), source, pin, history_fast, fast))
    return trials


def bisection_crossing(trials, bracket, vdd, tolerance=1e-14):
    """Pin skew where fast turns from 1 (divided edge first) to 0, from one history's trials.

    The trials must be a bisection: the bracket's ends first, then each middle of the bracket
    that the earlier readings left. Returns (crossing or None when the ends do not read 1 then
    0, width of the last bracket at the pins).
    """
    if len(trials) < 3:
        raise BenchError(f"a bisection needs at least 3 trials, got {len(trials)}")
    if [trial.step for trial in trials] != list(range(len(trials))):
        raise BenchError(f"trials out of order: {[trial.step for trial in trials]}")
    low, high = trials[0], trials[1]
    if abs(low.source_skew + bracket) > tolerance or abs(high.source_skew - bracket) > tolerance:
        raise BenchError(f"bracket ends {low.source_skew} and {high.source_skew}, want -+{bracket}")
    paths = [trial.pin_skew - trial.source_skew for trial in trials]
    if max(paths) - min(paths) > PATH_SPREAD:
        raise BenchError(f"pin skew less source skew spreads {min(paths)} to {max(paths)}")
    if not (low.fast > vdd / 2 and high.fast < vdd / 2):
        return None, float("inf")
    for trial in trials[2:]:
        middle = (low.source_skew + high.source_skew) / 2
        if abs(trial.source_skew - middle) > tolerance:
            raise BenchError(f"trial {trial.step} at {trial.source_skew}, not the bracket's middle {middle}")
        if trial.fast > vdd / 2:
            low = trial
        else:
            high = trial
    return (low.pin_skew + high.pin_skew) / 2, high.pin_skew - low.pin_skew


def offset_figures(trials, vdd):
    """Offset figures in ps from the trials of every history."""
    by_history = {index: [trial for trial in trials if trial.history == index] for index in range(len(HISTORIES))}
    extra = {trial.history for trial in trials} - set(by_history)
    if extra:
        raise BenchError(f"trials of unknown histories {sorted(extra)}")
    crossings, widths, history_failures, undecided = [], [], 0, 0
    for index, (_, want) in enumerate(HISTORIES):
        group = by_history[index]
        if len(group) != TRIALS:
            raise BenchError(f"history {index}: {len(group)} trials, want {TRIALS}")
        history_failures += sum(int(trial.history_fast > vdd / 2) != want for trial in group)
        undecided += sum(0.1 * vdd < value < 0.9 * vdd for trial in group for value in (trial.fast, trial.history_fast))
        crossing, width = bisection_crossing(group, BRACKET, vdd)
        crossings.append(crossing)
        widths.append(width)
    figures = {"history_failures": history_failures, "undecided_readings": undecided}
    if None in crossings:
        # no tie within the bracket: the offset is at least the bracket
        figures.update({"bracketed": 0, "offset_abs_ps": BRACKET * 1e12})
        return figures
    figures.update({
        "bracketed": 1,
        "offset_abs_ps": max(abs(value) for value in crossings) * 1e12,
        "offset_ps": sum(crossings) / len(crossings) * 1e12,
        "offset_after_fast_ps": crossings[0] * 1e12,
        "offset_after_slow_ps": crossings[1] * 1e12,
        "hysteresis_ps": abs(crossings[0] - crossings[1]) * 1e12,
        "resolution_ps": max(widths) * 1e12,
    })
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spicebench.CORNERS), default="typical")
    parser.add_argument("--seed", type=int, help="the kit's mismatch at this seed, outside signoff")
    parser.add_argument("--run-dir", help="run folder (default runs/bbpd_offset)")
    arguments = parser.parse_args()

    run_dir = spicebench.run_folder("bbpd_offset", arguments.run_dir)
    header, netlist, vdd = spicebench.setup_sample(run_dir, arguments.corner, ["bbpd"], arguments.seed)
    deck = DECK.format(header=header, netlist=netlist, vdd=f"{vdd:g}", edge=f"{EDGE:g}",
                       ref_delay=f"{FIRST_EDGE - EDGE / 2:g}", ref_width=f"{PERIOD / 2 - EDGE:g}",
                       period=f"{PERIOD:g}", pulse_width=f"{PULSE_WIDTH:g}",
                       history_delay=f"{FIRST_EDGE - EDGE / 2:g}",
                       trial_delay=f"{FIRST_EDGE + PERIOD - EDGE / 2:g}", ramp=f"{RAMP:g}",
                       clear_end=f"{CLEAR_END:g}", clear_fall=f"{CLEAR_END + EDGE:g}")
    deck_name = "bbpd_offset.sp"
    (run_dir / deck_name).write_text(deck + control_block(vdd))
    _, text, cpu = spicebench.run_ngspice(run_dir, deck_name)
    trials = parse_trials(text)
    if len(trials) != TRIALS * len(HISTORIES):
        raise BenchError(f"{run_dir / deck_name}: {len(trials)} trials, want {TRIALS * len(HISTORIES)}")

    figures = offset_figures(trials, vdd)
    if not figures["bracketed"]:
        print(f"# no tie within +-{BRACKET * 1e12:g} ps: offset_abs_ps is the bracket, a lower bound")
    figures["cpu_seconds"] = cpu
    spicebench.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bbpd_offset: {error}", file=sys.stderr)
        sys.exit(2)

#!/usr/bin/env python3
"""Bang-bang detector offset under the kit's mismatch, by a bracket search on the input skew."""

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
RESOLUTION = BRACKET / 64
# History 0 starts 3.125 ps either side of no skew and doubles out to the bracket. History 1 starts
# on the ends of history 0's last bracket, since the two differ by the hysteresis alone.
FIRST_HALF_WIDTH = BRACKET / 32
RETURN_HALF_WIDTH = RESOLUTION / 2
# a search never takes more than 2 ends, 8 steps out and 6 halvings
MAX_TRIALS = 16
SKEW_TOLERANCE = 1e-14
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


def clamp(skew):
    return min(BRACKET, max(-BRACKET, skew))


class BracketSearch:
    """The search that the deck's control loop makes for one history, one reading at a time.

    It reads both ends of center -+ half_width. Where both read alike it steps out from the
    center by doubling distances on the side of the crossing, never past the bracket, and then
    halves the bracket until its ends are within RESOLUTION. fast reads 1 while the divided edge
    leads by more than the detector's threshold, so the crossing lies between the last skew read
    1 (low) and the first read 0 (high). Ends that read 0 then 1, or a search that reaches the
    bracket without a change, leave it unbracketed.
    """

    ENDS, UP, DOWN, HALVING, DECIDED, UNBRACKETED = range(6)

    def __init__(self, center, half_width):
        self.center = center
        self.half_width = half_width
        self.reach = 2 * half_width
        self.state = self.ENDS
        self.readings = []
        self.low = self.high = None

    @property
    def finished(self):
        return self.state in (self.DECIDED, self.UNBRACKETED)

    def next_skew(self):
        """Source skew of the next trial, or None once the search is decided or unbracketed."""
        if self.state == self.ENDS:
            side = -1 if not self.readings else 1
            return clamp(self.center + side * self.half_width)
        if self.state == self.UP:
            return clamp(self.center + self.reach)
        if self.state == self.DOWN:
            return clamp(self.center - self.reach)
        if self.state == self.HALVING:
            return (self.readings[self.low][0] + self.readings[self.high][0]) / 2
        return None

    def record(self, skew, fast):
        self.readings.append((skew, bool(fast)))
        last = len(self.readings) - 1
        if self.state == self.ENDS and last == 0:
            return
        if self.state == self.ENDS:
            first_fast = self.readings[0][1]
            if first_fast and not fast:
                self.low, self.high, self.state = 0, last, self.HALVING
            elif first_fast:
                self.low, self.state = last, self.UP
            elif not fast:
                self.high, self.state = 0, self.DOWN
                skew = self.readings[0][0]
            else:
                self.state = self.UNBRACKETED
        elif self.state == self.UP:
            if fast:
                self.low, self.reach = last, 2 * self.reach
            else:
                self.high, self.state = last, self.HALVING
        elif self.state == self.DOWN:
            if not fast:
                self.high, self.reach = last, 2 * self.reach
            else:
                self.low, self.state = last, self.HALVING
        elif self.state == self.HALVING:
            if fast:
                self.low = last
            else:
                self.high = last
        else:
            raise BenchError("a reading after the search had finished")

        if self.state == self.UP and skew > BRACKET - SKEW_TOLERANCE:
            self.state = self.UNBRACKETED
        if self.state == self.DOWN and skew < -BRACKET + SKEW_TOLERANCE:
            self.state = self.UNBRACKETED
        if self.state == self.HALVING and self.width() < RESOLUTION + SKEW_TOLERANCE:
            self.state = self.DECIDED

    def width(self):
        return self.readings[self.high][0] - self.readings[self.low][0]

    def crossing(self):
        """Middle of the decided bracket in source skew."""
        if self.state != self.DECIDED:
            raise BenchError("the search is not decided")
        return (self.readings[self.low][0] + self.readings[self.high][0]) / 2


def pulse_vector(name, delay, vdd):
    """ngspice commands that move a one-shot pulse to cross mid-rail at delay, an expression."""
    values = ["0", repr(vdd), f"{delay} - {EDGE / 2!r}", repr(EDGE), repr(EDGE), repr(PULSE_WIDTH), "1"]
    lines = [f"let pv_{name}[{index}] = {value}" for index, value in enumerate(values)]
    return lines + [f"alter @v{name}[pulse] = pv_{name}"]


def search_lines(center, half_width, trial_edge, stop, vdd):
    """BracketSearch in ngspice's control language, one transient per trial.

    States: 0 and 1 the two ends, 2 stepping up, 3 stepping down, 4 halving, 5 decided,
    6 unbracketed, 7 out of trials. Every trial prints
    'trial HISTORY STEP SOURCE_SKEW PIN_SKEW HISTORY_FAST FAST'.
    """
    middle = vdd / 2
    top, bottom = BRACKET - SKEW_TOLERANCE, -BRACKET + SKEW_TOLERANCE
    lines = [f"let c = {center}", f"let w = {half_width!r}", "let reach = 2 * w", "let state = 0", "let k = 0",
             "while state < 5",
             "if state = 0", "let skew = c - w", "end",
             "if state = 1", "let skew = c + w", "end",
             "if state = 2", "let skew = c + reach", "end",
             "if state = 3", "let skew = c - reach", "end",
             "if state = 4", "let skew = (lo + hi) / 2", "end",
             f"if skew > {BRACKET!r}", f"let skew = {BRACKET!r}", "end",
             f"if skew < {-BRACKET!r}", f"let skew = {-BRACKET!r}", "end"]
    lines += pulse_vector("trial", f"{trial_edge!r} + skew", vdd)
    lines += [f"tran 1p {stop:.6g} 0 100p uic",
              f"meas tran m_history find v(fast) at={FIRST_EDGE + HISTORY_SKEW + READ_AFTER:.6g}",
              f"meas tran m_fast find v(fast) at={trial_edge + READ_AFTER:.6g}",
              f"meas tran m_skew trig v(ref_cmp) val={middle:.6g} rise=2 "
              f"targ v(div_clk) val={middle:.6g} rise=2",
              "echo trial $&history $&k $&skew $&m_skew $&m_history $&m_fast",
              "let fast_read = 0", f"if m_fast > {middle:.6g}", "let fast_read = 1", "end",
              "let next = state",
              "if state = 0", "let s0 = skew", "let f0 = fast_read", "let next = 1", "end",
              "if state = 1",
              "if f0 = 1",
              "if fast_read = 1", "let lo = skew", "let next = 2", f"if skew > {top!r}", "let next = 6", "end",
              "else", "let lo = s0", "let hi = skew", "let next = 4", "end",
              "else",
              "if fast_read = 0", "let hi = s0", "let next = 3", f"if s0 < {bottom!r}", "let next = 6", "end",
              "else", "let next = 6", "end",
              "end",
              "end",
              "if state = 2",
              "if fast_read = 1", "let lo = skew", "let reach = 2 * reach",
              f"if skew > {top!r}", "let next = 6", "end",
              "else", "let hi = skew", "let next = 4", "end",
              "end",
              "if state = 3",
              "if fast_read = 0", "let hi = skew", "let reach = 2 * reach",
              f"if skew < {bottom!r}", "let next = 6", "end",
              "else", "let lo = skew", "let next = 4", "end",
              "end",
              "if state = 4", "if fast_read = 1", "let lo = skew", "else", "let hi = skew", "end", "end",
              "if next = 4", f"if hi - lo < {RESOLUTION + SKEW_TOLERANCE!r}", "let next = 5", "end", "end",
              "let k = k + 1",
              "if next < 5", f"if k > {MAX_TRIALS - 1}", "let next = 7", "end", "end",
              "let state = next",
              # a failed measure must not leave the last trial's value behind
              "destroy all",
              "end"]
    return lines


def control_block(vdd):
    """Both histories' searches, mismatch drawn once; history 1 runs only after history 0 is decided."""
    trial_edge = FIRST_EDGE + PERIOD
    stop = trial_edge + READ_AFTER + 0.5e-9
    # every vector the loop sets, made before the first transient so that it outlives 'destroy all';
    # none may share a node's name, or a transient's vector would stand in for it
    names = ("history", "center", "c", "w", "reach", "state", "k", "skew", "s0", "f0", "lo", "hi", "fast_read", "next")
    # the arbiter resolves sub-picosecond skews, which the loop's reltol of 1e-3 does not
    lines = [".control", "set num_threads=1", "option reltol=1e-4"]
    lines += [f"let {name} = 0" for name in names]
    lines += ["let pv_history = vector(7)", "let pv_trial = vector(7)"]
    for index, (history_skew, _) in enumerate(HISTORIES):
        lines += [f"let history = {index}"]
        lines += pulse_vector("history", repr(FIRST_EDGE + history_skew), vdd)
        if index == 0:
            lines += search_lines("0", FIRST_HALF_WIDTH, trial_edge, stop, vdd)
        else:
            lines += ["if state = 5", "let center = (lo + hi) / 2"]
            lines += search_lines("center", RETURN_HALF_WIDTH, trial_edge, stop, vdd)
            lines += ["end"]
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


def replay(trials, center, half_width, vdd):
    """Follow one history's trials through BracketSearch, checking each skew and the search's end.

    Returns (crossing at the pins or None when unbracketed, width of the last bracket at the pins,
    crossing in source skew or None).
    """
    if [trial.step for trial in trials] != list(range(len(trials))):
        raise BenchError(f"trials out of order: {[trial.step for trial in trials]}")
    paths = [trial.pin_skew - trial.source_skew for trial in trials]
    if paths and max(paths) - min(paths) > PATH_SPREAD:
        raise BenchError(f"pin skew less source skew spreads {min(paths)} to {max(paths)}")
    search = BracketSearch(center, half_width)
    for trial in trials:
        want = search.next_skew()
        if want is None:
            raise BenchError(f"trial {trial.step} after the search had finished")
        if abs(trial.source_skew - want) > SKEW_TOLERANCE:
            raise BenchError(f"trial {trial.step} at {trial.source_skew}, not the search's next skew {want}")
        search.record(want, trial.fast > vdd / 2)
    if not search.finished:
        raise BenchError(f"the search stopped undecided after {len(trials)} trials")
    if search.state == search.UNBRACKETED:
        return None, float("inf"), None
    low, high = trials[search.low], trials[search.high]
    return (low.pin_skew + high.pin_skew) / 2, high.pin_skew - low.pin_skew, search.crossing()


def offset_figures(trials, vdd):
    """Offset figures in ps from the trials of both histories."""
    by_history = {index: [trial for trial in trials if trial.history == index] for index in range(len(HISTORIES))}
    extra = {trial.history for trial in trials} - set(by_history)
    if extra:
        raise BenchError(f"trials of unknown histories {sorted(extra)}")
    history_failures = sum(int(trial.history_fast > vdd / 2) != HISTORIES[trial.history][1] for trial in trials)
    undecided = sum(0.1 * vdd < value < 0.9 * vdd for trial in trials for value in (trial.fast, trial.history_fast))
    figures = {"history_failures": history_failures, "undecided_readings": undecided, "trials": len(trials)}

    # history 0 about no skew, history 1 about history 0's crossing
    if not by_history[0]:
        raise BenchError("history 0 has no trials")
    after_fast, width_fast, center = replay(by_history[0], 0.0, FIRST_HALF_WIDTH, vdd)
    if after_fast is None:
        if by_history[1]:
            raise BenchError("history 1 ran after history 0 found no bracket")
        after_slow = None
    else:
        if not by_history[1]:
            raise BenchError("history 1 has no trials")
        after_slow, width_slow, _ = replay(by_history[1], center, RETURN_HALF_WIDTH, vdd)

    if after_fast is None or after_slow is None:
        # no tie within the bracket: the offset is at least the bracket
        figures.update({"bracketed": 0, "offset_abs_ps": BRACKET * 1e12})
        return figures
    figures.update({
        "bracketed": 1,
        "offset_abs_ps": max(abs(after_fast), abs(after_slow)) * 1e12,
        "offset_ps": (after_fast + after_slow) / 2 * 1e12,
        "offset_after_fast_ps": after_fast * 1e12,
        "offset_after_slow_ps": after_slow * 1e12,
        "hysteresis_ps": abs(after_fast - after_slow) * 1e12,
        "resolution_ps": max(width_fast, width_slow) * 1e12,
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
    figures = offset_figures(parse_trials(text), vdd)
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

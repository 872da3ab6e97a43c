"""The model's figures at one corner: DCO coverage, relock and lock time, tracking bandwidth, phase step."""

import argparse
import math
import sys

import numpy as np

from . import frequency_steps
from .dco import DcoTable, TableError
from .logic import GEARS, Controller
from .loop import Loop, locked_loop, relock, cold_start, run_to_gear
from .plant import Plant

REFERENCE_PERIOD = 20e-9

# relock stress set
# The logic samples go on reference edges, so every go phase folds into one of the two cases just
# before and just after a falling edge.
GO_PHASES = (0.49, 0.51)
RESTART_ERRORS = (0.0, 80e-12, -80e-12)
RESIDUALS = tuple((index + 0.5) / 8 for index in range(8))
OFFSETS = (-20e-12, 0.0, 20e-12)
# reference jitter (rms, seed)
JITTERS = ((0.0, 0),) + tuple((rms, seed) for rms in (1e-12, 3e-12) for seed in (1, 2, 3))
RELOCK_PERIODS = 60

# jitter transfer: 0.2 to 12.5 MHz on a 50 kHz grid, averaged over the target's place in a fine step
MODULATION = 2e-12
WINDOW = 1000
LEAD = 250
HARMONICS = (4, 6, 8, 11, 14, 18, 22, 26, 30, 35, 40, 50, 60, 80, 100, 125, 160, 200, 250)
DITHER_PLACES = tuple((index + 0.5) / 16 for index in range(16))

# phase step
STEP = 50e-12


def search_residual(table, ratio, restart_error=0.0):
    """Where the search ends: the word and its place inside the fine step below it (0 at the word, 1 at the next).

    The search keeps a bit while N/f + restart_error is under one reference period, so it ends on the
    slowest word that still reads fast, for a table that is monotonic around the target.
    """
    target = ratio / (REFERENCE_PERIOD - restart_error)
    frequencies = table.word_frequencies()
    word = 0
    for bit in range(9, -1, -1):
        trial = word | 1 << bit
        if frequencies[trial] > target:
            word = trial
    if word == len(frequencies) - 1:
        return word, math.nan
    above, below = frequencies[word], frequencies[word + 1]
    return word, (above - target) / (above - below)


def residual_scale(table, ratio, restart_error, place):
    """Frequency factor that puts the search's end `place` of a fine step above the target."""
    target = ratio / (REFERENCE_PERIOD - restart_error)
    word, _ = search_residual(table, ratio, restart_error)
    frequencies = table.word_frequencies()
    above, below = frequencies[word], frequencies[min(word + 1, len(frequencies) - 1)]
    return target / (above - place * (above - below))


def worst(cycles, periods):
    """The largest lock time of a set of runs, a run that never locked counting as periods + 1."""
    cycles = list(cycles)
    if not cycles:
        raise ValueError("no cases")
    return max(periods + 1 if value is None else value for value in cycles)


class JitteredPlant(Plant):
    """A plant whose every reference edge comes late by a fresh normal sample (white reference jitter, seeded).

    Unlike the plant's own jitter_ps, which delays the DCO and accumulates, each sample moves one
    reference edge only. A comparison sees both of its edges, the one that releases the ring and the
    one it is compared with, and a restart sees the edge that releases the ring.
    """

    def __init__(self, table, ratio, restart_error=0.0, reference_jitter=0.0, reference_seed=1, **options):
        super().__init__(table, ratio, restart_error, **options)
        self.reference_jitter = reference_jitter
        self.reference_random = np.random.default_rng(reference_seed)

    def edge_delay(self):
        if not self.reference_jitter:
            return 0.0
        return self.reference_jitter * self.reference_random.standard_normal()

    def comparison(self, word, track):
        released, compared = self.edge_delay(), self.edge_delay()
        f = self.frequency(word, track)
        if f <= 0:
            self.phase = math.inf
            return False
        self.phase = (self.ratio / f + self.restart_error + released - compared + self._noise()
                      - self.reference_period)
        return self.phase < self.offset

    def restart(self, word, track, reference_delay=0.0):
        shift = self.frequency(word, track) * self.edge_delay()
        super().restart(word, track, reference_delay)
        self.cycles -= shift
        self.cycles_at_reference -= shift

    def period(self, word, track, reference_delay=0.0):
        return super().period(word, track, reference_delay + self.edge_delay())


def stressed_locked_loop(table, ratio, restart_error=0.0, offset=0.0, jitter=0.0, seed=1, settle=20, limit=120,
                         idle=3):
    """A loop on a JitteredPlant with a detector offset, locked from a stopped ring and tracking settle periods more."""
    plant = JitteredPlant(table, ratio, restart_error, jitter, seed, offset=offset)
    loop = Loop(plant, Controller(ratio=ratio))
    loop.run(idle)
    loop.go(ratio, 0.25)
    if loop.run_until_lock(limit) is None:
        raise RuntimeError(f"no lock at N = {ratio} within {limit} periods")
    loop.run(settle)
    return loop


def relock_cases(table, restart_error=0.0, ratio_from=9, ratio_to=18, phases=GO_PHASES,
                 restart_errors=RESTART_ERRORS, residuals=RESIDUALS, offsets=OFFSETS, jitters=JITTERS,
                 periods=RELOCK_PERIODS):
    """Relock from tracking at ratio_from to lock at ratio_to over the stress set, one (cycles, case) a run.

    The set crosses go strobes at every phase in `phases` (fractions of a reference period) with every
    restart error in restart_errors and the corner's own, every detector offset in `offsets` and every
    reference jitter (rms, seed) in `jitters`, and with the table scaled so that the search for ratio_to
    ends at each place in `residuals` of a fine step above the target that the search aims at. An offset
    moves that target as a restart error of the other sign does. cycles is None for a run that has not
    locked by its end.
    """
    errors = sorted(set(restart_errors) | {restart_error})
    for error in errors:
        for offset in offsets:
            for place in residuals:
                scaled = table.scaled(residual_scale(table, ratio_to, error - offset, place))
                for jitter, seed in jitters:
                    case = {"restart_error": error, "offset": offset, "residual": place, "jitter": jitter,
                            "seed": seed}
                    try:
                        locked = stressed_locked_loop(scaled, ratio_from, error, offset, jitter, seed)
                    except RuntimeError:
                        # no lock at ratio_from to relock from, so no go of this case ever locks
                        for phase in phases:
                            yield None, dict(case, phase=phase)
                        continue
                    for phase in phases:
                        loop = relock(scaled, ratio_from, ratio_to, error, phase, periods=periods, locked=locked)
                        yield loop.lock_cycles(), dict(case, phase=phase)


def worst_case(cases, periods):
    """The largest lock time of (cycles, case) pairs and the first case that gives it; None counts as periods + 1."""
    found = None
    for cycles, case in cases:
        value = periods + 1 if cycles is None else cycles
        if found is None or value > found[0]:
            found = (value, case)
    if found is None:
        raise ValueError("no cases")
    return found


def describe_case(case):
    """One line of a stress case's parameters in ps and periods."""
    return (f"go at {case['phase']:g} of a period, restart error {case['restart_error'] * 1e12:+.0f} ps, "
            f"detector offset {case['offset'] * 1e12:+.0f} ps, residual {case['residual']:g} fine step, "
            f"reference jitter {case['jitter'] * 1e12:g} ps rms (seed {case['seed']})")


def relock_worst(table, restart_error=0.0, periods=RELOCK_PERIODS, **stress):
    """Worst relock over the stress set and its case, as worst_case() gives them."""
    return worst_case(relock_cases(table, restart_error, periods=periods, **stress), periods)


def relock_cycles(table, restart_error=0.0, ratio_from=9, ratio_to=18, phases=GO_PHASES,
                  restart_errors=RESTART_ERRORS, residuals=RESIDUALS, periods=RELOCK_PERIODS,
                  offsets=OFFSETS, jitters=JITTERS):
    """Worst relock from tracking at ratio_from to lock at ratio_to over the stress set of relock_cases().

    A case that has not locked by the end of its run counts as periods + 1.
    """
    return relock_worst(table, restart_error, periods, ratio_from=ratio_from, ratio_to=ratio_to, phases=phases,
                        restart_errors=restart_errors, residuals=residuals, offsets=offsets, jitters=jitters)[0]


def injected_relock(table, ratio_from, ratio_to, steps, restart_error=0.0, go_at=0.25, periods=RELOCK_PERIODS,
                    locked=None):
    """Relock with the frequency error at the start of tracking set by hand.

    When tracking starts, the DCO is scaled so that the calibrated word at tracking code 64 runs
    `steps` nominal fine steps of its band above the target that a search with this restart error
    aims at. Returns the loop.
    """
    loop = (locked or locked_loop(table, ratio_from, restart_error)).copy()
    loop.go(ratio_to, go_at)
    for _ in range(periods):
        loop.step()
        if loop.logic.load:
            word = loop.logic.code_word
            band = word >> 7
            step = 1 - table.frequencies[band, 127] / table.frequencies[band, 0]
            target = ratio_to / (REFERENCE_PERIOD - restart_error) * (1 + steps * step / 127)
            loop.plant.scale = target / table.frequency(word)
    return loop


def injected_relock_cycles(table, restart_error=0.0, directions=((9, 18), (18, 9)), phases=GO_PHASES,
                           periods=RELOCK_PERIODS):
    """Worst relock with the leftover error injected: +1 fine step with the corner's and with -80 ps of
    restart error, and -2 fine steps, both ways between the ratios, over the go phases."""
    cases = []
    for ratio_from, ratio_to in directions:
        for steps, error in ((1, restart_error), (1, -80e-12), (-2, 0.0)):
            try:
                locked = locked_loop(table, ratio_from, error)
            except RuntimeError:
                cases += [None] * len(phases)
                continue
            for phase in phases:
                loop = injected_relock(table, ratio_from, ratio_to, steps, error, phase, periods, locked)
                cases.append(loop.lock_cycles())
    return worst(cases, periods)


def lock_cycles(table, restart_error=0.0, ratio=18, phases=GO_PHASES, periods=RELOCK_PERIODS):
    """Worst cold start from go to lock over the go phases. A case that never locks counts as periods + 1."""
    cases = [cold_start(table, ratio, restart_error, phase, periods).lock_cycles() for phase in phases]
    return worst(cases, periods)


def transfer(system, harmonics=HARMONICS, amplitude=MODULATION, window=WINDOW, lead=LEAD,
             reference_period=REFERENCE_PERIOD):
    """Jitter transfer of a sinusoidal reference phase modulation.

    system(delays) takes the reference edge delays of every period in seconds and returns the divided
    edge's delay from its nominal time in each. A modulation frequency is a whole number of cycles per
    window (harmonic / (window * T)), so the mean does not leak into it. The first `lead` periods are
    run and dropped. Returns (frequencies in Hz, complex gains).
    """
    frequencies = np.array(harmonics, dtype=float) / (window * reference_period)
    index = np.arange(lead + window)

    gains = []
    for frequency in frequencies:
        delays = amplitude * np.sin(2 * np.pi * frequency * reference_period * index)
        output = np.asarray(system(delays), dtype=float)
        if output.shape != delays.shape or not np.all(np.isfinite(output)):
            raise ValueError("the system returned no edge for some period")
        basis = np.exp(-2j * np.pi * frequency * reference_period * index[lead:])
        gains.append(np.sum(output[lead:] * basis) / np.sum(delays[lead:] * basis))
    return frequencies, np.array(gains)


def bandwidth_3db(frequencies, gains):
    """Lowest frequency at which the transfer's magnitude falls through 1/sqrt(2), interpolated on log axes."""
    magnitude = np.abs(gains)
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if below.size == 0:
        raise ValueError("the transfer stays above -3 dB over the sweep")
    first = below[0]
    if first == 0:
        raise ValueError("the transfer is below -3 dB at the lowest frequency of the sweep")
    x0, x1 = math.log(frequencies[first - 1]), math.log(frequencies[first])
    y0, y1 = 20 * math.log10(magnitude[first - 1]), 20 * math.log10(magnitude[first])
    level = -10 * math.log10(2)
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def tracking_loop(table, ratio, restart_error=0.0, gear=GEARS - 1, settle=200):
    """A loop locked at the ratio and settled in the given gear, with no random jitter."""
    loop = locked_loop(table, ratio, restart_error)
    run_to_gear(loop, gear)
    loop.run(settle)
    return loop


def loop_system(settled):
    """The closed loop as a system for transfer(): each call runs a copy of the settled loop."""
    def system(delays):
        loop = settled.copy()
        start = loop.period
        loop.run(len(delays), delays)
        trace = loop.arrays(start)
        return trace["phase"] + trace["reference_delay"]
    return system


def averaged_transfer(table, ratio, restart_error=0.0, places=DITHER_PLACES, **options):
    """Jitter transfer in the final gear, averaged over the target's place inside a fine step.

    With no random jitter the only dither the detector sees is the loop's own limit cycle, whose
    pattern follows the fraction of the tracking code. We therefore scale the table so that the target
    falls at each place in turn, and average the complex gains over those loops.
    """
    total = 0.0
    for place in places:
        scaled = table.scaled(residual_scale(table, ratio, restart_error, place))
        frequencies, gains = transfer(loop_system(tracking_loop(scaled, ratio, restart_error)), **options)
        total = total + gains
    return frequencies, total / len(places)


def tracking_bw_mhz(table, restart_error=0.0, ratios=(9, 18), **options):
    """Highest -3 dB bandwidth of the averaged jitter transfer in the final gear over the ratios."""
    return max(bandwidth_3db(*averaged_transfer(table, ratio, restart_error, **options))
               for ratio in ratios) / 1e6


def phase_step_response(table, ratio=18, restart_error=0.0, step=STEP, settle=20, periods=30):
    """Divided edge's phase error after the reference is delayed by `step`.

    The loop starts warm from the word its own search finds, as the transistor loop bench does, and
    tracks settle periods past the lock flag before the step. Returns arrays over the periods after
    the step: period (0 is the first reference edge that is late), phase (divided edge less the
    delayed reference edge, s), track code and gear.
    """
    word, _ = search_residual(table, ratio, restart_error)
    loop = locked_loop(table, ratio, restart_error, settle, word=word)
    start = loop.period
    loop.run(periods, [step] * periods)
    trace = loop.arrays(start)
    return {"period": trace["period"] - start, "phase": trace["phase"], "track": trace["track"],
            "gear": trace["gear"], "step": step, "word": word}


def corner_figures(table, restart_error=0.0):
    """Every figure of the model at one corner, from its DCO table and measured restart error."""
    figures = dict(table.figures())
    figures["relock_cycles"], case = relock_worst(table, restart_error)
    print(f"# relock_cycles worst case: {describe_case(case)}")
    figures["relock_injected_cycles"] = injected_relock_cycles(table, restart_error)
    figures["lock_cycles"] = lock_cycles(table, restart_error)
    # A table on which the filter never reaches its final gear has no tracking bandwidth, and the
    # figure is left out rather than given a value.
    try:
        figures["tracking_bw_mhz"] = tracking_bw_mhz(table, restart_error)
    except RuntimeError as error:
        print(f"# tracking_bw_mhz not measured: {error}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="The loop model's figures at one corner.")
    parser.add_argument("table", help="DCO table, JSON")
    parser.add_argument("--restart-error-ps", type=float, default=0.0,
                        help="restart error measured at this corner, ps")
    parser.add_argument("--step-response", action="store_true",
                        help="also print the phase after a reference delay step at N = 18")
    arguments = parser.parse_args()
    table = DcoTable.load(arguments.table)
    restart_error = arguments.restart_error_ps * 1e-12
    for name, value in corner_figures(table, restart_error).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if arguments.step_response:
        response = phase_step_response(table, 18, restart_error)
        for period, phase, track, gear in zip(response["period"], response["phase"], response["track"],
                                              response["gear"]):
            print(f"# step {period:3d}  phase {phase * 1e12:8.2f} ps  track {track:3d}  gear {gear}")
    cases = frequency_steps.step_table(table, restart_error)
    for line in frequency_steps.table_lines(cases):
        print(line)
    print(f"frequency_step_violations = "
          f"{sum(case['loss_violations'] + case['recapture_violations'] for case in cases)}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, RuntimeError, ValueError) as error:
        print(f"model.figures: {error}", file=sys.stderr)
        sys.exit(2)

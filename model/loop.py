"""The closed loop: the logic, ring_enable's run and stop sequence, and the plant, one reference period a step."""

import copy
import math

import numpy as np

from .logic import RATIO, TRACK, Controller
from .plant import COUNT_TOP, Plant, dco_edges

TRACE_FIELDS = ("period", "state", "word", "track", "gear", "fast", "count", "phase", "lock", "mon_flag",
                "count_read", "cal_fail", "out_en", "reference_delay")


class Loop:
    """Controller and plant joined as ring_enable joins them.

    Each step() is one reference period: the rising edge k, then the falling edge k + 1/2. On the rising
    edge the detector decides (free-running period, or the second edge of a comparison), ring_enable
    starts or stops the ring and the monitor window moves. On the falling edge the logic samples fast
    and the count and sets the next codes.
    """

    def __init__(self, plant, controller=None):
        self.plant = plant
        self.logic = controller or Controller(ratio=plant.ratio)
        self.period = 0
        self.fast = False
        self.comparison = None

        # ring_enable
        self.en = False
        self.busy = 0
        self.stop_count = 0

        # monitor counter
        self.window_start = 0.0
        self.count = 0

        self.go_time = None
        self._go_at = None
        self.trace = {name: [] for name in TRACE_FIELDS}

    def go(self, ratio=None, at=0.25):
        """Write the ratio and strobe go at a fraction `at` of the next period after its rising edge."""
        if ratio is not None:
            self.logic.write(RATIO, ratio)
        if not 0 < at < 1:
            raise ValueError("go must fall inside the period, 0 < at < 1")
        self._go_at = at
        self.go_time = self.period + at

    def step(self, reference_delay=0.0):
        logic, plant = self.logic, self.plant
        plant.ratio = logic.n
        word, track = logic.code_word, logic.track

        # rising edge: detector
        if self.en and self.busy == 0:
            self.fast = plant.period(word, track, reference_delay)
        elif self.busy == 2:
            self.fast = self.comparison

        # rising edge: ring_enable
        restarted = False
        if logic.track_mode:
            if not self.en:
                plant.restart(word, track, reference_delay)
                restarted = True
            self.en = True
            self.stop_count = 2
        elif self.stop_count > 0:
            self.stop_count -= 1
            if self.stop_count == 0:
                self.en = False
        elif self.busy == 0 and logic.run:
            self.en = True
            self.busy = 1
            self.comparison = plant.comparison(word, track)

        # rising edge: monitor window and counter
        opened, closed = logic.rising()
        at_edge = plant.cycles_at_reference if (self.en and self.busy == 0) or restarted else None
        if closed:
            self.count = min(COUNT_TOP, dco_edges(self.window_start, at_edge)) if at_edge is not None else 0
        if opened:
            self.window_start = at_edge if at_edge is not None else 0.0
            self.count = 0

        if self._go_at is not None and self._go_at < 0.5:
            logic.go()
            self._go_at = None

        # falling edge: ring_enable, then the logic
        if not logic.track_mode and self.stop_count == 0:
            if self.busy == 1:
                self.busy = 2
            elif self.busy == 2:
                self.en = False
                self.busy = 0
        logic.falling(self.fast, self.count)

        if self._go_at is not None:
            logic.go()
            self._go_at = None

        self._record(reference_delay)
        self.period += 1

    def _record(self, reference_delay):
        logic, trace = self.logic, self.trace
        trace["period"].append(self.period)
        trace["state"].append(logic.state)
        trace["word"].append(logic.code_word)
        trace["track"].append(logic.track)
        trace["gear"].append(logic.gear)
        trace["fast"].append(self.fast)
        trace["count"].append(self.count)
        trace["phase"].append(self.plant.phase)
        trace["lock"].append(logic.lock)
        trace["mon_flag"].append(logic.mon_flag)
        trace["count_read"].append(logic.count_read)
        trace["cal_fail"].append(logic.cal_fail)
        trace["out_en"].append(logic.out_en)
        trace["reference_delay"].append(reference_delay)

    def run(self, periods, reference_delay=None):
        """Run a number of periods; reference_delay is a sequence of per-period delays in seconds."""
        for index in range(periods):
            self.step(0.0 if reference_delay is None else reference_delay[index])
        return self

    def run_until_lock(self, limit):
        """Run until the lock flag is high, at most limit periods. Returns the periods run."""
        for index in range(limit):
            if self.logic.lock:
                return index
            self.step()
        return limit if self.logic.lock else None

    def arrays(self, since=0):
        """The trace from period `since` on, as numpy arrays."""
        first = np.searchsorted(np.asarray(self.trace["period"]), since)
        return {name: np.asarray(values[first:]) for name, values in self.trace.items()}

    def lock_cycles(self):
        """Reference cycles from the last go to the lock flag, counted as the transistor bench counts them.

        The k-th rising reference edge after go is cycle k, and the answer is the first cycle from which
        lock stays high to the end of the run. None when lock is low at the end.
        """
        if self.go_time is None:
            raise ValueError("no go in this run")
        periods = self.trace["period"]
        first = int(self.go_time)
        if not periods or periods[-1] < first:
            raise ValueError("the run ends before the go")
        locks = np.asarray(self.trace["lock"][first - periods[0]:], dtype=bool)
        if locks.size == 0 or not locks[-1]:
            return None
        low = np.flatnonzero(~locks)
        return 1 if low.size == 0 else int(low[-1]) + 2

    def copy(self):
        """An independent copy that goes on from here with an empty trace."""
        trace, self.trace = self.trace, {name: [] for name in TRACE_FIELDS}
        duplicate = copy.deepcopy(self)
        self.trace = trace
        return duplicate


def start_loop(table, ratio, restart_error=0.0, idle=3, **options):
    """A loop out of reset with the ring stopped, run for a few idle periods."""
    controller_options = {key: options.pop(key) for key in ("threshold", "auto_relock", "out_enable")
                          if key in options}
    plant = Plant(table, ratio, restart_error, **options)
    loop = Loop(plant, Controller(ratio=ratio, **controller_options))
    loop.run(idle)
    return loop


def cold_start(table, ratio, restart_error=0.0, go_at=0.25, periods=60, **options):
    """Go from a stopped ring at this ratio and run. Returns the loop, whose trace and lock_cycles() tell."""
    loop = start_loop(table, ratio, restart_error, **options)
    loop.go(ratio, go_at)
    loop.run(periods)
    return loop


def relock(table, ratio_from=9, ratio_to=18, restart_error=0.0, go_at=0.25, settle=20, periods=60,
           locked=None, **options):
    """Lock at ratio_from, track for settle periods, then go with ratio_to and run.

    locked may hold a loop already locked at ratio_from, which is copied, not changed.
    """
    if locked is None:
        locked = locked_loop(table, ratio_from, restart_error, settle, **options)
    loop = locked.copy()
    loop.go(ratio_to, go_at)
    loop.run(periods)
    return loop


def warm_start(table, ratio, word, restart_error=0.0, go_at=0.25, periods=40, locked=None, **options):
    """Warm start with a stored search word, from a stopped ring or from a copy of a tracking loop."""
    loop = locked.copy() if locked is not None else start_loop(table, ratio, restart_error, **options)
    loop.logic.warm = True
    loop.logic.warm_word = word
    loop.go(ratio, go_at)
    loop.run(periods)
    return loop


def locked_loop(table, ratio, restart_error=0.0, settle=20, limit=120, word=None, **options):
    """A loop locked from a stopped ring and tracking settle periods more.

    It starts cold, or warm from a stored search word when word is given.
    """
    loop = start_loop(table, ratio, restart_error, **options)
    if word is not None:
        loop.logic.warm = True
        loop.logic.warm_word = word
    loop.go(ratio, 0.25)
    if loop.run_until_lock(limit) is None:
        raise RuntimeError(f"no lock at N = {ratio} within {limit} periods")
    loop.run(settle)
    return loop


class ReplayedPlant(Plant):
    """A plant whose free-running detector decisions come from a recorded sequence.

    The DCO still runs on the codes the logic sets, so phase keeps the model's own phase error beside
    the recorded decisions. With last_phase given, the phase error at the last recorded decision is
    moved to it, and the plant then decides on its own.
    """

    def __init__(self, table, ratio, decisions, restart_error=0.0, last_phase=None, **options):
        super().__init__(table, ratio, restart_error, **options)
        self.decisions = []
        for decision in decisions:
            if decision not in (0, 1, False, True):
                raise ValueError(f"a detector decision must be 0 or 1, not {decision!r}")
            self.decisions.append(bool(decision))
        if last_phase is not None and not (math.isfinite(last_phase) and self.decisions):
            raise ValueError("the last phase must be finite and follow at least one decision")
        self.last_phase = last_phase
        self.used = 0

    def period(self, word, track, reference_delay=0.0):
        fast = super().period(word, track, reference_delay)
        if self.used == len(self.decisions):
            if self.last_phase is None:
                raise ValueError(f"the loop asked for decision {self.used + 1} of {len(self.decisions)}")
            return fast
        self.used += 1
        if self.used == len(self.decisions) and self.last_phase is not None:
            # later cycles count from here, so the whole DCO phase moves, not this reading alone
            shift = self.frequency(word, track) * (self.last_phase - self.phase)
            self.cycles -= shift
            self.cycles_at_reference -= shift
            self.phase = self.last_phase
        return self.decisions[self.used - 1]


def _replayed_loop(plant, ratio, word, go_at, idle):
    loop = Loop(plant, Controller(ratio=ratio))
    loop.run(idle)
    loop.logic.warm = True
    loop.logic.warm_word = word
    loop.go(ratio, go_at)
    for _ in range(idle + 10 + 2 * len(plant.decisions)):
        if plant.used == len(plant.decisions):
            return loop
        loop.step()
    raise ValueError("the warm start never reached tracking to take the decisions")


def replayed_warm_start(table, ratio, word, decisions, restart_error=0.0, go_at=0.25, idle=3):
    """Warm start whose tracking follows recorded detector decisions, one a period from the first.

    Returns the loop after the last decision. Its trace from the first finite phase on holds one entry
    a decision, with the gear, tracking code and lock that the logic set on it.
    """
    return _replayed_loop(ReplayedPlant(table, ratio, decisions, restart_error), ratio, word, go_at, idle)


def replayed_step_response(table, ratio, word, decisions, last_phase, step, periods, restart_error=0.0,
                           go_at=0.25, idle=3, offset=0.0):
    """The loop's answer to a reference step from the state of a recorded warm start.

    The logic follows the recorded decisions up to the step, the DCO's phase error is set to the
    recorded one at the last of them, and from the next period on the reference is late by step and
    the model decides on its own, with the detector's threshold at offset. Returns the loop after
    `periods` stepped periods, whose last `periods` trace entries are the response.
    """
    plant = ReplayedPlant(table, ratio, decisions, restart_error, last_phase, offset=offset)
    loop = _replayed_loop(plant, ratio, word, go_at, idle)
    loop.run(periods, [step] * periods)
    return loop


def run_to_gear(loop, gear, limit=2000):
    """Run a tracking loop until the filter reaches a gear, at most limit periods."""
    for _ in range(limit):
        if loop.logic.state == TRACK and loop.logic.gear >= gear:
            return loop
        loop.step()
    raise RuntimeError(f"the filter did not reach gear {gear} within {limit} periods")

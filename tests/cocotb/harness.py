"""Closed loop of tulvane_ctrl around the loop model's plant, with the invariant checks."""

import json
import os
from collections import Counter

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from plants import band_of_select, band_select, dco_edges

TREF_NS = 20
PERIOD_PS = TREF_NS * 1000

IDLE, HOLD, SEARCH, TRACK, FAIL, WARM, RESTART = range(7)
ADDR_CTRL, ADDR_RATIO, ADDR_THRESHOLD, ADDR_STATUS, ADDR_CODE, ADDR_TRACK, ADDR_COUNT, ADDR_WARM = range(8)
OUT_EN, AUTO_RELOCK, WARM_BIT, HOLD_BIT = 1, 2, 4, 8
INVARIANTS = ("lock_with_flag", "kept_bit_cleared", "code_outside_band", "lock_on_lost_phase", "slow_recapture")

# phase checks after a frequency step: lock falls within LOSS_LIMIT periods of the phase passing one
# DCO period, and a recaptured step has the phase within CAPTURE_BAND and lock high from RECAPTURE_LIMIT on
LOSS_LIMIT = 16
RECAPTURE_LIMIT = 60
CAPTURE_BAND = 60e-12


def bits(handle):
    return int(handle.value)


class Loop:
    """Drives the logic's analog inputs from the plant and watches every cycle.

    ring_enable is emulated edge for edge: a run starts on the rising edge R0
    that sees run, the comparison decides on the next rising edge R1, and
    tracking holds the ring running until the second rising edge after
    track_mode falls. The DCO runs on band_sel and fine, read back to a word
    through the DCO's own band select. bbpd's decision reaches fast 1 ns after
    the deciding edge. The monitor counter is cleared while count_clear is
    high and shows its count 1 ns after the rising edge that closes the
    window. The RTL's decision-to-code latency is half a period; latency "one"
    makes the DCO take each tracking code on the rising edge after the logic
    sets it. With enable_delay_ps, ring_enable sees run and track_mode that
    much after the logic sets them, as it does through the wires and its input
    gates.
    """

    def __init__(self, plant, dut, latency="half", enable_delay_ps=0):
        if latency not in ("half", "one"):
            raise ValueError(f"latency is half or one period, not {latency!r}")
        self.dut = dut
        self.plant = plant
        self.latency = latency
        self.previous_code = None
        self.dco_word = 0
        self.enable_delay_ps = enable_delay_ps
        self.enable_inputs = None

        # ring_enable state
        self.start = False
        self.track1 = False
        self.track2 = False
        self.free = False
        self.comparison = None
        self.window = False
        self.window_start = None

        # watch state
        self.violations = Counter()
        self.faults = []
        self.kept = 0
        self.calibrated = None
        self.last_state = IDLE
        self.last_trial = 0
        self.search_ending = False
        self.last_lock = 0
        self.last_flag = 0
        self.searches = 0
        self.search_attempts = []
        self.warm_starts = 0
        self.lock_edges = []
        self.flag_edges = []
        self.restart_edges = []
        self.restart_tracks = []
        self.same_edge_drops = 0
        self.regaining = False
        self.cycle = 0

        # phase checks and record from a frequency step on
        self.phase_bound = None
        self.outside = 0
        self.recapture_from = None
        self.step_record = []

    # plant access
    def set_stopped(self, stopped):
        self.plant.stopped = stopped

    def step_frequency(self, scale):
        self.plant.scale = scale

    async def frequency_step(self, scale, recapture):
        """Step the DCO's frequency just after the next watch, and from then on check the phase each period.

        Lock must fall within LOSS_LIMIT periods of the phase passing one DCO period, and with recapture the
        phase must be within CAPTURE_BAND and lock high from RECAPTURE_LIMIT periods after the step on.
        """
        await FallingEdge(self.dut.ref_clk)
        await Timer(2, unit="ns")
        self.step_frequency(self.plant.scale * scale)
        self.phase_bound = self.plant.reference_period / self.plant.ratio
        self.outside = 0
        self.recapture_from = self.cycle + 1 + RECAPTURE_LIMIT if recapture else None
        self.step_record = []

    def step_reference(self, factor):
        # The reference clock of the bench stays at 20 ns, so the DCO takes the inverse step.
        # The monitor count and the detector see the same ratio either way.
        self.step_frequency(1 / factor)

    def fault(self, text):
        if len(self.faults) < 20:
            self.faults.append(f"cycle {self.cycle}: {text}")

    def dco_code(self):
        """(word, track) as the DCO takes them from band_sel, fine and track."""
        band_sel = bits(self.dut.band_sel)
        try:
            self.dco_word = band_of_select(band_sel) << 7 | bits(self.dut.fine)
        except ValueError:
            # the ring keeps its last code, and the case fails on the fault
            self.fault(f"band_sel {band_sel:08b} selects no band of the DCO")
        return self.dco_word, bits(self.dut.track)

    # processes
    async def begin(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.go.value = 0
        dut.cfg_we.value = 0
        dut.cfg_addr.value = 0
        dut.cfg_wdata.value = 0
        dut.fast.value = 0
        dut.count.value = 0
        Clock(dut.ref_clk, TREF_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self.analog())
        cocotb.start_soon(self.watch())
        if self.enable_delay_ps:
            cocotb.start_soon(self.follow_enable_inputs())
        await self.reset()

    async def reset(self, periods=3):
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 0
        for _ in range(periods):
            await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1
        for _ in range(3):
            await FallingEdge(self.dut.ref_clk)

    async def analog(self):
        dut = self.dut
        plant = self.plant
        while True:
            await RisingEdge(dut.ref_clk)
            run, track_mode = self.enable_inputs or (bits(dut.run), bits(dut.track_mode))
            plant.ratio = max(1, bits(dut.n))
            # the codes are unknown early in the power-up reset, with the ring stopped
            code = self.dco_code() if dut.track.value.is_resolvable and dut.band_sel.value.is_resolvable else None

            # detector: a free-running period ends at this edge, or a comparison decides
            decision = None
            if self.start:
                decision = self.comparison
            elif self.free:
                if self.latency == "one" and self.previous_code is not None:
                    # the code set on the last falling edge reaches the DCO only now, half a period late
                    decision = plant.period(*self.previous_code)
                    plant.cycles += ((plant.frequency(*code) - plant.frequency(*self.previous_code))
                                     * plant.reference_period / 2)
                else:
                    decision = plant.period(*code)
            self.previous_code = code
            was_free = self.free

            # ring_enable flops
            restart = bool(track_mode) and not self.track1
            self.start = bool(run) and not self.start and not track_mode
            self.track2 = self.track1
            self.track1 = bool(track_mode)
            if self.start:
                if was_free:
                    self.fault("a comparison starts while the ring still runs from tracking")
                self.comparison = plant.comparison(*code)
            if restart:
                plant.restart(*code)
            self.free = self.track1 or self.track2

            # monitor counter, from the DCO's running phase at this edge
            running = was_free or restart
            at_edge = plant.cycles_at_reference if running and not plant.stopped else None

            await Timer(1, unit="ns")
            if decision is not None:
                dut.fast.value = int(bool(decision))
            window = bool(bits(dut.window))
            if self.window and not window:
                count = 0
                if at_edge is not None and self.window_start is not None:
                    count = min(511, dco_edges(self.window_start, at_edge))
                dut.count.value = count
            if window and not self.window:
                self.window_start = at_edge
            self.window = window

    async def follow_enable_inputs(self):
        dut = self.dut
        while True:
            await First(ValueChange(dut.run), ValueChange(dut.track_mode))
            # both are unknown until the power-up reset reaches them
            if dut.run.value.is_resolvable and dut.track_mode.value.is_resolvable:
                cocotb.start_soon(self.arrive((bits(dut.run), bits(dut.track_mode))))

    async def arrive(self, levels):
        await Timer(self.enable_delay_ps, unit="ps")
        self.enable_inputs = levels

    async def watch(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ref_clk)
            await Timer(1, unit="ns")
            self.cycle += 1
            if bits(dut.count_clear):
                dut.count.value = 0
            if not bits(dut.rst_n):
                self.kept = 0
                self.last_state = IDLE
                self.search_ending = False
                self.last_lock = 0
                self.last_flag = 0
                self.check_codes()
                continue
            self.check()

    def check(self):
        dut = self.dut
        if os.environ.get("LOGIC_TRACE") and bits(dut.state) == TRACK:
            dut._log.info("trace state %d track %d gear %d run %d fast %d read %d clean %d lock %d phase %.1f",
                          bits(dut.state), bits(dut.track), bits(dut.gear), bits(dut.run_length), bits(dut.fast),
                          bits(dut.read), bits(dut.clean_seen), bits(dut.lock), self.plant.phase * 1e12)
        state = bits(dut.state)
        word = bits(dut.word)
        trial = bits(dut.trial)
        lock = bits(dut.lock)
        flag = bits(dut.mon_flag)
        band_sel = bits(dut.band_sel)
        fine = bits(dut.fine)
        track_mode = bits(dut.track_mode)

        # lock never rises while the monitor flags
        if lock and flag:
            self.violations["lock_with_flag"] += 1
            self.fault("lock high while mon_flag is high")

        # no kept search bit is cleared during a search, and no search restarts before its last sample
        if self.last_state == SEARCH and state in (HOLD, WARM) and not self.search_ending:
            self.violations["kept_bit_cleared"] += 1
            self.fault(f"search restarted at trial {self.last_trial}, kept bits {self.kept:010b} cleared")
        if state in (IDLE, HOLD, WARM):
            self.kept = 0
        else:
            if word & self.kept != self.kept:
                self.violations["kept_bit_cleared"] += 1
                self.fault(f"kept bits {self.kept:010b} cleared in word {word:010b}")
            if state == SEARCH:
                self.kept |= word & ~((2 << trial) - 1) & 0x3FF

        # codes follow the word, unless a reset holds them
        if not bits(dut.codes_hold):
            if fine != word & 0x7F:
                self.fault(f"fine {fine} does not follow word {word:010b}")
            if band_sel != band_select(word >> 7):
                self.fault(f"band_sel {band_sel:08b} does not select band {word >> 7} of word {word:010b}")

        # no code outside the calibrated band while the ring runs from tracking
        if track_mode and self.last_state != TRACK and state == TRACK:
            self.calibrated = (band_sel, fine)
            if self.last_state == WARM:
                self.warm_starts += 1
                if word != bits(dut.warm_word):
                    self.violations["code_outside_band"] += 1
                    self.fault(f"warm start tracks word {word:010b}, WARM holds {bits(dut.warm_word):010b}")
        self.check_codes()

        # bookkeeping of searches, lock and flag edges
        if self.last_state == TRACK and state in (HOLD, WARM):
            self.restart_edges.append(self.cycle)
            self.restart_tracks.append(bits(dut.track))
        if self.last_state == HOLD and state == SEARCH:
            self.searches += 1
            self.search_attempts.append(bits(dut.attempt))
        if lock != self.last_lock:
            self.lock_edges.append((self.cycle, lock))
        if flag != self.last_flag:
            self.flag_edges.append((self.cycle, flag))
            if flag and self.last_lock and not lock:
                self.same_edge_drops += 1
        # the gate stays open through a recapture after a lock release or a slip, but not while the
        # ring restarts; a release drops lock in tracking with the filter in gear 1
        released = state == TRACK and self.last_lock and not lock and bits(dut.gear) == 1
        if (self.last_state == TRACK and state == RESTART and self.last_lock) or released:
            self.regaining = True
        if lock or flag or state not in (TRACK, RESTART):
            self.regaining = False
        if bits(dut.out_en) and not lock and not self.regaining:
            self.fault("out_en high without lock")
        if bits(dut.out_en) and state == RESTART:
            self.fault("out_en high while the ring restarts")
        self.check_phase(lock, state)
        self.last_state = state
        self.last_trial = trial
        self.search_ending = bool(bits(dut.sequencer.search_done))
        self.last_lock = lock
        self.last_flag = flag

    def check_phase(self, lock, state):
        """The phase checks of a frequency step, and its record of (phase, lock, state, word, track)."""
        if self.phase_bound is None:
            return
        phase = self.plant.phase
        self.step_record.append((phase, lock, state, self.dco_word, bits(self.dut.track)))
        self.outside = self.outside + 1 if not abs(phase) <= self.phase_bound else 0
        if lock and self.outside > LOSS_LIMIT:
            self.violations["lock_on_lost_phase"] += 1
            self.fault(f"lock high with the phase at {phase * 1e12:.0f} ps for {self.outside} periods")
        if self.recapture_from is not None and self.cycle >= self.recapture_from:
            if not (abs(phase) <= CAPTURE_BAND and lock):
                self.violations["slow_recapture"] += 1
                self.fault(f"not recaptured: phase {phase * 1e12:.0f} ps, lock {lock}")

    def check_codes(self):
        """No code outside the calibrated band while the ring runs from tracking, through a reset too."""
        dut = self.dut
        if not bits(dut.track_mode) and not self.free:
            self.calibrated = None
        if self.calibrated is None:
            return
        band_sel, fine = dut.band_sel.value, dut.fine.value
        if not (band_sel.is_resolvable and fine.is_resolvable):
            self.violations["code_outside_band"] += 1
            self.fault(f"unknown band_sel {band_sel} fine {fine} applied to a running ring")
        elif (int(band_sel), int(fine)) != self.calibrated:
            self.violations["code_outside_band"] += 1
            self.fault(f"band_sel {int(band_sel):08b} fine {int(fine)} applied to a running ring "
                       f"calibrated at {self.calibrated[0]:08b} {self.calibrated[1]}")

    # register port and go
    async def write(self, addr, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.cfg_addr.value = addr
        dut.cfg_wdata.value = data
        dut.cfg_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.cfg_we.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.cfg_addr.value = addr
        await FallingEdge(dut.ref_clk)
        return bits(dut.cfg_rdata)

    async def go(self, width_ps=2000, delay_ps=3000):
        """A go pulse delay_ps after the next rising edge; returns the time of go in ps."""
        await RisingEdge(self.dut.ref_clk)
        if delay_ps:
            await Timer(delay_ps, unit="ps")
        time = now_ps()
        self.dut.go.value = 1
        await Timer(width_ps, unit="ps")
        self.dut.go.value = 0
        return time

    async def wait_for(self, condition, periods):
        """Falling edges until condition() holds; the periods taken, or None."""
        for taken in range(1, periods + 1):
            await FallingEdge(self.dut.ref_clk)
            await Timer(2, unit="ns")
            if condition():
                return taken
        return None

    async def wait_lock(self, since_ps, limit=40):
        """Periods from since_ps to the next rise of the lock flag, or None when none comes by limit + 20."""
        low = [bits(self.dut.lock) == 0]

        def risen():
            lock = bits(self.dut.lock)
            if lock and low[0]:
                return True
            low[0] = low[0] or not lock
            return False

        taken = await self.wait_for(risen, limit + 20 + 4)
        if taken is None:
            return None
        return (now_ps() - 2000 - since_ps) / PERIOD_PS

    async def periods(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.ref_clk)

    async def window_opens(self, periods=12):
        """Falling edges until the first one inside a newly opened monitor window; the periods taken, or None."""
        was_open = [bool(bits(self.dut.window))]

        def opened():
            is_open = bool(bits(self.dut.window))
            rose = is_open and not was_open[0]
            was_open[0] = is_open
            return rose

        return await self.wait_for(opened, periods)

    async def window_counts(self, windows):
        """COUNT after each of the next monitor reads, as (cycle, count) pairs, with the port left on COUNT."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.cfg_addr.value = ADDR_COUNT
        counts = []
        reading = False
        for _ in range(9 * windows + 10):
            await FallingEdge(dut.ref_clk)
            await Timer(2, unit="ns")
            if reading:
                counts.append((self.cycle, bits(dut.cfg_rdata)))
                if len(counts) == windows:
                    break
            reading = bool(bits(dut.read))
        return counts

    async def hold_lock(self, periods):
        """Periods of the next 'periods' in which lock or out_en was low or the monitor flagged."""
        missing = 0
        for _ in range(periods):
            await FallingEdge(self.dut.ref_clk)
            await Timer(2, unit="ns")
            if not (bits(self.dut.lock) and bits(self.dut.out_en)) or bits(self.dut.mon_flag):
                missing += 1
        return missing

    def summary(self):
        return {name: self.violations[name] for name in INVARIANTS}

    def record(self, test_name):
        """Appends this case's invariant counts to the file the bench sums."""
        path = os.environ.get("LOGIC_INVARIANT_LOG")
        if path:
            with open(path, "a") as log:
                log.write(json.dumps({"test": test_name, "cycles": self.cycle, **self.summary()}) + "\n")


def now_ps():
    return get_sim_time(unit="ps")

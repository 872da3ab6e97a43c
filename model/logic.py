"""tulvane_ctrl as registers updated on the reference edges, bit for bit with the RTL."""

# sequencer states
IDLE, HOLD, SEARCH, TRACK, FAIL, WARM, RESTART = range(7)

# register addresses
CTRL, RATIO, THRESHOLD, STATUS, CODE, TRACK_CODE, COUNT, WARM_WORD = range(8)

ATTEMPTS = 3
LOCK_TIMEOUT = 48

# tracking filter, gains in LSB scaled by 2**FRAC, gear 0 first
FRAC = 9
GEARS = 8
KP = (1536, 5120, 1280, 512, 256, 128, 64, 16)
KI = (1536, 512, 128, 32, 16, 8, 4, 1)
DWELL = (3, 1, 6, 12, 12, 12, 15, 4)
AVERAGE = (True, False, False, False, False, False, False, False)
PRESET = 66
TOP = 127 << FRAC
WORD_TOP = (1 << 7 + FRAC) - 1

LOCK_GEAR = 2
LOCK_RUN = 3
# a run this long below the lock gear steps the gear back up, from gears slower than UP_GEAR straight
# to UP_GEAR; the final gear's own limit cycle has runs of ten and more
UP_RUN = 10
UP_RUN_FINAL = 14
UP_GEAR = 3
# a run this long while locked is a lost phase: LOST_DWELL decisions into the lock gear it releases lock
# and steps up to gear 1, elsewhere it is a slip, and in UP_GEAR it must also be LOST_DWELL decisions
# into the gear; while regaining, a run RECAPTURE_RUN longer in gear 1 is a slip
LOST_RUN = 20
LOST_DWELL = 8
RECAPTURE_RUN = 8
RUN_TOP = 31

COUNT_TOP = 2 ** 9 - 1


def clamp(value):
    return min(max(value, 0), TOP)


class Controller:
    """Register state of tulvane_ctrl after reset. falling() and rising() apply one clock edge, and
    reset() and release() move rst_n between edges."""

    def __init__(self, ratio=18, threshold=3, auto_relock=False, out_enable=True, warm=False, warm_word=0):
        # registers of ctrl_regs
        self.ratio = ratio
        self.threshold = threshold
        self.auto_relock = auto_relock
        self.out_enable = out_enable
        self.warm = warm
        self.warm_word = warm_word
        self.hold = False
        self.err = False

        # ctrl_sequencer
        self.go_toggle = 0
        self.go_capture = 0
        self.go_sync = [0, 0]
        self.state = IDLE
        self.go_waiting = False
        self.hold_long = False
        self.phase = False
        self.started = False
        self.wait_count = 0
        self.attempt = 0
        self.run = False
        self.track_mode = False
        self.n = 18
        self.cal_fail = False
        self.warm_active = False

        # sar_search
        self.word = 0
        self.trial = 0

        # track_filter
        self.integral = 64 << FRAC
        self.run_start = 64 << FRAC
        self.dither = 0
        self.last_fast = False
        self.run_length = 0
        self.dwell_count = 0
        self.gear = 0
        self.primed = False

        # freq_monitor
        self.active = False
        self.slot = 0
        self.window = False
        self.count_read = 0
        self.mon_flag = False
        self.restarted = False
        self.clean_seen = False

        # lock_detect
        self.lock = False
        self.lost = False
        self.regain = False
        self.out_en = False
        self.phase_lost = False

        # code_map, and the ring's activity at the last three rising edges
        self.code_word = 0
        self.track = 64
        self.ring_busy = [False, False, False]

        # rst_n and its synchroniser
        self.rst_n = True
        self.reset_sync = [True, True]

        # edge strobes of the last falling edge, for traces
        self.start = False
        self.sample = False
        self.load = False
        self.read = False

    def reset(self):
        """rst_n falls: every register to its reset value but the codes and the ring's activity."""
        kept = self.code_word, self.track, self.ring_busy
        self.__init__(ratio=18, threshold=3, auto_relock=False, out_enable=False)
        self.code_word, self.track, self.ring_busy = kept
        self.rst_n = False
        self.reset_sync = [False, False]

    def release(self):
        """rst_n rises; the registers leave reset on the second rising edge after."""
        self.rst_n = True

    @property
    def in_reset(self):
        return not self.reset_sync[1]

    def go(self):
        if not self.in_reset:
            self.go_toggle ^= 1

    def write(self, address, data):
        """A register write as ctrl_regs takes it on a rising edge."""
        if self.in_reset:
            return
        if address == CTRL:
            self.out_enable = bool(data & 1)
            self.auto_relock = bool(data & 2)
            self.warm = bool(data & 4)
            self.hold = bool(data & 8)
        elif address == RATIO:
            if data >> 5 == 0 and 9 <= data <= 18:
                self.ratio = data
            else:
                self.err = True
        elif address == THRESHOLD:
            self.threshold = data & 0x1FF
        elif address == STATUS:
            if data & 8:
                self.err = False
            if data & 0x8000:
                self.phase_lost = False
        elif address == WARM_WORD:
            if data >> 10 == 0:
                self.warm_word = data
            else:
                self.err = True

    @property
    def tracking(self):
        return self.state == TRACK

    def falling(self, fast, count):
        """One falling reference edge, with the detector's fast and the monitor counter's count."""
        fast = bool(fast)

        # After a reset the codes stay until three rising edges have found the ring idle. In reset the
        # rest of the registers stand still and the codes load the search's and filter's reset values.
        codes_held = self.state == IDLE and any(self.ring_busy)
        if self.in_reset:
            if not codes_held:
                self.code_word, self.track = self.word, 64
            self.start = self.sample = self.load = self.read = False
            return self

        # search, combinational
        last_trial = self.trial == 0
        word_final = (self.word & ~1) | int(fast)

        # sequencer, combinational
        go_edge = self.go_sync[1] != self.go_sync[0]
        searching = self.state in (HOLD, SEARCH, WARM)
        busy = searching or self.state == RESTART
        request = go_edge or self.go_waiting
        accept = request and not busy
        tracking = self.state == TRACK
        restarting = self.state == RESTART
        decide = tracking and self.started
        sample = self.state == SEARCH and self.phase
        search_done = sample and last_trial
        out_of_range = word_final in (0, 0x3FF)
        freeze = self.hold and tracking or restarting

        # filter, combinational
        load = not accept and ((self.state == SEARCH and search_done and not out_of_range)
                               or (self.state == WARM and not self.hold_long))
        active = tracking or restarting
        step = decide and self.primed and not freeze
        reversal = step and fast != self.last_fast and self.run_length != 0
        shift = reversal and self.dwell_count >= DWELL[self.gear] and self.gear != GEARS - 1
        up_run = UP_RUN_FINAL if self.gear == GEARS - 1 else UP_RUN
        run_on = step and not reversal
        run_up = (run_on and self.gear > LOCK_GEAR and self.run_length + 1 >= up_run
                  and self.dwell_count + 1 >= up_run)
        lost_run = run_on and self.lock and self.run_length + 1 >= LOST_RUN
        settled = self.dwell_count + 1 >= LOST_DWELL
        lock_release = lost_run and self.gear == LOCK_GEAR and settled
        recapture_lost = (run_on and self.regain and self.gear == 1
                          and self.run_length + 1 >= LOST_RUN + RECAPTURE_RUN)
        slip = (lost_run and not lock_release and (self.gear != UP_GEAR or settled)) or recapture_lost
        advance = step and not slip
        gear_up = UP_GEAR if self.gear > UP_GEAR else self.gear - 1
        gear_next = self.gear + 1 if shift else gear_up if run_up else 1 if lock_release else self.gear
        kp_now, kp_next, ki_next = KP[self.gear], KP[gear_next], KI[gear_next]

        integral_base = self.integral
        if shift and AVERAGE[self.gear]:
            mean = (self.run_start + self.integral) >> 1
            integral_base = mean + kp_now if self.last_fast else mean - kp_now
        integral_next = clamp(integral_base + ki_next if fast else integral_base - ki_next)
        value = clamp(integral_next + kp_next if fast else integral_next - kp_next)

        mask = (1 << FRAC) - 1
        source = value if advance else self.integral
        dither_sum = self.dither + (source & mask)
        code_int = (source >> FRAC) + (dither_sum >> FRAC)

        if load:
            track_next = PRESET
        elif not active:
            track_next = 64
        elif freeze:
            track_next = self.track
        else:
            track_next = min(code_int, 127)

        gear_after = 0 if slip else gear_next if step else self.gear
        if not step:
            run_after = self.run_length
        elif slip:
            run_after = 0
        elif reversal:
            run_after = 1
        else:
            run_after = min(self.run_length + 1, RUN_TOP)
        saturated = active and not load and self.track in (0, 127)

        # monitor compare, combinational
        read = self.active and self.slot == 8
        if read:
            difference = abs(count - 8 * self.n)
            flag_now = difference >= self.threshold
        else:
            flag_now = self.mon_flag
        flag_next = flag_now and not self.restarted
        trouble = flag_now or saturated

        # attempts
        lost = tracking and self.lock and trouble
        timed_out = tracking and not self.lock and self.wait_count == LOCK_TIMEOUT
        warm_failed = tracking and self.warm_active and not self.lock and (trouble or self.wait_count == LOCK_TIMEOUT)
        attempts_left = self.attempt < ATTEMPTS - 1
        retry = self.auto_relock and (lost or ((timed_out or (search_done and out_of_range)) and attempts_left))
        new_series = accept or warm_failed or lost

        # sequencer next state
        state_next = self.state
        start = first_trial = preset = False
        if accept:
            state_next = WARM if self.warm else HOLD
            start = True
        elif self.state == HOLD:
            if not self.hold_long:
                state_next = SEARCH
                first_trial = True
        elif self.state == WARM:
            if not self.hold_long:
                state_next = TRACK
                preset = True
        elif self.state == SEARCH:
            if search_done:
                if not out_of_range:
                    state_next = TRACK
                elif retry:
                    state_next = HOLD
                    start = True
                else:
                    state_next = FAIL
        elif self.state == TRACK:
            if warm_failed or retry:
                state_next = HOLD
                start = True
            elif timed_out:
                state_next = FAIL
            elif slip and not trouble:
                state_next = RESTART
        elif self.state == RESTART:
            if not self.hold_long:
                state_next = TRACK
        stay_tracking = state_next in (TRACK, RESTART)

        # lock, combinational
        captured = decide and not freeze and gear_after >= LOCK_GEAR and run_after <= LOCK_RUN
        clean = self.clean_seen or (read and not flag_next)
        keep = tracking and stay_tracking and not flag_next and not saturated and not self.lost
        lock_next = keep and not slip and not lock_release and (self.lock or (captured and clean))
        phase_slip = self.lock and (slip or lock_release) and keep

        # search, next word
        word_next, trial_next = self.word, self.trial
        if preset:
            word_next, trial_next = self.warm_word, 0
        elif first_trial:
            word_next, trial_next = 0x200, 9
        elif sample:
            word_next = (word_next & ~(1 << self.trial)) | (int(fast) << self.trial)
            if not last_trial:
                word_next |= 1 << (self.trial - 1)
                trial_next = self.trial - 1

        # sequencer registers
        if go_edge and busy:
            self.go_waiting = True
        elif not busy:
            self.go_waiting = False
        self.hold_long = tracking and (start or state_next == RESTART)
        if accept:
            self.n = self.ratio
        if start:
            self.cal_fail = False
            self.attempt = 0 if new_series else self.attempt + 1
            self.warm_active = accept and self.warm
        elif self.lock:
            self.warm_active = False
        if state_next == FAIL and self.state != FAIL:
            self.cal_fail = True
        self.run = state_next == SEARCH
        self.track_mode = state_next == TRACK
        self.phase = state_next == SEARCH and not sample and self.state == SEARCH
        self.started = state_next == TRACK and self.state == TRACK
        if state_next != TRACK or self.lock:
            self.wait_count = 0
        elif self.wait_count != LOCK_TIMEOUT:
            self.wait_count += 1
        self.go_sync = [self.go_capture, self.go_sync[0]]
        self.state = state_next

        # search registers
        self.word, self.trial = word_next, trial_next

        # filter registers
        if load:
            self.integral = self.run_start = PRESET << FRAC
            self.dither = 0
            self.last_fast = False
            self.run_length = self.dwell_count = self.gear = 0
            self.primed = False
        elif active and not freeze:
            self.dither = dither_sum & mask
            if decide:
                self.primed = True
            if slip:
                self.run_start = self.integral
                self.run_length = self.dwell_count = self.gear = 0
            elif step:
                self.integral = integral_next
                self.last_fast = fast
                self.gear = gear_next
                self.dwell_count = 1 if shift or run_up or lock_release else min(self.dwell_count + 1, 15)
                if reversal:
                    self.run_start = integral_base & WORD_TOP
                    self.run_length = 1
                else:
                    self.run_length = min(self.run_length + 1, RUN_TOP)

        # monitor registers
        self.mon_flag = flag_next
        self.restarted = start
        if read:
            self.count_read = count
        if start:
            self.clean_seen = False
        elif read and not flag_next:
            self.clean_seen = True

        # lock registers
        self.out_en = self.out_enable and (lock_next or ((self.regain or phase_slip) and keep and not slip))
        if start:
            self.lost = self.regain = False
        else:
            if self.lock and not keep:
                self.lost = True
            if phase_slip:
                self.regain = True
            elif lock_next or (tracking and not keep):
                self.regain = False
        if phase_slip:
            self.phase_lost = True
        self.lock = lock_next

        # code registers
        if not codes_held:
            self.code_word = word_next
            self.track = track_next

        self.start, self.sample, self.load, self.read = start, sample, load, read
        return self

    def rising(self):
        """One rising reference edge: the ring's activity and the reset synchroniser, then hold's clear, the go
        synchroniser's first flop and the monitor's window sequence.

        Returns (opened, closed).
        """
        self.ring_busy = [self.rst_n and (self.run or self.track_mode)] + self.ring_busy[:2]
        released = self.reset_sync[1]
        self.reset_sync = [True, self.reset_sync[0]] if self.rst_n else [False, False]
        if not released:
            return False, False

        was_open = self.window
        self.go_capture = self.go_toggle
        if self.state in (HOLD, SEARCH, WARM):
            self.hold = False

        if not self.track_mode:
            self.active, self.slot, self.window = False, 0, False
        elif not self.active:
            self.active, self.slot, self.window = True, 0, True
        else:
            self.window = self.slot != 7
            self.slot = 0 if self.slot == 8 else self.slot + 1
        return self.window and not was_open, was_open and not self.window

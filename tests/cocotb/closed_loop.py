"""cocotb cases of tulvane_ctrl closed around the loop model's plant."""

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import plants
from model.frequency_steps import overshoot, peak, settled_after
from harness import (ADDR_CODE, ADDR_COUNT, ADDR_CTRL, ADDR_RATIO, ADDR_STATUS, ADDR_THRESHOLD, ADDR_WARM,
                     AUTO_RELOCK, FAIL, HOLD_BIT, IDLE, OUT_EN, PERIOD_PS, RESTART, SEARCH,
                     TRACK, WARM, WARM_BIT, Loop, bits, now_ps)

RELOCK_LIMIT = 40
FLAG_LIMIT = 20
ERR = 1 << 3
CAL_FAIL = 1 << 2


class Case:
    """Failed checks of one case, reported together at its end."""

    def __init__(self, loop, name):
        self.loop = loop
        self.name = name
        self.failures = []

    def check(self, ok, text):
        if not ok:
            self.failures.append(text)
        self.loop.dut._log.info("%s %s", "pass" if ok else "FAIL", text)

    def finish(self):
        loop = self.loop
        loop.dut._log.info("lock edges %s, flag edges %s", loop.lock_edges, loop.flag_edges)
        loop.record(self.name)
        problems = list(self.failures)
        if any(loop.summary().values()):
            problems.append(f"invariant violations {loop.summary()}")
        problems += loop.faults
        assert not problems, "; ".join(problems)


async def open_loop(dut, name, ratio=18, table=None, ctrl=OUT_EN, restart_error=0.0, jitter_ps=0.0,
                    latency="half", offset=0.0, reference_jitter_ps=0.0, seed=1):
    table = table or plants.typical_table()
    plant = plants.factory(table, restart_error, jitter_ps, seed, offset, reference_jitter_ps)(ratio)
    loop = Loop(plant, dut, latency)
    await loop.begin()
    await loop.write(ADDR_CTRL, ctrl)
    await loop.write(ADDR_RATIO, ratio)
    return loop, Case(loop, name)


async def lock_at(loop, case, ratio, what, limit=RELOCK_LIMIT, width_ps=2000):
    """A go at the written ratio; checks lock time and returns the periods from go."""
    t_go = await loop.go(width_ps)
    periods = await loop.wait_lock(t_go, limit)
    case.check(periods is not None and periods <= limit,
               f"{what}: lock after {periods} periods from go (limit {limit})")
    return t_go, periods


async def check_locked_count(loop, case, ratio, what, periods=30):
    missing = await loop.hold_lock(periods)
    count = await loop.read(ADDR_COUNT)
    case.check(missing == 0, f"{what}: lock held with the gate open for {periods} periods ({missing} missed)")
    case.check(abs(count - 8 * ratio) <= 1, f"{what}: monitor count {count}, expected {8 * ratio} +- 1")


@cocotb.test()
@cocotb.parametrize(ratio=list(range(9, 19)))
async def cold_start(dut, ratio):
    loop, case = await open_loop(dut, f"cold_start_{ratio}", ratio)
    _, periods = await lock_at(loop, case, ratio, f"cold start N = {ratio}")
    dut._log.info("figure cold_start_%d_lock_periods = %s", ratio, periods)
    case.check(loop.searches == 1, f"one search ({loop.searches})")
    case.check(bits(dut.n) == ratio, f"ratio latched {bits(dut.n)}")
    await check_locked_count(loop, case, ratio, f"N = {ratio}", 60)
    case.finish()


@cocotb.test()
@cocotb.parametrize((("first", "second"), [(9, 18), (18, 9)]))
async def relock(dut, first, second):
    loop, case = await open_loop(dut, f"relock_{first}_to_{second}", first)
    await lock_at(loop, case, first, f"N = {first}")
    await check_locked_count(loop, case, first, f"N = {first}", 20)

    await loop.write(ADDR_RATIO, second)
    t_go = await loop.go()
    fall = await loop.wait_for(lambda: bits(dut.lock) == 0, 6)
    case.check(fall is not None and fall <= 4 and bits(dut.out_en) == 0,
               f"lock and gate fall {fall} periods after go (at most 4, go synchroniser and edge)")
    periods = await loop.wait_lock(t_go, RELOCK_LIMIT)
    dut._log.info("figure relock_%d_to_%d_periods = %s", first, second, periods)
    case.check(periods is not None and periods <= RELOCK_LIMIT,
               f"relock {first} to {second}: {periods} periods from go (limit {RELOCK_LIMIT})")
    rises = [edge for edge in loop.lock_edges if edge[1] == 1]
    case.check(len(rises) == 2, f"lock rose once per search ({len(rises)} rises)")
    await check_locked_count(loop, case, second, f"N = {second}", 60)
    case.finish()


# Relock stress: the restart error at the plan's 80 ps either way, on top of the search's own
# residual of up to one fine step, at the RTL's half-period latency and at one period.
@cocotb.test()
@cocotb.parametrize(latency=["half", "one"], jitter_ps=[0.0, 1.0, 3.0], restart_ps=[80, -80])
async def relock_stress(dut, latency, jitter_ps, restart_ps):
    name = f"relock_stress_{latency}_{jitter_ps:g}ps_{restart_ps}ps"
    loop, case = await open_loop(dut, name, 9, restart_error=restart_ps * 1e-12, jitter_ps=jitter_ps,
                                 latency=latency)
    await lock_at(loop, case, 9, "N = 9")
    await loop.periods(20)
    await loop.write(ADDR_RATIO, 18)
    _, periods = await lock_at(loop, case, 18, "relock 9 to 18")
    dut._log.info("figure %s_periods = %s", name, periods)
    await check_locked_count(loop, case, 18, "N = 18", 100)
    case.finish()


# Relock over the corners of the model's stress set: go just before and just after a falling
# reference edge, the detector's offset at -20, 0 and +20 ps, the restart error at +-80 ps, and the
# search ending near either end of a fine step, first without jitter and then with 3 ps rms of
# reference jitter in three seeds. The falling edge is 10 ns after the rising one.
GO_BEFORE_FALL_PS, GO_AFTER_FALL_PS = 9800, 10200


async def relock_case(dut, name, go_ps, offset_ps, restart_ps, place, reference_jitter_ps=0.0, seed=1):
    offset, restart_error = offset_ps * 1e-12, restart_ps * 1e-12
    table = plants.with_residual(plants.typical_table(), 18, restart_error, offset, place)
    loop, case = await open_loop(dut, name, 9, table=table, restart_error=restart_error, offset=offset,
                                 reference_jitter_ps=reference_jitter_ps, seed=seed)
    await lock_at(loop, case, 9, "N = 9")
    await loop.periods(20)
    await loop.write(ADDR_RATIO, 18)
    searches = loop.searches
    t_go = await loop.go(delay_ps=go_ps)
    periods = await loop.wait_lock(t_go, RELOCK_LIMIT)
    dut._log.info("figure %s_periods = %s", name, periods)
    if periods is not None:
        # the model counts the rising edges after go up to the first that finds lock high
        dut._log.info("figure %s_cycles = %d", name, round(periods + 0.5 + go_ps / PERIOD_PS))
    case.check(periods is not None and periods <= RELOCK_LIMIT,
               f"relock 9 to 18: {periods} periods from go (limit {RELOCK_LIMIT})")
    case.check(loop.searches == searches + 1, f"one search ({loop.searches - searches})")
    await check_locked_count(loop, case, 18, "N = 18", 60)
    case.finish()


@cocotb.test()
@cocotb.parametrize(go=["before_fall", "after_fall"], offset_ps=[-20, 0, 20], restart_ps=[80, -80])
async def relock_stress_set(dut, go, offset_ps, restart_ps):
    place = 0.0625 if restart_ps > 0 else 0.9375
    go_ps = GO_BEFORE_FALL_PS if go == "before_fall" else GO_AFTER_FALL_PS
    await relock_case(dut, f"relock_set_{go}_{offset_ps}ps_offset_{restart_ps}ps", go_ps, offset_ps, restart_ps,
                      place)


@cocotb.test()
@cocotb.parametrize((("offset_ps", "restart_ps", "place"), [(-20, 80, 0.0625), (20, -80, 0.9375)]),
                    seed=[1, 2, 3])
async def relock_stress_set_jittered(dut, offset_ps, restart_ps, place, seed):
    name = f"relock_set_jitter_3ps_seed{seed}_{offset_ps}ps_offset_{restart_ps}ps"
    await relock_case(dut, name, GO_AFTER_FALL_PS, offset_ps, restart_ps, place, 3.0, seed)


# A restart error of 150 ps leaves about 3 fine steps (0.75 %) to the tracking filter. That is
# beyond the plan's allowance, so the lock time is printed and only lock itself is required.
@cocotb.test()
@cocotb.parametrize(restart_ps=[150, -150])
async def relock_three_fine_steps(dut, restart_ps):
    name = f"relock_three_fine_steps_{restart_ps}ps"
    loop, case = await open_loop(dut, name, 9, restart_error=restart_ps * 1e-12)
    await lock_at(loop, case, 9, "N = 9", limit=60)
    await loop.periods(20)
    await loop.write(ADDR_RATIO, 18)
    _, periods = await lock_at(loop, case, 18, "relock 9 to 18", limit=60)
    dut._log.info("figure %s_periods = %s", name, periods)
    await check_locked_count(loop, case, 18, "N = 18", 100)
    case.finish()


async def locked_word(dut, ratio, name, ctrl=OUT_EN, table=None):
    loop, case = await open_loop(dut, name, ratio, table=table, ctrl=ctrl)
    await lock_at(loop, case, ratio, f"cold start N = {ratio}")
    await loop.periods(10)
    word = await loop.read(ADDR_CODE)
    return loop, case, word


@cocotb.test()
async def warm_start_good_word(dut):
    ratio = 13
    loop, case, word = await locked_word(dut, ratio, "warm_start_good_word")

    # from tracking
    await loop.write(ADDR_WARM, word)
    case.check(await loop.read(ADDR_WARM) == word, "WARM reads back the word written")
    await loop.write(ADDR_CTRL, OUT_EN | WARM_BIT)
    searches = loop.searches
    t_go, periods = await lock_at(loop, case, ratio, "warm start from tracking", limit=22)
    dut._log.info("figure warm_start_tracking_lock_periods = %s", periods)
    case.check(loop.searches == searches and loop.warm_starts == 1,
               f"no search, one warm start ({loop.searches - searches} searches, {loop.warm_starts} warm)")
    case.check(await loop.read(ADDR_CODE) == word, "the warm word is the calibrated band")
    await check_locked_count(loop, case, ratio, "warm start from tracking", 40)

    # from a stopped ring, after a reset that cleared every register
    await loop.reset()
    case.check(await loop.read(ADDR_WARM) == 0, "reset clears WARM")
    await loop.write(ADDR_WARM, word)
    await loop.write(ADDR_RATIO, ratio)
    await loop.write(ADDR_CTRL, OUT_EN | WARM_BIT)
    t_go, periods = await lock_at(loop, case, ratio, "warm start from a stopped ring", limit=18)
    dut._log.info("figure warm_start_stopped_lock_periods = %s", periods)
    case.check(loop.searches == searches and loop.warm_starts == 2, "still no search")
    await check_locked_count(loop, case, ratio, "warm start from a stopped ring", 40)
    case.finish()


async def warm_fallback(dut, name, ratio, offset, ctrl, threshold=3):
    """Warm start from a word whose frequency is off by offset; it must fall back to a search."""
    table = plants.typical_table()
    loop, case, word = await locked_word(dut, ratio, name, table=table)
    stale = plants.word_for(table, ratio * 50e6 * (1 + offset)) if offset is not None else 0
    dut._log.info("good word %03x, stale word %03x", word, stale)
    await loop.write(ADDR_THRESHOLD, threshold)
    await loop.write(ADDR_WARM, stale)
    await loop.write(ADDR_CTRL, ctrl | WARM_BIT)
    searches = loop.searches
    t_go = await loop.go()
    periods = await loop.wait_lock(t_go, 80)
    dut._log.info("figure %s_lock_periods = %s", name, periods)
    case.check(periods is not None and periods <= 80, f"locked after the fallback, {periods} periods from go")
    case.check(loop.searches == searches + 1, f"one fallback search ({loop.searches - searches})")
    case.check(loop.search_attempts[-1] == 0, f"the fallback is the first attempt ({loop.search_attempts[-1]})")
    if threshold > 8 * ratio:
        case.check(loop.restart_tracks[-1:] in ([0], [127]),
                   f"with the monitor blind the saturated code makes the fallback ({loop.restart_tracks})")
    case.check(await loop.read(ADDR_CODE) == word, "the fallback finds the cold start's word")
    status = await loop.read(ADDR_STATUS)
    case.check(not status & CAL_FAIL, "no cal_fail")
    await check_locked_count(loop, case, ratio, name, 40)
    case.finish()


@cocotb.test()
async def warm_start_word_fast(dut):
    await warm_fallback(dut, "warm_start_word_6pct_fast", 18, +0.06, OUT_EN)


@cocotb.test()
async def warm_start_word_slow(dut):
    await warm_fallback(dut, "warm_start_word_6pct_slow", 9, -0.06, OUT_EN | AUTO_RELOCK)


@cocotb.test()
async def warm_start_word_zero(dut):
    await warm_fallback(dut, "warm_start_word_zero", 14, None, OUT_EN)


# A threshold above 8N keeps the monitor from flagging, so only the saturated code can end the warm start
@cocotb.test()
async def warm_start_word_saturates(dut):
    await warm_fallback(dut, "warm_start_word_saturates", 9, -0.06, OUT_EN, threshold=200)


@cocotb.test()
async def warm_start_stopped_dco(dut):
    ratio = 12
    loop, case, word = await locked_word(dut, ratio, "warm_start_stopped_dco", ctrl=OUT_EN | AUTO_RELOCK)
    await loop.write(ADDR_WARM, word)
    await loop.write(ADDR_CTRL, OUT_EN | AUTO_RELOCK | WARM_BIT)
    searches = loop.searches
    await loop.go()
    await loop.wait_for(lambda: bits(dut.state) == WARM, 6)
    loop.set_stopped(True)
    failed = await loop.wait_for(lambda: bits(dut.cal_fail) == 1, 130)
    case.check(failed is not None, f"cal_fail {failed} periods after go")
    attempts = loop.search_attempts[searches:]
    case.check(loop.warm_starts == 1 and attempts == [0, 1, 2],
               f"warm start, then the fallback as attempt 0 and two more ({loop.warm_starts} warm, {attempts})")
    await loop.periods(40)
    case.check(bits(dut.state) == FAIL and bits(dut.lock) == 0 and bits(dut.out_en) == 0,
               f"stays in cal_fail with the output gated (state {bits(dut.state)})")
    case.finish()


@cocotb.test()
async def warm_write_refused(dut):
    ratio = 16
    loop, case, word = await locked_word(dut, ratio, "warm_write_refused")
    await loop.write(ADDR_WARM, word)
    await loop.write(ADDR_STATUS, ERR)
    await loop.write(ADDR_WARM, 0x400 | (word ^ 0x0F0))
    status = await loop.read(ADDR_STATUS)
    case.check(bool(status & ERR), "WARM write above bit 9 sets err")
    case.check(await loop.read(ADDR_WARM) == word, "WARM keeps the old word")
    await loop.write(ADDR_WARM, 0x8000)
    case.check(await loop.read(ADDR_WARM) == word, "WARM keeps the old word after a write of bit 15")
    await loop.write(ADDR_STATUS, ERR)
    case.check(not (await loop.read(ADDR_STATUS)) & ERR, "err clears")
    await loop.write(ADDR_CTRL, OUT_EN | WARM_BIT)
    searches = loop.searches
    await lock_at(loop, case, ratio, "warm start after a refused write", limit=22)
    case.check(loop.searches == searches, "no search")
    await check_locked_count(loop, case, ratio, "after a refused write", 30)
    case.finish()


@cocotb.test()
@cocotb.parametrize(auto_relock=[0, 1])
async def hold_then_flag(dut, auto_relock):
    ratio = 12
    ctrl = OUT_EN | (AUTO_RELOCK if auto_relock else 0)
    table = plants.typical_table()
    loop, case = await open_loop(dut, f"hold_then_flag_{auto_relock}", ratio, table=table, ctrl=ctrl)
    await lock_at(loop, case, ratio, "cold start")
    await loop.periods(20)

    # holdover: code, fraction and dither stand still, the monitor keeps reading
    await loop.write(ADDR_CTRL, ctrl | HOLD_BIT)
    case.check(await loop.read(ADDR_CTRL) == ctrl | HOLD_BIT, "CTRL reads back hold")
    held = (bits(dut.track), bits(dut.filter.integral), bits(dut.filter.dither))
    changes = reads = 0
    for _ in range(40):
        await FallingEdge(dut.ref_clk)
        await Timer(2, unit="ns")
        changes += (bits(dut.track), bits(dut.filter.integral), bits(dut.filter.dither)) != held
        reads += bits(dut.read)
    case.check(changes == 0, f"code, integral and dither frozen for 40 periods ({changes} changes)")
    case.check(bits(dut.lock) == 1, "lock stays in holdover")
    count = await loop.read(ADDR_COUNT)
    case.check(reads >= 4 and abs(count - 8 * ratio) <= 1, f"monitor still counts in holdover ({reads} reads, {count})")

    # a 5 % step that the frozen loop cannot follow, with STATUS on the read port
    dut.cfg_addr.value = ADDR_STATUS
    loop.step_frequency(1.05)
    flagged = await loop.wait_for(lambda: bits(dut.mon_flag) == 1 or bits(dut.lock) == 0, 25)
    case.check(flagged is not None and flagged <= 20, f"step seen {flagged} periods after it (limit 20)")
    status_flags = []
    for _ in range(3):
        await FallingEdge(dut.ref_clk)
        await Timer(2, unit="ns")
        status_flags.append((bits(dut.cfg_rdata) >> 1) & 1)
    case.check(status_flags[0] == 1, f"STATUS shows the flag ({status_flags})")
    case.check(loop.same_edge_drops == 1, f"lock fell on the flag's edge ({loop.same_edge_drops})")
    if auto_relock:
        # the retry starts on the flag's edge, and the flag still shows for a period
        drops = [cycle for cycle, level in loop.lock_edges if level == 0]
        rises = [cycle for cycle, level in loop.flag_edges if level == 1]
        falls = [cycle for cycle, level in loop.flag_edges if level == 0]
        case.check(drops and drops[0] in loop.restart_edges,
                   f"lock fell on the edge that starts the search ({drops}, {loop.restart_edges})")
        shown = falls[0] - rises[0] if rises and falls else None
        case.check(shown is not None and shown >= 1, f"mon_flag high for {shown} periods at the retry")
        case.check(status_flags[1:] == [0, 0], f"the search clears the flag ({status_flags})")
        relocked = await loop.wait_for(lambda: bits(dut.lock) == 1, 80)
        case.check(relocked is not None and relocked <= 45, f"relock {relocked} periods after the flag")
        case.check(loop.searches == 2, f"one search after the flag ({loop.searches - 1})")
        case.check(not (await loop.read(ADDR_CTRL)) & HOLD_BIT, "the search cleared hold")
        await check_locked_count(loop, case, ratio, "after relock", 30)
    else:
        failed = await loop.wait_for(lambda: bits(dut.cal_fail) == 1, 70)
        case.check(failed is not None, f"cal_fail {failed} periods after the flag")
        case.check(loop.searches == 1, "no search without auto_relock")
        case.check(bits(dut.lock) == 0 and bits(dut.out_en) == 0, "lock low, output gated")
        await loop.periods(20)
        case.check(bits(dut.state) == FAIL, "stays in cal_fail")
    case.finish()


# A ratio written without a go waits for the next go, so a relock after a monitor flag stays at
# the ratio the supply was set for.
@cocotb.test()
async def ratio_waits_for_go(dut):
    loop, case = await open_loop(dut, "ratio_waits_for_go", 9, ctrl=OUT_EN | AUTO_RELOCK)
    await lock_at(loop, case, 9, "N = 9")
    await loop.periods(20)
    await loop.write(ADDR_RATIO, 18)
    case.check(await loop.read(ADDR_RATIO) == 18 and bits(dut.n) == 9, f"RATIO reads 18, n stays {bits(dut.n)}")

    loop.step_frequency(1.05)
    flagged = await loop.wait_for(lambda: bits(dut.mon_flag) == 1, FLAG_LIMIT + 5)
    case.check(flagged is not None and flagged <= FLAG_LIMIT, f"5 % step flagged after {flagged} periods")
    relocked = await loop.wait_for(lambda: bits(dut.lock) == 1, 80)
    case.check(relocked is not None and relocked <= 45, f"relock {relocked} periods after the flag")
    case.check(loop.searches == 2, f"one search after the flag ({loop.searches - 1})")
    case.check(bits(dut.n) == 9, f"relock at N = {bits(dut.n)}")
    await check_locked_count(loop, case, 9, "relock after the flag", 30)

    # the next go takes the written ratio
    await lock_at(loop, case, 18, "go after the relock")
    case.check(bits(dut.n) == 18, f"go takes N = {bits(dut.n)}")
    await check_locked_count(loop, case, 18, "after the go", 30)
    case.finish()


@cocotb.test()
async def go_during_search(dut):
    ratio = 16
    loop, case = await open_loop(dut, "go_during_search", ratio)
    await lock_at(loop, case, ratio, "first lock")
    for bit_index in range(9, -1, -1):
        searches = loop.searches
        await loop.go()
        reached = await loop.wait_for(lambda: bits(dut.state) == SEARCH and bits(dut.trial) == bit_index, 30)
        await RisingEdge(dut.ref_clk)
        await Timer(300 + 1700 * bit_index, unit="ps")
        dut.go.value = 1
        await Timer(1000, unit="ps")
        dut.go.value = 0
        ended = await loop.wait_for(lambda: bits(dut.state) != SEARCH, 25)
        second = await loop.wait_for(lambda: loop.searches == searches + 2, 8)
        # the queued go is taken in tracking, so its search starts after 3 periods of
        # go entry and 2 of the ring stopping
        t_second = now_ps() - 2000 - 5 * PERIOD_PS
        periods = await loop.wait_lock(t_second, RELOCK_LIMIT)
        await loop.periods(10)
        case.check(reached is not None and ended is not None and second is not None,
                   f"go at bit {bit_index}: the queued search follows the first")
        case.check(periods is not None and periods <= RELOCK_LIMIT,
                   f"go at bit {bit_index}: lock {periods} periods after the queued go is taken")
        case.check(loop.searches == searches + 2 and bits(dut.lock) == 1,
                   f"go at bit {bit_index}: {loop.searches - searches} searches (expect 2)")
    case.finish()


# go phases from an unrelated clock (7.777 ns), folded into one reference period
PHASES_PS = [round(index * 7777) % PERIOD_PS for index in range(40)]


@cocotb.test()
@cocotb.parametrize(width_ps=[1000, 2000])
async def go_pulses(dut, width_ps):
    ratio = 11
    loop, case = await open_loop(dut, f"go_pulses_{width_ps}ps", ratio)
    await lock_at(loop, case, ratio, "first lock")
    worst = 0
    for phase in PHASES_PS:
        searches = loop.searches
        await RisingEdge(dut.ref_clk)
        await Timer(phase or 1, unit="ps")
        t_go = now_ps()
        dut.go.value = 1
        await Timer(width_ps, unit="ps")
        dut.go.value = 0
        periods = await loop.wait_lock(t_go, RELOCK_LIMIT)
        await loop.periods(6)
        worst = max(worst, periods if periods is not None else 999)
        case.check(loop.searches == searches + 1 and periods is not None and periods <= RELOCK_LIMIT,
                   f"{width_ps} ps go at {phase} ps: {loop.searches - searches} searches, lock after {periods}")
    dut._log.info("figure go_pulses_%dps_worst_lock_periods = %s", width_ps, worst)
    case.finish()


@cocotb.test()
async def go_held(dut):
    ratio = 15
    loop, case = await open_loop(dut, "go_held", ratio)
    await lock_at(loop, case, ratio, "first lock")
    searches = loop.searches
    await RisingEdge(dut.ref_clk)
    dut.go.value = 1
    await loop.periods(100)
    dut.go.value = 0
    await loop.periods(10)
    case.check(loop.searches == searches + 1 and bits(dut.lock) == 1,
               f"go held 100 periods: {loop.searches - searches} searches, lock {bits(dut.lock)}")
    case.finish()


# Rising go edges at least two reference periods apart each count, the second waiting for the first
# search to end. A bounce with two rising edges 2 ns apart is outside that rule. It is taken as no go
# or as two, and the loop must stay locked at the ratio of the last accepted go either way.
GO_SPACING_PS = 2 * PERIOD_PS
BOUNCE_PS = 1000


async def settled(loop, periods=120):
    """Falling edges until the loop is locked with no go waiting; the periods taken, or None."""
    dut = loop.dut
    return await loop.wait_for(lambda: bits(dut.lock) == 1 and bits(dut.sequencer.go_waiting) == 0, periods)


@cocotb.test()
async def go_spacing(dut):
    ratio = 11
    loop, case = await open_loop(dut, "go_spacing", ratio)
    await lock_at(loop, case, ratio, "first lock")
    for phase in PHASES_PS:
        searches = loop.searches
        await RisingEdge(dut.ref_clk)
        await Timer(phase or 1, unit="ps")
        for _ in range(2):
            dut.go.value = 1
            await Timer(BOUNCE_PS, unit="ps")
            dut.go.value = 0
            await Timer(GO_SPACING_PS - BOUNCE_PS, unit="ps")
        await loop.periods(4)
        taken = await settled(loop)
        case.check(taken is not None and loop.searches == searches + 2,
                   f"two gos 40 ns apart at {phase} ps: {loop.searches - searches} searches, settled after {taken}")
    await check_locked_count(loop, case, ratio, "after the spaced gos", 30)
    case.finish()


@cocotb.test()
async def go_bounce(dut):
    loop, case = await open_loop(dut, "go_bounce", 11)
    await lock_at(loop, case, 11, "first lock")
    lost = 0
    for phase in PHASES_PS:
        ratio = bits(dut.n)
        written = 12 if ratio == 11 else 11
        await loop.write(ADDR_RATIO, written)
        searches = loop.searches
        drops = [edge for edge in loop.lock_edges if edge[1] == 0]
        await RisingEdge(dut.ref_clk)
        await Timer(phase or 1, unit="ps")
        for level in (1, 0, 1, 0):
            dut.go.value = level
            await Timer(BOUNCE_PS, unit="ps")
        await loop.periods(4)
        taken = await settled(loop)
        gos = loop.searches - searches
        lost += gos == 0
        expected = written if gos else ratio
        case.check(taken is not None and gos in (0, 2) and bits(dut.n) == expected,
                   f"bounce at {phase} ps: {gos} searches, n {bits(dut.n)} (expect {expected}), settled after {taken}")
        if gos == 0:
            case.check([edge for edge in loop.lock_edges if edge[1] == 0] == drops,
                       f"bounce at {phase} ps: lock held through a lost go")
    dut._log.info("figure go_bounce_lost_phases = %d", lost)
    case.check(0 < lost < len(PHASES_PS), f"the bounce is lost at {lost} of {len(PHASES_PS)} phases")
    await check_locked_count(loop, case, bits(dut.n), "after the bounces", 30)
    case.finish()


@cocotb.test()
async def ratio_refused(dut):
    loop, case = await open_loop(dut, "ratio_refused", 10)
    for value in (19, 8, 0x0112, 0):
        await loop.write(ADDR_STATUS, ERR)
        await loop.write(ADDR_RATIO, value)
        status = await loop.read(ADDR_STATUS)
        case.check(bool(status & ERR), f"ratio write {value:#x} refused with err")
        case.check(await loop.read(ADDR_RATIO) == 10, f"ratio kept at 10 after {value:#x}")
    await lock_at(loop, case, 10, "go after refused writes")
    case.check(bits(dut.n) == 10, f"search at the kept ratio ({bits(dut.n)})")
    await check_locked_count(loop, case, 10, "kept ratio", 30)
    case.finish()


async def reset_check(loop, case, what):
    dut = loop.dut
    await loop.reset()
    outputs = {name: getattr(dut, name).value for name in
               ("cfg_rdata", "run", "track_mode", "band_sel", "fine", "track", "n", "window",
                "count_clear", "out_en", "lock", "mon_flag")}
    unknown = [name for name, value in outputs.items() if not value.is_resolvable]
    case.check(not unknown, f"{what}: outputs known after reset ({unknown})")
    case.check(bits(dut.lock) == 0 and bits(dut.out_en) == 0 and bits(dut.run) == 0
               and bits(dut.track_mode) == 0 and bits(dut.state) == IDLE,
               f"{what}: idle after reset")
    case.check(await loop.read(ADDR_RATIO) == 18 and await loop.read(ADDR_CTRL) == 0,
               f"{what}: registers at their reset values")


@cocotb.test()
async def reset_mid_search(dut):
    loop, case = await open_loop(dut, "reset_mid_search", 17)
    await loop.go()
    await loop.wait_for(lambda: bits(dut.state) == SEARCH and bits(dut.trial) == 4, 40)
    await reset_check(loop, case, "reset in the search")
    await loop.write(ADDR_CTRL, OUT_EN)
    await loop.write(ADDR_RATIO, 17)
    await lock_at(loop, case, 17, "go after the reset")
    await check_locked_count(loop, case, 17, "after the reset", 30)
    case.finish()


@cocotb.test()
async def reset_mid_tracking(dut):
    loop, case = await open_loop(dut, "reset_mid_tracking", 10)
    await lock_at(loop, case, 10, "first lock")
    await loop.periods(17)
    await reset_check(loop, case, "reset in tracking")
    await loop.write(ADDR_CTRL, OUT_EN)
    await loop.write(ADDR_RATIO, 10)
    await lock_at(loop, case, 10, "go after the reset")
    await check_locked_count(loop, case, 10, "after the reset", 30)
    case.finish()


@cocotb.test()
async def stopped_dco_auto_relock(dut):
    ratio = 12
    loop, case = await open_loop(dut, "stopped_dco_auto_relock", ratio, ctrl=OUT_EN | AUTO_RELOCK)
    await lock_at(loop, case, ratio, "first lock")
    await loop.periods(10)
    loop.set_stopped(True)
    flagged = await loop.wait_for(lambda: bits(dut.lock) == 0, 25)
    case.check(flagged is not None and flagged <= 20, f"stopped DCO seen after {flagged} periods (limit 20)")
    failed = await loop.wait_for(lambda: bits(dut.cal_fail) == 1, 120)
    case.check(failed is not None, "cal_fail after the attempts")
    case.check(loop.searches == 4 and loop.search_attempts[1:] == [0, 1, 2],
               f"three attempts after the stop (attempts {loop.search_attempts[1:]})")
    await loop.periods(60)
    case.check(bits(dut.state) == FAIL and loop.searches == 4 and bits(dut.out_en) == 0,
               "stays in cal_fail with the output gated")
    case.finish()


@cocotb.test()
@cocotb.parametrize((("ratio", "factor", "auto_relock"), [(18, 0.55, 0), (18, 0.55, 1), (9, 1.9, 0)]))
async def target_outside_range(dut, ratio, factor, auto_relock):
    table = plants.scaled(plants.typical_table(), factor)
    ctrl = OUT_EN | (AUTO_RELOCK if auto_relock else 0)
    loop, case = await open_loop(dut, f"target_outside_range_{ratio}_{auto_relock}", ratio, table=table, ctrl=ctrl)
    await loop.go()
    failed = await loop.wait_for(lambda: bits(dut.cal_fail) == 1, 100)
    attempts = 3 if auto_relock else 1
    case.check(failed is not None, f"N = {ratio}, DCO scaled {factor}: cal_fail after {failed} periods")
    case.check(loop.searches == attempts, f"{loop.searches} searches (expect {attempts})")
    await loop.periods(20)
    case.check(bits(dut.lock) == 0 and bits(dut.out_en) == 0 and bits(dut.state) == FAIL,
               "lock low, output gated, sequencer stopped")
    case.check(not loop.lock_edges, "lock never rose")
    case.finish()


@cocotb.test()
async def flag_while_locked(dut):
    ratio = 18
    table = plants.typical_table()
    loop, case = await open_loop(dut, "flag_while_locked", ratio, table=table)
    await lock_at(loop, case, ratio, "first lock")
    await loop.periods(40)
    case.check(bits(dut.lock) == 1, "locked before the step")
    loop.step_frequency(0.95)
    flagged = await loop.wait_for(lambda: bits(dut.mon_flag) == 1, 25)
    case.check(flagged is not None and flagged <= 20, f"5 % step flagged after {flagged} periods (limit 20)")
    case.check(loop.same_edge_drops == 1, f"lock fell on the flag's edge ({loop.same_edge_drops})")
    case.check(len([edge for edge in loop.lock_edges if edge[1] == 0]) == 1, "lock fell once")
    case.finish()


@cocotb.test()
@cocotb.parametrize(ratio=[9, 18])
async def locked_windows(dut, ratio):
    loop, case = await open_loop(dut, f"locked_windows_{ratio}", ratio)
    await lock_at(loop, case, ratio, f"cold start N = {ratio}")
    await loop.periods(10)
    reads = await loop.window_counts(3)
    counts = [count for _, count in reads]
    spacings = [later[0] - earlier[0] for earlier, later in zip(reads, reads[1:])]
    error = max((abs(count - 8 * ratio) for count in counts), default=None)
    dut._log.info("figure locked_windows_%d_count_error_max = %s", ratio, error)
    case.check(len(reads) == 3 and spacings == [9, 9], f"three windows read in a row ({spacings})")
    case.check(error is not None and error <= 1, f"N = {ratio}: counts {counts}, expected {8 * ratio} +- 1")
    case.check(not loop.flag_edges and [level for _, level in loop.lock_edges] == [1],
               f"no flag and lock held (lock edges {loop.lock_edges}, flag edges {loop.flag_edges})")
    case.finish()


# With hold the code stands still, so the step is not pulled back by the loop. Step points 0 to 8 are
# the falling edges of one window spacing, the first in the window's first period and the last in
# the period that reads it, and points 9 to 17 the same edges of the next, so that a monitor that
# compares only every other read cannot pass on one parity.
@cocotb.test()
@cocotb.parametrize(ratio=[9, 18], direction=["up", "down"], point=list(range(18)))
async def reference_step_in_window(dut, ratio, direction, point):
    name = f"reference_step_{direction}_{ratio}_at_{point}"
    loop, case = await open_loop(dut, name, ratio)
    await lock_at(loop, case, ratio, f"cold start N = {ratio}")
    await loop.periods(20)
    await loop.write(ADDR_CTRL, OUT_EN | HOLD_BIT)
    dut.cfg_addr.value = ADDR_COUNT

    opened = await loop.window_opens()
    await loop.periods(point)
    case.check(opened is not None and bits(dut.lock) == 1 and not loop.flag_edges,
               f"locked and unflagged before the step (window opened after {opened} periods)")
    held = bits(dut.track)
    loop.step_reference(1.05 if direction == "up" else 1 / 1.05)
    flagged = await loop.wait_for(lambda: bits(dut.mon_flag) == 1, FLAG_LIMIT + 5)
    dut._log.info("figure %s_periods = %s", name, flagged)
    case.check(flagged is not None and flagged <= FLAG_LIMIT,
               f"reference {direction} 5 % at point {point} flagged after {flagged} periods (limit {FLAG_LIMIT})")
    case.check(loop.same_edge_drops == 1, f"lock fell on the flag's edge ({loop.same_edge_drops})")
    case.check(bits(dut.track) == held, f"code held through the step ({held} to {bits(dut.track)})")

    await FallingEdge(dut.ref_clk)
    await Timer(2, unit="ns")
    error = bits(dut.cfg_rdata) - 8 * ratio
    case.check(error < 0 if direction == "up" else error > 0, f"flagged count {error:+d} from 8N")
    case.finish()


# A reset while locked in tracking, 300 ps before and 100 ps after each reference edge, as a 1 ns
# pulse and three periods long. ring_enable sees track_mode 500 ps late here, so a reset just before
# a rising edge leaves the ring running one period longer than the logic can tell.
ENABLE_DELAY_PS = 500
RESET_PLACES_PS = [PERIOD_PS - 300, 100, PERIOD_PS // 2 - 300, PERIOD_PS // 2 + 100]
RESET_CODES = (0xFF, 0, 64)


def codes(dut):
    return bits(dut.band_sel), bits(dut.fine), bits(dut.track)


async def codes_while_running(loop, before):
    """Falling edges on which the ring still ran after the reset, and those with other codes than before."""
    running = changed = 0
    while True:
        await FallingEdge(loop.dut.ref_clk)
        await Timer(1, unit="ns")
        if not (loop.free or bits(loop.dut.track_mode)):
            return running, changed
        running += 1
        changed += codes(loop.dut) != before


@cocotb.test()
@cocotb.parametrize(place_ps=RESET_PLACES_PS, width_ps=[1000, 3 * PERIOD_PS])
async def reset_pulse_in_tracking(dut, place_ps, width_ps):
    ratio = 18
    name = f"reset_pulse_in_tracking_{place_ps}ps_{width_ps}ps"
    plant = plants.factory(plants.typical_table())(ratio)
    loop = Loop(plant, dut, enable_delay_ps=ENABLE_DELAY_PS)
    case = Case(loop, name)
    await loop.begin()
    await loop.write(ADDR_CTRL, OUT_EN)
    await loop.write(ADDR_RATIO, ratio)
    await lock_at(loop, case, ratio, "first lock")
    await loop.periods(10)

    await RisingEdge(dut.ref_clk)
    await Timer(place_ps, unit="ps")
    before = codes(dut)
    dut.rst_n.value = 0
    watcher = cocotb.start_soon(codes_while_running(loop, before))
    await Timer(width_ps, unit="ps")
    dut.rst_n.value = 1
    running, changed = await watcher
    dut._log.info("figure %s_running_periods = %d", name, running)
    case.check(running >= 1, f"the ring ran on for {running} falling edges after the reset")
    case.check(changed == 0, f"codes {before} held while the ring ran ({changed} edges with others)")
    cleared = await loop.wait_for(lambda: codes(dut) == RESET_CODES, 6)
    case.check(cleared is not None, f"codes at their reset values {cleared} periods after the ring stopped")

    # the registers take writes two rising edges after the reset ends
    await loop.periods(3)
    await loop.write(ADDR_CTRL, OUT_EN)
    await loop.write(ADDR_RATIO, ratio)
    await lock_at(loop, case, ratio, "go after the reset")
    await check_locked_count(loop, case, ratio, "after the reset", 30)
    case.finish()


# Steps of the DCO's frequency while locked in the final gear, as a supply droop gives. Lock must fall
# within 16 periods of the phase passing one DCO period, and a 1.2 % step must be recaptured within 60
# periods by the loop itself; the harness counts both checks on every period after the step.
STEPS_PCT = [-4.8, -2.4, -1.2, -0.6, 0.6, 1.2, 2.4, 4.8]
PHASE_LOST = 1 << 15


@cocotb.test()
@cocotb.parametrize(ratio=[9, 18], percent=STEPS_PCT)
async def frequency_step(dut, ratio, percent):
    name = f"frequency_step_{ratio}_{percent:+g}pct"
    loop, case = await open_loop(dut, name, ratio, ctrl=OUT_EN | AUTO_RELOCK)
    await lock_at(loop, case, ratio, f"cold start N = {ratio}")
    final = await loop.wait_for(lambda: bits(dut.gear) == 7, 300)
    case.check(final is not None, f"final gear {final} periods after lock")
    await loop.periods(100)
    case.check(bits(dut.lock) == 1 and bits(dut.gear) == 7, "locked in the final gear before the step")

    searches = loop.searches
    recaptured = abs(percent) == 1.2
    await loop.frequency_step(1 + percent / 100, recaptured)
    await loop.periods(200)
    await Timer(2, unit="ns")

    phase = [entry[0] for entry in loop.step_record]
    table, scale = loop.plant.table, loop.plant.scale
    errors = [table.frequency(word, track) * scale * loop.plant.reference_period / ratio - 1
              for _, _, state, word, track in loop.step_record if state == TRACK]
    over = overshoot(errors, percent)
    gain = table.track_gain[loop.step_record[0][3] >> 7]
    settled = settled_after(phase)
    restarts = sum(1 for before, after in zip(loop.step_record, loop.step_record[1:])
                   if before[2] == TRACK and after[2] == RESTART)
    dut._log.info("figure %s_peak_ps = %.0f", name, peak(phase) * 1e12)
    dut._log.info("figure %s_overshoot_pct = %.2f", name, over * 100)
    dut._log.info("figure %s_overshoot_lsb = %.1f", name, over / gain)
    dut._log.info("figure %s_back_within_60ps_periods = %s", name, settled)
    dut._log.info("figure %s_restarts = %d", name, restarts)
    dut._log.info("figure %s_searches = %d", name, loop.searches - searches)
    case.check(len(loop.step_record) >= 200, f"{len(loop.step_record)} periods judged after the step")

    status = await loop.read(ADDR_STATUS)
    if recaptured:
        case.check(loop.searches == searches and not loop.flag_edges and restarts >= 1,
                   f"recaptured by {restarts} restarts, with {loop.searches - searches} searches and "
                   f"flag edges {loop.flag_edges}")
        case.check(bool(status & PHASE_LOST), f"STATUS shows the lost phase ({status:#06x})")
        await loop.write(ADDR_STATUS, PHASE_LOST)
        case.check(not (await loop.read(ADDR_STATUS)) & PHASE_LOST, "a write of 1 clears phase_lost")
    case.finish()

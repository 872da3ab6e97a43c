"""The model's logic against the RTL in Icarus: the same detector and count inputs give the same registers."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import logic  # noqa: E402
from model.dco import DcoTable  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.plant import Plant  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "dco_table_typical.json"

# Replays one stimulus row per reference period: rst_n and the register write from just after the
# falling edge before it, a go strobe inside it, and fast and count as the model gave them to the
# falling edge. Prints the registers after every falling edge, with the word that band_sel and fine
# apply (band_sel is a thermometer code).
BENCH = r"""
`timescale 1ns/1ps
module replay_tb;
    logic ref_clk = 1'b0, rst_n = 1'b0, go = 1'b0, cfg_we = 1'b0, fast = 1'b0;
    logic [2:0] cfg_addr = 3'd0;
    logic [15:0] cfg_wdata = 16'd0;
    logic [8:0] count = 9'd0;
    logic [15:0] cfg_rdata;
    logic run, track_mode, window, count_clear, out_en, lock, mon_flag;
    logic [7:0] band_sel;
    logic [6:0] fine, track;
    logic [4:0] n;
    tulvane_ctrl dut (.*);

    always #10 ref_clk = ~ref_clk;

    integer file, rows, k, row_fast, row_count, row_go, row_we, row_addr, row_data, row_reset, code;
    initial begin
        file = $fopen("stimulus.txt", "r");
        code = $fscanf(file, "%d\n", rows);
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #1;
        for (k = 0; k < rows; k++) begin
            code = $fscanf(file, "%d %d %d %d %d %d %d\n", row_fast, row_count, row_go, row_we, row_addr, row_data,
                           row_reset);
            rst_n = !row_reset[0];
            cfg_we = row_we[0];
            cfg_addr = row_addr[2:0];
            cfg_wdata = row_data[15:0];
            @(posedge ref_clk);
            #1;
            cfg_we = 1'b0;
            fast = row_fast[0];
            count = row_count[8:0];
            if (row_go > 0)
                fork
                    begin
                        #(row_go / 100.0 - 1);
                        go = 1'b1;
                        #2 go = 1'b0;
                    end
                join_none
            @(negedge ref_clk);
            #1;
            $display("ROW %0d %0d %0d %0d %0d %0d %0d %0d %0d", k, dut.state, (8 - $countones(band_sel)) * 128 + fine,
                     track, dut.gear, lock, mon_flag, dut.cal_fail, out_en);
        end
        $finish;
    end
endmodule
"""


def drive(loop, period, writes, gos, reference_delay=0.0, in_reset=False):
    """One period of a scenario: its register write and go, the step, and the row that the RTL replays."""
    address, data = writes.get(period, (0, 0))
    if period in writes:
        loop.logic.write(address, data)
    if period in gos:
        loop.go(at=gos[period] / 20.0)
    loop.step(reference_delay)
    return (int(loop.trace["fast"][-1]), loop.trace["count"][-1], gos.get(period, 0.0),
            int(period in writes), address, data, int(in_reset))


def scenario(table, jitter_ps=0.0):
    """A model run through cold start, a phase step, relock, warm starts, hold, a frequency step and a stopped DCO.

    Returns the loop and one row per period: fast, count, go (ns after the rising edge, or 0) and the
    register write of that period's rising edge.
    """
    loop = Loop(Plant(table, 18, -26e-12, jitter_ps=jitter_ps, seed=5))
    writes = {3: (logic.CTRL, 0b0001), 4: (logic.RATIO, 18), 5: (logic.THRESHOLD, 3)}
    gos = {8: 5.0}

    def plan(period, address, data):
        writes[period] = (address, data)

    plan(80, logic.RATIO, 9)
    gos[82] = 13.0
    plan(140, logic.RATIO, 18)
    plan(141, logic.CTRL, 0b0011)
    gos[142] = 7.0
    # warm start from tracking with the word found, then a stale one that falls back to a search
    gos[230] = 3.0
    # hold and a 5 % step without auto-relock: the flag stands until the timeout ends in cal_fail
    plan(330, logic.CTRL, 0b1001)
    # hold stays written through the next search, which must clear it
    plan(420, logic.CTRL, 0b1011)
    gos[425] = 9.0
    rows = []
    for period in range(560):
        if period == 200:
            plan(period, logic.WARM_WORD, loop.logic.code_word)
        if period == 205:
            plan(period, logic.CTRL, 0b0111)
        if period == 260:
            plan(period, logic.WARM_WORD, loop.logic.code_word + 30)
            gos[262] = 17.0
        if period == 340:
            loop.plant.scale = 1.05
        if period == 421:
            loop.plant.scale = 1.0
        if period == 480:
            loop.plant.stopped = True
        # 150 ps reference steps in gear 3 or 4 at N = 18, long enough to step the gear back up, and
        # through the acquisition at N = 9
        rows.append(drive(loop, period, writes, gos, 150e-12 if 60 <= period < 80 or 110 <= period < 140 else 0.0))
    return loop, rows


def final_gear_step(table):
    """A cold start at N = 18, left to reach the final gear, then a 150 ps reference step."""
    loop = Loop(Plant(table, 18, -26e-12))
    writes = {3: (logic.CTRL, 0b0001), 4: (logic.RATIO, 18)}
    rows = [drive(loop, period, writes, {8: 5.0}, 150e-12 if period >= 330 else 0.0) for period in range(420)]
    return loop, rows


# resets while tracking, one period and three long, each from just after a falling edge
RESETS = {100: 1, 200: 3}


def resets_in_tracking(table):
    """A cold start at N = 18, then the resets of RESETS, each followed by the writes and a go."""
    loop = Loop(Plant(table, 18, -26e-12))
    writes = {3: (logic.CTRL, 0b0001), 4: (logic.RATIO, 18)}
    gos = {8: 5.0}
    for start, length in RESETS.items():
        writes[start + length + 3] = (logic.CTRL, 0b0001)
        writes[start + length + 4] = (logic.RATIO, 18)
        gos[start + length + 8] = 5.0
    rows = []
    for period in range(300):
        in_reset = any(start <= period < start + length for start, length in RESETS.items())
        if in_reset and loop.logic.rst_n:
            loop.logic.reset()
        elif not in_reset and not loop.logic.rst_n:
            loop.logic.release()
        rows.append(drive(loop, period, writes, gos, in_reset=in_reset))
    return loop, rows


def ratio_without_go(table):
    """Locked at N = 9 with auto-relock, RATIO 18 written without a go, a 5 % step, and a go later on."""
    loop = Loop(Plant(table, 9, -26e-12))
    writes = {3: (logic.CTRL, 0b0011), 4: (logic.RATIO, 9), 100: (logic.RATIO, 18)}
    gos = {8: 5.0, 260: 5.0}
    rows, ratios = [], []
    for period in range(360):
        if period == 110:
            loop.plant.scale = 1.05
        rows.append(drive(loop, period, writes, gos))
        ratios.append(loop.logic.n)
    return loop, rows, ratios


def frequency_steps(table):
    """Locked at N = 18 in the final gear, the DCO 1.2 % slow and later back, then a 5 % step with auto-relock."""
    loop = Loop(Plant(table, 18, -26e-12))
    writes = {3: (logic.CTRL, 0b0011), 4: (logic.RATIO, 18), 400: (logic.STATUS, 0x8000)}
    rows = []
    for period in range(620):
        scale = {250: 0.988, 330: 1.0, 480: 1.05}.get(period)
        if scale is not None:
            loop.plant.scale = scale
        rows.append(drive(loop, period, writes, {8: 5.0}))
    return loop, rows


def steps_after_lock(table, scale=1.0, delay=0.0, after=0, step_scale=1.0, periods=200):
    """A cold start at N = 18 with the DCO at scale, then from `after` periods past lock the reference late by
    delay and the DCO at step_scale of the table."""
    loop = Loop(Plant(table, 18, -26e-12))
    loop.plant.scale = scale
    writes = {3: (logic.CTRL, 0b0001), 4: (logic.RATIO, 18)}
    rows, lock_at = [], None
    for period in range(periods):
        stepped = lock_at is not None and period >= lock_at + after
        if stepped and period == lock_at + after:
            loop.plant.scale = step_scale
        rows.append(drive(loop, period, writes, {8: 5.0}, delay if stepped else 0.0))
        if lock_at is None and loop.logic.lock:
            lock_at = period
    return loop, rows


def replay_in_rtl(tmp_path, loop, rows):
    """The rows through the RTL; asserts that it gives the model's registers after every falling edge."""
    trace = loop.arrays()
    (tmp_path / "replay_tb.sv").write_text(BENCH)
    with open(tmp_path / "stimulus.txt", "w") as handle:
        handle.write(f"{len(rows)}\n")
        for fast, count, go, write, address, data, reset in rows:
            handle.write(f"{fast} {count} {int(round(go * 100))} {write} {address} {data} {reset}\n")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "replay_tb", "-o", "replay.vvp", "replay_tb.sv", *sources],
                   cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "replay.vvp"], cwd=tmp_path, check=True, capture_output=True,
                            text=True)
    rtl = np.array([[int(value) for value in line.split()[1:]] for line in result.stdout.splitlines()
                    if line.startswith("ROW ")])
    assert rtl.shape == (len(rows), 9)

    model = np.column_stack([trace["period"], trace["state"], trace["word"], trace["track"], trace["gear"],
                             trace["lock"], trace["mon_flag"], trace["cal_fail"], trace["out_en"]]).astype(int)
    differ = np.flatnonzero(np.any(model != rtl, axis=1))
    assert differ.size == 0, f"first difference at period {differ[0]}: model {model[differ[0]]}, rtl {rtl[differ[0]]}"


@pytest.mark.parametrize("jitter_ps", [0.0, 3.0])
def test_logic_matches_rtl(tmp_path, jitter_ps):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed and missing"
    loop, rows = scenario(DcoTable.load(TABLE), jitter_ps)
    trace = loop.arrays()
    states = set(trace["state"].tolist())
    assert {logic.SEARCH, logic.TRACK, logic.WARM, logic.HOLD, logic.FAIL} <= states
    assert trace["lock"].any() and trace["mon_flag"].any() and trace["cal_fail"].any()
    tracking = (trace["state"][1:] == logic.TRACK) & (trace["state"][:-1] == logic.TRACK)
    assert np.any(tracking & (np.diff(trace["gear"]) < 0)), "no gear stepped back up while tracking"
    replay_in_rtl(tmp_path, loop, rows)


def test_final_gear_steps_up_as_in_rtl(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed and missing"
    loop, rows = final_gear_step(DcoTable.load(TABLE))
    gear = loop.arrays()["gear"]
    assert np.all(gear[300:330] == logic.GEARS - 1), "the loop is not in its final gear before the step"
    assert np.any(gear[330:] == logic.GEARS - 2), "the final gear never stepped up after the step"
    replay_in_rtl(tmp_path, loop, rows)


def test_written_ratio_waits_for_go_as_in_rtl(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed and missing"
    loop, rows, ratios = ratio_without_go(DcoTable.load(TABLE))
    state = loop.arrays()["state"]
    retries = np.flatnonzero((state[1:] == logic.HOLD) & (state[:-1] == logic.TRACK)) + 1
    assert retries.size and 110 < retries[0] < 260, "no retry after the step"
    assert set(ratios[100:260]) == {9} and ratios[-1] == 18
    assert loop.logic.lock


def test_codes_held_through_a_reset_as_in_rtl(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed and missing"
    loop, rows = resets_in_tracking(DcoTable.load(TABLE))
    trace = loop.arrays()
    for start in RESETS:
        # the ring runs until the second rising edge of the reset, and the codes change a period later
        before = (trace["word"][start - 1], trace["track"][start - 1])
        assert trace["state"][start - 1] == logic.TRACK and trace["lock"][start - 1]
        assert trace["state"][start] == logic.IDLE
        held = [(trace["word"][row], trace["track"][row]) for row in (start, start + 1)]
        assert held == [before, before], f"codes {held} after the reset at {start}, {before} before"
        assert (trace["word"][start + 2], trace["track"][start + 2]) == (0, 64)
        assert before != (0, 64)
    assert trace["lock"][-1], "no lock after the last reset"
    replay_in_rtl(tmp_path, loop, rows)


def test_slip_restarts_the_ring_as_in_rtl(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed and missing"
    loop, rows = frequency_steps(DcoTable.load(TABLE))
    trace = loop.arrays()
    state, lock, out_en = trace["state"], trace["lock"], trace["out_en"]
    assert np.all(trace["gear"][230:250] == logic.GEARS - 1), "the loop is not in its final gear before the step"
    restarts = np.flatnonzero((state[1:] == logic.RESTART) & (state[:-1] == logic.TRACK)) + 1
    assert restarts.size >= 2 and 250 < restarts[0] < 280 and 330 < restarts[1] < 360, restarts
    # each restart drops lock and closes the gate while the ring stops, and the gate opens again before lock
    for restart in restarts[:2]:
        assert lock[restart - 1] and not lock[restart] and not out_en[restart]
        assert out_en[restart + 3] and not lock[restart + 3]
        assert lock[restart + 60]
    assert not np.any(state[250:480] == logic.SEARCH), "a 1.2 % step needs no search"
    assert np.any(state[480:] == logic.SEARCH) and lock[-1], "the 5 % step relocks by a search"
    replay_in_rtl(tmp_path, loop, rows)


def lock_events(trace):
    """Periods where lock fell in tracking (a release) and where the ring restarted."""
    state, lock = trace["state"], trace["lock"]
    releases = np.flatnonzero(lock[:-1] & ~lock[1:] & (state[1:] == logic.TRACK)) + 1
    restarts = np.flatnonzero((state[1:] == logic.RESTART) & (state[:-1] == logic.TRACK)) + 1
    return releases, restarts


def test_release_keeps_the_ring_running_as_in_rtl(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed and missing"
    # the table 0.1 % off and a 100 ps reference step four periods into lock: the lock gear's integral
    # ends a few LSB off and its run of LOST_RUN releases lock
    loop, rows = steps_after_lock(DcoTable.load(TABLE), scale=1.001, delay=100e-12, after=4, step_scale=1.001)
    trace = loop.arrays()
    releases, restarts = lock_events(trace)
    assert releases.size == 1 and restarts.size == 0, (releases, restarts)
    release = releases[0]
    assert trace["gear"][release] == 1 and trace["out_en"][release - 1:release + 30].all()
    assert trace["lock"][release + 1:].any() and trace["lock"][-1]
    assert loop.logic.phase_lost
    replay_in_rtl(tmp_path, loop, rows)


def test_frequency_step_in_the_lock_gear_releases_then_slips_as_in_rtl(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed and missing"
    loop, rows = steps_after_lock(DcoTable.load(TABLE), after=2, step_scale=0.988)
    trace = loop.arrays()
    releases, restarts = lock_events(trace)
    assert releases.size == 1 and restarts.size == 1, (releases, restarts)
    assert trace["gear"][releases[0] - 1] == logic.LOCK_GEAR
    assert restarts[0] == releases[0] + logic.RECAPTURE_RUN
    assert trace["out_en"][releases[0]:restarts[0]].all() and not trace["out_en"][restarts[0]]
    assert trace["lock"][-1]
    replay_in_rtl(tmp_path, loop, rows)

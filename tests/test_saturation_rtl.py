"""A saturated tracking code in the model's logic against the RTL in Icarus."""

import shutil

import numpy as np
import pytest

from test_model_rtl import TABLE, drive, replay_in_rtl

from model import logic
from model.dco import DcoTable
from model.loop import Loop
from model.plant import Plant


# A step that the code cannot follow slips (DR46) long before the code gets to its end, so the DCO
# drifts by 0.002 % a period instead, which the loop follows in lock. At 0.003 % a period it slips
# on the way.
DRIFT_START = 120
DRIFT = 2e-5
PERIODS = 2600


def saturating_drift(table, ctrl):
    """Locked at N = 18 with the monitor blind (threshold 200), then a drift of the DCO that takes the code to 127."""
    loop = Loop(Plant(table, 18, -26e-12))
    writes = {3: (logic.CTRL, ctrl), 4: (logic.RATIO, 18), 5: (logic.THRESHOLD, 200)}
    rows = []
    for period in range(PERIODS):
        if period >= DRIFT_START:
            loop.plant.scale = 1 + (period - DRIFT_START) * DRIFT
        rows.append(drive(loop, period, writes, {8: 5.0}))
    return loop, rows


@pytest.mark.parametrize("ctrl", [0b0001, 0b0011])
def test_saturated_code_drops_lock_as_in_rtl(tmp_path, ctrl):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed and missing"
    loop, rows = saturating_drift(DcoTable.load(TABLE), ctrl)
    trace = loop.arrays()
    ends = np.flatnonzero((trace["state"][:-1] == logic.TRACK) & np.isin(trace["track"][:-1], (0, 127))
                          & (trace["lock"][:-1] == 1))
    assert ends.size, "the code never reached an end while locked"

    # the code registered at an end drops lock on the next falling edge
    first = ends[0]
    assert trace["lock"][first + 1] == 0
    assert not trace["mon_flag"][: first + 2].any()
    assert not np.any(trace["state"][: first + 2] == logic.RESTART), "the loop slipped before the code's end"
    assert first + 100 < PERIODS
    replay_in_rtl(tmp_path, loop, rows)

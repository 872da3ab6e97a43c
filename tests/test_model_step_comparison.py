import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

PERIOD = 20e-9
VDD = 1.2


def detector_wave(levels, first=25e-9, change=4e-9):
    """fast as the detector drives it: level k from `change` after decision k, decisions a period apart."""
    time = np.arange(0, first + PERIOD * (len(levels) + 1), 50e-12)
    fast = np.zeros_like(time)
    for index, level in enumerate(levels):
        fast[time >= first + index * PERIOD + change] = level * VDD
    decisions = first + PERIOD * np.arange(len(levels))
    return time, fast, decisions


# detector decisions

def test_decisions_are_read_just_before_the_falling_edge():
    levels = [1, 0, 0, 1, 1, 0]
    time, fast, decisions = detector_wave(levels)
    falling = decisions + 9.5e-9
    read, taken = loop.detector_decisions(time, fast, falling, decisions, VDD)
    assert read.tolist() == [bool(level) for level in levels]
    assert np.allclose(taken, falling)


def test_decisions_ignore_a_change_after_the_falling_edge():
    levels = [1, 0, 1, 0]
    time, fast, decisions = detector_wave(levels, change=9.8e-9)
    read, _ = loop.detector_decisions(time, fast, decisions + 9.5e-9, decisions, VDD)
    assert read.tolist() == [False, True, False, True]


@pytest.mark.parametrize("missing", [3, 1])
def test_decisions_without_their_falling_edges_fail(missing):
    time, fast, decisions = detector_wave([1, 0, 1, 0])
    falling = np.delete(decisions + 9.5e-9, missing)
    with pytest.raises(ValueError):
        loop.detector_decisions(time, fast, falling, decisions, VDD)

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from reset_in_tracking import pulse_widths  # noqa: E402

VDD = 1.2


def square(period, high, cycles, first=0.25e-9, edge=30e-12, step=2e-12):
    """Trapezoid whose mid-supply crossings are first + k period (rise) and + high (fall)."""
    rises = first + period * np.arange(cycles)
    corners = np.stack([rises - edge / 2, rises + edge / 2, rises + high - edge / 2, rises + high + edge / 2], axis=1)
    time = np.arange(0, first + cycles * period, step)
    return time, np.interp(time, corners.ravel(), np.tile([0, VDD, VDD, 0], cycles))


def test_pulse_widths_known_answer():
    time, value = square(1e-9, 0.4e-9, cycles=6)
    rising = measure.crossings(time, value, VDD / 2, "rise")
    falling = measure.crossings(time, value, VDD / 2, "fall")
    high, low = pulse_widths(rising, falling)
    assert high.size == 6 and low.size == 5
    assert np.allclose(high, 0.4e-9, atol=0.1e-12)
    assert np.allclose(low, 0.6e-9, atol=0.1e-12)


def test_pulse_widths_runt_is_short():
    rising = np.array([1.0, 2.0, 2.3]) * 1e-9
    falling = np.array([1.5, 2.1, 2.8]) * 1e-9
    high, low = pulse_widths(rising, falling)
    assert high.min() == pytest.approx(0.1e-9)
    assert low.min() == pytest.approx(0.2e-9)


def test_pulse_widths_swapped_edges_swap_high_and_low():
    time, value = square(1e-9, 0.3e-9, cycles=4)
    rising = measure.crossings(time, value, VDD / 2, "rise")
    falling = measure.crossings(time, value, VDD / 2, "fall")
    high, low = pulse_widths(rising, falling)
    swapped_high, swapped_low = pulse_widths(falling, rising)
    assert np.allclose(swapped_high, low) and np.allclose(swapped_low, high)
    assert np.all(swapped_high > 0.6e-9) and np.all(high < 0.4e-9)


@pytest.mark.parametrize("rising, falling", [
    ([1e-9, 2e-9], [3e-9]),                 # two rises in a row
    ([1e-9, np.nan], [1.5e-9]),
    ([1e-9], [1e-9]),                       # rise and fall at one time
    ([[1e-9]], [2e-9]),
])
def test_pulse_widths_rejects_garbled_crossings(rising, falling):
    with pytest.raises(ValueError):
        pulse_widths(rising, falling)

"""DCO tables and plants of the logic bench, from the loop model."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
if str(ROOT / "benches") not in sys.path:
    sys.path.append(str(ROOT / "benches"))

from dco_core_tune import band_of_select, band_select  # noqa: E402,F401
from model.dco import DcoTable  # noqa: E402
from model.figures import JitteredPlant, residual_scale  # noqa: E402
from model.plant import dco_edges  # noqa: E402,F401

TABLE = ROOT / "tests" / "cases" / "logic_dco_typical.json"


def typical_table():
    return DcoTable.load(TABLE)


def scaled(table, factor):
    return table.scaled(factor)


def factory(table, restart_error=0.0, jitter_ps=0.0, seed=1, offset=0.0, reference_jitter_ps=0.0):
    """Plants with the DCO's own jitter_ps, a detector offset and white reference jitter, all seeded."""
    return lambda ratio: JitteredPlant(table, ratio, restart_error, reference_jitter_ps * 1e-12, seed,
                                       offset=offset, jitter_ps=jitter_ps, seed=seed)


def with_residual(table, ratio, restart_error, offset, place):
    """The table scaled so that the search for ratio ends `place` of a fine step above the target it aims at."""
    return table.scaled(residual_scale(table, ratio, restart_error - offset, place))


def word_for(table, frequency_hz):
    """Search word whose frequency at mid-scale tracking is nearest frequency_hz."""
    return int(abs(table.word_frequencies() - frequency_hz).argmin())

"""DCO tables and plants of the logic bench, from the loop model."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.dco import DcoTable  # noqa: E402
from model.plant import Plant, dco_edges  # noqa: E402,F401

TABLE = ROOT / "tests" / "cases" / "logic_dco_typical.json"


def typical_table():
    return DcoTable.load(TABLE)


def scaled(table, factor):
    return table.scaled(factor)


def factory(table, restart_error=0.0, jitter_ps=0.0, seed=1):
    return lambda ratio: Plant(table, ratio, restart_error, jitter_ps=jitter_ps, seed=seed)


def word_for(table, frequency_hz):
    """Search word whose frequency at mid-scale tracking is nearest frequency_hz."""
    return int(abs(table.word_frequencies() - frequency_hz).argmin())

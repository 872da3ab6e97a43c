import json
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_table  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "cpu_table.py"


def test_finds_nested_figures_and_skips_rates():
    report = {"figures": {"coldstart.cpu_seconds": {"typ": 960.0},
                          "coldstart.cpu_seconds_per_reference_period": {"typ": 21.8},
                          "loop.cpu_seconds": {"typ": 1400.0, "slow": 1700.0}}}
    rows = dict(cpu_table.cpu_figures(report))
    assert rows[("figures", "coldstart.cpu_seconds", "typ")] == 960.0
    assert rows[("figures", "loop.cpu_seconds", "slow")] == 1700.0
    assert len(rows) == 3


def test_totals_by_bench(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"loop.cpu_seconds": {"a": 60.0, "b": 120.0},
                                            "model.cpu_seconds": {"a": 30.0}}}))
    text = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True, check=True).stdout
    assert "total loop: 180 s (3.0 min)" in text
    assert "total model: 30 s (0.5 min)" in text
    assert "3.5 CPU-minutes" in text


@pytest.mark.parametrize("content", [None, "{not json", json.dumps({"figures": {}})])
def test_missing_garbled_or_empty_report_fails(tmp_path, content):
    path = tmp_path / "report.json"
    if content is not None:
        path.write_text(content)
    assert subprocess.run([sys.executable, SCRIPT, path], capture_output=True).returncode != 0

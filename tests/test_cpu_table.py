import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_table  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "cpu_table.py"


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_takes_the_bench_total_not_its_parts():
    text = "deck_cpu_seconds = 900\nlocked_cpu_seconds = 50\ncpu_seconds = 960.5\n"
    assert cpu_table.run_cpu(text) == 960.5
    assert cpu_table.run_cpu("cpu_seconds = 10\ncpu_seconds = 20\n") == 20
    assert cpu_table.run_cpu("cpu_seconds: 10\n") is None


def test_groups_spec_and_fault_runs(tmp_path):
    write_log(tmp_path / "spec" / "loop" / "typ", "cpu_seconds = 60\n")
    write_log(tmp_path / "spec" / "loop" / "slow", "cpu_seconds = 120\n")
    write_log(tmp_path / "faults" / "swap" / "run" / "spec" / "model" / "typ", "cpu_seconds = 30\n")
    rows = cpu_table.bench_runs(tmp_path)
    assert ("spec", "loop", "slow", 120.0) in rows
    assert ("fault swap", "model", "typ", 30.0) in rows
    text = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True, check=True).stdout
    assert "total spec loop: 3.0 CPU-minutes" in text
    assert "total fault swap model: 0.5 CPU-minutes" in text
    assert "total of all bench runs: 3.5 CPU-minutes" in text


def test_missing_folder_or_no_run_fails(tmp_path):
    assert subprocess.run([sys.executable, SCRIPT, tmp_path / "absent"], capture_output=True).returncode != 0
    assert subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True).returncode != 0

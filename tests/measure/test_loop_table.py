# -----------------------------------------------------------------------------
# test_loop_table.py  tests of the loop crossover table
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import loop_table  # noqa: E402


def make_run(root, logs):
    for bench in loop_table.BENCHES:
        (root / "spec" / bench).mkdir(parents=True, exist_ok=True)
    for (bench, point), text in logs.items():
        folder = root / "spec" / bench / point
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)


def test_table_values_in_their_columns(tmp_path):
    make_run(tmp_path, {
        ("loop", "tt_iload_1m"): "pm_deg = 61.5\ncrossover_hz = 2.5e6\n",
        ("inner", "tt_iload_1m"): "pm_deg = 48\ncrossover_hz = 7.25e7\n",
        ("tracking", "tt_iload_1m"): "pm_deg = 180\ncrossover_hz = 0\n",
    })
    out = tmp_path / "loops.md"
    loop_table.main([str(tmp_path), str(out)])
    row = next(line for line in out.read_text().splitlines() if line.startswith("| tt | 1mA"))
    assert row == "| tt | 1mA | 2.5 MHz, 62 deg | 72.5 MHz, 48 deg | not run | no crossover |"


def test_log_without_figures_fails(tmp_path):
    make_run(tmp_path, {("loop", "tt_iload_1m"): "pm_deg = 61.5\ncrossover = garbled\n"})
    with pytest.raises(SystemExit):
        loop_table.main([str(tmp_path), str(tmp_path / "loops.md")])


def test_missing_bench_fails(tmp_path):
    make_run(tmp_path, {})
    (tmp_path / "spec" / "fvf").rmdir()
    with pytest.raises(SystemExit):
        loop_table.main([str(tmp_path), str(tmp_path / "loops.md")])


def test_zero_load_row(tmp_path):
    make_run(tmp_path, {("loop", "ss_cold_iload_0"): "pm_deg = 70.2\ncrossover_hz = 6.8e5\n"})
    out = tmp_path / "loops.md"
    loop_table.main([str(tmp_path), str(out)])
    row = next(line for line in out.read_text().splitlines() if line.startswith("| ss_cold | 0 A"))
    assert row == "| ss_cold | 0 A | 0.68 MHz, 70 deg | not run | not run | not run |"

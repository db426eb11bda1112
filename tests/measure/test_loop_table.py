# -----------------------------------------------------------------------------
# test_loop_table.py  tests of the loop crossover and pole tables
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


def test_view_follows_the_run_folder(tmp_path):
    make_run(tmp_path, {("loop", "tt_iload_1m"): "pm_deg = 61.5\ncrossover_hz = 2.5e6\n"})
    out = tmp_path / "loops.md"
    loop_table.main([str(tmp_path), str(out)])
    assert "come from the schematic, from" in out.read_text()
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "ldo_core.spice").write_text(".subckt ldo_core\n.ends\n")
    loop_table.main([str(tmp_path), str(out)])
    assert "come from the schematic with the drawn core extracted, from" in out.read_text()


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


# -----------------------------------------------------------------------------
# Zero and poles against the crossover
# -----------------------------------------------------------------------------

POLES_LOG = "f_z_hz = 2.5e5\nf_det_hz = 2e7\nk_det = 0.9\nf_mirror_hz = 4e7\nf_fb_hz = 1.3e7\nf_out_hz = 2.4e4\n"


def pole_row(out, corner, load):
    return next(line for line in out.read_text().splitlines() if line.startswith(f"| {corner} | {load} | ")
                and line.count("|") == 11)


def test_pole_row_in_its_columns_with_ratios(tmp_path):
    make_run(tmp_path, {
        ("loop", "tt_iload_100u"): "pm_deg = 70\ncrossover_hz = 2.5e6\n",
        ("inner", "tt_iload_100u"): "pm_deg = 60\ncrossover_hz = 1.5e7\n",
        ("poles", "tt_iload_100u"): POLES_LOG,
    })
    out = tmp_path / "loops.md"
    loop_table.main([str(tmp_path), str(out)])
    assert pole_row(out, "tt", "100uA") == (
        "| tt | 100uA | 2.5 MHz | 0.25 MHz (0.1) | 20 MHz (8) | 40 MHz (16) | 13 MHz (5.2) "
        "| 0.024 MHz (0.0096) | 15 MHz (6) | not run |")
    assert pole_row(out, "ff_hot", "10mA") == (
        "| ff_hot | 10mA | not run | not run | not run | not run | not run | not run | not run | not run |")


def test_poles_without_crossover_have_no_ratio(tmp_path):
    make_run(tmp_path, {
        ("loop", "ss_cold_iload_10m"): "pm_deg = 180\ncrossover_hz = 0\n",
        ("poles", "ss_cold_iload_10m"): POLES_LOG,
    })
    out = tmp_path / "loops.md"
    loop_table.main([str(tmp_path), str(out)])
    assert pole_row(out, "ss_cold", "10mA") == (
        "| ss_cold | 10mA | no crossover | 0.25 MHz | 20 MHz | 40 MHz | 13 MHz | 0.024 MHz | not run | not run |")


@pytest.mark.parametrize("log", [
    POLES_LOG.replace("f_fb_hz = 1.3e7\n", ""),
    POLES_LOG.replace("f_z_hz = 2.5e5", "f_z_hz = 0"),
    POLES_LOG.replace("f_out_hz = 2.4e4", "f_out_hz = garbled"),
])
def test_poles_log_without_a_figure_fails(tmp_path, log):
    make_run(tmp_path, {("loop", "tt_iload_10m"): "pm_deg = 80\ncrossover_hz = 4e7\n",
                        ("poles", "tt_iload_10m"): log})
    with pytest.raises(SystemExit):
        loop_table.main([str(tmp_path), str(tmp_path / "loops.md")])


def test_missing_poles_bench_fails(tmp_path):
    make_run(tmp_path, {})
    (tmp_path / "spec" / "poles").rmdir()
    with pytest.raises(SystemExit):
        loop_table.main([str(tmp_path), str(tmp_path / "loops.md")])

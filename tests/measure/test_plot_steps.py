# -----------------------------------------------------------------------------
# test_plot_steps.py  tests of the waves reader and plots
# -----------------------------------------------------------------------------
import math
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import plot_steps  # noqa: E402

SIGNALS = {"vout": 1.2, "x": 0.8, "y": 0.6, "f": 0.4}


def wave_rows(start, stop, count):
    """Time and a distinct known value of each signal on each row."""
    rows = []
    for index in range(count):
        time = start + (stop - start) * index / (count - 1)
        rows.append([time] + [level + 0.01 * math.sin(1e6 * time) * (column + 1)
                              for column, level in enumerate(SIGNALS.values())])
    return rows


def write_pairs(path, rows):
    """wrdata's own layout: a time column before each vector."""
    path.write_text("".join(
        " " + "  ".join(f"{row[0]:.8e}  {value:.8e}" for value in row[1:]) + " \n" for row in rows))


def write_single(path, rows):
    """wrdata's layout under wr_singlescale: one time column."""
    path.write_text("".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in rows))


def make_run(root, corners, bench_files=("loadstep", "startup")):
    """A signoff run folder with the waves and decks of both benches at each corner."""
    for corner in corners:
        if "loadstep" in bench_files:
            folder = root / "spec" / "loadstep" / f"{corner}_vdd_1.5"
            folder.mkdir(parents=True)
            write_pairs(folder / "loadstep_waves.txt", wave_rows(20e-6, 78e-6, 600))
            (folder / "run.sp").write_text("* run\n.param i_low=0.1m i_high=10m i_off=0\n"
                                           ".param t_first=30u t_hold=12u t_edge=100n\n")
        if "startup" in bench_files:
            folder = root / "spec" / "startup" / f"{corner}_rload_12k"
            folder.mkdir(parents=True)
            write_pairs(folder / "startup_waves.txt", wave_rows(0, 45e-6, 450))
            (folder / "run.sp").write_text("* run\n.param rload=12k\n.param t_vin=0 t_en=5u t_stop=45u\n"
                                           ".param t_ref   = {max(t_en, t_vin + 0.1u)}\n")
    return root


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("writer", [write_pairs, write_single])
def test_known_columns(tmp_path, writer):
    rows = wave_rows(0, 10e-6, 11)
    writer(tmp_path / "waves.txt", rows)
    waves = plot_steps.read_waves(tmp_path / "waves.txt")
    assert waves["time"] == pytest.approx([row[0] for row in rows], rel=1e-7)
    for column, name in enumerate(SIGNALS, 1):
        assert waves[name] == pytest.approx([row[column] for row in rows], rel=1e-7)
    assert waves["y"][5] == pytest.approx(0.6 + 0.03 * math.sin(5.0), rel=1e-7)


@pytest.mark.parametrize("garble", ["word", "short_row", "time_columns", "backwards", "nan", "empty", "one_row"])
def test_garbled_waves_fail(tmp_path, garble):
    rows = wave_rows(0, 10e-6, 11)
    path = tmp_path / "waves.txt"
    write_pairs(path, rows)
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[4] = lines[4].replace("e-01", "e-O1", 1)
    elif garble == "short_row":
        lines[4] = " ".join(lines[4].split()[:-2])
    elif garble == "time_columns":
        words = lines[4].split()
        words[2] = "9.9e-06"
        lines[4] = " ".join(words)
    elif garble == "backwards":
        lines[3], lines[4] = lines[4], lines[3]
    elif garble == "nan":
        lines[4] = lines[4].replace(lines[4].split()[3], "nan")
    elif garble == "empty":
        lines = []
    elif garble == "one_row":
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_steps.WavesError):
        plot_steps.read_waves(path)


def test_three_vectors_fail(tmp_path):
    path = tmp_path / "waves.txt"
    write_pairs(path, [row[:4] for row in wave_rows(0, 10e-6, 11)])
    with pytest.raises(plot_steps.WavesError, match="columns"):
        plot_steps.read_waves(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(plot_steps.WavesError, match="missing"):
        plot_steps.read_waves(tmp_path / "waves.txt")


def test_deck_params(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param t_vin=0 t_en=5u t_stop=45u\n.param t_ref = {max(t_en, 1u)}\n.PARAM big=2meg\n")
    assert plot_steps.deck_params(deck, ["t_en", "t_vin", "big"]) == \
        pytest.approx({"t_en": 5e-6, "t_vin": 0.0, "big": 2e6})
    with pytest.raises(plot_steps.WavesError, match="t_ref"):
        plot_steps.deck_params(deck, ["t_ref"])


# -----------------------------------------------------------------------------
# Plots from a run folder
# -----------------------------------------------------------------------------

def test_plots_of_three_corners(tmp_path):
    run = make_run(tmp_path / "devcoreldo", ["ff_hot", "tt", "ss_cold"])
    plot_steps.main([str(run), str(tmp_path / "doc")])
    for name in ["loadstep", "startup"]:
        assert png_size(tmp_path / "doc" / f"{name}.png") == (900, 700)

    figure = plot_steps.loadstep_figure(run)
    texts = " ".join(text.get_text() for text in figure.texts)
    assert "devcoreldo" in texts and "tt, ss_cold, ff_hot" in texts
    assert [axis.get_title() for axis in figure.axes[:3]] == ["tt", "ss_cold", "ff_hot"]
    rise = figure.axes[0].lines[0].get_xdata()
    assert min(rise) >= -1.0 and max(rise) <= 5.0


def test_footnote_names_the_run(tmp_path):
    run = make_run(tmp_path / "folder", ["tt"])
    plot_steps.main([str(run), str(tmp_path / "doc"), "startup", "--name", "CI of commit abc1234"])
    figure = plot_steps.startup_figure(run, "CI of commit abc1234")
    texts = " ".join(text.get_text() for text in figure.texts)
    assert "Run: CI of commit abc1234" in texts and "folder" not in texts
    assert texts.endswith("; schematic")


def test_footnote_names_an_extracted_core(tmp_path):
    run = make_run(tmp_path / "folder", ["tt"])
    (run / "netlists").mkdir()
    (run / "netlists" / "ldo_core.spice").write_text(".subckt ldo_core\n.ends\n")
    figure = plot_steps.startup_figure(run)
    assert " ".join(text.get_text() for text in figure.texts).endswith("; schematic, core extracted")
    with pytest.raises(SystemExit):
        plot_steps.main([str(run), str(tmp_path / "doc"), "--name"])


def test_startup_from_enable(tmp_path):
    run = make_run(tmp_path / "run", ["tt"])
    figure = plot_steps.startup_figure(run)
    times = figure.axes[0].lines[0].get_xdata()
    assert min(times) == pytest.approx(-1.0, abs=0.1)
    assert max(times) == pytest.approx(40.0, abs=0.01)


def test_corner_without_waves_is_named(tmp_path):
    run = make_run(tmp_path / "run", ["tt", "ss_cold", "ff_hot"])
    (run / "spec" / "loadstep" / "ss_cold_vdd_1.5" / "loadstep_waves.txt").unlink()
    with pytest.raises(SystemExit, match="ss_cold"):
        plot_steps.main([str(run), str(tmp_path / "doc")])


def test_garbled_corner_fails(tmp_path):
    run = make_run(tmp_path / "run", ["tt", "ff_hot"])
    (run / "spec" / "startup" / "ff_hot_rload_12k" / "startup_waves.txt").write_text("1 2 3\n4 5\n")
    with pytest.raises(SystemExit, match="ff_hot"):
        plot_steps.main([str(run), str(tmp_path / "doc"), "startup"])


def test_waves_short_of_the_edges_fail(tmp_path):
    run = make_run(tmp_path / "run", ["tt", "ss_cold"])
    write_pairs(run / "spec" / "loadstep" / "ss_cold_vdd_1.5" / "loadstep_waves.txt", wave_rows(20e-6, 29e-6, 90))
    with pytest.raises(SystemExit, match="ss_cold"):
        plot_steps.main([str(run), str(tmp_path / "doc"), "loadstep"])


def test_missing_bench_fails(tmp_path):
    run = make_run(tmp_path / "run", ["tt"], bench_files=("loadstep",))
    plot_steps.main([str(run), str(tmp_path / "doc"), "loadstep"])
    with pytest.raises(SystemExit, match="startup"):
        plot_steps.main([str(run), str(tmp_path / "doc")])

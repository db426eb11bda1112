# -----------------------------------------------------------------------------
# test_plot_datasheet.py  tests of the datasheet plots and model sweeps
# -----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import model_sweeps  # noqa: E402
import plot_datasheet  # noqa: E402


def loop_gain(frequency, load):
    """A one-pole loop gain with a different DC gain at each load."""
    return (1000.0 if load == "100u" else 300.0) / complex(1, frequency / 1e3)


def write_tian(folder, load):
    """Tian files whose voltage and current gains are both 2T + 1, which reduce to T."""
    folder.mkdir(parents=True)
    voltage, current = [], []
    for index in range(41):
        frequency = 10 ** (2 + index / 5)
        gain = 2 * loop_gain(frequency, load) + 1
        v1, i2 = gain / (1 + gain), -gain / (1 + gain)
        voltage.append(f"{frequency:.10e} {v1.real:.12e} {v1.imag:.12e} {frequency:.10e} 0 0\n")
        current.append(f"{frequency:.10e} 0 0 {frequency:.10e} {i2.real:.12e} {i2.imag:.12e}\n")
    (folder / "loop_voltage.txt").write_text("".join(voltage))
    (folder / "loop_current.txt").write_text("".join(current))


def write_samples(folder, errors):
    for seed, error in enumerate(errors, 1):
        point = folder / f"tt_iload_1m_vdd_1.5_sample_{seed}"
        point.mkdir(parents=True)
        (point / "command.log").write_text(f"amp_offset_v = 0.001\ntrim_error_mv = {error}\nuntrimmed_error_mv = "
                                           f"{10 * error}\nfinal_code = 17\ncode_at_rail = {int(seed == 2)}\n")


@pytest.fixture
def run(tmp_path):
    run = tmp_path / "devcoreldo"
    for corner in plot_datasheet.CORNERS:
        for load in plot_datasheet.LOOP_LOADS:
            write_tian(run / "spec" / "loop" / f"{corner}_iload_{load}", load)
        steps = run / "spec" / "steps" / f"{corner}_iload_1m"
        steps.mkdir(parents=True)
        (steps / "run.log").write_text("".join(f"vout_code{code} = {1.1 + 0.005 * code + 0.0002 * (code % 2)}\n"
                                               for code in range(32)))
    write_samples(run / "spec" / "model_trim", [-3.0, 1.0, 2.0, 4.0])
    (run / "spec" / "model_trim" / "tt_iload_1m_vdd_1.5").mkdir()
    return run


# -----------------------------------------------------------------------------
# Plots from a run folder
# -----------------------------------------------------------------------------

def test_loop_gain_known(run):
    gains = plot_datasheet.loop_gains(run)
    frequency, gain = gains["ss_cold", "10m"][10]
    assert gain == pytest.approx(loop_gain(frequency, "10m"), rel=1e-6)
    figure = plot_datasheet.loop_figure(run, "CI of commit abc1234")
    light = figure.axes[0].lines[0]
    assert light.get_ydata()[0] == pytest.approx(20 * math.log10(abs(loop_gain(100, "100u"))), abs=1e-6)
    assert "Run: CI of commit abc1234" in " ".join(text.get_text() for text in figure.texts)


def test_steps_known(run):
    figure = plot_datasheet.steps_figure(run)
    steps = figure.axes[1].lines[0].get_ydata()
    assert steps[0] == pytest.approx(5.2) and steps[1] == pytest.approx(4.8)


def test_histogram_known(run):
    samples = plot_datasheet.trim_samples(run)
    assert list(samples) == [1, 2, 3, 4]
    mean, sigma = plot_datasheet.statistics([sample["trim_error_mv"] for sample in samples.values()])
    assert mean == pytest.approx(1.0) and sigma == pytest.approx(math.sqrt(26 / 3))
    title = plot_datasheet.histogram_figure(run)._suptitle.get_text()
    assert "4 seeds" in title and "1 at a rail code" in title


def test_main_writes_three_plots(run, tmp_path):
    plot_datasheet.main([str(run), str(tmp_path / "doc"), "--name", "CI"])
    for name in ("loop_gain", "trim_steps", "trim_histogram"):
        assert (tmp_path / "doc" / f"{name}.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("damage, reader, match", [
    (lambda run: (run / "spec/loop/tt_iload_10m/loop_current.txt").unlink(), "loop_gains", "missing"),
    (lambda run: (run / "spec/loop/tt_iload_10m/loop_current.txt").write_text("1e2 x 0 1e2 0 0\n"), "loop_gains",
     "unreadable"),
    (lambda run: (run / "spec/steps/ff_hot_iload_1m/run.log").write_text("vout_code0 = 1.1\n"), "code_volts",
     "codes missing"),
])
def test_damaged_run_fails(run, damage, reader, match):
    damage(run)
    with pytest.raises(plot_datasheet.PlotError, match=match):
        getattr(plot_datasheet, reader)(run)


@pytest.mark.parametrize("text, match", [
    ("trim_error_mv = 1.0\nuntrimmed_error_mv = 2\nfinal_code = 16\n", "no code_at_rail"),
    ("trim_error_mv = x\nuntrimmed_error_mv = 2\nfinal_code = 16\ncode_at_rail = 0\n", "not a number"),
    ("trim_error_mv = 1\ntrim_error_mv = 2\nuntrimmed_error_mv = 2\nfinal_code = 16\ncode_at_rail = 0\n", "twice"),
])
def test_garbled_sample_fails(run, text, match):
    (run / "spec/model_trim/tt_iload_1m_vdd_1.5_sample_3/command.log").write_text(text)
    with pytest.raises(plot_datasheet.PlotError, match=match):
        plot_datasheet.trim_samples(run)


def test_no_samples_fail(tmp_path):
    (tmp_path / "spec" / "model_trim").mkdir(parents=True)
    with pytest.raises(plot_datasheet.PlotError, match="no sample"):
        plot_datasheet.trim_samples(tmp_path)


# -----------------------------------------------------------------------------
# Model sweeps
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("gain, psrr_db, phase_deg", [(0.1, 20.0, 0.0), (-0.1, 20.0, 180.0), (0.05, 26.02, 0.0)])
def test_lock_in_known_answer(tmp_path, gain, psrr_db, phase_deg):
    """The PSRR testbench around a linear stand-in of the model."""
    build = tmp_path / "stub.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "tests/cases/model_psrr_stub.sv"),
                    str(ROOT / "model/tb_model_psrr.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(build), "+defaults", "+frequency=1e6", f"+stub_gain={gain}"],
                          capture_output=True, text=True, check=True)
    found = model_sweeps.parse_point(done.stdout)
    assert found["psrr_db"] == pytest.approx(psrr_db, abs=0.01)
    assert math.cos(math.radians(found["phase_deg"] - phase_deg)) > 0.999
    assert found["vout_ripple_v"] == pytest.approx(abs(gain) * 10e-3, rel=1e-3)


def test_point_without_figure_fails():
    with pytest.raises(model_sweeps.SweepError, match="psrr_db"):
        model_sweeps.parse_point("frequency_hz = 1e6\niload_a = 0.001\nvout_dc_v = 1.2\nvout_ripple_v = 1e-3\n"
                                 "phase_deg = 0\n")


@pytest.mark.parametrize("count", [0, 2])
def test_blocks_file_must_be_one(tmp_path, count):
    for index in range(count):
        (tmp_path / str(index)).mkdir()
        (tmp_path / str(index) / "blocks.txt").write_text("vr_v 1.1\n")
    with pytest.raises(model_sweeps.SweepError, match=f"{count} blocks.txt"):
        model_sweeps.find_blocks(tmp_path)


def test_failed_points_are_recorded(tmp_path):
    points = [{"frequency_hz": frequency, "iload_a": load, "psrr_db": 21.0, "phase_deg": 3.0}
              for load in model_sweeps.LOADS for frequency in model_sweeps.FREQUENCIES]
    points[5] = dict(points[5], failure="the run failed (exit 1)")
    text = model_sweeps.psrr_section(points, "commit abc1234", "")
    assert "1 of 51 points failed" in text and "the run failed (exit 1)" in text
    assert "| 17.8 kHz | failed | 21.0 (3 deg) | 21.0 (3 deg) |" in text

    sheet = tmp_path / "model_sweeps.md"
    model_sweeps.write_section(sheet, "psrr", text, "abc1234")
    model_sweeps.write_section(sheet, "histogram", "run failed", "abc1234")
    written = sheet.read_text()
    assert "generated by tools/model_sweeps.py psrr at commit abc1234" in written and "run failed" in written


def test_histogram_target_records_status(run, tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    assert model_sweeps.main(["histogram", str(run), "--commit", "abc1234", "--status", "1", "--out", str(out)]) == 1
    text = (out / "model_sweeps.md").read_text()
    assert "exited with status 1" in text and "| Seeds | 4 | 4 |" in text and "| Mean | 1.00 mV | 10.00 mV |" in text
    assert (out / "model_trim_histogram.png").is_file()

    (run / "spec/model_trim/tt_iload_1m_vdd_1.5_sample_2/command.log").write_text("trim_error_mv = 1\n")
    assert model_sweeps.main(["histogram", str(run), "--commit", "abc1234", "--out", str(out)]) == 1
    assert "The seeds could not be read" in (out / "model_sweeps.md").read_text()

# -----------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# -----------------------------------------------------------------------------
import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import acrun  # noqa: E402
import measure  # noqa: E402


# -----------------------------------------------------------------------------
# Trim steps
# -----------------------------------------------------------------------------

def log_of(volts):
    return "\n".join(f"vout_code{code} = {value:.6f}" for code, value in enumerate(volts))


def test_even_staircase_gives_its_step_in_millivolts():
    volts = [1.10 + 0.005 * code for code in range(32)]
    figures = measure.steps(measure.read_codes(log_of(volts)))
    assert figures["step_min_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["step_max_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["reversals"] == 0


@pytest.mark.parametrize("first, second", [(0.004, 0.006), (0.006, 0.004)])
def test_smallest_and_largest_step_in_both_orders(first, second):
    volts = [1.1]
    for code in range(31):
        volts.append(volts[-1] + (first if code < 15 else second))
    figures = measure.steps(volts)
    assert figures["step_min_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["step_max_mv"] == pytest.approx(6.0, abs=1e-6)


def test_a_falling_step_is_a_reversal_with_a_negative_minimum():
    volts = [1.1 + 0.005 * code for code in range(32)]
    volts[20] = volts[19] - 0.001
    figures = measure.steps(volts)
    assert figures["reversals"] == 1
    assert figures["step_min_mv"] == pytest.approx(-1.0, abs=1e-6)


def test_codes_read_from_unsorted_lines():
    volts = [1.1 + 0.005 * code for code in range(32)]
    lines = log_of(volts).splitlines()
    assert measure.read_codes("\n".join(reversed(lines))) == pytest.approx(volts)


@pytest.mark.parametrize("damage", ["missing", "twice", "garbled", "empty"])
def test_a_damaged_log_fails(damage):
    lines = log_of([1.1 + 0.005 * code for code in range(32)]).splitlines()
    if damage == "missing":
        del lines[7]
    elif damage == "twice":
        lines.append(lines[3])
    elif damage == "garbled":
        lines[5] = "vout_code5 = 1.12x"
    else:
        lines = []
    with pytest.raises(measure.MeasureError):
        measure.read_codes("\n".join(lines))


# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------

def two_pole(frequency):
    s = 1j * frequency
    return 100 / ((1 + s / 1e3) * (1 + s / 1e5))


def sweep(function, start=10.0, stop=1e8, per_decade=40):
    count = int(per_decade * math.log10(stop / start)) + 1
    return [(start * 10 ** (k / per_decade), function(start * 10 ** (k / per_decade))) for k in range(count)]


def test_margin_of_a_known_two_pole_loop():
    pm, crossover = measure.margin(sweep(two_pole))
    assert pm == pytest.approx(52.56, abs=0.2)
    assert crossover == pytest.approx(78.61e3, rel=0.01)


def test_margin_of_an_integrator_is_ninety_degrees():
    pm, crossover = measure.margin(sweep(lambda f: 1e6 / (1j * f)))
    assert pm == pytest.approx(90.0, abs=0.1)
    assert crossover == pytest.approx(1e6, rel=0.01)


def test_a_loop_under_unity_everywhere_has_no_crossover():
    assert measure.margin(sweep(lambda f: 0.5 / (1 + 1j * f / 1e3))) == (180.0, 0.0)


def test_a_loop_that_never_falls_under_unity_fails():
    with pytest.raises(measure.MeasureError):
        measure.margin(sweep(lambda f: 10.0 + 0j))


@pytest.mark.parametrize("frequency, expected", [(1e4, 9.9010), (1e5, 0.70707)])
def test_gain_at_a_frequency_of_a_known_two_pole_loop(frequency, expected):
    # |100 / ((1 + j f/1e3) (1 + j f/1e5))|: 9.90 at 10 kHz, 0.707 at 100 kHz
    assert measure.gain_at(sweep(two_pole), frequency) == pytest.approx(expected, rel=0.002)


def test_gain_at_a_frequency_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.gain_at(sweep(two_pole, start=1e3, stop=1e4), 1e5)


@pytest.mark.parametrize("text, hertz", [("100k", 1e5), ("1meg", 1e6), ("2500", 2500.0), ("1.5G", 1.5e9)])
def test_frequency_words(text, hertz):
    assert acrun.frequency_of(text) == pytest.approx(hertz)


@pytest.mark.parametrize("argv", [[], ["--tian"], ["deck.sp", "--gain-at"], ["deck.sp", "--gain-at", "fast"],
                                  ["deck.sp", "--other"], ["deck.sp", "--edge"]])
def test_runner_refuses_garbled_options(argv):
    with pytest.raises(measure.MeasureError):
        acrun.options(argv)


def test_runner_reads_its_options():
    assert acrun.options(["deck.sp", "--gain-at", "100k", "--tian"]) == ("deck.sp", True, "100k", False, None)
    assert acrun.options(["deck.sp"]) == ("deck.sp", False, None, False, None)
    assert acrun.options(["deck.sp", "--poles"]) == ("deck.sp", False, None, True, None)
    assert acrun.options(["deck.sp", "--tian", "--edge", "edge.sp"]) == ("deck.sp", True, None, False, "edge.sp")


def probe_runs(function):
    """Both injections of Tian's probe on an ideal unilateral loop of gain T at a driving node."""
    voltage_run, current_run = [], []
    for frequency, gain in sweep(function):
        # voltage run: v(drv) = -T v(sns) and v(drv) - v(sns) = 1, no current in an ideal input
        sense = 1 / (-gain - 1)
        voltage_run.append((frequency, -gain * sense, complex(1e-30)))
        # current run: the ideal driver takes the whole injected current
        current_run.append((frequency, complex(0), complex(-1 + 1e-9)))
    return voltage_run, current_run


def test_probe_algebra_returns_the_loop_gain():
    voltage_run, current_run = probe_runs(two_pole)
    for (frequency, gain), expected in zip(measure.tian(voltage_run, current_run), sweep(two_pole)):
        assert abs(gain - expected[1]) < 1e-3 * abs(expected[1]) + 1e-9


def test_mismatched_runs_fail():
    voltage_run, current_run = probe_runs(two_pole)
    with pytest.raises(measure.MeasureError):
        measure.tian(voltage_run, current_run[:-1])
    shifted = [(frequency * 1.1, v, i) for frequency, v, i in current_run]
    with pytest.raises(measure.MeasureError):
        measure.tian(voltage_run, shifted)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed and checked by the CI script")
def test_probe_deck_of_known_gain(tmp_path):
    subprocess.run(["ngspice", "-b", str(ROOT / "tests/cases/tian_known.sp")], cwd=tmp_path,
                   check=True, capture_output=True)
    gains = measure.tian(measure._pairs(measure.read_columns(tmp_path / "loop_voltage.txt")),
                         measure._pairs(measure.read_columns(tmp_path / "loop_current.txt")))
    pm, crossover = measure.margin(gains)
    assert pm == pytest.approx(52.56, abs=0.5)
    assert crossover == pytest.approx(78.61e3, rel=0.02)
    # the injections swapped give another, wrong loop gain
    swapped = measure.tian(measure._pairs(measure.read_columns(tmp_path / "loop_current.txt")),
                           measure._pairs(measure.read_columns(tmp_path / "loop_voltage.txt")))
    assert abs(swapped[0][1] - gains[0][1]) > 1.0


@pytest.mark.parametrize("text", ["", "1 2 3 4 5 6\n1 2 3\n", "1 2 3 4 5 x\n", "1 2 3 4 5\n"])
def test_garbled_probe_data_fails(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure._pairs(measure.read_columns(path))


# -----------------------------------------------------------------------------
# Two-pass small-signal runner
# -----------------------------------------------------------------------------

def test_runner_splits_the_control_block():
    circuit, control = acrun.split_control("R1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert ".control" not in circuit and ".end" not in circuit
    assert control.startswith(".control") and "op" in control


def test_runner_refuses_a_deck_without_control():
    with pytest.raises(measure.MeasureError):
        acrun.split_control("R1 a 0 1k\n.end\n")


def test_runner_makes_includes_absolute(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include ../spice/top.spice\n")
    text = acrun.deck_text(deck)
    assert f'"{(tmp_path / "../spice/top.spice")}"' in text.replace(str(tmp_path.resolve()), str(tmp_path))


@pytest.mark.parametrize("log, failed", [
    ("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
     "Note: Transient op finished successfully\n", True),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", False),
    ("Error: no such vector as v(x)\n", True),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", False),
])
def test_runner_takes_a_fallen_back_operating_point_as_a_failure(log, failed):
    assert bool(acrun.ERRORS.search(log)) == failed


# -----------------------------------------------------------------------------
# Forced biases from an edge run
# -----------------------------------------------------------------------------

def test_edge_forces_are_read_by_name():
    log = "tran done\nforce_sense = 4.5e-06\nvout_light = 1.2\n  force_tail = 1e-06  \n"
    assert acrun.forces(log) == {"force_sense": pytest.approx(4.5e-6), "force_tail": pytest.approx(1e-6)}


@pytest.mark.parametrize("log", [
    "",
    "VOUT is 0.3 V before the step, not in regulation\n",
    "force_sense = -2e-06\n",
    "force_sense = nan\n",
    "force_sense = 1e400\n",
])
def test_an_edge_run_without_usable_forces_fails(log):
    with pytest.raises(measure.MeasureError):
        acrun.forces(log)

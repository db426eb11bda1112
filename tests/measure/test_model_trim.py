# -----------------------------------------------------------------------------
# test_model_trim.py  parsing and tap mapping of the model_trim bench
# -----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_trim  # noqa: E402

# Figures of seed 1 at tt, VIN 1.5 V, 1 mA, as the session prints them
SEED_1 = {
    "amp_offset_v": 3.544041920e-04,
    "vout_v": 1.200553770e+00,
    "vr_v": 1.099999970e+00,
    "cmp_trip_low": 9.900000000e-04,
    "cmp_trip_high": 1.000000000e-03,
    "cmp_offset_v": 9.950719120e-04,
}
RATIOS_1 = [0.983918, 0.979725, 0.975491, 0.971295, 0.967144, 0.962864, 0.958667, 0.954501,
            0.950264, 0.946081, 0.941883, 0.937655, 0.93341, 0.929131, 0.924929, 0.920714,
            0.916539251, 0.912249, 0.908056, 0.90383, 0.899599, 0.895367, 0.891174, 0.887008,
            0.882783, 0.87854, 0.874297, 0.870027, 0.865791, 0.861566, 0.857383, 0.853193]


def session_log(figures=None, ratios=None, extra=""):
    figures = dict(SEED_1, **(figures or {}))
    ratios = RATIOS_1 if ratios is None else ratios
    lines = ["Circuit: * model_trim session", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value:.9e}" for name, value in figures.items() if name != "cmp_offset_v"]
    lines += [f"ratio_{code:02d} = {ratio:.9e}" for code, ratio in enumerate(ratios)]
    lines += ["No. of Data Rows : 412", f"cmp_offset_v = {figures['cmp_offset_v']:.9e}"]
    return "\n".join(lines) + "\n" + extra


# -----------------------------------------------------------------------------
# Tap mapping
# -----------------------------------------------------------------------------

def test_code_selects_its_own_tap():
    assert [model_trim.tap_of_code(code) for code in range(32)] == list(range(32))


def test_one_level_mux_follows_the_bit():
    mux = ("MA T0 C0 FB VS sg13_hv_pmos w=2u l=0.45u\n"
           "MB T1 CB0 FB VS sg13_hv_pmos w=2u l=0.45u\n")
    assert model_trim.reached_tap("FB", 0, model_trim.switches(mux)) == 0
    assert model_trim.reached_tap("FB", 1, model_trim.switches(mux)) == 1


def test_two_switches_on_at_once_fail():
    mux = ("MA T0 C0 FB VS sg13_hv_pmos w=2u l=0.45u\n"
           "MB T1 C0 FB VS sg13_hv_pmos w=2u l=0.45u\n")
    with pytest.raises(measure.MeasureError):
        model_trim.reached_tap("FB", 0, model_trim.switches(mux))


def test_code_outside_range_fails():
    with pytest.raises(measure.MeasureError):
        model_trim.tap_of_code(32)


def test_code_16_drives_bit_4_alone():
    lines = model_trim.code_lines(16)
    assert lines["c4"] == "{vdd}" and lines["cb4"] == "0"
    assert all(lines[f"c{bit}"] == "0" and lines[f"cb{bit}"] == "{vdd}" for bit in range(4))


def test_tap_guesses_fall_from_the_top():
    guesses = model_trim.tap_guesses(1.2)
    assert guesses[0] == pytest.approx(1.1808, abs=1e-3)
    assert guesses[16] == pytest.approx(1.2 / 1.0909, abs=6e-3)
    assert all(guesses[tap] > guesses[tap + 1] for tap in range(31))


# -----------------------------------------------------------------------------
# Session log
# -----------------------------------------------------------------------------

def test_known_seed():
    figures = model_trim.block_figures(session_log())
    assert figures["amp_offset_v"] == pytest.approx(3.544e-4, abs=1e-8)
    assert figures["cmp_offset_v"] == pytest.approx(9.9507e-4, abs=1e-8)
    assert figures["ratio_00"] == pytest.approx(0.983918, abs=1e-9)
    assert figures["ratio_31"] == pytest.approx(0.853193, abs=1e-9)
    # VOUT at code 16 from the model's relation
    assert (figures["vr_v"] + figures["amp_offset_v"]) / figures["ratio_16"] == pytest.approx(1.20055, abs=2e-5)


def test_blocks_file(tmp_path):
    path = tmp_path / "blocks.txt"
    model_trim.write_blocks(path, model_trim.block_figures(session_log()))
    rows = [line.split() for line in path.read_text().splitlines()]
    assert [name for name, _ in rows] == [name for name in model_trim.BLOCK_FIGURES if name != "vout_v"]
    values = {name: float(value) for name, value in rows}
    assert values["amp_offset_v"] == pytest.approx(3.544041920e-4, rel=1e-8)
    assert values["ratio_16"] == pytest.approx(0.916539251, rel=1e-8)


def test_swapped_amplifier_offset_fails():
    with pytest.raises(measure.MeasureError, match="amplifier offset"):
        model_trim.block_figures(session_log({"amp_offset_v": -3.544041920e-04}))


def test_reversed_ratios_fail():
    with pytest.raises(measure.MeasureError, match="fall with the code"):
        model_trim.block_figures(session_log(ratios=RATIOS_1[::-1]))


def test_swapped_comparator_offset_fails():
    with pytest.raises(measure.MeasureError, match="bisection interval"):
        model_trim.block_figures(session_log({"cmp_offset_v": -9.950719120e-04}))


def test_trip_at_window_edge_fails():
    edge = {"cmp_trip_low": 10.23e-3, "cmp_trip_high": 10.24e-3, "cmp_offset_v": 10.235e-3}
    with pytest.raises(measure.MeasureError, match="edge"):
        model_trim.block_figures(session_log(edge))


def test_bias_off_fails():
    with pytest.raises(measure.MeasureError, match="not regulating"):
        model_trim.block_figures(session_log({"vout_v": 0.0}))


@pytest.mark.parametrize("text", ["", "nan", "1.2.3", "-"])
def test_garbled_figure_fails(text):
    log = session_log().replace("vout_v = 1.200553770e+00", f"vout_v = {text}")
    with pytest.raises(measure.MeasureError):
        model_trim.block_figures(log)


def test_missing_ratio_fails():
    log = "\n".join(line for line in session_log().splitlines() if not line.startswith("ratio_07"))
    with pytest.raises(measure.MeasureError, match="ratio_07"):
        model_trim.block_figures(log)


def test_repeated_figure_fails():
    with pytest.raises(measure.MeasureError, match="twice"):
        model_trim.block_figures(session_log(extra="vr_v = 1.1\n"))


@pytest.mark.parametrize("line", ["Note: Transient op started", "DC solution failed -",
                                  "session error: trial 3, OUT not measured"])
def test_failed_operating_point_or_trial_fails(line):
    with pytest.raises(measure.MeasureError):
        model_trim.block_figures(session_log(extra=line + "\n"))


# -----------------------------------------------------------------------------
# Model log
# -----------------------------------------------------------------------------

MODEL_LOG = ("VCD info: dumping is off\n"
             "trim_error_mv = -3.25\n"
             "untrimmed_error_mv = 0.55\n"
             "final_code = 16\n"
             "code_at_rail = 0\n")


def test_model_figures():
    assert model_trim.model_figures(MODEL_LOG) == {
        "trim_error_mv": -3.25, "untrimmed_error_mv": 0.55, "final_code": 16, "code_at_rail": 0}


@pytest.mark.parametrize("old, new", [("final_code = 16", "final_code = x"),
                                      ("final_code = 16", "final_code = 32"),
                                      ("code_at_rail = 0", "code_at_rail = 2"),
                                      ("trim_error_mv = -3.25\n", ""),
                                      ("code_at_rail = 0", "code_at_rail = 0\nERROR: search hung")])
def test_bad_model_log_fails(old, new):
    with pytest.raises(measure.MeasureError):
        model_trim.model_figures(MODEL_LOG.replace(old, new))

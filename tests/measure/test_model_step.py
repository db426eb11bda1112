# -----------------------------------------------------------------------------
# test_model_step.py  known answers for the model_step bench's reductions
# -----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure     # noqa: E402
import model_step  # noqa: E402


# -----------------------------------------------------------------------------
# Recovery
# -----------------------------------------------------------------------------

def settling(start, stop, leave_at, level=1.2, step=10e-9):
    """VOUT 10% low from start until leave_at, then at level."""
    samples = []
    t = 0.0
    while t <= stop:
        samples.append((t, level * 0.9 if start <= t < leave_at else level))
        t += step
    return samples


@pytest.mark.parametrize("leave_at", [51e-6, 53.5e-6])
def test_recovery_known(leave_at):
    samples = settling(50e-6, 62e-6, leave_at)
    assert model_step.recovery_us(samples, 50e-6, 62e-6) == pytest.approx(1e6 * (leave_at - 50e-6), abs=0.02)


def test_recovery_whole_hold_when_never_back():
    samples = [(t * 10e-9, 1.2 + (0.1 if (t // 50) % 2 else -0.1)) for t in range(6300)]
    assert model_step.recovery_us(samples, 50e-6, 62e-6) == pytest.approx(12.0)


def test_recovery_inside_band_is_zero():
    samples = [(t * 10e-9, 1.2 + 1e-3 * (t % 2)) for t in range(6300)]
    assert model_step.recovery_us(samples, 50e-6, 62e-6) == 0.0


def test_recovery_needs_samples():
    with pytest.raises(measure.MeasureError):
        model_step.recovery_us([(0.0, 1.2), (1e-6, 1.2)], 50e-6, 62e-6)


def test_samples_must_rise(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("1e-6 1.2 0.9\n0.5e-6 1.2 0.9\n")
    with pytest.raises(measure.MeasureError):
        model_step.vout_samples(path)


# -----------------------------------------------------------------------------
# Figures of the block session
# -----------------------------------------------------------------------------

def session_log(pull_at_rest=-2e-6, push_at_rest=1e-10):
    lines = ["gate_capacitance 0.950 -2.5E-12", "gate_capacitance 0.500 -4.5E-12"]
    for n, droop in enumerate(model_step.DROOPS):
        lines.append(f"droop_currents {droop:.2f} {pull_at_rest - 1e-5 * n} {push_at_rest + 1e-6 * n}")
    lines += [f"divider_ratio {code} {0.93 - 0.004 * code}" for code in range(32)]
    lines += ["tau_average_s = 4.5E-06", "tau_pull_s = 3e-9", "tail_boost_a = 1e-6", "stage2_sink_a = 4e-4", "stage2_source_a = 3e-5",
              "r_divider_ohm = 2.4e5",
              "y_capacitance_core_f = 2e-12", "y_capacitance_droop_f = 6e-12"]
    return "\n".join(lines)


def pass_sweep(vin, drain_drop=0.0):
    """(Y, current) rising with VSG, 10% higher for each 0.1 V that the drain is lower."""
    return [(vin - 0.2 - 0.025 * n, 1e-6 * 1.3 ** n * (1 + drain_drop)) for n in range(41)]


def test_block_figures_known():
    vin = 1.5
    figures = model_step.block_figures(session_log(), pass_sweep(vin), pass_sweep(vin, 0.1), vin)
    assert figures["c_y_pass_f"] == pytest.approx(4.5e-12)
    assert figures["pull_i_00"] == 0.0 and figures["push_i_00"] == 0.0
    assert figures["pull_i_20"] == pytest.approx(2e-4)
    assert figures["push_i_20"] == pytest.approx(2e-5)
    assert figures["ratio_16"] == pytest.approx(0.93 - 0.064)
    assert figures["pass_vsg_00"] < figures["pass_vsg_01"]
    assert figures["pass_i_00"] < figures["pass_i_01"]
    # 10% more current with the drain 0.1 V lower: lambda of +1 per volt
    assert figures["pass_lambda"] == pytest.approx(1.0, rel=1e-6)


def test_block_figures_need_every_line():
    log = "\n".join(line for line in session_log().splitlines() if "divider_ratio 31 " not in line)
    with pytest.raises(measure.MeasureError):
        model_step.block_figures(log, pass_sweep(1.5), pass_sweep(1.5, 0.1), 1.5)


def test_figure_missing_fails():
    with pytest.raises(measure.MeasureError):
        model_step.figure("tau_average_s = \n", "tau_average_s")


def test_capacitors_either_way():
    netlist = ".subckt ldo_core VIN F XO\nX3 f XO cap_cmim l=57.5u w=57.5u\nX8 XO F cap_cmim l=5u w=5u\n" \
              "X9 f VIN cap_cmim l=9u w=9u\n.ends\n"
    assert model_step.capacitors(netlist, "ldo_core", ("F", "XO")) == ["l=57.5u w=57.5u", "l=5u w=5u"]
    with pytest.raises(measure.MeasureError):
        model_step.capacitors(netlist, "ldo_core", ("F", "Y"))


# -----------------------------------------------------------------------------
# Small-signal loop of the model
# -----------------------------------------------------------------------------

def fast_path_only(k_ct=1e-12):
    """Figures whose loop is gm k C_T / (s C_C s C_L): crossover gm k C_T / (2 pi C_C C_L), 90 deg.

    The pass device sits far into saturation (VSD of 3 V), so that its gds is nil.
    """
    figures = {"r_divider_ohm": 1e15, "pass_lambda": 0.0, "pass_vsd_v": 3.0, "temp_c": 27.0,
               "tail_fixed_a": 0.0, "tail_per_load": 0.0, "n_pair": 1.3, "ratio_16": 0.9,
               "f_feedback_hz": 1e15, "f_mirror_hz": 1e15, "f_detector_hz": 1e15, "k_ct_f": k_ct,
               "c_follow_f": 1e-30, "c_y_f": 5e-12, "c_c_f": 20e-12, "c_out_f": 100e-12}
    for n in range(41):
        figures[f"pass_vsg_{n:02d}"] = 0.2 + 0.025 * n
        figures[f"pass_i_{n:02d}"] = 1e-9 * math.exp(20 * (0.2 + 0.025 * n))
    return figures


@pytest.mark.parametrize("load", [1e-4, 1e-2])
def test_model_loop_known(load):
    crossover, margin = model_step.model_loop(fast_path_only(), load)
    gm = 20 * (load + 1.2 / 1e15)
    assert crossover == pytest.approx(gm * 1e-12 / (2 * math.pi * 20e-12 * 100e-12), rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)


def test_model_loop_scales_with_the_fast_path():
    low = model_step.model_loop(fast_path_only(0.5e-12), 1e-3)[0]
    high = model_step.model_loop(fast_path_only(2e-12), 1e-3)[0]
    assert high / low == pytest.approx(4, rel=0.01)

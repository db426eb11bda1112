# -----------------------------------------------------------------------------
# test_bench_decks.py  known answers for the measures of four benches
# -----------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
FIGURE = re.compile(r"(\w+)\s+=\s+(\S+)(?:\s.*)?")

# Probes of the regulator's inner nodes that the synthetic circuits replace
DETECTOR = "@n.xdut.xopen.xcore.xmd.nsg13_hv_nmos[ids]"


def bench_measures(bench):
    """The bench's parameters and options, and its control block, without its circuit."""
    head, control = (ROOT / "benches" / f"{bench}.sp").read_text().split(".control", 1)
    kept = [line for line in head.splitlines() if line.startswith((".param", ".csparam", ".option"))]
    return "\n".join(kept), ".control" + control


def run(bench, circuit, folder, renames=None):
    """Figures printed by the bench's measures on a circuit with a known answer."""
    params, control = bench_measures(bench)
    for old, new in (renames or {}).items():
        control = control.replace(old, new)
    deck = f"* {bench} measures on a known circuit\n.param vdd=1.5 vddl=1.2\n{params}\n{circuit}\n{control}"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Error" not in log, log
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


# -----------------------------------------------------------------------------
# psrr: RC low-pass at 300 kHz from VIN, then a gain
# -----------------------------------------------------------------------------

def psrr_circuit(gain, level=1.2, y_open=1.1):
    """A regulator with a one-pole loop of 20 at DC (pole 1 MHz) and a supply path through 300 kHz.

    The pass gate follows VIN by 0.9 through the 300 kHz pole, plus y_open minus
    0.9 of FB, which the bench holds at AC ground for its open figure.
    """
    return f"""
Vvin    vin 0 dc {{vdd}} ac {{vin_ac}}
Rlow    vin low 1k
Clow    low 0 530.516p
Vlevel  level 0 {level}
Vquiet  quiet 0 {{vdd}}
Gloop   vout 0 vs level 20m
Gsupply 0 vout low quiet {{{gain} * 21m}}
Rout    vout level 1k
Cout    vout level 159.155p
Vprobe  vout vs dc 0 ac {{probe_v}}
Iprobe  0 vs dc 0 ac {{probe_i}}
Rsense  vs 0 100meg
Efbt    fbt 0 vs 0 1
Lfb     fbt fbc {{fb_l}}
Cfb     fbc 0 {{fb_c}}
Ey      xdut.xopen.y 0 value={{0.9 * v(low) + ({y_open} - 0.9) * (v(low) - v(fbc))}}
"""


def psrr_answer(gain, y_open):
    """Rejection in dB and |Y/VIN| with the loop closed, and the loop gain, at 100 kHz."""
    jf = 1j * 1e5
    low_pass = 1 / (1 + jf / 300e3)
    loop = 20 / (1 + jf / 1e6)
    vout = gain * 21e-3 * 1e3 / (1 + jf / 1e6) * low_pass / (1 + loop)
    closed_y = 0.9 * low_pass + (y_open - 0.9) * (low_pass - vout)
    return -20 * math.log10(abs(vout)), abs(closed_y), abs(loop)


@pytest.mark.parametrize("gain, y_open", [(0.05, 1.1), (0.5, 0.95), (2, 1.3)])
def test_psrr_known_network(tmp_path, gain, y_open):
    rejection, closed_y, _ = psrr_answer(gain, y_open)
    low_pass = 1 / (1 + 1j * 1e5 / 300e3)
    figures = run("psrr", psrr_circuit(gain, y_open=y_open), tmp_path)
    assert figures["psrr_100k_db"] == pytest.approx(rejection, abs=0.05)
    assert figures["vy_vin_100k"] == pytest.approx(closed_y, rel=0.005)
    assert figures["vy_vin_open_100k"] == pytest.approx(y_open * abs(low_pass), rel=0.005)
    assert figures["vy_vin_open_phase_deg"] == pytest.approx(-18.43, abs=0.1)


def test_psrr_loop_gain_files_give_the_known_loop(tmp_path):
    run("psrr", psrr_circuit(0.05), tmp_path)
    gains = measure.tian(measure._pairs(measure.read_columns(tmp_path / "loop_voltage.txt")),
                         measure._pairs(measure.read_columns(tmp_path / "loop_current.txt")))
    assert measure.gain_at(gains, 1e5) == pytest.approx(psrr_answer(0.05, 1.1)[2], rel=0.01)


def test_psrr_out_of_regulation(tmp_path):
    figures = run("psrr", psrr_circuit(0.05, level=0.5), tmp_path)
    assert "psrr_100k_db" not in figures
    assert "vy_vin_100k" not in figures
    assert "vy_vin_open_100k" not in figures


# -----------------------------------------------------------------------------
# iq: 30 kOhm on VIN, 1 MOhm on VDDL
# -----------------------------------------------------------------------------

def iq_circuit(vout_gain):
    return f"""
Vvin    vin 0 pwl(0 0 1u {{vdd}})
Rq      vin 0 30k
Vvddl   vddl 0 {{vddl}}
Rl      vddl 0 1meg
Eout    vout 0 vin 0 {vout_gain}
"""


def test_iq_known_current(tmp_path):
    figures = run("iq", iq_circuit(0.8), tmp_path)
    assert figures["iq_ua"] == pytest.approx(50.0, abs=0.05)
    assert figures["iddl_ua"] == pytest.approx(1.2, abs=0.01)


def test_iq_out_of_regulation(tmp_path):
    figures = run("iq", iq_circuit(0.5), tmp_path)
    assert "iq_ua" not in figures


# -----------------------------------------------------------------------------
# startup: 2 us first-order rise with a Gaussian bump, different in each case
# -----------------------------------------------------------------------------

BUMPS = {"big": (0.12, 10e-6), "small": (0.06, 15e-6)}


def startup_circuit(vin_first, en_first, level=1.2):
    (big_height, big_time), (small_height, small_time) = BUMPS[vin_first], BUMPS[en_first]
    return f"""
.param height = {{t_vin > 0.5u ? {small_height} : {big_height}}}
.param delay  = {{t_vin > 0.5u ? {small_time} : {big_time}}}
Bout    vout 0 v = 'time > t_ref ? {level} * (1 - exp(-(time - t_ref) / 2u))
+                  + height * exp(-((time - t_ref - delay) / 0.3u)^2) : 0'
Rload   vout 0 {{rload}}
"""


def startup_answer(bump, level=1.2):
    """Settling in us and peak in percent of one case, from a dense grid."""
    height, delay = BUMPS[bump]
    times = [index * 1e-9 for index in range(40001)]
    volts = [level * (1 - math.exp(-t / 2e-6)) + height * math.exp(-((t - delay) / 0.3e-6) ** 2)
             for t in times]
    last_out = max(t for t, v in zip(times, volts) if abs(v / level - 1) > 0.02)
    return 1e6 * last_out, 100 * (max(volts) - level) / level


@pytest.mark.parametrize("vin_first, en_first", [("big", "small"), ("small", "big")])
def test_startup_worst_case(tmp_path, vin_first, en_first):
    figures = run("startup", startup_circuit(vin_first, en_first), tmp_path)
    settle_vin, peak_vin = startup_answer(vin_first)
    settle_en, peak_en = startup_answer(en_first)
    assert figures["settle_vin_first_us"] == pytest.approx(settle_vin, abs=0.05)
    assert figures["settle_en_first_us"] == pytest.approx(settle_en, abs=0.05)
    assert figures["peak_vin_first_pct"] == pytest.approx(peak_vin, abs=0.05)
    assert figures["peak_en_first_pct"] == pytest.approx(peak_en, abs=0.05)
    assert figures["settle_us"] == pytest.approx(max(settle_vin, settle_en), abs=0.05)
    assert figures["peak_pct"] == pytest.approx(max(peak_vin, peak_en), abs=0.05)


def test_startup_out_of_regulation(tmp_path):
    figures = run("startup", startup_circuit("big", "small", level=0.9), tmp_path)
    assert "settle_us" not in figures
    assert "peak_pct" not in figures


# -----------------------------------------------------------------------------
# loadstep: one second-order network per edge, 5 Ohm of output resistance
# -----------------------------------------------------------------------------

def damping(zeta):
    """Ratio of successive extrema of a second-order response."""
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def loadstep_circuit(zeta_rise, zeta_fall, level=1.2):
    inductance, capacitance = 0.633257e-3, 1e-9
    impedance = math.sqrt(inductance / capacitance)
    return f"""
Vrise   rise 0 pwl(0 0 {{t_up}} 0 {{t_up + t_edge}} {{i_high - i_low}})
Vfall   fall 0 pwl(0 0 {{t_down}} 0 {{t_down + t_edge}} {{i_high - i_low}})
Rrise   rise rise_l {2 * zeta_rise * impedance}
Lrise   rise_l rise_c {inductance}
Crise   rise_c 0 {capacitance}
Rfall   fall fall_l {2 * zeta_fall * impedance}
Lfall   fall_l fall_c {inductance}
Cfall   fall_c 0 {capacitance}
Eout    vout 0 vol = '{level} - 5 * (v(rise_c) - v(fall_c))'
Vx      xdut.x 0 0
Vy      xdut.xopen.y 0 0
Vf      xdut.xopen.xcore.f 0 0
"""


@pytest.mark.parametrize("zeta_rise, zeta_fall", [(0.3, 0.5), (0.5, 0.3)])
def test_loadstep_known_response(tmp_path, zeta_rise, zeta_fall):
    figures = run("loadstep", loadstep_circuit(zeta_rise, zeta_fall), tmp_path, {DETECTOR: "i(vx)"})
    drop_mv = 5 * 9.9e-3 * 1e3
    assert figures["undershoot_mv"] == pytest.approx(drop_mv * (1 + damping(zeta_rise)), abs=0.3)
    assert figures["overshoot_mv"] == pytest.approx(drop_mv * (1 + damping(zeta_fall)), abs=0.3)
    assert figures["ring_ratio_rise"] == pytest.approx(damping(zeta_rise), abs=0.01)
    assert figures["ring_ratio_fall"] == pytest.approx(damping(zeta_fall), abs=0.01)
    assert figures["ring_ratio"] == pytest.approx(damping(0.3), abs=0.01)
    assert (tmp_path / "loadstep_waves.txt").stat().st_size > 0


def test_loadstep_out_of_regulation(tmp_path):
    figures = run("loadstep", loadstep_circuit(0.3, 0.5, level=0.9), tmp_path, {DETECTOR: "i(vx)"})
    assert "undershoot_mv" not in figures
    assert "ring_ratio" not in figures

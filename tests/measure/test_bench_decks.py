# -----------------------------------------------------------------------------
# test_bench_decks.py  known answers for the measures of five benches
# -----------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"(\w+)\s+=\s+(\S+)(?:\s.*)?")

# Probes of the regulator's inner nodes that the synthetic circuits replace
DETECTOR = "@n.xdut.xopen.xcore.xmd.nsg13_hv_nmos[ids]"


def bench_measures(bench):
    """The bench's parameters and options, and its control block, without its circuit."""
    head, control = (ROOT / "benches" / f"{bench}.sp").read_text().split(".control", 1)
    kept = [line for line in head.splitlines() if line.startswith((".param", ".csparam", ".option"))]
    return "\n".join(kept), ".control" + control


def run(bench, circuit, folder, renames=None, clean=True):
    """Figures printed by the bench's measures on a circuit with a known answer.

    With clean=False the run may report ngspice errors, for circuits that are
    broken on purpose.
    """
    params, control = bench_measures(bench)
    for old, new in (renames or {}).items():
        control = control.replace(old, new)
    deck = f"* {bench} measures on a known circuit\n.param vdd=1.5 vddl=1.2\n{params}\n{circuit}\n{control}"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    if clean:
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

def psrr_circuit(gain, level=1.2):
    return f"""
Vvin    vin 0 dc {{vdd}} ac 1
Rlow    vin low 1k
Clow    low 0 530.516p
Vlevel  level 0 {level}
Vquiet  quiet 0 {{vdd}}
Eout    vout level low quiet {gain}
Ey      xdut.xopen.y 0 low 0 0.9
"""


@pytest.mark.parametrize("gain", [0.05, 0.005, 2])
def test_psrr_known_network(tmp_path, gain):
    low_pass = 1 / math.sqrt(1 + (100e3 / 300e3) ** 2)
    figures = run("psrr", psrr_circuit(gain), tmp_path)
    assert figures["psrr_100k_db"] == pytest.approx(-20 * math.log10(gain * low_pass), abs=0.02)
    assert figures["vy_vin_100k"] == pytest.approx(0.9 * low_pass, abs=0.002)


def test_psrr_out_of_regulation(tmp_path):
    figures = run("psrr", psrr_circuit(0.05, level=0.5), tmp_path)
    assert "psrr_100k_db" not in figures
    assert "vy_vin_100k" not in figures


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


def startup_circuit(vin_first, en_first, level=1.2, off_present=0.04, off_absent=0.07):
    """EN-low runs (t_en past the stop) get a bump of their own in each VDDL case."""
    (big_height, big_time), (small_height, small_time) = BUMPS[vin_first], BUMPS[en_first]
    return f"""
.param height = {{t_vin > 0.5u ? {small_height} : {big_height}}}
.param delay  = {{t_vin > 0.5u ? {small_time} : {big_time}}}
Bout    vout 0 v = 't_en > t_stop ? (vddl_on > 0.5 ? {off_present} : {off_absent})
+                  * exp(-((time - 3u) / 0.5u)^2)
+                  : time > t_ref ? {level} * (1 - exp(-(time - t_ref) / 2u))
+                  + height * exp(-((time - t_ref - delay) / 0.3u)^2) : 0'
Rload   vout 0 {{rload}}
Bx      xdut.x 0 v = '0.5 * v(vout)'
By      xdut.xopen.y 0 v = '0.25 * v(vout)'
Bf      xdut.xopen.xcore.f 0 v = '0.125 * v(vout)'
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


@pytest.mark.parametrize("present, absent", [(0.04, 0.07), (0.07, 0.04)])
def test_startup_off_worst_case(tmp_path, present, absent):
    figures = run("startup", startup_circuit("big", "small", off_present=present,
                                             off_absent=absent), tmp_path)
    assert figures["off_vout_present_v"] == pytest.approx(present, abs=1e-4)
    assert figures["off_vout_absent_v"] == pytest.approx(absent, abs=1e-4)
    assert figures["off_vout_v"] == pytest.approx(0.07, abs=1e-4)


def test_startup_off_garbled(tmp_path):
    # The VDDL-absent transient stops at 2 us on a square root of a negative
    # number, so neither its figure nor the worst of the two may be printed
    figures = run("startup", startup_circuit("big", "small", off_absent="sqrt(2u - time)"),
                  tmp_path, clean=False)
    assert figures["off_vout_present_v"] == pytest.approx(0.04, abs=1e-4)
    assert "off_vout_absent_v" not in figures
    assert "off_vout_v" not in figures


def test_startup_waves(tmp_path):
    run("startup", startup_circuit("big", "small"), tmp_path)
    rows = [[float(value) for value in line.split()]
            for line in (tmp_path / "startup_waves.txt").read_text().splitlines()]
    assert all(len(row) == 8 for row in rows)
    times = [row[0] for row in rows]
    assert times == sorted(times) and times[-1] == pytest.approx(45e-6)
    assert all(row[2] == row[4] == row[6] == row[0] for row in rows)
    peak = max(rows, key=lambda row: row[1])
    assert peak[0] == pytest.approx(15e-6, abs=0.1e-6)
    assert peak[3:8:2] == pytest.approx([0.5 * peak[1], 0.25 * peak[1], 0.125 * peak[1]])


# -----------------------------------------------------------------------------
# start: 3 uA falling to zero over 20 us from EN, 0.3 uA drawn from VIN
# -----------------------------------------------------------------------------

def start_circuit(late_pulse=0.0, stop="1"):
    """A late pulse of the current moves its last fall; stop < 1 ends the run early."""
    return f"""
Vx      xo 0 0.8
Vstart  vin_start 0 {{vdd}}
Bpush   0 xo i = 'time > t_en ? 3u * max(0, 1 - (time - t_en) / 20u)
+                + {late_pulse} * (time > t_en + 25u && time < t_en + 26u) : 0'
Bdraw   vin_start 0 i = '0.3u + (time > {stop} * t_stop ? sqrt(-1) : 0)'
"""


@pytest.mark.parametrize("late_pulse, end_us", [(0.0, 20 * (1 - 0.1 / 3)), (0.5e-6, 26.0)])
def test_start_known_current(tmp_path, late_pulse, end_us):
    figures = run("start", start_circuit(late_pulse), tmp_path)
    assert figures["start_1us_ua"] == pytest.approx(2.85, abs=0.01)
    assert figures["start_15us_ua"] == pytest.approx(0.75, abs=0.01)
    assert figures["start_24us_ua"] == pytest.approx(0, abs=0.001)
    assert figures["start_end_us"] == pytest.approx(end_us, abs=0.05)
    assert figures["start_idle_ua"] == pytest.approx(0.3, abs=0.001)


def test_start_run_stopped_short(tmp_path):
    figures = run("start", start_circuit(stop="0.5"), tmp_path, clean=False)
    assert not any(name.startswith("start_") for name in figures)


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

# -----------------------------------------------------------------------------
# test_bench_decks.py  known answers for the measures of five benches
# -----------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import plot_steps  # noqa: E402

FIGURE = re.compile(r"(\w+)\s+=\s+(\S+)(?:\s.*)?")


def bench_measures(bench):
    """The bench's parameters and options, and its control block, without its circuit."""
    head, control = (ROOT / "benches" / f"{bench}.sp").read_text().split(".control", 1)
    kept = [line for line in head.splitlines() if line.startswith((".param", ".csparam", ".option"))]
    return "\n".join(kept), ".control" + control


def run(bench, circuit, folder, clean=True):
    """Figures printed by the bench's measures on a circuit with a known answer.

    With clean=False the run may report ngspice errors, for circuits that are
    broken on purpose.
    """
    params, control = bench_measures(bench)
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
Ey      xdut.y 0 value={{0.9 * v(low) + ({y_open} - 0.9) * (v(low) - v(fbc))}}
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
# loadstep: exponential settling after each edge, second-order ring check
# -----------------------------------------------------------------------------

EDGES = ["rise", "fall", "zero", "back"]
LEVELS = {"start": 1.2, "rise": 1.19, "fall": 1.2, "zero": 1.206, "back": 1.2}
JUMPS = {"rise": -0.10, "fall": 0.08, "zero": 0.06, "back": -0.04}
MAIN = {"first": 50000, "hold": 12000, "keep": 40000, "stop": 98000}
EARLY = {"first": 17000, "hold": 30000, "keep": 12000, "stop": 30000}
RIPPLE_HZ = 1e6

# The synthetic response starts 10 ns into each 100 ns ramp, so that the sample
# at the start of the next edge still belongs to the hold before it
DELAY = 10

# Time constants per edge, a sine ripple or a linear creep in one hold, the
# early run's jump and time constant, and the damping of the ring check
CASES = {
    "zero_worst": {
        "taus": {"rise": 0.5e-6, "fall": 1e-6, "zero": 3e-6, "back": 1e-6},
        "sine": ("zero", 2e-3), "creep": None, "early": (-0.13, 2.5e-6), "zeta": (0.3, 0.5),
        "worst_recovery": "zero", "worst_ripple": "zero"},
    "rise_worst": {
        "taus": {"rise": 2e-6, "fall": 0.5e-6, "zero": 1e-6, "back": 3e-6},
        "sine": ("start", 3e-3), "creep": None, "early": (-0.06, 0.5e-6), "zeta": (0.5, 0.3),
        "worst_recovery": "rise", "worst_ripple": "start"},
    "zero_creeps": {
        "taus": {"rise": 0.5e-6, "fall": 1e-6, "zero": 1e-6, "back": 2e-6},
        "sine": None, "creep": ("zero", 14e3), "early": (-0.06, 0.5e-6), "zeta": (0.3, 0.5),
        "worst_recovery": "zero", "worst_ripple": "zero"},
}


def damping(zeta):
    """Ratio of successive extrema of a second-order response."""
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def holds(case, early, start_level):
    """(name, start in ns, level, jump, time constant, sine amplitude, creep in V/s) of each hold."""
    timing = EARLY if early else MAIN
    sine_hold, sine_amplitude = case["sine"] or (None, 0.0)
    creep_hold, creep_slope = case["creep"] or (None, 0.0)
    found = [("start", 0, start_level, 0.0, 1.0, sine_amplitude if sine_hold == "start" else 0.0, 0.0)]
    for index, edge in enumerate(EDGES):
        jump, tau = JUMPS[edge], case["taus"][edge]
        if early and edge == "rise":
            jump, tau = case["early"]
        found.append((edge, timing["first"] + index * timing["hold"] + DELAY, LEVELS[edge], jump, tau,
                      sine_amplitude if sine_hold == edge else 0.0,
                      creep_slope if creep_hold == edge else 0.0))
    return found


def hold_expression(hold, start):
    _, _, level, jump, tau, amplitude, slope = hold
    since = f"(time - {start})"
    return (f"({level}) + ({jump}) * exp(-{since} / {tau}) + ({amplitude}) * sin({2 * math.pi * RIPPLE_HZ} * {since})"
            f" + ({slope}) * {since}")


def loadstep_circuit(case, main_level=1.2, early_level=1.2):
    """VOUT from the time and the bench's own parameters, a second-order network in the ring check."""
    starts = ["0"] + [f"(t_first + {index} * t_hold + {DELAY}n)" for index in range(4)]
    branches = {}
    for early in (False, True):
        level = early_level if early else main_level
        pieces = [hold_expression(hold, start) for hold, start in zip(holds(case, early, level), starts)]
        expression = pieces[-1]
        for piece, start in reversed(list(zip(pieces[:-1], starts[1:]))):
            expression = f"(time <= {start} ? {piece} : {expression})"
        branches[early] = expression
    zeta_rise, zeta_fall = case["zeta"]
    inductance, capacitance = 0.633257e-3, 1e-9
    impedance = math.sqrt(inductance / capacitance)
    return f"""
Vrise   rise 0 pwl(0 0 {{t_first}} 0 {{t_first + t_edge}} {{i_high - i_low}})
Vfall   fall 0 pwl(0 0 {{t_first + t_hold}} 0 {{t_first + t_hold + t_edge}} {{i_high - i_low}})
Rrise   rise rise_l {2 * zeta_rise * impedance}
Lrise   rise_l rise_c {inductance}
Crise   rise_c 0 {capacitance}
Rfall   fall fall_l {2 * zeta_fall * impedance}
Lfall   fall_l fall_c {inductance}
Cfall   fall_c 0 {capacitance}
Vedges  edges 0 pwl(0 0 {{{starts[1]}}} 0 {{{starts[1]} + 1n}} 1 {{{starts[2]}}} 1 {{{starts[2]} + 1n}} 0
+                  {{{starts[3]}}} 0 {{{starts[3]} + 1n}} 1 {{{starts[4]}}} 1 {{{starts[4]} + 1n}} 0)
Redges  edges 0 1k
Bout    vout 0 v = 'i_low > 0.5m ? 1.2 - 5 * (v(rise_c) - v(fall_c))
+                  : (t_first < 20u ? {branches[True]} : {branches[False]})'
Vx      xdut.x 0 0.8
Vy      xdut.xopen.y 0 0.6
Vf      xdut.xopen.xcore.f 0 0.4
"""


def hold_value(hold, seconds):
    _, start, level, jump, tau, amplitude, slope = hold
    since = seconds - start * 1e-9
    return level + jump * math.exp(-since / tau) + amplitude * math.sin(2 * math.pi * RIPPLE_HZ * since) \
        + slope * since


def loadstep_answer(case, early=False, start_level=1.2):
    """The bench's figures from a 1 ns grid of the same VOUT, with a point just after each hold starts."""
    timing = EARLY if early else MAIN
    found = holds(case, early, start_level)
    grid = sorted([ns * 1e-9 for ns in range(timing["keep"], timing["stop"] + 1)]
                  + [hold[1] * 1e-9 + 1e-13 for hold in found[1:]])
    samples = []
    for seconds in grid:
        current = found[0]
        for candidate in found[1:]:
            if seconds > candidate[1] * 1e-9:
                current = candidate
        samples.append((seconds, hold_value(current, seconds)))

    def window(low, high):
        return [(seconds, volts) for seconds, volts in samples if low * 1e-9 <= seconds <= high * 1e-9]

    def extremes(low, high):
        volts = [volts for _, volts in window(low, high)]
        return min(volts), max(volts)

    def average(low, high):
        part = window(low, high)
        area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(part, part[1:]))
        return area / (part[-1][0] - part[0][0])

    first, hold = timing["first"], timing["hold"]
    ends = {edge: min(first + (index + 1) * hold, timing["stop"]) for index, edge in enumerate(EDGES)}
    light = average(first - 1000, first)
    low, high = extremes(first - 5000, first)
    answer = {"undershoot_mv": 1000 * (light - extremes(first, ends["rise"])[0]),
              "ripple_start_mv": 1000 * (high - low)}
    if not early:
        heavy = average(ends["rise"] - 1000, ends["rise"])
        answer["overshoot_mv"] = 1000 * (extremes(ends["rise"], ends["fall"])[1] - heavy)
    for index, edge in enumerate(EDGES if not early else ["rise"]):
        start, end = first + index * hold, ends[edge]
        final = average(end - 5000, end)
        late = [seconds for seconds, volts in window(start, end) if abs(volts - final) > 0.02 * final]
        answer[f"recovery_{edge}_us"] = 1e6 * late[-1] - start / 1000 if late else 0.0
        low, high = extremes(end - 5000, end)
        answer[f"ripple_{edge}_mv"] = 1000 * (high - low)
    return answer


@pytest.mark.parametrize("name", CASES)
def test_loadstep_known_response(tmp_path, name):
    case = CASES[name]
    figures = run("loadstep", loadstep_circuit(case), tmp_path)
    main, early = loadstep_answer(case), loadstep_answer(case, early=True)

    # per edge, in the sequence's order
    for edge in EDGES:
        assert figures[f"recovery_{edge}_us"] == pytest.approx(main[f"recovery_{edge}_us"], rel=0.02, abs=0.01)
        assert figures[f"ripple_{edge}_mv"] == pytest.approx(main[f"ripple_{edge}_mv"], rel=0.02, abs=0.02)
    assert figures["ripple_start_mv"] == pytest.approx(main["ripple_start_mv"], rel=0.02, abs=0.02)
    recoveries = {edge: figures[f"recovery_{edge}_us"] for edge in EDGES}
    ripples = {edge: figures[f"ripple_{edge}_mv"] for edge in ["start"] + EDGES}
    assert max(recoveries, key=recoveries.get) == case["worst_recovery"]
    assert max(ripples, key=ripples.get) == case["worst_ripple"]

    # step figures and the early run
    assert figures["undershoot_main_mv"] == pytest.approx(main["undershoot_mv"], abs=0.3)
    assert figures["overshoot_mv"] == pytest.approx(main["overshoot_mv"], abs=0.3)
    assert figures["undershoot_early_mv"] == pytest.approx(early["undershoot_mv"], abs=0.3)
    assert figures["recovery_early_us"] == pytest.approx(early["recovery_rise_us"], rel=0.02, abs=0.01)

    # worst of everything
    assert figures["undershoot_mv"] == pytest.approx(main["undershoot_mv"], abs=0.3)
    assert figures["recovery_us"] == pytest.approx(
        max([main[f"recovery_{edge}_us"] for edge in EDGES] + [early["recovery_rise_us"]]), rel=0.02, abs=0.01)
    assert figures["hold_ripple_mv"] == pytest.approx(max(main[f"ripple_{edge}_mv"] for edge in ["start"] + EDGES),
                                                      rel=0.02, abs=0.02)

    if case["creep"]:
        assert figures[f"recovery_{case['creep'][0]}_us"] == pytest.approx(12.0, abs=1e-6)

    zeta_rise, zeta_fall = case["zeta"]
    assert figures["ring_ratio_rise"] == pytest.approx(damping(zeta_rise), abs=0.01)
    assert figures["ring_ratio_fall"] == pytest.approx(damping(zeta_fall), abs=0.01)
    assert figures["ring_ratio"] == pytest.approx(damping(min(zeta_rise, zeta_fall)), abs=0.01)


def test_loadstep_hand_figures():
    """The grid answer against figures worked out by hand."""
    main = loadstep_answer(CASES["zero_worst"])
    assert main["undershoot_mv"] == pytest.approx(110.0, abs=0.1)
    assert main["overshoot_mv"] == pytest.approx(90.0, abs=0.1)
    assert main["recovery_rise_us"] == pytest.approx(0.01 + 0.5 * math.log(100 / (0.02 * 1190)), abs=0.002)
    assert main["recovery_fall_us"] == pytest.approx(0.01 + 1.0 * math.log(80 / (0.02 * 1200)), abs=0.002)
    assert loadstep_answer(CASES["zero_worst"], early=True)["undershoot_mv"] == pytest.approx(140.0, abs=0.1)
    assert loadstep_answer(CASES["rise_worst"])["ripple_start_mv"] == pytest.approx(6.0, abs=0.01)
    creep = loadstep_answer(CASES["zero_creeps"])
    assert creep["recovery_zero_us"] == pytest.approx(12.0, abs=0.001)
    assert creep["ripple_zero_mv"] == pytest.approx(70.0, abs=0.1)


def test_loadstep_load_sequence(tmp_path):
    """The bench's own load source: levels in each hold and the middle of each ramp."""
    params, _ = bench_measures("loadstep")
    lines = (ROOT / "benches" / "loadstep.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("Vsink"))
    end = next(index for index in range(start + 1, len(lines)) if not lines[index].startswith("+"))
    sink = "\n".join(lines[start:end])
    probes = {"before": 49e-6, "rise_middle": 50.05e-6, "heavy": 61.9e-6, "fall_middle": 62.05e-6,
              "light": 73.9e-6, "zero_middle": 74.05e-6, "off": 85.9e-6, "back_middle": 86.05e-6,
              "end": 97.99e-6}
    measures = "\n".join(f"meas tran {name} find v(sink) at={time}" for name, time in probes.items())
    deck = (f"* load sequence\n{params}\n{sink}\nRsink sink 0 1k\n"
            f".control\ntran 5n 98u\n{measures}\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "sequence.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sequence.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0 and "Error" not in result.stdout + result.stderr, result.stdout
    found = {match[1]: float(match[2]) for match in
             (FIGURE.fullmatch(line.strip()) for line in result.stdout.splitlines()) if match}
    expected = {"before": 0.1e-3, "rise_middle": 5.05e-3, "heavy": 10e-3, "fall_middle": 5.05e-3,
                "light": 0.1e-3, "zero_middle": 0.05e-3, "off": 0.0, "back_middle": 0.05e-3, "end": 0.1e-3}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-7), name


def test_loadstep_waves_file(tmp_path):
    run("loadstep", loadstep_circuit(CASES["zero_worst"]), tmp_path)
    waves = plot_steps.read_waves(tmp_path / "loadstep_waves.txt")
    assert waves["time"][0] == pytest.approx(40e-6, abs=5e-9)
    assert waves["time"][-1] == pytest.approx(98e-6, abs=1e-12)
    assert set(waves) == {"time", "vout", "x", "y", "f"}
    assert min(waves["vout"]) == pytest.approx(1.09, abs=0.001)
    assert max(waves["vout"]) == pytest.approx(1.28, abs=0.001)
    assert (waves["x"][0], waves["y"][0], waves["f"][0]) == pytest.approx((0.8, 0.6, 0.4))


def test_loadstep_out_of_regulation(tmp_path):
    figures = run("loadstep", loadstep_circuit(CASES["zero_worst"], main_level=0.9), tmp_path)
    for name in ["undershoot_mv", "overshoot_mv", "recovery_us", "hold_ripple_mv", "recovery_rise_us",
                 "ripple_start_mv"]:
        assert name not in figures
    assert "undershoot_early_mv" in figures
    assert "ring_ratio" in figures


def test_loadstep_early_out_of_regulation(tmp_path):
    figures = run("loadstep", loadstep_circuit(CASES["zero_worst"], early_level=0.9), tmp_path)
    assert figures["undershoot_mv"] == pytest.approx(110.0, abs=0.3)
    assert "recovery_us" not in figures
    assert "undershoot_early_mv" not in figures
    assert figures["overshoot_mv"] == pytest.approx(90.0, abs=0.3)
    assert "hold_ripple_mv" in figures


# -----------------------------------------------------------------------------
# settle: exponential settling after the start-up and after each code change
# -----------------------------------------------------------------------------

SETTLE_CHANGES = ["settle_bit4_down_mv", "settle_bit4_up_mv", "settle_bit0_up_mv", "settle_bit0_down_mv"]


def settle_shape(amplitudes, taus, start=(0.004, 20e-6), level=1.2):
    """VOUT rising to its level from EN, then one exponential approach per code change."""
    changes = [(72e-6 + index * 32e-6, amplitude, tau)
               for index, (amplitude, tau) in enumerate(zip(amplitudes, taus))]

    def vout(time):
        value = level - start[0] * math.exp(-(time - 2e-6) / start[1])
        for begin, amplitude, tau in changes:
            if time >= begin:
                value += amplitude * (1 - math.exp(-(time - begin) / tau))
        return value

    return vout, changes


def settle_circuit(amplitudes, taus, start=(0.004, 20e-6), level=1.2):
    _, changes = settle_shape(amplitudes, taus, start, level)
    pieces = [f"{level} - {start[0]} * exp(-(time - 2e-6) / {start[1]})"]
    for begin, amplitude, tau in changes:
        pieces.append(f"+ {amplitude} * (time > {begin} ? 1 - exp(-(time - {begin}) / {tau}) : 0)")
    return f"Bout vout 0 v={{{' '.join(pieces)}}}\n"


def settle_answer(amplitudes, taus, start=(0.004, 20e-6), level=1.2):
    vout, _ = settle_shape(amplitudes, taus, start, level)

    def average(end):
        return sum(vout(end - 0.5e-6 + (k + 0.5) * 0.5e-6 / 200) for k in range(200)) / 200

    found = {"settle_start_mv": 1000 * abs(average(72e-6) - average(37e-6))}
    for index, name in enumerate(SETTLE_CHANGES):
        change = 72e-6 + index * 32e-6
        found[name] = 1000 * abs(average(change + 32e-6) - average(change + 8e-6))
    return found


@pytest.mark.parametrize("taus, worst", [((3e-6, 1e-6, 1e-6, 1e-6), "settle_bit4_down_mv"),
                                         ((1e-6, 1e-6, 1e-6, 4e-6), "settle_bit0_down_mv")])
def test_settle_known_exponentials(tmp_path, taus, worst):
    amplitudes = (-0.09, 0.09, 0.0055, -0.0055)
    expected = settle_answer(amplitudes, taus)
    figures = run("settle", settle_circuit(amplitudes, taus), tmp_path)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.02, abs=1e-3), name
    changes = {name: figures[name] for name in SETTLE_CHANGES}
    assert max(changes, key=changes.get) == worst
    assert figures["settle_error_mv"] == pytest.approx(max(expected.values()), rel=0.02)


def test_settle_start_can_be_the_worst(tmp_path):
    amplitudes = (-0.09, 0.09, 0.0055, -0.0055)
    taus = (1e-6, 1e-6, 1e-6, 1e-6)
    expected = settle_answer(amplitudes, taus, start=(0.3, 15e-6))
    figures = run("settle", settle_circuit(amplitudes, taus, start=(0.3, 15e-6)), tmp_path)
    assert expected["settle_start_mv"] > 1.0
    assert figures["settle_error_mv"] == pytest.approx(expected["settle_start_mv"], rel=0.02)


def test_settle_out_of_regulation(tmp_path):
    figures = run("settle", settle_circuit((0, 0, 0, 0), (1e-6,) * 4, level=0.9), tmp_path)
    assert "settle_error_mv" not in figures

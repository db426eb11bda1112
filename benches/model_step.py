#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_step.py  model load step against the transistors
# -----------------------------------------------------------------------------
"""Usage: model_step.py

Command bench. In $SIGNOFF_DIR, at the corner that signoff sets, it measures
the model's block figures (pass device, droop path, stage 2's drive, the
capacitors of the gate drive, and the slow and fast paths from the poles
deck at 0.1 and 10 mA), runs the transistor load step of model_step.sp, and
runs the model's load step on those figures. It prints both undershoots and
their disagreement in percent of the transistors' figure.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import acrun    # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOADS = {"light": 100e-6, "heavy": 10e-3}
DROOPS = [0.01 * n for n in range(21)]
T_RISE = 50e-6            # edges of model_step.sp
T_HOLD = 12e-6
MODEL_RISE = 150e-6       # first edge of the model's testbench, after its slower settling
SLOPE_FACTOR = 1.3        # stage 1's slope factor in weak inversion, for its tanh
BOLTZMANN_Q = 8.617333e-5


# -----------------------------------------------------------------------------
# Block session
# -----------------------------------------------------------------------------

BLOCKS = """\
* model_step blocks: pass device, droop path, stage 2
.param droop=0 y_pass=0.9 xg_drive=0.8 i_sense=0.2u y_ac=0 fb_assist=1.1

Vvin     vin 0 {vdd}
Venh     enh 0 {vdd}
Venhb    enhb 0 0

* pass device, gate and drain driven
xpass    vin y_pass vout_pass sense_pass ldo_pass
Vypass   y_pass 0 dc {y_pass} ac 1
Voutpass vout_pass 0 1.2
Vsense   sense_pass 0 0.5

* droop path, gate line and X held
xbias_d  vin 0 enh enhb nb_d pb_d ldo_bias
xdroop   vin 0 vs_d y_d x_d enhb nb_d pb_d vin ldo_droop
Vvsd     vs_d 0 pwl(0 1.2 10n 1.2 11n {1.2 - droop})
Vyd      y_d 0 dc 0.9 ac {y_ac}
Vxd      x_d 0 0.8

* stage 2 of the core, gate driven and output held
xbias_c  vin 0 enh enhb nb_c pb_c ldo_bias
xcore    vin 0 vr_c vr_c y_c sense_c nb_c pb_c xo_c xg_c nf_c nf_c d_c t_c ldo_core
Vvrc     vr_c 0 1.1
Vxoc     xo_c 0 0.8
Vxgc     xg_c 0 {xg_drive}
Vyc      y_c 0 dc 0.9 ac {y_ac}
Isense   0 sense_c {i_sense}

* assist of stage 1's tail, FB driven and every other joint held
xbias_a  vin 0 enh enhb nb_a pb_a ldo_bias
xassist  vin 0 vref_a vr_a fb_a vs_a xo_a d_a t_a y_a nb_a pb_a enhb dly_a ldo_assist
Vvrefa   vref_a 0 1.1
Vfba     fb_a 0 {fb_assist}
Vvsa     vs_a 0 1.2
Vxoa     xo_a 0 0.8
Vda      d_a 0 {vdd - 0.78}
Vta      t_a 0 0.44
Vya      y_a 0 0.9

* divider, tap lines open
xdivider vs_div 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+        t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 ldo_divider
Vdiv     vs_div 0 1.2
"""

CONTROL = """\
.control
set num_threads=1

* pass current against the gate, drain at 1.2 and 1.1 V
dc vypass {y_low} {y_high} 0.025
wrdata pass_sweep.txt i(voutpass)
alter voutpass dc=1.1
dc vypass {y_low} {y_high} 0.025
wrdata pass_sweep_low.txt i(voutpass)
alter voutpass dc=1.2

* gate capacitance at 1 MHz
foreach level {y_levels}
  alterparam y_pass=$level
  reset
  ac lin 1 1meg 1meg
  let c_gate = imag(i(vypass)) / (2 * pi * 1meg)
  echo "gate_capacitance $level $&c_gate"
end

* the other blocks on Y: stage 2 with the follower, and the droop path
alterparam y_ac=1
reset
ac lin 1 1meg 1meg
let c_core = -imag(i(vyc)) / (2 * pi * 1meg)
let c_droop = -imag(i(vyd)) / (2 * pi * 1meg)
echo "y_capacitance_core_f = $&c_core"
echo "y_capacitance_droop_f = $&c_droop"
alterparam y_ac=0

* droop path currents 40 ns after a step of VS
foreach step {droops}
  alterparam droop=$step
  reset
  tran 0.2n 50n
  meas tran pull find i(vyd) at=50n
  meas tran push find i(vxd) at=50n
  echo "droop_currents $step $&pull $&push"
end

* response time of the pull, from a 100 mV step
alterparam droop=0.1
reset
tran 0.1n 60n
meas tran pull_rest find i(vyd) at=10n
meas tran pull_end find i(vyd) at=60n
let pull_mark = pull_rest + 0.632 * (pull_end - pull_rest)
* The crossing is searched after the edge, since C_follow's displacement
* current flows through the same source during it.
meas tran pull_time when i(vyd)=$&pull_mark fall=1 td=11.2n
let tau_pull = pull_time - 11n
echo "tau_pull_s = $&tau_pull"

* average of the droop path, from a 50 mV step
alterparam droop=0.05
reset
tran 5n 12u
let gap = v(xdroop.gr) - v(xdroop.gd)
meas tran gap_start find gap at=20n
let gap_end = gap_start * exp(-1)
meas tran tau_end when gap=$&gap_end fall=1 td=20n
let tau = tau_end - 11n
echo "tau_average_s = $&tau"

* divider resistance
alterparam droop=0
reset
op
let r_divider = -1.2 / i(vdiv)
echo "r_divider_ohm = $&r_divider"
let code = 0
while code < 32
  let ratio = v(t$&code) / 1.2
  echo "divider_ratio $&code $&ratio"
  let code = code + 1
end

* boost of stage 1's tail: current drawn from T with FB 0.3 V low, above its draw at balance
let tail_rest = i(vta)
set tail_rest = $&tail_rest
alterparam fb_assist=0.8
reset
op
let tail_boost = $tail_rest - i(vta)
echo "tail_boost_a = $&tail_boost"
alterparam fb_assist=1.1

* stage 2 at its limits
alterparam xg_drive={vdd}
reset
op
let sink = -i(vyc)
echo "stage2_sink_a = $&sink"
alterparam xg_drive=0
reset
op
let source = i(vyc)
echo "stage2_source_a = $&source"
.endc
.end
"""

def figure(log, name):
    """The last 'name = number' of a log."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*({measure.NUMBER})\s*$", log)
    if not found:
        raise measure.MeasureError(f"no figure {name} in the log")
    return float(found[-1])


def sweep_pairs(path):
    """[(x, y)] from an ngspice wrdata file of one real vector."""
    rows = measure.read_columns(path)
    if len(rows[0]) != 2:
        raise measure.MeasureError(f"{path}: expected two columns, found {len(rows[0])}")
    return [(row[0], row[1]) for row in rows]


def vout_samples(path):
    """[(t, VOUT)] from a file whose first two columns are time and VOUT."""
    rows = measure.read_columns(path)
    if len(rows[0]) < 2:
        raise measure.MeasureError(f"{path}: expected time and VOUT columns")
    samples = [(row[0], row[1]) for row in rows]
    if any(t2 <= t1 for (t1, _), (t2, _) in zip(samples, samples[1:])):
        raise measure.MeasureError(f"{path}: the times do not rise")
    return samples


def recovery_us(samples, start, stop, band=0.02, tail=5e-6):
    """Time from start to the last sample before stop outside +-band of the mean of the last tail.

    A hold whose last sample lies outside the band counts as the whole hold.
    """
    hold = [(t, v) for t, v in samples if start <= t <= stop]
    final = [v for t, v in hold if t >= stop - tail]
    if len(final) < 2:
        raise measure.MeasureError(f"too few samples between {start:g} and {stop:g} s")
    level = sum(final) / len(final)
    outside = [t for t, v in hold if abs(v - level) > band * level]
    if not outside:
        return 0.0
    if outside[-1] >= hold[-1][0]:
        return 1e6 * (stop - start)
    return 1e6 * (outside[-1] - start)


CAP_LINE = re.compile(r"(?i)^\s*(x\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$")


def subcircuit(netlist, name):
    """Lines of one .subckt of the netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", netlist)
    if not match:
        raise measure.MeasureError(f"the netlist has no subcircuit {name}")
    return match[0].splitlines()


def capacitors(netlist, cell, ends):
    """Parameter strings of the cap_cmim devices of cell (or of the whole text, cell None) between the two nets of ends."""
    wanted = {net.lower() for net in ends}
    found = []
    for line in (subcircuit(netlist, cell) if cell else netlist.splitlines()):
        match = CAP_LINE.match(line)
        if match and {match[2].lower(), match[3].lower()} == wanted:
            found.append(match[4])
    if not found:
        raise measure.MeasureError(f"no cap_cmim between {ends[0]} and {ends[1]} in {cell or 'the deck'}")
    return found


def capacitor_deck(groups):
    """A deck that measures the total of each group of cap_cmim devices at 1 MHz."""
    lines = ["* model_step capacitors"]
    for name, devices in groups.items():
        lines.append(f"V{name} {name} 0 dc 0 ac 1")
        lines += [f"x{name}_{n} {name} 0 cap_cmim {parameters}" for n, parameters in enumerate(devices)]
    lines.append(".control\nset num_threads=1\nac lin 1 1meg 1meg")
    for name in groups:
        lines.append(f"let c_{name} = -imag(i(v{name})) / (2 * pi * 1meg)")
        lines.append(f'echo "capacitance_{name} = $&c_{name}"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def block_figures(log, sweep, sweep_low, vin):
    """Model figures from the block session's log and its two pass sweeps."""
    figures = {}
    gate = {}
    droop = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["gate_capacitance"] and len(words) == 3:
            gate[float(words[1])] = float(words[2])
        elif words[:1] == ["droop_currents"] and len(words) == 4:
            droop.append((float(words[1]), float(words[2]), float(words[3])))
        elif words[:1] == ["divider_ratio"] and len(words) == 3:
            figures[f"ratio_{int(float(words[1])):02d}"] = float(words[2])
    for name in ("tau_average_s", "tau_pull_s", "tail_boost_a", "stage2_sink_a", "stage2_source_a", "r_divider_ohm",
                 "y_capacitance_core_f", "y_capacitance_droop_f"):
        figures[name] = figure(log, name)
    if len(droop) != len(DROOPS) or not gate or any(f"ratio_{code:02d}" not in figures for code in range(32)):
        raise measure.MeasureError("the block session printed too few droop, gate or divider lines")

    # pass table, VSG rising, and its output conductance at 10 mA
    points = sorted((vin - y, current) for y, current in sweep)
    low = {round(vin - y, 6): current for y, current in sweep_low}
    points = [(vsg, current) for vsg, current in points if current > 1e-9]
    if len(points) < 8:
        raise measure.MeasureError("the pass sweep has too few points with current")
    for n, (vsg, current) in enumerate(points):
        figures[f"pass_vsg_{n:02d}"] = vsg
        figures[f"pass_i_{n:02d}"] = current
    heavy = min(points, key=lambda point: abs(point[1] - LOADS["heavy"]))
    figures["pass_lambda"] = (low[round(heavy[0], 6)] / heavy[1] - 1.0) / 0.1
    figures["pass_vsd_v"] = vin - 1.2

    # droop path: pull out of Y and push into X above their standing currents
    droop.sort()
    _, pull_rest, push_rest = droop[0]
    for n, (step, pull, push) in enumerate(droop):
        figures[f"droop_v_{n:02d}"] = step
        figures[f"pull_i_{n:02d}"] = max(pull_rest - pull, 0.0)
        figures[f"push_i_{n:02d}"] = max(push - push_rest, 0.0)

    figures["c_y_pass_f"] = max(abs(value) for value in gate.values())

    # a pull that answers within the 1 ns edge of the step gets the edge's own time
    figures["tau_pull_s"] = max(figures["tau_pull_s"], 0.5e-9)
    return figures


def pass_vsg(figures, current):
    """VSG of the pass device at a current, from its table."""
    table = sorted((figures[f"pass_i_{n:02d}"], figures[f"pass_vsg_{n:02d}"])
                   for n in range(64) if f"pass_i_{n:02d}" in figures)
    for (i1, v1), (i2, v2) in zip(table, table[1:]):
        if i1 <= current <= i2:
            return v1 + (v2 - v1) * (math.log(current) - math.log(i1)) / (math.log(i2) - math.log(i1))
    raise measure.MeasureError(f"{current:g} A lies outside the pass table")


def model_loop(figures, load, vout=1.2):
    """(crossover in Hz, phase margin in degrees) of the model's small-signal loop at a load.

    The loop is broken at the sense node: gm (beta Gm1 H_fb H_mirror / (s C_C)
    + k C_T H_det / C_C + C_follow / (C_Y + C_follow)) / (gds + 1/R_div + s C_L),
    with the model's own figures, its fast path taken at the light-load values.
    """
    vsg = pass_vsg(figures, load + vout / figures["r_divider_ohm"])
    table = sorted((figures[f"pass_vsg_{n:02d}"], figures[f"pass_i_{n:02d}"])
                   for n in range(64) if f"pass_vsg_{n:02d}" in figures)
    upper = next(n for n, (v, _) in enumerate(table) if v >= vsg)
    (v1, i1), (v2, i2) = table[max(upper, 1) - 1], table[max(upper, 1)]
    slope = (math.log(i2) - math.log(i1)) / (v2 - v1)
    current = load + vout / figures["r_divider_ohm"]
    gm = current * slope
    thermal = BOLTZMANN_Q * (figures["temp_c"] + 273.15)
    knee = 4 * thermal
    lam, vsd = figures["pass_lambda"], figures["pass_vsd_v"]
    shape = (1 + lam * vsd) * math.tanh(vsd / knee)
    gds = current * (lam * math.tanh(vsd / knee) + (1 + lam * vsd) / math.cosh(vsd / knee) ** 2 / knee) / shape

    gm1 = (figures["tail_fixed_a"] + figures["tail_per_load"] * current) / (2 * figures["n_pair"] * thermal)
    beta = figures["ratio_16"]

    def gain(frequency):
        s = 2j * math.pi * frequency
        slow = beta * gm1 / (1 + s / (2 * math.pi * figures["f_feedback_hz"])) \
            / (1 + s / (2 * math.pi * figures["f_mirror_hz"]))
        fast = s * figures["k_ct_f"] / (1 + s / (2 * math.pi * figures["f_detector_hz"]))
        follow = figures["c_follow_f"] / (figures["c_y_f"] + figures["c_follow_f"])
        drive = (slow + fast) / (s * figures["c_c_f"]) + follow
        return gm * drive / (gds + 1 / figures["r_divider_ohm"] + s * figures["c_out_f"])

    frequencies = [10 ** (3 + k / 100) for k in range(601)]
    for f1, f2 in zip(frequencies, frequencies[1:]):
        if abs(gain(f1)) >= 1 > abs(gain(f2)):
            crossover = f1 * (f2 / f1) ** (math.log(abs(gain(f1))) / math.log(abs(gain(f1)) / abs(gain(f2))))
            return crossover, 180 + math.degrees(math.atan2(gain(crossover).imag, gain(crossover).real))
    raise measure.MeasureError(f"the model's loop has no crossover between 1 kHz and 1 GHz at {load:g} A")


# -----------------------------------------------------------------------------
# Slow and fast paths from the poles deck
# -----------------------------------------------------------------------------

def paths(folder):
    """(beta Gm1 in A/V at 1 kHz, k C_T in F at 10 kHz) from the poles bench's files."""
    data = {}
    counts = {"poles_fast_held.txt": 3}
    for name in ("poles_fb_line.txt", "poles_stage1.txt", "poles_fast_free.txt", "poles_fast_held.txt"):
        data[name] = measure.complex_vectors(measure.read_columns(folder / name), counts.get(name, 2))
    fb_line = measure.ratio(data["poles_fb_line.txt"])
    stage1 = measure.ratio(data["poles_stage1.txt"])
    free = measure.ratio(data["poles_fast_free.txt"])
    held = measure.ratio(data["poles_fast_held.txt"], 0, 2)

    def at(transfer, frequency):
        return min(transfer, key=lambda point: abs(math.log(point[0] / frequency)))

    f_slow, h_slow = at([(f, a * b) for (f, a), (_, b) in zip(fb_line, stage1)], 1e3)
    f_fast, h_fast = at([(f, a - b) for (f, a), (_, b) in zip(free, held)], 10e3)
    return abs(h_slow), abs(h_fast) / (2 * math.pi * f_fast)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def small_signal(folder, name, deck, arguments, current):
    """(folder, output) of acrun.py on deck at a load current, in a folder of its own."""
    sub = folder / name
    sub.mkdir(exist_ok=True)
    header = sub / "header.spice"
    header.write_text(Path(os.environ["SIGNOFF_HEADER"]).read_text() + f".param iload={current:g}\n")
    env = dict(os.environ, SIGNOFF_DIR=str(sub), SIGNOFF_HEADER=str(header))
    done = subprocess.run([sys.executable, str(ROOT / "benches/acrun.py"), str(ROOT / deck)] + arguments,
                          env=env, capture_output=True, text=True, cwd=ROOT)
    (sub / "acrun.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"{deck} at {current:g} A failed; see {sub / 'acrun.log'}")
    return sub, done.stdout


def ngspice(name, text, folder):
    return acrun.run(name, text, folder)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    header = f'.include "{netlist_path}"\n.include "{header_path}"\n'
    vin = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    for name in ("pass_sweep.txt", "pass_sweep_low.txt", "blocks.txt"):
        (folder / name).unlink(missing_ok=True)

    # block session
    y_levels = " ".join(f"{vin - v:.3f}" for v in (0.55, 0.65, 0.8, 1.0))
    control = CONTROL.format(y_low=f"{vin - 1.2:.3f}", y_high=f"{vin - 0.2:.3f}", y_levels=y_levels,
                             droops=" ".join(f"{d:.2f}" for d in DROOPS), vdd=vin)
    title, _, body = BLOCKS.partition("\n")
    log = ngspice("blocks", f"{title}\n{body}{header}{control}", folder)
    sweep = sweep_pairs(folder / "pass_sweep.txt")
    sweep_low = sweep_pairs(folder / "pass_sweep_low.txt")
    figures = block_figures(log, sweep, sweep_low, vin)

    # capacitors of the gate drive, from the netlist
    netlist = netlist_path.read_text()
    groups = {"cc": capacitors(netlist, "ldo_core", ("F", "XO")),
              "cfollow": capacitors(netlist, "ldo_droop", ("VS", "Y")),
              "rail": capacitors((ROOT / "benches/model_step.sp").read_text(), None, ("vout", "0"))}
    log = ngspice("capacitors", capacitor_deck(groups).replace("\n", f"\n{header}", 1), folder)
    log_rail = log
    figures["c_c_f"] = figure(log, "capacitance_cc")
    figures["c_follow_f"] = figure(log, "capacitance_cfollow")

    # Y's own capacitance, C_follow apart, and stage 2's drive over all of it
    figures["c_y_f"] = (figures.pop("c_y_pass_f") + figures.pop("y_capacitance_core_f")
                        + figures.pop("y_capacitance_droop_f") - figures["c_follow_f"])
    load = figures["c_y_f"] + figures["c_follow_f"]
    figures["slew_fall_vps"] = figures.pop("stage2_sink_a") / load
    figures["slew_rise_vps"] = figures.pop("stage2_source_a") / load

    # slow and fast paths at both loads
    thermal = BOLTZMANN_Q * (temp + 273.15)
    tails = {}
    for name, current in LOADS.items():
        sub, out = small_signal(folder, f"poles_{name}", "benches/poles.sp", ["--poles"], current)
        beta_gm, k_ct = paths(sub)
        f_det = figure(out, "f_det_hz")
        tails[name] = beta_gm * 2 * SLOPE_FACTOR * thermal / figures["ratio_16"]
        print(f"beta_gm1_{name}_s = {beta_gm:.6g}")
        print(f"k_ct_{name}_f = {k_ct:.6g}")
        print(f"f_det_{name}_hz = {f_det:.6g}")
        suffix = "" if name == "light" else "_heavy"
        figures[f"k_ct{suffix}_f"] = k_ct
        figures[f"f_detector{suffix}_hz"] = f_det
        figures[f"load_{name}_a"] = current
        if name == "light":
            figures["f_mirror_hz"] = figure(out, "f_mirror_hz")
            figures["f_feedback_hz"] = figure(out, "f_fb_hz")
            vout = figure(out, "vout_dc_v")
            supply = figure(out, "vin_current_a")
            figures["iq_a"] = supply - current - vout / figures["r_divider_ohm"]
    slope = (tails["heavy"] - tails["light"]) / (LOADS["heavy"] - LOADS["light"])
    figures["tail_per_load"] = slope
    figures["tail_fixed_a"] = tails["light"] - slope * LOADS["light"]
    figures["n_pair"] = SLOPE_FACTOR

    # pass gate against VIN with FB held, at 10 mA
    _, out = small_signal(folder, "psrr_heavy", "benches/psrr.sp", ["--gain-at", "100k"], LOADS["heavy"])
    figures["ff_gain"] = figure(out, "vy_vin_open_100k")
    figures["temp_c"] = temp

    figures["c_out_f"] = figure(log_rail, "capacitance_rail")
    for name, current in LOADS.items():
        crossover, margin = model_loop(figures, current)
        print(f"model_crossover_{name}_hz = {crossover:.6g}")
        print(f"model_phase_margin_{name}_deg = {margin:.4g}")

    blocks = folder / "blocks.txt"
    blocks.write_text("".join(f"{name} {value:.9g}\n" for name, value in figures.items()))

    # transistor load step
    deck = acrun.deck_text(ROOT / "benches/model_step.sp")
    title, _, body = deck.partition("\n")
    circuit, control = acrun.split_control(body)
    log = ngspice("transistors", f"{title}\n{circuit}{header}{control}.end\n", folder)
    transistor = {name: figure(log, name) for name in ("undershoot_mv", "overshoot_mv", "vout_light_v")}

    # model load step
    build = folder / "model_step.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "model/devcoreldo_model.sv"),
                                  str(ROOT / "model/tb_model_step.sv")], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise measure.MeasureError(f"the model did not compile: {compile_run.stderr.strip()}")
    model_run = subprocess.run(["vvp", "-n", str(build), f"+blocks={blocks}", f"+vin={vin}",
                                f"+waves={folder / 'model_waves.txt'}"], capture_output=True, text=True)
    (folder / "model.log").write_text(model_run.stdout + model_run.stderr)
    if model_run.returncode != 0 or "FATAL" in model_run.stdout.upper():
        raise measure.MeasureError(f"the model run failed; see {folder / 'model.log'}")
    model = {name: figure(model_run.stdout, f"model_{name}")
             for name in ("undershoot_mv", "overshoot_mv", "vout_light_v")}

    for found, path, rise in ((transistor, folder / "transistor_waves.txt", T_RISE),
                              (model, folder / "model_waves.txt", MODEL_RISE)):
        samples = vout_samples(path)
        found["recovery_step_us"] = recovery_us(samples, rise, rise + T_HOLD)
        found["recovery_release_us"] = recovery_us(samples, rise + T_HOLD, rise + 2 * T_HOLD)

    for name in ("vout_light_v", "undershoot_mv", "overshoot_mv", "recovery_step_us", "recovery_release_us"):
        print(f"transistor_{name} = {transistor[name]:.6g}")
        print(f"model_{name} = {model[name]:.6g}")
    print(f"agreement_pct = {100 * abs(model['undershoot_mv'] - transistor['undershoot_mv']) / transistor['undershoot_mv']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model_step.py: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_sweeps.py  long sweeps of the regulator model
# -----------------------------------------------------------------------------
"""Usage:
  model_sweeps.py psrr (--blocks-from FOLDER | --defaults) --commit COMMIT [--status N] [--out DOC_FOLDER]
  model_sweeps.py histogram RUN_FOLDER --commit COMMIT [--status N] [--out DOC_FOLDER]

psrr runs model/tb_model_psrr.sv in Icarus at every frequency and load, on the
blocks.txt that a model_step run left in FOLDER (exactly one), or on the
model's own defaults. histogram reads the per-seed logs of a model_trim run.
Each writes its PNG and its section of DOC_FOLDER/model_sweeps.md (default
doc), recording failed points and a failed run as such; --status is the exit
status of the signoff run that made FOLDER. The exit status is non-zero when
anything failed.
"""
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plot_datasheet  # noqa: E402

WORK = ROOT / "build" / "model_sweeps"
FREQUENCIES = [10 ** (3 + index / 4) for index in range(17)]
LOADS = [0.1e-3, 1e-3, 10e-3]
VIN = 1.5
AMPLITUDE = 10e-3
# Steps of the model's loop: 1 ns below 200 kHz, where a run spans milliseconds,
# and 0.1 ns above. At 100 kHz both give the same PSRR within 0.01 dB.
FAST_STEP_FROM_HZ = 200e3
STEPS_NS = {"coarse": 1.0, "fine": 0.1}
RUNNING_AT_ONCE = 2
SPEC_PSRR = (100e3, 20.0)
TB_FIGURES = ["frequency_hz", "iload_a", "vout_dc_v", "vout_ripple_v", "phase_deg", "psrr_db"]
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SHEET_TITLE = "# Model sweeps\n\n"


class SweepError(Exception):
    pass


# -----------------------------------------------------------------------------
# Supply-ripple sweep
# -----------------------------------------------------------------------------

def find_blocks(folder):
    found = sorted(Path(folder).rglob("blocks.txt"))
    if len(found) != 1:
        raise SweepError(f"{folder} holds {len(found)} blocks.txt files, not one")
    return found[0]


def compile_model(work):
    builds = {}
    for name, step in STEPS_NS.items():
        build = work / f"tb_model_psrr_{name}.vvp"
        done = subprocess.run(["iverilog", "-g2012", f"-Ptb_model_psrr.STEP_NS={step}", "-o", str(build),
                               str(ROOT / "model/devcoreldo_model.sv"), str(ROOT / "model/tb_model_psrr.sv")],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise SweepError(f"the model did not compile: {done.stderr.strip()}")
        builds[name] = build
    return builds


def parse_point(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1] in TB_FIGURES:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SweepError(f"{match[1]} = '{match[2]}' is not a number") from None
    missing = [name for name in TB_FIGURES if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SweepError(f"no finite {', '.join(missing)}")
    return found


def run_point(builds, blocks, frequency, load, work):
    """One testbench run; a failure comes back as text, not as an exception."""
    step = "fine" if frequency >= FAST_STEP_FROM_HZ else "coarse"
    arguments = [f"+frequency={frequency:.6g}", f"+iload={load:g}", f"+vin={VIN}", f"+amplitude={AMPLITUDE}"]
    arguments.append(f"+blocks={blocks}" if blocks else "+defaults")
    done = subprocess.run(["vvp", "-n", str(builds[step])] + arguments, capture_output=True, text=True)
    log = work / f"psrr_{load * 1e3:g}mA_{frequency:.4g}Hz.log"
    log.write_text(done.stdout + done.stderr)
    point = {"frequency_hz": frequency, "iload_a": load, "step_ns": STEPS_NS[step], "log": log}
    if done.returncode != 0 or "FATAL" in done.stdout.upper():
        return dict(point, failure=f"the run failed (exit {done.returncode}); see {log.name}")
    try:
        figures = parse_point(done.stdout)
    except SweepError as error:
        return dict(point, failure=f"{error}; see {log.name}")
    if abs(figures["frequency_hz"] / frequency - 1) > 1e-4 or abs(figures["iload_a"] / load - 1) > 1e-4:
        return dict(point, failure=f"the testbench ran another point; see {log.name}")
    return dict(figures, **point)


def psrr_sweep(blocks, work):
    work.mkdir(parents=True, exist_ok=True)
    builds = compile_model(work)
    jobs = [(frequency, load) for load in LOADS for frequency in FREQUENCIES]
    with ThreadPoolExecutor(max_workers=RUNNING_AT_ONCE) as pool:
        return list(pool.map(lambda job: run_point(builds, blocks, job[0], job[1], work), jobs))


def psrr_figure(points, run_name):
    figure, (rejection, phase) = plt.subplots(2, 1, figsize=(8, 6), dpi=100, sharex=True)
    for load, colour in zip(LOADS, ["tab:green", "tab:blue", "tab:red"]):
        good = [point for point in points if point["iload_a"] == load and "failure" not in point]
        label = f"{load * 1e3:g} mA"
        rejection.semilogx([point["frequency_hz"] for point in good], [point["psrr_db"] for point in good], ".-",
                           color=colour, linewidth=0.9, markersize=4, label=label)
        phase.semilogx([point["frequency_hz"] for point in good], [point["phase_deg"] for point in good], ".-",
                       color=colour, linewidth=0.9, markersize=4)
        failed = [point for point in points if point["iload_a"] == load and "failure" in point]
        if failed:
            rejection.plot([point["frequency_hz"] for point in failed], [0] * len(failed), "x", color=colour)
    rejection.plot([SPEC_PSRR[0]], [SPEC_PSRR[1]], "k^", markersize=5, label="limit at 100 kHz, 10 mA")
    rejection.axhline(0, color="0.5", linewidth=0.6)
    rejection.set_ylabel("PSRR (dB)", fontsize=8)
    phase.set_ylabel("phase of VOUT against VIN (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    for axis in (rejection, phase):
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3, which="both")
    rejection.legend(fontsize=7)
    figure.suptitle(f"Model PSRR, VIN {VIN} V with {AMPLITUDE * 1e3:g} mV of ripple (x: failed point)",
                    fontsize=10)
    figure.text(0.01, 0.005, f"Run: {run_name}; model, lock-in over whole periods", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


def psrr_section(points, run_name, failure, note=""):
    lines = [f"The model's supply rejection was swept by tools/model_sweeps.py psrr, which `make model-psrr` runs ({run_name}). The testbench "
             f"model/tb_model_psrr.sv adds a {AMPLITUDE * 1e3:g} mV sine to VIN of {VIN} V at code 16 and reads "
             "the amplitude of VOUT at that frequency by a lock-in over whole periods, after at least 20 us and "
             "three periods of settling. The plot is doc/model_psrr.png.", ""]
    if note:
        lines += [note, ""]
    if failure:
        lines += [f"The sweep did not run: {failure}.", ""]
    if points:
        lines += ["The table below gives the rejection in dB at each frequency and load, with the phase of "
                  "VOUT against VIN in parentheses.", "",
                  "| Frequency | " + " | ".join(f"{load * 1e3:g} mA" for load in LOADS) + " |",
                  "|---|" + "---|" * len(LOADS)]
        for frequency in FREQUENCIES:
            cells = []
            for load in LOADS:
                point = next(point for point in points
                             if point["frequency_hz"] == frequency and point["iload_a"] == load)
                cells.append("failed" if "failure" in point
                             else f"{point['psrr_db']:.1f} ({point['phase_deg']:.0f} deg)")
            lines.append(f"| {plot_frequency(frequency)} | " + " | ".join(cells) + " |")
        failed = [point for point in points if "failure" in point]
        lines.append("")
        if failed:
            lines.append(f"{len(failed)} of {len(points)} points failed:")
            lines += [f"- {plot_frequency(point['frequency_hz'])}, {point['iload_a'] * 1e3:g} mA: "
                      f"{point['failure']}" for point in failed]
        else:
            lines.append(f"Every one of the {len(points)} points ran.")
    return "\n".join(lines)


def plot_frequency(frequency):
    for scale, prefix in ((1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:.3g} {prefix}"
    return f"{frequency:.3g} Hz"


# -----------------------------------------------------------------------------
# Trim histogram
# -----------------------------------------------------------------------------

def histogram_section(samples, run_name, failure, note=""):
    lines = [f"The model's trim search was run over mismatch seeds at tt by `make model-histogram` ({run_name}), "
             "one seed per sample of the model_trim bench. The plot is doc/model_trim_histogram.png.", ""]
    if note:
        lines += [note, ""]
    if failure:
        lines += [f"The seeds could not be read: {failure}.", ""]
    if samples:
        trimmed = [sample["trim_error_mv"] for sample in samples.values()]
        untrimmed = [sample["untrimmed_error_mv"] for sample in samples.values()]
        mean, sigma = plot_datasheet.statistics(trimmed)
        raw_mean, raw_sigma = plot_datasheet.statistics(untrimmed)
        at_rail = sum(sample["code_at_rail"] != 0 for sample in samples.values())
        lines += ["The table below summarises VOUT minus 1.2 V over the seeds.", "",
                  "| Figure | After the search | At code 16 |", "|---|---|---|",
                  f"| Seeds | {len(trimmed)} | {len(untrimmed)} |",
                  f"| Mean | {mean:.2f} mV | {raw_mean:.2f} mV |",
                  f"| Sigma | {sigma:.2f} mV | {raw_sigma:.2f} mV |",
                  f"| Mean - 3 sigma, mean + 3 sigma | {mean - 3 * sigma:.2f}, {mean + 3 * sigma:.2f} mV "
                  f"| {raw_mean - 3 * raw_sigma:.2f}, {raw_mean + 3 * raw_sigma:.2f} mV |",
                  f"| Least, greatest | {min(trimmed):.2f}, {max(trimmed):.2f} mV "
                  f"| {min(untrimmed):.2f}, {max(untrimmed):.2f} mV |",
                  f"| Seeds ending on code 0 or 31 | {at_rail} | |"]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Sheet
# -----------------------------------------------------------------------------

def write_section(path, name, body, commit):
    stamp = f"<!-- generated by tools/model_sweeps.py {name} at commit {commit}; do not edit -->"
    begin, end = f"<!-- {name}: begin -->", f"<!-- {name}: end -->"
    if path.is_file():
        text = path.read_text()
    else:
        text = SHEET_TITLE + "".join(f"## {title}\n\n<!-- {key}: begin -->\nNot run yet.\n<!-- {key}: end -->\n\n"
                                     for key, title in (("psrr", "1. Supply rejection"),
                                                        ("histogram", "2. Trim over mismatch seeds")))
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SweepError(f"{path} has no single pair of markers {begin} {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{stamp}\n\n{body}\n{end}{tail}")


def options(argv, names):
    found = {}
    for name in names:
        if name in argv:
            index = argv.index(name)
            if name == "--defaults":
                found[name] = True
                del argv[index]
                continue
            if index + 1 >= len(argv):
                raise SystemExit(__doc__)
            found[name] = argv[index + 1]
            del argv[index:index + 2]
    return found


def main(argv):
    argv = list(argv)
    given = options(argv, ["--blocks-from", "--defaults", "--commit", "--status", "--out"])
    if not argv or argv[0] not in ("psrr", "histogram") or "--commit" not in given:
        raise SystemExit(__doc__)
    out = Path(given.get("--out", ROOT / "doc"))
    sheet = out / "model_sweeps.md"
    commit = given["--commit"]
    status = int(given.get("--status", 0))
    note = f"The signoff run that made the inputs exited with status {status}." if status else ""
    failure = ""

    if argv[0] == "psrr" and len(argv) == 1 and ("--blocks-from" in given) != ("--defaults" in given):
        points = []
        if "--defaults" in given:
            blocks, run_name = None, f"commit {commit}, the model's default figures"
        else:
            run_name = f"commit {commit}, block figures of a model_step run at tt in {given['--blocks-from']}"
            try:
                blocks = find_blocks(given["--blocks-from"])
            except SweepError as error:
                blocks, failure = None, str(error)
        if not failure:
            try:
                points = psrr_sweep(blocks, WORK / "psrr")
            except SweepError as error:
                failure = str(error)
        write_section(sheet, "psrr", psrr_section(points, run_name, failure, note), commit)
        if points:
            figure = psrr_figure(points, run_name)
            figure.savefig(out / "model_psrr.png")
            plt.close(figure)
        print(f"wrote {sheet}")
        return 1 if status or failure or any("failure" in point for point in points) else 0

    if argv[0] == "histogram" and len(argv) == 2:
        run = Path(argv[1])
        run_name = f"commit {commit}, model_trim run in {run}"
        samples = {}
        try:
            samples = plot_datasheet.trim_samples(run)
        except plot_datasheet.PlotError as error:
            failure = str(error)
        write_section(sheet, "histogram", histogram_section(samples, run_name, failure, note), commit)
        if samples:
            figure = plot_datasheet.histogram_figure(run, run_name)
            figure.savefig(out / "model_trim_histogram.png")
            plt.close(figure)
        print(f"wrote {sheet}")
        return 1 if status or failure else 0

    raise SystemExit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

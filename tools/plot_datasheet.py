#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_datasheet.py  loop gain, trim and histogram plots
# -----------------------------------------------------------------------------
"""Usage: plot_datasheet.py RUN_FOLDER OUT_FOLDER [loop] [steps] [histogram] [--name RUN_NAME]

Writes OUT_FOLDER/loop_gain.png from the loop bench's Tian files at 0.1 and
10 mA, OUT_FOLDER/trim_steps.png from the steps bench's VOUT of each code, and
OUT_FOLDER/trim_histogram.png from the per-seed logs of model_trim, all read
from RUN_FOLDER/spec/BENCH/POINT/ of a `signoff run` or `signoff sim`. Naming
some plots makes only those. Each footnote names the run, by RUN_NAME or else
by the folder's name, and its view. A missing or garbled file is an error.
"""
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import measure     # noqa: E402
import plot_steps  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LOOP_LOADS = {"100u": ("0.1 mA", "-"), "10m": ("10 mA", "--")}
STEP_LIMITS_MV = (4.0, 7.0)
TRIM_LIMIT_MV = 18.0
SAMPLE_FIGURES = ["trim_error_mv", "untrimmed_error_mv", "final_code", "code_at_rail"]
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def bench_folder(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    return folder


def loop_gains(run):
    """(corner, load) to [(f, T)] from each loop run's Tian files."""
    folder = bench_folder(run, "loop")
    gains = {}
    for corner in CORNERS:
        for load in LOOP_LOADS:
            point = folder / f"{corner}_iload_{load}"
            files = [point / "loop_voltage.txt", point / "loop_current.txt"]
            missing = [str(path) for path in files if not path.is_file()]
            if missing:
                raise PlotError(f"{', '.join(missing)} missing")
            try:
                gains[corner, load] = measure.tian(*(measure._pairs(measure.read_columns(path)) for path in files))
            except measure.MeasureError as error:
                raise PlotError(f"{point}: {error}") from None
    return gains


def code_volts(run):
    """Corner to VOUT of codes 0 to 31 from the steps bench's run.log."""
    folder = bench_folder(run, "steps")
    volts = {}
    for corner in CORNERS:
        log = folder / f"{corner}_iload_1m" / "run.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        try:
            volts[corner] = measure.read_codes(log.read_text())
        except measure.MeasureError as error:
            raise PlotError(f"{log}: {error}") from None
    return volts


def trim_samples(run):
    """Seed number to its figures, from model_trim's command.log of each sample."""
    folder = bench_folder(run, "model_trim")
    samples = {}
    for point in folder.iterdir():
        match = re.search(r"_sample_(\d+)$", point.name)
        if not match:
            continue
        log = point / "command.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        found = {}
        for line in log.read_text().splitlines():
            figure = FIGURE_LINE.match(line)
            if figure and figure[1] in SAMPLE_FIGURES:
                try:
                    value = float(figure[2])
                except ValueError:
                    raise PlotError(f"{log}: {figure[1]} = '{figure[2]}' is not a number") from None
                if not math.isfinite(value) or figure[1] in found:
                    raise PlotError(f"{log}: {figure[1]} is not finite or is printed twice")
                found[figure[1]] = value
        missing = [name for name in SAMPLE_FIGURES if name not in found]
        if missing:
            raise PlotError(f"{log} has no {', '.join(missing)}")
        samples[int(match[1])] = found
    if not samples:
        raise PlotError(f"{folder} has no sample folders")
    return dict(sorted(samples.items()))


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def view(run):
    """signoff leaves the drawn core's extraction as netlists/ldo_core.spice."""
    return "schematic, core extracted" if (Path(run) / "netlists" / "ldo_core.spice").is_file() else "schematic"


def footnote(figure, run, run_name, text):
    figure.text(0.01, 0.005, f"Run: {run_name or Path(run).resolve().name}; {text}", fontsize=7, color="0.3")


def degrees(value):
    return math.degrees(math.atan2(value.imag, value.real))


def loop_figure(run, run_name=None):
    gains = loop_gains(run)
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(8, 6), dpi=100, sharex=True)
    for (corner, load), points in gains.items():
        label, style = LOOP_LOADS[load]
        frequencies = [point[0] for point in points]
        magnitude.semilogx(frequencies, [20 * math.log10(abs(point[1])) for point in points], style,
                           color=COLOURS[corner], linewidth=0.9, label=f"{corner}, {label}")
        phase.semilogx(frequencies, [degrees(point[1]) for point in points], style, color=COLOURS[corner],
                       linewidth=0.9)
        margin, crossover = measure.margin(points)
        if crossover > 0:
            magnitude.plot([crossover], [0], "o", color=COLOURS[corner], markersize=3)
            phase.plot([crossover], [margin - 180], "o", color=COLOURS[corner], markersize=3)
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-135, color="0.5", linewidth=0.6, linestyle=":")
    magnitude.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase of T (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    for axis in (magnitude, phase):
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3, which="both")
    magnitude.legend(fontsize=7, ncol=2)
    figure.suptitle("Regulator loop gain at the output sense node (dots: crossover; dotted: 45 deg margin)",
                    fontsize=10)
    footnote(figure, run, run_name, f"loop bench, Tian's probe; {view(run)}")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


def steps_figure(run, run_name=None):
    volts = code_volts(run)
    figure, (level, step) = plt.subplots(2, 1, figsize=(8, 6), dpi=100, sharex=True)
    for corner, values in volts.items():
        level.plot(range(32), values, ".-", color=COLOURS[corner], linewidth=0.8, markersize=3, label=corner)
        step.plot([code + 0.5 for code in range(31)], [1000 * (high - low) for low, high in zip(values, values[1:])],
                  ".-", color=COLOURS[corner], linewidth=0.8, markersize=3)
    for limit in STEP_LIMITS_MV:
        step.axhline(limit, color="0.5", linewidth=0.6, linestyle=":")
    level.axhline(1.2, color="0.5", linewidth=0.6)
    level.set_ylabel("VOUT (V)", fontsize=8)
    step.set_ylabel("step to next code (mV)", fontsize=8)
    step.set_xlabel("trim code", fontsize=8)
    for axis in (level, step):
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    level.legend(fontsize=7)
    figure.suptitle("VOUT against trim code at 1 mA (dotted: step limits of 4 and 7 mV)", fontsize=10)
    footnote(figure, run, run_name, f"steps bench, corners {', '.join(volts)}; {view(run)}")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


def histogram_figure(run, run_name=None):
    samples = trim_samples(run)
    trimmed = [sample["trim_error_mv"] for sample in samples.values()]
    untrimmed = [sample["untrimmed_error_mv"] for sample in samples.values()]
    at_rail = sum(sample["code_at_rail"] != 0 for sample in samples.values())
    mean, sigma = statistics(trimmed)

    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    low = min(min(trimmed + untrimmed), -TRIM_LIMIT_MV - 2)
    high = max(max(trimmed + untrimmed), TRIM_LIMIT_MV + 2)
    bins = [low + (high - low) * index / 60 for index in range(61)]
    axis.hist(untrimmed, bins=bins, color="0.75", label="at code 16, before the search")
    axis.hist(trimmed, bins=bins, color="tab:blue", alpha=0.8, label="after the search")
    for limit in (-TRIM_LIMIT_MV, TRIM_LIMIT_MV):
        axis.axvline(limit, color="tab:red", linewidth=0.8)
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(edge, color="tab:blue", linewidth=0.8, linestyle="--")
    axis.set_xlabel("VOUT - 1.2 V (mV)", fontsize=8)
    axis.set_ylabel("seeds", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(f"Model trim over {len(samples)} seeds: mean {mean:.2f} mV, 3 sigma {3 * sigma:.2f} mV, "
                    f"{at_rail} at a rail code (red: 18 mV limit)", fontsize=10)
    footnote(figure, run, run_name, "model_trim bench, model on block runs at tt")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


PLOTS = {"loop": ("loop_gain", loop_figure), "steps": ("trim_steps", steps_figure),
         "histogram": ("trim_histogram", histogram_figure)}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv):
    plot_steps.draw(argv, PLOTS, PlotError, "plot_datasheet.py", __doc__)


if __name__ == "__main__":
    main(sys.argv[1:])

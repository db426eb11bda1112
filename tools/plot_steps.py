#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_steps.py  load-step and start-up waves of a sign-off run
# -----------------------------------------------------------------------------
"""Usage: plot_steps.py RUN_FOLDER OUT_FOLDER [loadstep] [startup] [--name RUN_NAME]

Writes OUT_FOLDER/loadstep.png and OUT_FOLDER/startup.png from the waves that
the loadstep and startup benches left in RUN_FOLDER/spec/BENCH/POINT/, where
RUN_FOLDER is the folder of a `signoff run` or `signoff sim`. Naming one or
both plots makes only those. Each plot's footnote names the run, by RUN_NAME
or else by the folder's name. A missing or garbled waves file, or a corner
folder without its waves file, is an error.
"""
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIGNALS = ["vout", "x", "y", "f"]
LABELS = {"vout": "VOUT (V)", "x": "X (V)", "y": "Y (V)", "f": "F (V)"}
CORNERS = ["tt", "ss_cold", "ff_hot"]

# Run points: the load step at VIN 1.5 V, the start-up at 12 kOhm
LOADSTEP_POINT = "_vdd_1.5"
STARTUP_POINT = "_rload_12k"

# Window around each load edge, in seconds
BEFORE_EDGE = 1e-6
AFTER_EDGE = 5e-6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


class WavesError(Exception):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_waves(path, names=SIGNALS):
    """Time and one list per name from an ngspice wrdata file.

    wrdata writes a time column before each vector, or a single time column
    when wr_singlescale is set. Both are read, and the time columns of the
    first layout must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise WavesError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WavesError(f"{path}, line {number}: unreadable '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WavesError(f"{path}, line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WavesError(f"{path}: fewer than two rows of data")

    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise WavesError(f"{path}: rows of different lengths")
    if width == 2 * len(names):
        for number, row in enumerate(rows, 1):
            if any(abs(row[index] - row[0]) > 1e-9 * max(abs(row[0]), 1e-12)
                   for index in range(2, width, 2)):
                raise WavesError(f"{path}, row {number}: the time columns disagree")
        columns = {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)}
    elif width == 1 + len(names):
        columns = {name: [row[index + 1] for row in rows] for index, name in enumerate(names)}
    else:
        raise WavesError(f"{path}: {width} columns, expected {2 * len(names)} (time before each of "
                         f"{', '.join(names)}) or {1 + len(names)}")

    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WavesError(f"{path}: time runs backwards")
    return {"time": times, **columns}


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise WavesError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def deck_params(deck, names):
    """Values of the named plain-number .param entries of a run's deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise WavesError(f"{deck} is missing")
    found = {}
    for line in deck.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[len(".param"):]):
            if name in names:
                found[name] = spice_number(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise WavesError(f"{deck} has no .param {', '.join(missing)}")
    return found


def corner_folders(run, bench, point):
    """Folder of each corner that the bench ran at the point, in corner order."""
    bench_folder = Path(run) / "spec" / bench
    if not bench_folder.is_dir():
        raise WavesError(f"{bench_folder} is missing")
    found = {folder.name[:-len(point)]: folder for folder in bench_folder.iterdir()
             if folder.is_dir() and folder.name.endswith(point)}
    if not found:
        raise WavesError(f"{bench_folder} has no run at {point.strip('_')}")
    order = sorted(found, key=lambda corner: (CORNERS.index(corner) if corner in CORNERS else len(CORNERS),
                                              corner))
    return {corner: found[corner] for corner in order}


def corner_waves(folders, file_name):
    """Waves of every corner; every corner missing its file is named."""
    missing = [corner for corner, folder in folders.items() if not (folder / file_name).is_file()]
    if missing:
        raise WavesError(f"no {file_name} for corner {', '.join(missing)} "
                         f"in {next(iter(folders.values())).parent}")
    return {corner: read_waves(folder / file_name) for corner, folder in folders.items()}


def window(waves, start, stop, zero, corner):
    """Samples from start to stop, with time in us from zero."""
    kept = [index for index, time in enumerate(waves["time"]) if start <= time <= stop]
    if len(kept) < 2:
        raise WavesError(f"corner {corner}: no samples from {start * 1e6:g} to {stop * 1e6:g} us")
    part = {name: [waves[name][index] for index in kept] for name in SIGNALS}
    part["time"] = [1e6 * (waves["time"][index] - zero) for index in kept]
    return part


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def view(run):
    """How the run simulated the drawn core: signoff leaves its extraction as netlists/ldo_core.spice."""
    return "schematic, core extracted" if (Path(run) / "netlists" / "ldo_core.spice").is_file() else "schematic"


def footnote(figure, run, corners, run_name=None):
    figure.text(0.01, 0.005, f"Run: {run_name or Path(run).resolve().name}; corners {', '.join(corners)}; {view(run)}",
                fontsize=7, color="0.3")


def loadstep_figure(run, run_name=None):
    folders = corner_folders(run, "loadstep", LOADSTEP_POINT)
    waves = corner_waves(folders, "loadstep_waves.txt")
    edges = {}
    for corner, folder in folders.items():
        params = deck_params(folder / "run.sp", ["t_first", "t_hold"])
        edges[corner] = {"0.1 to 10 mA": params["t_first"], "10 to 0.1 mA": params["t_first"] + params["t_hold"]}

    figure, axes = plt.subplots(len(SIGNALS), len(folders), figsize=(9, 7), dpi=100, sharex=True,
                                sharey="row", squeeze=False)
    for column, corner in enumerate(folders):
        for label, edge in edges[corner].items():
            part = window(waves[corner], edge - BEFORE_EDGE, edge + AFTER_EDGE, edge, corner)
            for row, name in enumerate(SIGNALS):
                axes[row][column].plot(part["time"], part[name], linewidth=0.8, label=label)
        axes[0][column].set_title(corner, fontsize=9)
        axes[-1][column].set_xlabel("time after edge (us)", fontsize=8)
    for row, name in enumerate(SIGNALS):
        axes[row][0].set_ylabel(LABELS[name], fontsize=8)
    for axis in axes.flat:
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Load step 0.1 to 10 mA and back in 100 ns, VIN 1.5 V", fontsize=10)
    footnote(figure, run, list(folders), run_name)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


def startup_figure(run, run_name=None):
    folders = corner_folders(run, "startup", STARTUP_POINT)
    waves = corner_waves(folders, "startup_waves.txt")

    figure, axes = plt.subplots(len(SIGNALS), 1, figsize=(9, 7), dpi=100, sharex=True)
    for corner, folder in folders.items():
        enable = deck_params(folder / "run.sp", ["t_en"])["t_en"]
        part = window(waves[corner], enable - BEFORE_EDGE, waves[corner]["time"][-1], enable, corner)
        for axis, name in zip(axes, SIGNALS):
            axis.plot(part["time"], part[name], linewidth=0.8, label=corner)
    for axis, name in zip(axes, SIGNALS):
        axis.set_ylabel(LABELS[name], fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].legend(fontsize=7)
    axes[-1].set_xlabel("time after EN (us)", fontsize=8)
    figure.suptitle("Start-up from EN, VIN first, 12 kOhm load, VIN of each corner", fontsize=10)
    footnote(figure, run, list(folders), run_name)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    return figure


PLOTS = {"loadstep": loadstep_figure, "startup": startup_figure}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def draw(argv, plots, failure, program, usage):
    """Save each plot of RUN OUT [PLOT ...] [--name NAME] as OUT/FILE.png.

    plots maps a plot's name to (file name, maker), and maker(run, name) gives
    its figure or raises failure.
    """
    argv, name = list(argv), None
    if "--name" in argv:
        index = argv.index("--name")
        if index + 1 >= len(argv):
            raise SystemExit(usage)
        name = argv[index + 1]
        del argv[index:index + 2]
    if len(argv) < 2 or any(plot not in plots for plot in argv[2:]):
        raise SystemExit(usage)
    run, out = Path(argv[0]), Path(argv[1])
    if not run.is_dir():
        raise SystemExit(f"{program}: {run} is not a folder")
    out.mkdir(parents=True, exist_ok=True)
    for plot in argv[2:] or list(plots):
        file_name, make = plots[plot]
        try:
            figure = make(run, name)
        except failure as error:
            raise SystemExit(f"{program}: {error}") from None
        figure.savefig(out / f"{file_name}.png")
        plt.close(figure)
        print(f"wrote {out / file_name}.png")


def main(argv):
    draw(argv, {plot: (plot, make) for plot, make in PLOTS.items()}, WavesError, "plot_steps.py", __doc__)


if __name__ == "__main__":
    main(sys.argv[1:])

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop_table.py  types out the tables of loop crossovers and poles
# -----------------------------------------------------------------------------
"""Usage: loop_table.py RUN_FOLDER OUTPUT.md [RUN_NAME]

Reads the figures that the loop, inner, fvf, tracking and poles benches
printed in RUN_FOLDER/spec/BENCH/CORNER_iload_LOAD/command.log (a `signoff
run` folder) and writes two Markdown tables: crossover and phase margin for
each loop, corner and load, and the slow-path zero and the poles of the
regulator loop against its crossover at 0.1 and 10 mA. A run folder without
one of the five benches, or a log without its figures, is an error.
"""
import re
import sys
from pathlib import Path

BENCHES = ["loop", "inner", "fvf", "tracking", "poles"]
LOOPS = BENCHES[:4]
CORNERS = ["tt", "ss_cold", "ff_hot"]
# folder name of each load as signoff writes it, and its label in the table
LOADS = {"0": "0 A", "100u": "100uA", "300u": "300uA", "1m": "1mA", "3m": "3mA", "10m": "10mA"}
POLE_LOADS = ["100u", "10m"]
POLES = ["f_z_hz", "f_det_hz", "f_mirror_hz", "f_fb_hz", "f_out_hz"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log):
    """Name to value of every 'name = number' line of a command log."""
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def cell(found, log):
    if "pm_deg" not in found or "crossover_hz" not in found:
        raise SystemExit(f"loop_table.py: {log} has no pm_deg or crossover_hz")
    if found["crossover_hz"] <= 0:
        return "no crossover"
    return f"{found['crossover_hz'] / 1e6:.3g} MHz, {found['pm_deg']:.0f} deg"


def log_of(run, bench, corner, load):
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise SystemExit(f"loop_table.py: {folder} is missing")
    return folder / f"{corner}_iload_{load}" / "command.log"


def megahertz(frequency):
    return f"{frequency / 1e6:.3g} MHz"


def ratio(value):
    return f"{value:.0f}" if value >= 10 else f"{value:.2g}"


def crossover(run, bench, corner, load):
    """Crossover in Hz of a loop bench's run, 0 for none, None where it did not run."""
    log = log_of(run, bench, corner, load)
    if not log.is_file():
        return None
    found = figures(log)
    cell(found, log)
    return found["crossover_hz"]


def against(frequency, reference):
    """A frequency in MHz with its ratio to the regulator's crossover, where there is one."""
    if frequency is None:
        return "not run"
    if frequency <= 0:
        return "no crossover"
    if not reference:
        return megahertz(frequency)
    return f"{megahertz(frequency)} ({ratio(frequency / reference)})"


def pole_row(run, corner, load):
    reference = crossover(run, "loop", corner, load)
    log = log_of(run, "poles", corner, load)
    if log.is_file():
        found = figures(log)
        missing = [name for name in POLES if name not in found]
        if missing:
            raise SystemExit(f"loop_table.py: {log} has no {', '.join(missing)}")
        if any(found[name] <= 0 for name in POLES):
            raise SystemExit(f"loop_table.py: {log} gives a pole or zero that is not positive")
        poles = [against(found[name], reference) for name in POLES]
    else:
        poles = ["not run"] * len(POLES)
    loops = [against(crossover(run, bench, corner, load), reference) for bench in ("inner", "fvf")]
    first = "not run" if reference is None else "no crossover" if reference <= 0 else megahertz(reference)
    return f"| {corner} | {LOADS[load]} | " + " | ".join([first] + poles + loops) + " |"


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    run, output = Path(argv[0]), Path(argv[1])
    name = argv[2] if len(argv) == 3 else f"the sign-off run in {run}"
    rows = []
    for corner in CORNERS:
        for load, label in LOADS.items():
            entries = []
            for bench in LOOPS:
                log = log_of(run, bench, corner, load)
                entries.append(cell(figures(log), log) if log.is_file() else "not run")
            rows.append(f"| {corner} | {label} | " + " | ".join(entries) + " |")
    pole_rows = [pole_row(run, corner, load) for corner in CORNERS for load in POLE_LOADS]
    # signoff leaves the drawn core's extraction as netlists/ldo_core.spice
    extracted = (run / "netlists" / "ldo_core.spice").is_file()
    view = "schematic with the drawn core extracted" if extracted else "schematic"
    header = ("| Corner | Load | Regulator loop | Inner loop | Follower | Tracking loop |\n"
              "|---|---|---|---|---|---|")
    pole_header = ("| Corner | Load | f_c | Slow-path zero | Detector pole | Mirror pole | FB line pole "
                   "| Output pole | Inner loop | Follower |\n"
                   "|---|---|---|---|---|---|---|---|---|---|")
    intro = (
        "The table below gives the crossover frequency and phase margin of each of the four loops "
        "of the regulator at every corner and load that its bench runs. The figures come from the "
        f"{view}, from {name}. The regulator loop is broken at the output sense node, the inner "
        "loop (stage 2, follower and C_C) at the stage-2 gate, the follower at its shunt gate, and "
        "the tracking loop in the sense line. \"Not run\" marks a load that the bench does not run, "
        "and \"no crossover\" a loop whose gain stays under 1.")
    pole_intro = (
        "The table below places the slow-path zero and the poles of the regulator loop against its "
        "crossover f_c, read from the loop bench at the same corner and load of the same run. The "
        "poles bench takes each of them from a block run of the settled regulator with X and the "
        "pass gate held at AC ground (benches/poles.sp). Each cell gives the frequency and, in "
        "parentheses, its ratio to f_c. The zero is where the fast path's current into X rises to "
        "the slow path's, the detector pole where the fast path falls 3 dB under its ideal k C_T s, "
        "and the mirror, FB line and output poles are the 3 dB corners of their blocks. The inner "
        "loop and follower columns repeat the crossovers of the table above. The architecture "
        "targets f_z at most 0.15 f_c at light load, the detector pole at 8 f_c or more, the inner "
        "loop and follower at 6 f_c or more, and the mirror and FB line poles at 15 f_c or more.")
    output.write_text(
        "<!-- generated by tools/loop_table.py from a signoff run folder; do not edit -->\n\n"
        "# Loop crossovers and poles\n\n"
        f"## 1. Crossover and phase margin\n\n{intro}\n\n{header}\n" + "\n".join(rows) + "\n\n"
        f"## 2. Slow-path zero and poles\n\n{pole_intro}\n\n{pole_header}\n" + "\n".join(pole_rows) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])

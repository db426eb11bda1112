#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# acrun.py  small-signal bench run from a settled transient
# -----------------------------------------------------------------------------
"""Usage: acrun.py DECK [--tian] [--gain-at FREQUENCY] [--poles] [--edge EDGE_DECK]

Runs DECK in two ngspice passes inside $SIGNOFF_DIR. The first pass replaces
the deck's control block by a start-up transient and saves every node
voltage at its end; the second runs the deck as written, with those voltages
as .nodeset lines, so that its operating point is the regulating one. The
regulator's latches and start-up loops defeat ngspice's own operating-point
search. With --tian the loop gain of Tian's probe is reduced to its phase
margin from loop_voltage.txt and loop_current.txt; with --gain-at (in Hz,
an SI suffix allowed) the same files give the loop gain's magnitude there,
printed as loop_gain_FREQUENCY. With --poles the block transfers that
poles.sp writes (poles_*.txt) are reduced to the slow-path zero and the
poles of the regulator loop. With --edge, EDGE_DECK runs first, whole, and
every 'force_NAME = number' that it prints becomes a .param of both passes.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTLE = "tran 20n 60u"
# A transient op means that the operating point search failed and ngspice
# ramped the sources instead, which leaves the loops in any state: no figure
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                    r"no such vector|is not available or has zero length|Transient op started")


def deck_text(path):
    """The deck with its .include paths made absolute and its title line kept."""
    folder = path.resolve().parent
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"""(?i)^(\.include\s+)["']?([^"'\s]+)["']?\s*$""", line)
        if match and not os.path.isabs(match[2]):
            line = f'{match[1]}"{folder / match[2]}"'
        lines.append(line)
    return "\n".join(lines) + "\n"


def split_control(text):
    """(circuit, control block): the deck without its .control block and .end, and that block."""
    match = re.search(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", text)
    if not match:
        raise measure.MeasureError("the deck has no .control block")
    circuit = (text[:match.start()] + text[match.end():])
    circuit = re.sub(r"(?im)^\.end\s*$", "", circuit)
    return circuit, match[0]


def run(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        raise measure.MeasureError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return log


SUFFIXES = {"": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


def frequency_of(text):
    """Hz from '100k', '1meg' or '2500'."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)(k|meg|g)?", text.lower())
    if not match:
        raise measure.MeasureError(f"'{text}' is not a frequency")
    return float(match[1]) * SUFFIXES[match[2] or ""]


def options(argv):
    """(deck, tian, gain frequency text or None, poles, edge deck or None) from the command line."""
    if not argv or argv[0].startswith("-"):
        raise measure.MeasureError(__doc__)
    deck, rest, tian, gain_at, poles, edge = argv[0], list(argv[1:]), False, None, False, None
    while rest:
        word = rest.pop(0)
        if word == "--tian":
            tian = True
        elif word == "--edge" and rest:
            edge = rest.pop(0)
        elif word == "--poles":
            poles = True
        elif word == "--gain-at" and rest:
            gain_at = rest.pop(0)
            frequency_of(gain_at)
        else:
            raise measure.MeasureError(__doc__)
    return deck, tian, gain_at, poles, edge


FORCE = re.compile(rf"^\s*(force_\w+)\s*=\s*({measure.NUMBER})\s*$")


def forces(log):
    """NAME to value of the 'force_NAME = number' lines of an edge run; each must be finite and not negative."""
    found = {}
    for line in log.splitlines():
        match = FORCE.match(line)
        if match:
            value = float(match[2])
            if not math.isfinite(value) or value < 0:
                raise measure.MeasureError(f"the edge run printed {match[1]} = {match[2]}")
            found[match[1]] = value
    if not found:
        raise measure.MeasureError("the edge run printed no force_ figure")
    return found


def main(argv):
    deck, tian, gain_at, poles, edge = options(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    # A file left from an earlier run must not stand in for one this run failed to write
    for name in measure.POLE_FILES if poles else []:
        (folder / name).unlink(missing_ok=True)
    # The header comes last: its .param lines must win over the deck's defaults.
    header = f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    title, _, body = deck_text(Path(deck)).partition("\n")
    circuit, control = split_control(body)

    if edge:
        edge_title, _, edge_body = deck_text(Path(edge)).partition("\n")
        edge_circuit, edge_control = split_control(edge_body)
        found = forces(run("edge", f"{edge_title}\n{edge_circuit}{header}{edge_control}.end\n", folder))
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        header += "".join(f".param {name}={value:.6g}\n" for name, value in found.items())

    settle = folder / "settle.ic"
    run("settle", f"{title}\n{circuit}{header}.control\n{SETTLE}\nwrnodev {settle}\n.endc\n.end\n", folder)
    nodesets = [line.replace(".ic ", ".nodeset ", 1) for line in settle.read_text().splitlines()
                if line.startswith(".ic ") and "nan" not in line.lower()]
    if not nodesets:
        raise measure.MeasureError("the settling transient saved no node voltage")

    log = run("small_signal", f"{title}\n{circuit}{header}" + "\n".join(nodesets) + f"\n{control}.end\n", folder)
    for line in log.splitlines():
        if re.match(rf"^\s*\w+\s*=\s*{measure.NUMBER}\s*$", line):
            print(line.strip())
    if tian or gain_at:
        gains = measure.tian(measure._pairs(measure.read_columns(folder / "loop_voltage.txt")),
                             measure._pairs(measure.read_columns(folder / "loop_current.txt")))
    if tian:
        pm, crossover = measure.margin(gains)
        print(f"pm_deg = {pm:.6g}")
        print(f"crossover_hz = {crossover:.6g}")
        print(f"gain_max_db = {measure.max_gain_db(gains):.6g}")
    if gain_at:
        print(f"loop_gain_{gain_at} = {measure.gain_at(gains, frequency_of(gain_at)):.6g}")
    if poles:
        for name, value in measure.pole_figures(folder).items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (measure.MeasureError, OSError, KeyError) as error:
        print(f"acrun.py: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# measure.py  figures computed from bench logs and data
# -----------------------------------------------------------------------------
"""Usage: measure.py steps LOG | measure.py tian DATA1 DATA2 | measure.py poles FOLDER

Prints 'name = number' lines for signoff. Exits non-zero on a missing or
garbled input, so that a run without its figure fails.
"""
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Trim steps
# -----------------------------------------------------------------------------

def read_codes(text, count=32):
    """VOUT of each code from 'vout_codeN = value' lines; every code exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*vout_code(\d+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        code = int(match[1])
        if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
            raise MeasureError(f"code {code}: '{match[2]}' is not a number")
        if code in found:
            raise MeasureError(f"code {code} is given twice")
        found[code] = float(match[2])
    missing = [code for code in range(count) if code not in found]
    if missing or len(found) != count:
        raise MeasureError(f"codes missing: {missing}" if missing else f"codes outside 0 to {count - 1}")
    return [found[code] for code in range(count)]


def steps(volts):
    """Smallest and largest step between adjacent codes in mV, and the count of steps that are not positive."""
    if len(volts) < 2:
        raise MeasureError("at least two codes are needed")
    deltas = [1000.0 * (high - low) for low, high in zip(volts, volts[1:])]
    return {"step_min_mv": min(deltas), "step_max_mv": max(deltas),
            "reversals": sum(delta <= 0 for delta in deltas)}


# -----------------------------------------------------------------------------
# Loop gain from Tian's probe
# -----------------------------------------------------------------------------

def read_columns(path):
    """Rows of numbers from an ngspice wrdata file: frequency, then real and imaginary parts."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: unreadable line '{line.strip()}'") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    if len({len(row) for row in rows}) != 1:
        raise MeasureError(f"{path}: rows of different lengths")
    return rows


def tian(voltage_run, current_run):
    """Loop gain at each frequency by Middlebrook's double injection through Tian's probe.

    The probe is a voltage source from the driving node (the loop's output) to
    the sensing node, with a current source into the sensing node. Each run
    gives [(f, v, i)]: the driving node's voltage and the probe's current, as
    complex numbers. The voltage run has 1 V in the source, the current run
    1 A in the current source.
    """
    if len(voltage_run) != len(current_run):
        raise MeasureError("the two runs have different frequency points")
    gains = []
    for (f1, v1, _), (f2, _, i2) in zip(voltage_run, current_run):
        if abs(f1 - f2) > 1e-6 * max(abs(f1), 1.0):
            raise MeasureError(f"frequency {f1:g} against {f2:g}")
        if v1 == 1 or i2 == -1:
            raise MeasureError(f"the probe carries no loop at {f1:g} Hz")
        voltage_gain = -v1 / (v1 - 1)
        current_gain = -i2 / (i2 + 1)
        if voltage_gain + current_gain + 2 == 0:
            raise MeasureError(f"no loop gain at {f1:g} Hz")
        gains.append((f1, (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)))
    return gains


def margin(gains):
    """Phase margin in degrees and the crossover frequency, at the first crossing of unity.

    A loop whose gain stays under unity at every frequency has no crossover and
    cannot ring; it is given a margin of 180 degrees and a crossover of 0 Hz.
    A gain that never falls under unity is an error.
    """
    if all(abs(gain) < 1 for _, gain in gains):
        return 180.0, 0.0
    for (f1, t1), (f2, t2) in zip(gains, gains[1:]):
        if abs(t1) >= 1 > abs(t2):
            fraction = math.log(abs(t1)) / (math.log(abs(t1)) - math.log(abs(t2)))
            frequency = f1 * (f2 / f1) ** fraction
            phase = math.degrees(math.atan2(t1.imag, t1.real)) * (1 - fraction) \
                + math.degrees(math.atan2(t2.imag, t2.real)) * fraction
            return 180.0 + _wrap(phase), frequency
    raise MeasureError("the loop gain never falls under unity")


def gain_at(gains, frequency):
    """Magnitude of the loop gain at a frequency inside the sweep, interpolated on log axes."""
    for (f1, t1), (f2, t2) in zip(gains, gains[1:]):
        if f1 <= frequency <= f2:
            if abs(t1) == 0 or abs(t2) == 0:
                raise MeasureError(f"no loop gain near {frequency:g} Hz")
            fraction = math.log(frequency / f1) / math.log(f2 / f1)
            return math.exp(math.log(abs(t1)) * (1 - fraction) + math.log(abs(t2)) * fraction)
    raise MeasureError(f"{frequency:g} Hz lies outside the sweep")


def max_gain_db(gains):
    return 20 * math.log10(max(abs(gain) for _, gain in gains))


def _wrap(phase):
    """Phase in (-360, 0]: a loop gain's phase below its DC value."""
    while phase > 0:
        phase -= 360.0
    while phase <= -360.0:
        phase += 360.0
    return phase


def _pairs(rows):
    if len(rows[0]) != 6 or any(row[0] != row[3] for row in rows):
        raise MeasureError("expected ngspice wrdata columns: frequency, v real, v imaginary, frequency, i real, i imaginary")
    return [(row[0], complex(row[1], row[2]), complex(row[4], row[5])) for row in rows]


# -----------------------------------------------------------------------------
# Pole table from block transfers
# -----------------------------------------------------------------------------

POLE_FILES = ["poles_fb_line.txt", "poles_stage1.txt", "poles_mirror.txt",
              "poles_fast_free.txt", "poles_fast_held.txt", "poles_output.txt"]


def complex_vectors(rows, count):
    """[(f, [z1 .. zcount])] from ngspice wrdata columns: frequency, real and imaginary part, per vector."""
    if len(rows[0]) != 3 * count:
        raise MeasureError(f"expected {3 * count} columns for {count} complex vectors, found {len(rows[0])}")
    points = []
    for row in rows:
        frequencies = row[0::3]
        if any(frequency != frequencies[0] for frequency in frequencies):
            raise MeasureError(f"the vectors of one row disagree in frequency at {frequencies[0]:g} Hz")
        values = [complex(row[3 * k + 1], row[3 * k + 2]) for k in range(count)]
        if frequencies[0] <= 0 or not all(math.isfinite(abs(value)) for value in values):
            raise MeasureError(f"a point at {frequencies[0]:g} Hz is not a finite number")
        points.append((frequencies[0], values))
    if any(f2 <= f1 for (f1, _), (f2, _) in zip(points, points[1:])):
        raise MeasureError("the frequencies do not rise")
    return points


def ratio(points, numerator=0, denominator=1):
    """[(f, H)] with H the quotient of two vectors of each point."""
    result = []
    for frequency, values in points:
        if values[denominator] == 0:
            raise MeasureError(f"nothing drives the transfer at {frequency:g} Hz")
        result.append((frequency, values[numerator] / values[denominator]))
    return result


def _log_crossing(f1, r1, f2, r2):
    """Frequency between f1 and f2 where a log-magnitude ratio going from r1 to r2 passes 0."""
    fraction = r1 / (r1 - r2) if r1 != r2 else 0.0
    return f1 * (f2 / f1) ** fraction


def _fall(transfer, start, level):
    """First frequency above point start where |H| falls to level, on log axes."""
    for (f1, h1), (f2, h2) in zip(transfer[start:], transfer[start + 1:]):
        if abs(h2) <= level:
            if abs(h1) == 0 or abs(h2) == 0:
                raise MeasureError(f"the transfer is zero near {f2:g} Hz")
            return _log_crossing(f1, math.log(abs(h1) / level), f2, math.log(abs(h2) / level))
    raise MeasureError(f"the transfer never falls 3 dB under {level * math.sqrt(2):.4g} by {transfer[-1][0]:g} Hz")


def pole(transfer):
    """Frequency where |H| first falls 3 dB under its value at the lowest frequency."""
    if len(transfer) < 2 or abs(transfer[0][1]) == 0:
        raise MeasureError("the transfer has no level at its lowest frequency")
    return _fall(transfer, 0, abs(transfer[0][1]) / math.sqrt(2))


def upper_pole(transfer):
    """Frequency where |H| falls 3 dB under its largest value, searched upward from that value.

    For a band-pass gain such as the fast path's current over C_T's, whose
    plateau is the ideal gain k.
    """
    if len(transfer) < 2:
        raise MeasureError("the transfer has fewer than two points")
    peak = max(range(len(transfer)), key=lambda index: abs(transfer[index][1]))
    if abs(transfer[peak][1]) == 0:
        raise MeasureError("the transfer is zero everywhere")
    return _fall(transfer, peak, abs(transfer[peak][1]) / math.sqrt(2)), abs(transfer[peak][1])


def balance(slow, fast):
    """Lowest frequency where |fast| rises to |slow|, fast starting under slow."""
    if len(slow) != len(fast) or any(abs(fs - ff) > 1e-6 * fs for (fs, _), (ff, _) in zip(slow, fast)):
        raise MeasureError("the two paths have different frequency points")
    logs = []
    for frequency, a, b in ((fs, s, f) for (fs, s), (_, f) in zip(slow, fast)):
        if a == 0 or b == 0:
            raise MeasureError(f"a path carries nothing at {frequency:g} Hz")
        logs.append((frequency, math.log(abs(b) / abs(a))))
    if logs[0][1] >= 0:
        raise MeasureError(f"the fast path already carries more than the slow one at {logs[0][0]:g} Hz")
    for (f1, r1), (f2, r2) in zip(logs, logs[1:]):
        if r2 >= 0:
            return _log_crossing(f1, r1, f2, r2)
    raise MeasureError(f"the fast path stays under the slow one up to {logs[-1][0]:g} Hz")


def pole_figures(folder):
    """Zero and poles in Hz from the poles bench's files in folder."""
    data = {}
    counts = {"poles_fast_held.txt": 3}
    for name in POLE_FILES:
        data[name] = complex_vectors(read_columns(Path(folder) / name), counts.get(name, 2))
    grids = {name: [frequency for frequency, _ in points] for name, points in data.items()}
    if any(grid != grids[POLE_FILES[0]] for grid in grids.values()):
        raise MeasureError("the runs of the poles bench have different frequency points")

    fb_line = ratio(data["poles_fb_line.txt"])
    stage1 = ratio(data["poles_stage1.txt"])
    slow = [(f, h * g) for (f, h), (_, g) in zip(fb_line, stage1)]
    free = ratio(data["poles_fast_free.txt"])
    held = ratio(data["poles_fast_held.txt"], 0, 2)
    through_ct = ratio(data["poles_fast_held.txt"], 1, 2)
    fast = [(f, a - b) for (f, a), (_, b) in zip(free, held)]
    detector, gain = upper_pole(ratio([(f, [a, b]) for (f, a), (_, b) in zip(fast, through_ct)]))
    output = [(f, values[0]) for f, values in data["poles_output.txt"]]

    return {"f_z_hz": balance(slow, fast),
            "f_det_hz": detector,
            "k_det": gain,
            "f_mirror_hz": pole(ratio(data["poles_mirror.txt"])),
            "f_fb_hz": pole(fb_line),
            "f_out_hz": pole(output)}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv):
    if len(argv) == 2 and argv[0] == "steps":
        figures = steps(read_codes(Path(argv[1]).read_text()))
    elif len(argv) == 2 and argv[0] == "poles":
        figures = pole_figures(argv[1])
    elif len(argv) == 3 and argv[0] == "tian":
        gains = tian(_pairs(read_columns(argv[1])), _pairs(read_columns(argv[2])))
        pm, crossover = margin(gains)
        figures = {"pm_deg": pm, "crossover_hz": crossover, "gain_max_db": max_gain_db(gains)}
    else:
        raise MeasureError(__doc__)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, OSError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)

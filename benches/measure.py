#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# measure.py  figures computed from bench logs and data
# -----------------------------------------------------------------------------
"""Usage: measure.py steps LOG | measure.py tian DATA1 DATA2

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
# Command line
# -----------------------------------------------------------------------------

def main(argv):
    if len(argv) == 2 and argv[0] == "steps":
        figures = steps(read_codes(Path(argv[1]).read_text()))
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

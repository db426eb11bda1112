#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# figures.py  route and slack figures of the trim logic flow
# -----------------------------------------------------------------------------
"""Usage: figures.py --route LOG --drc REPORT --slow LOG --fast LOG

Prints route_violations, setup_slack_slow_ns, hold_slack_slow_ns,
setup_slack_fast_ns and hold_slack_fast_ns as 'name = number' lines. A figure
whose report is missing or can't be read is not printed, and the exit status
is then 1.
"""
import argparse
import math
import re
import sys
from pathlib import Path

ROUTE_START    = "[INFO DRT-0194] Start detail routing."
ROUTE_COMPLETE = "[INFO DRT-0198] Complete detail routing."
VIOLATIONS     = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
DRC_ENTRY      = re.compile(r"^\s*violation type:", re.M)
SLACK          = re.compile(r"^slack (\S+) (setup|hold) (\S+)\s*$", re.M)

# OpenSTA gives 1e30 for a check that no path reaches
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


def read(path):
    if path is None:
        raise ReportError("no report given")
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


# -----------------------------------------------------------------------------
# Detailed routing
# -----------------------------------------------------------------------------

def route_violations(log, drc):
    """Violations left by the last detailed routing run of the log.

    The count is the router's last 'Number of violations' before its final
    'Complete detail routing', and the DRC report must list as many.
    """
    end = log.rfind(ROUTE_COMPLETE)
    if end < 0:
        raise ReportError("detailed routing did not complete")
    if log.find(ROUTE_START, end) >= 0:
        raise ReportError("a later detailed routing run did not complete")
    start = log.rfind(ROUTE_START, 0, end)
    if start < 0:
        raise ReportError("no start of detailed routing")
    counts = VIOLATIONS.findall(log, start, end)
    if not counts:
        raise ReportError("no violation count in the last routing run")
    count = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc))
    if listed != count:
        raise ReportError(f"the router counts {count} violations, its DRC report lists {listed}")
    return count


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

def slacks(text, corner):
    """Worst setup and hold slack (ns) that slack.tcl printed for one corner."""
    found = {}
    for name, check, value in SLACK.findall(text):
        if name != corner:
            raise ReportError(f"slack of corner {name} in the report of {corner}")
        if check in found:
            raise ReportError(f"{check} slack of {corner} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{check} slack of {corner} is '{value}'") from None
        if not math.isfinite(number) or abs(number) >= UNCONSTRAINED_NS:
            raise ReportError(f"{check} slack of {corner} is {value}, so no path is constrained")
        found[check] = number
    for check in ("setup", "hold"):
        if check not in found:
            raise ReportError(f"no {check} slack of {corner}")
    return found["setup"], found["hold"]


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the trim logic flow.")
    parser.add_argument("--route", help="log of the detailed routing step")
    parser.add_argument("--drc", help="final DRC report of the detailed router")
    parser.add_argument("--slow", help="output of slack.tcl at the slow corner")
    parser.add_argument("--fast", help="output of slack.tcl at the fast corner")
    args = parser.parse_args(argv)

    status = 0
    try:
        print(f"route_violations = {route_violations(read(args.route), read(args.drc))}")
    except ReportError as error:
        print(f"route_violations: {error}", file=sys.stderr)
        status = 1

    for corner, path in (("slow", args.slow), ("fast", args.fast)):
        try:
            setup, hold = slacks(read(path), corner)
        except ReportError as error:
            print(f"slack at {corner}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())

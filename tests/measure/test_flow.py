# -----------------------------------------------------------------------------
# test_flow.py  known answers for the figures of the trim logic flow
# -----------------------------------------------------------------------------
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flow" / "figures.py"
CASES  = ROOT / "tests" / "cases"
FIGURE = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?)")

spec = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def case(name):
    return (CASES / name).read_text()


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def printed(result):
    matches = [FIGURE.fullmatch(line) for line in result.stdout.splitlines()]
    assert all(matches), result.stdout
    return {name: float(value) for name, value in (match.groups() for match in matches)}


# -----------------------------------------------------------------------------
# Route violations
# -----------------------------------------------------------------------------

LEFT_DRC = "flow_route_left_drc.rpt"


def test_clean_route_is_zero():
    assert figures.route_violations(case("flow_route_clean.log"), "") == 0


def test_last_count_of_the_run_not_the_first():
    # 45, 1, then 3
    assert figures.route_violations(case("flow_route_left.log"), case(LEFT_DRC)) == 3


def test_last_run_after_antenna_repair():
    # the first run ends at 0, the second at 3
    assert figures.route_violations(case("flow_route_rerouted.log"), case(LEFT_DRC)) == 3


def test_second_run_clean_after_one_with_violations():
    log = case("flow_route_left.log") + case("flow_route_clean.log")
    assert figures.route_violations(log, "") == 0


@pytest.mark.parametrize("log, drc", [
    ("flow_route_clean.log", LEFT_DRC),
    ("flow_route_left.log", None),
])
def test_count_and_report_must_agree(log, drc):
    with pytest.raises(figures.ReportError):
        figures.route_violations(case(log), case(drc) if drc else "")


def test_routing_that_did_not_complete_fails():
    log = case("flow_route_clean.log")
    cut = log[:log.index(figures.ROUTE_COMPLETE)]
    with pytest.raises(figures.ReportError):
        figures.route_violations(cut, "")


def test_later_run_that_did_not_complete_fails():
    log = case("flow_route_clean.log") + figures.ROUTE_START + "\n"
    with pytest.raises(figures.ReportError):
        figures.route_violations(log, "")


def test_last_run_without_a_count_fails():
    log = case("flow_route_clean.log") + figures.ROUTE_START + "\n" + figures.ROUTE_COMPLETE + "\n"
    with pytest.raises(figures.ReportError):
        figures.route_violations(log, "")


def test_garbled_count_fails():
    log = case("flow_route_clean.log").replace("violations = 0.", "violations = none.")
    with pytest.raises(figures.ReportError):
        figures.route_violations(log, "")


def test_empty_log_fails():
    with pytest.raises(figures.ReportError):
        figures.route_violations("", "")


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

def test_slow_slack():
    setup, hold = figures.slacks(case("flow_slack_slow.log"), "slow")
    assert setup == pytest.approx(598.4280, abs=1e-4)
    assert hold == pytest.approx(0.3047, abs=1e-4)


def test_fast_slack_keeps_its_sign():
    setup, hold = figures.slacks(case("flow_slack_fast.log"), "fast")
    assert setup == pytest.approx(599.2192, abs=1e-4)
    assert hold == pytest.approx(-0.0123, abs=1e-4)


@pytest.mark.parametrize("name, corner", [
    ("flow_slack_slow.log", "fast"),
    ("flow_slack_fast.log", "slow"),
])
def test_report_of_the_other_corner_fails(name, corner):
    with pytest.raises(figures.ReportError):
        figures.slacks(case(name), corner)


@pytest.mark.parametrize("value", ["INF", "nan", "1e+30", "-1e+30", "0.30.47", ""])
def test_unreadable_slack_fails(value):
    text = case("flow_slack_slow.log").replace("hold 0.3047", f"hold {value}")
    with pytest.raises(figures.ReportError):
        figures.slacks(text, "slow")


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_missing_slack_fails(check):
    text = re.sub(rf"^slack slow {check} .*$", "", case("flow_slack_slow.log"), flags=re.M)
    with pytest.raises(figures.ReportError):
        figures.slacks(text, "slow")


def test_slack_printed_twice_fails():
    text = case("flow_slack_slow.log") + "slack slow hold 0.1000\n"
    with pytest.raises(figures.ReportError):
        figures.slacks(text, "slow")


# -----------------------------------------------------------------------------
# Whole script
# -----------------------------------------------------------------------------

def test_all_figures_printed(tmp_path):
    result = run("--route", CASES / "flow_route_left.log", "--drc", CASES / LEFT_DRC,
                 "--slow", CASES / "flow_slack_slow.log", "--fast", CASES / "flow_slack_fast.log")
    assert result.returncode == 0, result.stderr
    assert printed(result) == {
        "route_violations":    3,
        "setup_slack_slow_ns": 598.428,
        "hold_slack_slow_ns":  0.3047,
        "setup_slack_fast_ns": 599.2192,
        "hold_slack_fast_ns":  -0.0123,
    }


def test_missing_slack_report_prints_no_figure_for_it(tmp_path):
    result = run("--route", CASES / "flow_route_left.log", "--drc", CASES / LEFT_DRC,
                 "--slow", CASES / "flow_slack_slow.log", "--fast", tmp_path / "absent.log")
    assert result.returncode != 0
    assert set(printed(result)) == {"route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns"}
    assert "fast" in result.stderr


def test_missing_drc_report_prints_no_route_figure(tmp_path):
    result = run("--route", CASES / "flow_route_clean.log", "--drc", tmp_path / "absent.rpt",
                 "--slow", CASES / "flow_slack_slow.log", "--fast", CASES / "flow_slack_fast.log")
    assert result.returncode != 0
    assert "route_violations" not in printed(result)


def test_no_reports_print_nothing():
    result = run()
    assert result.returncode != 0
    assert result.stdout == ""

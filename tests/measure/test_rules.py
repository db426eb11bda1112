# -----------------------------------------------------------------------------
# test_rules.py  known answers for the LU.b and wide-metal measurement
# -----------------------------------------------------------------------------
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "rules.py"
FIGURE = re.compile(r"(\w+) = (\S+)")

# The layouts and the measurement run under $PYTHON_EXE, which has klayout;
# the python that runs pytest need not have it.
WRITER = """
import json, sys
import klayout.db as db
for path, top, shapes in json.load(sys.stdin):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, datatype, left, bottom, right, top_edge in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(path)
"""

# -----------------------------------------------------------------------------
# Layers and shapes (um)
# -----------------------------------------------------------------------------

ACTIV     = (1, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
IND       = (27, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
TOPMETAL2 = (134, 0)


def box(layer, left, bottom, right, top):
    return [*layer, left, bottom, right, top]


def tie(left, bottom, contacted=True):
    shapes = [box(ACTIV, left, bottom, left + 1, bottom + 1),
              box(PSD, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)]
    if contacted:
        shapes.append(box(CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58))
    return shapes


def n_plus(left, bottom, width=1, height=1):
    return [box(ACTIV, left, bottom, left + width, bottom + height)]


# Tie with N+ 5 um away, far from the metal, so that LU.b has a figure
BASE = tie(-100, -100) + n_plus(-95, -100)


def lines(layer, width_a, width_b, space, run):
    """Two vertical lines side by side, facing over the given run."""
    return [box(layer, 0, 0, width_a, run),
            box(layer, width_a + space, 0, width_a + space + width_b, run)]


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

LU_B_CASES = {
    # N+ 15 um and 25 um right of the tie
    "near":         (tie(0, 0) + n_plus(15, 0), 15.0),
    "far":          (tie(0, 0) + n_plus(25, 0), 25.0),
    # 12 by 16 um from the tie's corner, 20 um on a straight line
    "diagonal":     (tie(0, 0) + n_plus(12, 16), 20.0),
    # N+ in N-well and N+ under nSD block are no N+ of LU.b
    "in_well":      (tie(0, 0) + n_plus(15, 0) + n_plus(40, 0) + [box(NWELL, 38, -2, 43, 3)], 15.0),
    "blocked":      (tie(0, 0) + n_plus(15, 0) + n_plus(40, 0) + [box(NSD_BLOCK, 39.5, -0.5, 41.5, 1.5)], 15.0),
    # P+ far away is no N+
    "p_plus":       (tie(0, 0) + n_plus(15, 0) + tie(60, 0, contacted=False), 15.0),
    # an uncontacted P+ tap next to the N+ is no tie
    "uncontacted":  (tie(0, 0) + tie(23, 0, contacted=False) + n_plus(25, 0), 25.0),
    # contacted P+ in N-well next to the N+ is no tie
    "well_tap":     (tie(0, 0) + tie(22, 0) + [box(NWELL, 21, -1, 24, 2)] + n_plus(25, 0), 25.0),
    # worst of two, written in both orders and on swapped sides
    "worst_ab":     (tie(0, 0) + n_plus(11, 0) + n_plus(-18, 0), 18.0),
    "worst_ba":     (tie(0, 0) + n_plus(-18, 0) + n_plus(11, 0), 18.0),
    "worst_sides":  (tie(0, 0) + n_plus(18, 0) + n_plus(-11, 0), 18.0),
    # ring tie 40 um across, N+ at its centre, farthest at the centre itself
    "ring":         ([box(ACTIV, 0, 0, 40, 2), box(ACTIV, 0, 38, 40, 40),
                      box(ACTIV, 0, 2, 2, 38), box(ACTIV, 38, 2, 40, 38),
                      box(PSD, -0.2, -0.2, 40.2, 2.2), box(PSD, -0.2, 37.8, 40.2, 40.2),
                      box(PSD, -0.2, -0.2, 2.2, 40.2), box(PSD, 37.8, -0.2, 40.2, 40.2),
                      box(CONT, 0.5, 0.5, 0.66, 0.66)]
                     + n_plus(19, 19, 2, 2), 18.0),
}

WIDE_CASES = {
    # Metal1: wide over 0.3 um, 0.22 um over a run above 1 um
    "m1_above":        (lines(METAL1, 0.5, 0.2, 0.23, 5), 0),
    "m1_below":        (lines(METAL1, 0.5, 0.2, 0.21, 5), 1),
    "m1_both_wide":    (lines(METAL1, 0.5, 0.5, 0.21, 5), 1),
    "m1_narrow":       (lines(METAL1, 0.2, 0.2, 0.19, 5), 0),
    "m1_short_run":    ([box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.7, 2, 0.9, 2.5)], 0),
    "m1_run_2um":      ([box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.7, 2, 0.9, 4)], 1),
    "m1_run_1um":      ([box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.7, 2, 0.9, 3)], 0),
    "m1_width_0p3":    (lines(METAL1, 0.3, 0.2, 0.21, 5), 0),
    # a narrow line with a wide tab behind it faces its neighbour only along the tab
    "m1_tab_short":    ([box(METAL1, 0.3, 0, 0.5, 5), box(METAL1, 0, 2, 0.3, 2.6),
                         box(METAL1, 0.71, 0, 0.91, 5)], 0),
    "m1_tab_long":     ([box(METAL1, 0.3, 0, 0.5, 5), box(METAL1, 0, 2, 0.3, 3.5),
                         box(METAL1, 0.71, 0, 0.91, 5)], 1),
    # Metal3: wide over 0.39 um, 0.24 um
    "m3_above":        (lines(METAL3, 0.5, 0.2, 0.25, 5), 0),
    "m3_below":        (lines(METAL3, 0.5, 0.2, 0.23, 5), 1),
    "m3_not_wide":     (lines(METAL3, 0.35, 0.2, 0.23, 5), 0),
    "m3_short_run":    ([box(METAL3, 0, 0, 0.5, 5), box(METAL3, 0.73, 2, 0.93, 2.5)], 0),
    # 0.6 um where width and run both exceed 10 um
    "m1_wide_10":      (lines(METAL1, 12, 0.3, 0.5, 20), 1),
    "m3_wide_10":      (lines(METAL3, 12, 0.3, 0.5, 20), 1),
    "m3_wide_10_ok":   (lines(METAL3, 12, 0.3, 0.61, 20), 0),
    "m3_width_9":      (lines(METAL3, 9, 0.3, 0.5, 20), 0),
    "m3_run_8":        (lines(METAL3, 12, 0.3, 0.5, 8), 0),
    # TopMetal2: 5 um beside lines over 5 um wide, run above 50 um
    "tm2_below":       (lines(TOPMETAL2, 6, 2, 4.9, 60), 1),
    "tm2_above":       (lines(TOPMETAL2, 6, 2, 5.1, 60), 0),
    "tm2_run_40":      (lines(TOPMETAL2, 6, 2, 4.9, 40), 0),
    "tm2_inductor":    (lines(TOPMETAL2, 6, 2, 4.9, 60) + [box(IND, -1, -1, 14, 61)], 0),
    # one on Metal1 and one on Metal2, counted apart
    "two_layers":      (lines(METAL1, 0.5, 0.2, 0.21, 5) + lines(METAL2, 0.5, 0.2, 0.23, 5), 2),
}

FAILING_CASES = {
    "no_activ":     BASE[1:2] + lines(METAL1, 0.5, 0.2, 0.23, 5),
    "no_n_plus":    tie(0, 0),
    "no_tie":       n_plus(0, 0),
    "no_contact":   tie(0, 0, contacted=False) + n_plus(5, 0),
    "all_in_well":  tie(0, 0) + n_plus(5, 0) + [box(NWELL, 4, -1, 7, 2)],
}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set, so the layout tests can't run")
    return path


@pytest.fixture(scope="module")
def layouts(tmp_path_factory, python_exe):
    folder = tmp_path_factory.mktemp("rules")
    cases = {}
    for name, (shapes, _) in LU_B_CASES.items():
        cases[name] = shapes
    for name, (shapes, _) in WIDE_CASES.items():
        cases[name] = BASE + shapes
    cases.update(FAILING_CASES)
    jobs = [(str(folder / f"{name}.gds"), "top", shapes) for name, shapes in cases.items()]
    subprocess.run([python_exe, "-c", WRITER], input=json.dumps(jobs), text=True, check=True)
    return folder


def measure(python_exe, gds, top="top"):
    return subprocess.run([python_exe, str(SCRIPT), str(gds), top],
                          capture_output=True, text=True, timeout=120)


def figures(python_exe, gds):
    result = measure(python_exe, gds)
    assert result.returncode == 0, result.stderr
    matches = [FIGURE.fullmatch(line) for line in result.stdout.splitlines()]
    assert all(matches), result.stdout
    found = dict(match.groups() for match in matches)
    assert list(found) == ["lu_b_max_um", "wide_space_violations"]
    return float(found["lu_b_max_um"]), int(found["wide_space_violations"])


def assert_fails(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", LU_B_CASES)
def test_lu_b_distance(python_exe, layouts, name):
    distance, violations = figures(python_exe, layouts / f"{name}.gds")
    assert distance == pytest.approx(LU_B_CASES[name][1], abs=0.005)
    assert violations == 0


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", WIDE_CASES)
def test_wide_space_violations(python_exe, layouts, name):
    distance, violations = figures(python_exe, layouts / f"{name}.gds")
    assert violations == WIDE_CASES[name][1]
    assert distance == pytest.approx(5.0, abs=0.005)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", FAILING_CASES)
def test_layout_without_a_distance_fails(python_exe, layouts, name):
    assert_fails(measure(python_exe, layouts / f"{name}.gds"))


def test_missing_file_fails(python_exe, tmp_path):
    assert_fails(measure(python_exe, tmp_path / "absent.gds"))


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 4])
def test_garbled_file_fails(python_exe, tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert_fails(measure(python_exe, path))


def test_truncated_file_fails(python_exe, layouts, tmp_path):
    whole = (layouts / "near.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_fails(measure(python_exe, path))


def test_missing_top_cell_fails(python_exe, layouts):
    assert_fails(measure(python_exe, layouts / "near.gds", top="ldo_core"))

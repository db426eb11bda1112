# -----------------------------------------------------------------------------
# test_poles.py  known answers for the zero and poles of the loop
# -----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

FREQUENCIES = [10 * 10 ** (k / 40) for k in range(0, 8 * 40 + 1)]


def one_pole(gain, pole):
    return [(f, gain / (1 + 1j * f / pole)) for f in FREQUENCIES]


def write(path, vectors):
    """An ngspice wrdata file of complex vectors, each given as a function of frequency."""
    lines = []
    for f in FREQUENCIES:
        words = []
        for vector in vectors:
            value = vector(f)
            words += [f"{f:.10e}", f"{value.real:.10e}", f"{value.imag:.10e}"]
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Single transfers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [3.3e3, 1.7e6, 45e6])
def test_one_pole(pole):
    assert measure.pole(one_pole(0.92, pole)) == pytest.approx(pole, rel=0.01)


def test_two_poles_give_the_combined_corner():
    transfer = [(f, 1 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 1e6))) for f in FREQUENCIES]
    assert measure.pole(transfer) == pytest.approx(1e6 * math.sqrt(math.sqrt(2) - 1), rel=0.01)


def test_flat_transfer_fails():
    with pytest.raises(measure.MeasureError):
        measure.pole([(f, 0.5 + 0j) for f in FREQUENCIES])


def test_rising_transfer_fails():
    with pytest.raises(measure.MeasureError):
        measure.pole([(f, 1j * f) for f in FREQUENCIES])


def test_band_pass_gives_its_upper_corner_and_plateau():
    transfer = [(f, 3.0 * (1j * f / 13e3) / (1 + 1j * f / 13e3) / (1 + 1j * f / 2e6)) for f in FREQUENCIES]
    corner, plateau = measure.upper_pole(transfer)
    assert corner == pytest.approx(2e6, rel=0.02)
    assert plateau == pytest.approx(3.0, rel=0.01)


def test_band_pass_without_upper_corner_fails():
    with pytest.raises(measure.MeasureError):
        measure.upper_pole([(f, (1j * f / 13e3) / (1 + 1j * f / 13e3)) for f in FREQUENCIES])


# -----------------------------------------------------------------------------
# Balance of the two paths
# -----------------------------------------------------------------------------

SLOW = one_pole(1e-6, 20e6)
FAST = [(f, 2j * math.pi * f * 1.5e-12) for f in FREQUENCIES]
ZERO = 1e-6 / (2 * math.pi * 1.5e-12)


def test_balance_of_flat_and_rising_paths():
    assert measure.balance(SLOW, FAST) == pytest.approx(ZERO, rel=0.01)


def test_balance_with_paths_swapped_fails():
    with pytest.raises(measure.MeasureError):
        measure.balance(FAST, SLOW)


def test_fast_path_that_never_catches_up_fails():
    with pytest.raises(measure.MeasureError):
        measure.balance(SLOW, [(f, value * 1e-6) for f, value in FAST])


def test_paths_on_different_grids_fail():
    with pytest.raises(measure.MeasureError):
        measure.balance(SLOW[1:], FAST[:-1])


# -----------------------------------------------------------------------------
# Whole bench folder
# -----------------------------------------------------------------------------

BETA, GM1, K, CT = 0.9, 1e-6, 2.0, 1.5e-12
POLES = {"f_fb_hz": 20e6, "f_mirror_hz": 5e6, "f_det_hz": 2e6, "f_out_hz": 60e3}


def s(f):
    return 2j * math.pi * f


def fast(f):
    return K * s(f) * CT * (s(f) / (s(f) + 2 * math.pi * 1.3e3)) / (1 + 1j * f / POLES["f_det_hz"])


def droop(f):
    """A third path into X, ten times the fast one, that both fast-path runs carry."""
    return 10 * fast(f) + 3e-7


def make_folder(folder):
    mirror = POLES["f_mirror_hz"]
    write(folder / "poles_fb_line.txt",
          [lambda f: BETA / (1 + 1j * f / POLES["f_fb_hz"]), lambda f: 1 + 0j])
    write(folder / "poles_stage1.txt",
          [lambda f: -GM1 * (1 + 1j * f / (2 * mirror)) / (1 + 1j * f / mirror), lambda f: 1 + 0j])
    write(folder / "poles_mirror.txt", [lambda f: -0.8 / (1 + 1j * f / mirror), lambda f: 0.5 + 0j])
    write(folder / "poles_fast_free.txt", [lambda f: fast(f) + droop(f), lambda f: 1 + 0j])
    write(folder / "poles_fast_held.txt", [droop, lambda f: s(f) * CT, lambda f: 1 + 0j])
    write(folder / "poles_output.txt", [lambda f: 2e4 / (1 + 1j * f / POLES["f_out_hz"]), lambda f: 0j])


def test_folder_figures(tmp_path):
    make_folder(tmp_path)
    figures = measure.pole_figures(tmp_path)
    for name, value in POLES.items():
        assert figures[name] == pytest.approx(value, rel=0.02), name
    assert figures["k_det"] == pytest.approx(K, rel=0.02)
    assert figures["f_z_hz"] == pytest.approx(BETA * GM1 / (2 * math.pi * K * CT), rel=0.03)


@pytest.mark.parametrize("name", measure.POLE_FILES)
def test_missing_file_fails(tmp_path, name):
    make_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises((measure.MeasureError, OSError)):
        measure.pole_figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    make_folder(tmp_path)
    path = tmp_path / "poles_stage1.txt"
    path.write_text(path.read_text().replace("e", "x", 1))
    with pytest.raises(measure.MeasureError):
        measure.pole_figures(tmp_path)


def test_file_with_too_few_vectors_fails(tmp_path):
    make_folder(tmp_path)
    write(tmp_path / "poles_fast_held.txt", [droop, lambda f: 1 + 0j])
    with pytest.raises(measure.MeasureError):
        measure.pole_figures(tmp_path)


def test_not_a_number_fails(tmp_path):
    make_folder(tmp_path)
    write(tmp_path / "poles_output.txt", [lambda f: complex(math.nan, 0), lambda f: 0j])
    with pytest.raises(measure.MeasureError):
        measure.pole_figures(tmp_path)


def test_command_line_fails_with_no_figure(tmp_path):
    make_folder(tmp_path)
    (tmp_path / "poles_mirror.txt").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "poles", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_command_line_prints_the_figures(tmp_path):
    make_folder(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "poles", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["f_out_hz"]) == pytest.approx(POLES["f_out_hz"], rel=0.02)


def test_runner_does_not_read_files_of_an_earlier_run(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import acrun
    make_folder(tmp_path)
    deck = tmp_path / "quiet.sp"
    deck.write_text("* a deck that writes no transfer\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    for name in ("netlist.spice", "header.spice"):
        (tmp_path / name).write_text("* empty\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises((measure.MeasureError, OSError)):
        acrun.main([str(deck), "--poles"])
    assert not any((tmp_path / name).exists() for name in measure.POLE_FILES)


# -----------------------------------------------------------------------------
# The bench's drives, holds and runs on a circuit of known blocks
# -----------------------------------------------------------------------------

KNOWN = """
.param pi = 3.14159265358979
Vlevel  level 0 1.2
Rout    level vout 50k
Cout    vout 0 100p
Ry      xdut.y 0 1k
Rx      x 0 1meg
Efb     fb_source 0 vs 0 0.9
Rfb     fb_source fbt 10k
Cfbc    fbc 0 {1 / (2 * pi * 10k * 13meg)}
Gstage  0 x fbc 0 1u
Et      xdut.t 0 fbc 0 0.5
Gmirror 0 xdut.d xdut.t 0 2u
Rd      xdut.d 0 1meg
Cd      xdut.d 0 {1 / (2 * pi * 1meg * 5meg)}
Cct     vs xdut.xfast.sd 1.5p
Rsd     xdut.xfast.sd 0 {1 / (2 * pi * 2meg * 1.5p)}
Gdet    0 x xdut.xfast.sd 0 {2 * pi * 2meg * 1.5p}
Gdroop  0 x vs 0 3u
Cdroop  vs x 5p
"""


def test_bench_runs_on_known_blocks(tmp_path):
    text = (ROOT / "benches" / "poles.sp").read_text()
    params = "\n".join(line for line in text.splitlines() if line.startswith(".param"))
    holds = text[text.index("* Drives and holds"):text.index(".option")]
    control = text[text.index(".control"):]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "known.sp").write_text(f"* poles bench on known blocks\n{params}\n{KNOWN}\n{holds}\n{control}")
    done = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = measure.pole_figures(tmp_path)
    assert figures["f_fb_hz"] == pytest.approx(13e6, rel=0.02)
    assert figures["f_mirror_hz"] == pytest.approx(5e6, rel=0.02)
    assert figures["f_det_hz"] == pytest.approx(2e6, rel=0.02)
    assert figures["k_det"] == pytest.approx(1.0, rel=0.02)
    # the rail, Cdroop to the held X and C_T into the detector's source load VOUT
    assert figures["f_out_hz"] == pytest.approx(1 / (2 * math.pi * 50e3 * 106.5e-12), rel=0.02)
    assert figures["f_z_hz"] == pytest.approx(0.9e-6 / (2 * math.pi * 1.5e-12), rel=0.02)

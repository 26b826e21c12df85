# =============================================================================
# test_hbm_source.py : HBM source into a short, against hand figures
# =============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from agave_guard.analysis import hbm
from agave_guard.spice import FigureError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIB   = Path("benches") / "lib"


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH; this test needs it")
    return path


def _deck(tmp_path, vzap, trise):
    text = (CASES / "hbm_short.sp").read_text()
    text, vzap_count = re.subn(r"(?m)^\.param vzap\s*=.*$", f".param vzap  = {vzap}", text)
    text, trise_count = re.subn(r"(?m)^\.param trise\s*=.*$", f".param trise = {trise}", text)
    assert vzap_count == 1 and trise_count == 1, "hbm_short.sp lost its .param lines"
    deck = tmp_path / "hbm_short.sp"
    deck.write_text(text)
    return deck


def _simulate(tmp_path, vzap, trise, root=ROOT):
    # the deck's paths are from the project's root, so ngspice runs there
    deck = _deck(tmp_path, vzap, trise)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run([_tool("ngspice"), "-b", str(deck)], capture_output=True, text=True,
                         timeout=120, cwd=root, env=env)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return hbm.read_short(run.stdout)


# -----------------------------------------------------------------------------
# Source into a short
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("vzap, trise, rise_ns", [
    (2000,  hbm.TRISE_S,      2.0),
    (-2000, hbm.TRISE_S,      2.0),
    (2000,  hbm.TRISE_FAST_S, 0.2),
])
def test_short_circuit_meets_hand(tmp_path, vzap, trise, rise_ns):
    figures = _simulate(tmp_path, vzap, trise)

    assert figures["i_short_a"] == pytest.approx(hbm.short_peak_a(vzap, trise), rel=0.005)
    assert figures["t_rise_ns"] == pytest.approx(rise_ns, rel=0.005)
    assert figures["t_rise_ns"] == pytest.approx(hbm.short_rise_ns(trise), rel=0.0005)


def test_fixed_switch_is_caught_by_rise_alone(tmp_path):
    copy = tmp_path / "project"
    (copy / LIB).mkdir(parents=True)
    for name in ("hbm_source.sp", "hbm_short_figures.sp"):
        shutil.copy(ROOT / LIB / name, copy / LIB / name)
    patch = CASES / "hbm_fixed_switch.patch"
    applied = subprocess.run([_tool("patch"), "-p1", "-d", str(copy), "-i", str(patch)],
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    figures = _simulate(tmp_path, 2000, hbm.TRISE_S, root=copy)

    # the peak stays near the hand figure, and the rise is a few per cent of it
    assert figures["i_short_a"] == pytest.approx(hbm.short_peak_a(), rel=0.02)
    assert figures["t_rise_ns"] < 0.05 * hbm.short_rise_ns()


# -----------------------------------------------------------------------------
# Hand figures
# -----------------------------------------------------------------------------

def test_hand_figures():
    assert hbm.short_peak_a() == pytest.approx(2000 / 1500 * 0.9917013, rel=1e-6)
    assert hbm.short_peak_a(-2000) == hbm.short_peak_a(2000)
    assert hbm.short_rise_ns() == pytest.approx(1.9985, abs=1e-6)
    assert hbm.short_rise_ns(hbm.TRISE_FAST_S) == pytest.approx(0.199985, abs=1e-7)


# -----------------------------------------------------------------------------
# Run logs
# -----------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    with pytest.raises(FigureError, match="missing"):
        hbm.read_short_log(tmp_path / "run.log")


@pytest.mark.parametrize("text, message", [
    ("", "missing"),
    ("i_short_a = 1.3223\n", "missing"),
    ("i_short_a = 1.3223\nt_rise_ns = 1.99x\n", "no number"),
    ("i_short_a = nan\nt_rise_ns = 1.9985\n", "not finite"),
    ("i_short_a = 0\nt_rise_ns = 1.9985\n", "not positive"),
    ("i_short_a = 1.3223\nt_rise_ns = 1.9985e-09\n", "seconds"),
    ("\x00\x1f\x8b garbled\n", "missing"),
])
def test_garbled_log_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text, errors="replace")
    with pytest.raises(FigureError, match=message):
        hbm.read_short_log(log)


def test_command_prints_errors_against_hand(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("i_short_a = 1.322268\nt_rise_ns = 1.9985\n")
    assert hbm.main(["--log", str(log)]) == 0
    out = capsys.readouterr().out
    assert "i_short_hand_a = 1.32227" in out and "t_rise_hand_ns = 1.9985" in out


def test_command_fails_on_missing_log(tmp_path, capsys):
    assert hbm.main(["--log", str(tmp_path / "none.log")]) == 1
    assert "missing" in capsys.readouterr().err

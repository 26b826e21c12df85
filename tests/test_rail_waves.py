# =============================================================================
# test_rail_waves.py : rail clamp waveform reader and droop
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

from agave_guard.analysis import pad_benches, rail_waves
from agave_guard.analysis.rail_waves import WaveError

ROOT      = Path(__file__).resolve().parents[1]
COLUMNS   = ("vdd_v", "source_v", "gate_v")
HEADER    = "time_s,vdd_v,source_v,gate_v"
SUPPLY_V  = 3.3
RAMP_S    = 25e-9
END_S     = 200e-9
STEP_S    = 1e-9
ROW       = "1e-9,3.3,3.3,0"


# -----------------------------------------------------------------------------
# Made-up waveforms
# -----------------------------------------------------------------------------

def _waveform(dips=()):
    """Source ramped to 3.3 V in 25 ns, and VDD under it by triangular dips (centre, depth %, width)."""
    time = np.arange(0.0, END_S + STEP_S / 2, STEP_S)
    source = SUPPLY_V * np.clip(time / RAMP_S, 0.0, 1.0)
    vdd = source.copy()
    for centre, depth, width in dips:
        shape = np.clip(1 - np.abs(time - centre) / width, 0.0, None)
        vdd -= SUPPLY_V * depth / 100 * shape
    return time, vdd, source


def _write(path, time, vdd, source):
    lines = [HEADER] + [f"{t:.9g},{v:.9g},{s:.9g},0" for t, v, s in zip(time, vdd, source)]
    path.write_text("\n".join(lines) + "\n")
    return path


def _droop(tmp_path, dips=()):
    path = _write(tmp_path / "waves.csv", *_waveform(dips))
    return rail_waves.droop_pct(rail_waves.read_waves(path, COLUMNS))


# -----------------------------------------------------------------------------
# Droop
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("depth", [10.01, 9.99])
def test_droop_either_side_of_ten_percent(tmp_path, depth):
    found = _droop(tmp_path, [(100e-9, depth, 5e-9)])
    assert found == pytest.approx(depth, abs=1e-6)
    assert (found > 10.0) == (depth > 10.0)


@pytest.mark.parametrize("first, second", [(6.0, 2.5), (2.5, 6.0)])
def test_droop_takes_the_deeper_dip(tmp_path, first, second):
    found = _droop(tmp_path, [(60e-9, first, 5e-9), (150e-9, second, 5e-9)])
    assert found == pytest.approx(max(first, second), abs=1e-6)


def test_ramp_before_window_is_not_droop(tmp_path):
    assert _droop(tmp_path) == pytest.approx(0.0, abs=1e-9)


def test_window_start_read_between_samples(tmp_path):
    # source held from 0 s; VDD 4 % low at 24 ns and level at 26 ns, so 2 % at 25 ns
    time = np.arange(0.0, END_S + 1e-9, 2e-9)
    source = np.full_like(time, SUPPLY_V)
    vdd = source - SUPPLY_V * 0.04 * np.clip(1 - np.abs(time - 24e-9) / 2e-9, 0.0, None)
    path = _write(tmp_path / "waves.csv", time, vdd, source)
    found = rail_waves.droop_pct(rail_waves.read_waves(path, COLUMNS))
    assert found == pytest.approx(2.0, abs=1e-6)


def test_short_waveform_refused(tmp_path):
    time, vdd, source = _waveform()
    inside = time <= 150e-9
    path = _write(tmp_path / "waves.csv", time[inside], vdd[inside], source[inside])
    with pytest.raises(WaveError, match="short of the window"):
        rail_waves.droop_pct(rail_waves.read_waves(path, COLUMNS))


# -----------------------------------------------------------------------------
# Unreadable files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("",                                                 "empty"),
    (HEADER + "\n",                                      "fewer than two"),
    (HEADER + "\n" + ROW + "\n",                         "fewer than two"),
    ("time_s,vdd_v,gate_v\n" + ROW + "\n2e-9,3.3,0\n",   "no column source_v"),
    (HEADER + "\n" + ROW + "\n2e-9,3.3,volts,0\n",       "not a row of numbers"),
    (HEADER + "\n" + ROW + "\n2e-9,3.3,3.3\n",           "fields where the header"),
    (HEADER + "\n" + ROW + "\n2e-9,nan,3.3,0\n",         "not finite"),
    (HEADER + "\n" + ROW + "\n1e-9,3.3,3.3,0\n",         "does not rise"),
    ("\x00\x01 binary \x02\n\x03",                       "no column"),
], ids=["empty", "header_only", "one_row", "no_source", "word", "short_row", "nan", "time_still", "binary"])
def test_unreadable_waveforms_raise(tmp_path, text, message):
    path = tmp_path / "waves.csv"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        rail_waves.read_waves(path, COLUMNS)


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        rail_waves.read_waves(tmp_path / "none.csv", COLUMNS)


# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("own, agrees", [(5.19, True), (4.81, True), (5.21, False), (4.79, False),
                                         (math.nan, False)])
def test_droop_agreement(own, agrees):
    if agrees:
        assert rail_waves.check_droop(5.0, own) <= rail_waves.DROOP_AGREEMENT
    else:
        with pytest.raises(WaveError, match="points apart"):
            rail_waves.check_droop(5.0, own)


# -----------------------------------------------------------------------------
# Nodes
# -----------------------------------------------------------------------------

EXTRACTED = """* generated by: a made-up extraction
.subckt rail_clamp VDD VSS
XM1 n2 n1 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XM2 VDD_M2 gate_M2 VSS_M2 VSS sg13_hv_nmos w=50u l=0.45u ng=1 m=89
XM3 gate gate_M3 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
R1 gate gate_M2 2.5
C1 gate VSS 10f
.ends rail_clamp
"""


def test_schematic_gate_node():
    path = ROOT / "cells" / "rail_clamp_rc_hold.spice"
    assert rail_waves.gate_node(path.read_text(), str(path)) == "gate"


def test_extracted_gate_node_is_the_widest_nmos_gate():
    assert rail_waves.gate_node(EXTRACTED) == "gate_m2"


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("gate_M2", "mg"),      "not gate or gate_"),
    (EXTRACTED.replace("sg13_hv_nmos", "sg13_hv_pmos"), "holds no sg13_hv_nmos"),
    (EXTRACTED.replace("rail_clamp", "other"), "no .subckt rail_clamp"),
], ids=["renamed", "no_nmos", "other_cell"])
def test_gate_node_refused(text, message):
    with pytest.raises(WaveError, match=message):
        rail_waves.gate_node(text)


@pytest.mark.parametrize("bench", sorted(rail_waves.WAVES))
def test_bench_clamp_instance(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert rail_waves.clamp_instance(text) == "xdut"


# -----------------------------------------------------------------------------
# Schematic at tt
# -----------------------------------------------------------------------------

@pytest.mark.simulation
def test_schematic_power_on_at_tt(tmp_path):
    wave = rail_waves.WAVES["power_on_fast"]
    corner = pad_benches.corners(rail_waves.RAIL_LIMITS)["tt"]
    picture = tmp_path / "power_on.png"
    rows, _ = rail_waves.report(wave, rail_waves.SCHEMATIC, corner, tmp_path / "run", picture)
    figures = dict(rows)
    assert abs(figures["droop_pct"] - figures["droop_waveform_pct"]) <= rail_waves.DROOP_AGREEMENT
    assert image.imread(picture).shape[:2] == (400, 700)

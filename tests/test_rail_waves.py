# =============================================================================
# test_rail_waves.py : rail clamp waveform reader, droop and peak
# =============================================================================

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

from agave_guard.analysis import pad_benches, rail_waves
from agave_guard.analysis.rail_waves import WaveError

ROOT      = Path(__file__).resolve().parents[1]
IO_BUILT  = ROOT / "build" / "extract" / "io_guard.spice"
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
# Peak
# -----------------------------------------------------------------------------

PS_HEADER = "time_s,pad_v,vdd_v,vss_v,gate_v"


def _ps_waveform(path, pad_peak_v, late_v=0.0):
    """PAD up to a peak at 2.5 ns and down over 3 us, with a late bump; VSS slightly off ground."""
    time = np.concatenate([np.linspace(0.0, 100e-9, 401), np.linspace(101e-9, 3e-6, 600)])
    pad = pad_peak_v * np.where(time <= 2.5e-9, time / 2.5e-9, np.exp(-(time - 2.5e-9) / 1e-6))
    pad += late_v * np.clip(1 - np.abs(time - 2e-6) / 50e-9, 0.0, None)
    vss = np.full_like(time, 0.01)
    vdd = 0.3 * pad
    lines = [PS_HEADER] + [f"{t:.9g},{p:.9g},{d:.9g},{s:.9g},{d:.9g}" for t, p, d, s in zip(time, pad, vdd, vss)]
    path.write_text("\n".join(lines) + "\n")
    return rail_waves.read_waves(path, rail_waves.wave_columns(rail_waves.WAVES["hbm_ps"]))


def test_peak_against_the_reference(tmp_path):
    waves = _ps_waveform(tmp_path / "waves.csv", 9.5)
    assert rail_waves.peak_v(waves, "pad_v", "vss_v") == pytest.approx(9.49, abs=1e-9)


def test_late_peak_is_read(tmp_path):
    # a trigger that lets go leaves the pad to climb again past the first 100 ns
    waves = _ps_waveform(tmp_path / "waves.csv", 9.5, late_v=12.0)
    assert rail_waves.peak_v(waves, "pad_v", "vss_v") > 9.5


@pytest.mark.parametrize("own, agrees", [(9.5009, True), (9.4991, True), (9.5011, False), (9.4989, False),
                                         (math.nan, False)])
def test_peak_agreement(own, agrees):
    if agrees:
        assert rail_waves.check_peak(9.5, own) <= rail_waves.PEAK_AGREEMENT
    else:
        with pytest.raises(WaveError, match="V apart"):
            rail_waves.check_peak(9.5, own)


def test_ps_plot_has_two_panels(tmp_path):
    wave = rail_waves.WAVES["hbm_ps"]
    corner = pad_benches.corners(rail_waves.setup(wave)[0])["ss_hot"]
    picture = tmp_path / "ps.png"
    rail_waves.plot(_ps_waveform(tmp_path / "waves.csv", 9.5), wave, "io_guard.spice", corner, picture)
    assert image.imread(picture).shape[:2] == (600, 700)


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
    assert rail_waves.clamp_instance(text, rail_waves.WAVES[bench].cell) == "xdut"


IO_EXTRACTED = """* generated by: a made-up extraction
.subckt io_guard PAD VDD VSS
XM1 VDD_M1 CLAMP_gate VSS_M1 VSS sg13_hv_nmos w=50u l=0.45u ng=1
XM2 VSS_M2 CLAMP_gate VDD_M1 VSS sg13_hv_nmos w=50u l=0.45u ng=1
XM3 CLAMP_hold CLAMP_fire VSS VSS sg13_hv_nmos w=25u l=0.45u ng=1
XD1 VDD PAD_Y PAD idiodevss_4kv
R1 CLAMP_gate CLAMP_RG_n1 2.5
.ends io_guard

.subckt idiodevss_4kv VDD PWELL PAD
Djunction PWELL PAD diodevss_mod area=70 pj=116.2
.ends idiodevss_4kv
"""

IO_HIERARCHY = EXTRACTED + """
.subckt io_guard PAD VDD VSS
xPADCELL PAD VDD VSS pad_guard
xCLAMP
+ VDD VSS
+ rail_clamp
.ends io_guard

.subckt pad_guard PAD VDD VSS
xD1 VDD Y PAD idiodevss_4kv
.ends pad_guard
"""


def test_io_schematic_gate_node():
    path = ROOT / "cells" / "io_guard_esd_rc_hold.spice"
    assert rail_waves.gate_node(path.read_text(), str(path), "io_guard", "clamp_gate") == "xclamp.gate"


def test_io_hierarchy_gate_node():
    assert rail_waves.gate_node(IO_HIERARCHY, cell="io_guard", gate="clamp_gate") == "xclamp.gate_m2"


def test_io_extracted_gate_node():
    assert rail_waves.gate_node(IO_EXTRACTED, cell="io_guard", gate="clamp_gate") == "clamp_gate"


def test_built_io_gate_node():
    if not IO_BUILT.is_file():
        pytest.fail(f"{IO_BUILT} missing: run make gds extract first")
    assert rail_waves.gate_node(IO_BUILT.read_text(), str(IO_BUILT), "io_guard", "clamp_gate") == "clamp_gate"


@pytest.mark.parametrize("text, message", [
    (IO_EXTRACTED.replace("CLAMP_gate", "CLAMP_mg"),          "not clamp_gate or clamp_gate_"),
    (IO_HIERARCHY.replace("gate_M2", "mg"),                   "not clamp_gate or clamp_gate_"),
    (IO_EXTRACTED.replace("sg13_hv_nmos", "sg13_hv_pmos"),    "holds no sg13_hv_nmos"),
    (IO_HIERARCHY.replace("+ rail_clamp", "+ other"),         "holds no sg13_hv_nmos"),
    (IO_EXTRACTED.replace("io_guard", "other"),               "no .subckt io_guard"),
    (IO_EXTRACTED.replace("w=50u", "w=wide"),                 "no readable MOS width"),
], ids=["renamed", "inner_renamed", "no_nmos", "clamp_unknown", "other_cell", "garbled_width"])
def test_io_gate_node_refused(text, message):
    with pytest.raises(WaveError, match=message):
        rail_waves.gate_node(text, cell="io_guard", gate="clamp_gate")


def test_cell_that_holds_itself_refused():
    text = ".subckt io_guard PAD VDD VSS\nx1 PAD VDD VSS io_guard\n.ends io_guard\n"
    with pytest.raises(WaveError, match="holds itself"):
        rail_waves.gate_node(text, cell="io_guard", gate="clamp_gate")


@pytest.mark.parametrize("node, flat", [("gate", "gate"), ("gate_m2", "gate_m2"),
                                        ("xclamp.gate", "clamp_gate"), ("xA.xB.gate_M2", "a_b_gate_m2")])
def test_flat_name(node, flat):
    assert rail_waves.flat_name(node) == flat


# -----------------------------------------------------------------------------
# Signoff set-up
# -----------------------------------------------------------------------------

def test_setup_follows_signoff():
    limits, includes, options = rail_waves.setup(rail_waves.WAVES["hbm_ps"])
    assert limits == ROOT / "signoff" / "io_guard.limits.toml"
    assert includes == ("benches/lib/idiodevss.lib",)
    assert options == "gmin=1e-13"
    assert rail_waves.setup(rail_waves.WAVES["hbm_rail"]) == (rail_waves.RAIL_CONFIG.parent
                                                              / "rail_clamp.limits.toml", (), "")


@pytest.mark.parametrize("text, message", [
    (None,                                                     "cannot read"),
    ("include = [\n",                                          "cannot read"),
    ("name = \"io_guard\"\n",                                  "no include"),
    ("include = \"x.toml\"\nspice = 3\n",                      "not a table"),
    ("include = \"x.toml\"\n[spice]\ninclude = \"one.lib\"\n", "not a list"),
    ("include = \"x.toml\"\n[spice]\noptions = 13\n",          "not a string"),
], ids=["missing", "garbled", "no_limits", "spice_number", "include_string", "options_number"])
def test_setup_refused(tmp_path, text, message):
    path = tmp_path / "config.toml"
    if text is not None:
        path.write_text(text)
    wave = dataclasses.replace(rail_waves.WAVES["hbm_ps"], config=path)
    with pytest.raises(WaveError, match=message):
        rail_waves.setup(wave)


def test_ps_deck_takes_the_signoff_options():
    wave = rail_waves.WAVES["hbm_ps"]
    corner = pad_benches.corners(rail_waves.setup(wave)[0])["ss_hot"]
    text, gate = rail_waves.deck(wave, corner, rail_waves.IO_SCHEMATIC)
    lines = text.splitlines()
    assert lines[1] == ".option gmin=1e-13"
    assert f".include {ROOT / 'benches' / 'lib' / 'idiodevss.lib'}" in lines
    assert gate == "xdut.xclamp.gate"
    assert "wrdata waves.txt v(pad) v(vdd) v(vss) v(xdut.xclamp.gate)" in lines


# -----------------------------------------------------------------------------
# Schematic at tt
# -----------------------------------------------------------------------------

@pytest.mark.simulation
def test_schematic_power_on_at_tt(tmp_path):
    wave = rail_waves.WAVES["power_on_fast"]
    corner = pad_benches.corners(rail_waves.setup(wave)[0])["tt"]
    picture = tmp_path / "power_on.png"
    rows, _ = rail_waves.report(wave, rail_waves.SCHEMATIC, corner, tmp_path / "run", picture)
    figures = dict(rows)
    assert abs(figures["droop_pct"] - figures["droop_waveform_pct"]) <= rail_waves.DROOP_AGREEMENT
    assert image.imread(picture).shape[:2] == (400, 700)


# -----------------------------------------------------------------------------
# io_guard PS at ss_hot
# -----------------------------------------------------------------------------

def _ps(tmp_path, netlist):
    wave = rail_waves.WAVES["hbm_ps"]
    corner = pad_benches.corners(rail_waves.setup(wave)[0])["ss_hot"]
    picture = tmp_path / "ps.png"
    rows, words = rail_waves.report(wave, netlist, corner, tmp_path / "run", picture)
    figures = dict(rows)
    assert abs(figures["v_pad_peak_v"] - figures["v_pad_peak_waveform_v"]) <= rail_waves.PEAK_AGREEMENT
    assert image.imread(picture).shape[:2] == (600, 700)

    # the whole 3 us window is kept, so a late climb of the pad is in the reading
    waves = rail_waves.read_waves(tmp_path / "run" / rail_waves.CSV_FILE, rail_waves.wave_columns(wave))
    assert waves["time_s"][-1] == pytest.approx(3e-6, rel=1e-6)
    return words[0]


@pytest.mark.simulation
def test_schematic_ps_at_ss_hot(tmp_path):
    assert _ps(tmp_path, rail_waves.IO_SCHEMATIC).endswith("v(xdut.xclamp.gate)")


@pytest.mark.simulation
def test_extracted_ps_at_ss_hot(tmp_path):
    if not IO_BUILT.is_file():
        pytest.fail(f"{IO_BUILT} missing: run make gds extract first")
    assert _ps(tmp_path, IO_BUILT).endswith("v(xdut.clamp_gate)")

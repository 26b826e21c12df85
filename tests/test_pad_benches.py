# =============================================================================
# test_pad_benches.py : pad bench decks on the stand-in cells
# =============================================================================

import math
import re
import tomllib
from pathlib import Path

import pytest

from agave_guard import kit, spice
from agave_guard.analysis import pad_benches
from agave_guard.spice import FigureError

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests" / "cases"
PAD_LIMITS = ROOT / "signoff" / "pad_guard.limits.toml"
IO_LIMITS  = ROOT / "signoff" / "io_guard.limits.toml"
PAD_CELL   = CASES / "pad_guard_standin.spice"
IO_CELL    = CASES / "io_guard_standin.spice"

# the loss test runs on the stand-in and on the chosen schematic
CHOSEN_CELL     = Path(__file__).resolve().parents[1] / "cells" / "pad_guard_esd.spice"
CHOSEN_INCLUDES = ["benches/lib/idiodevss.lib"]
LOSS_TOL_DB   = 0.05

HBM_BENCHES  = ("hbm_ps", "hbm_pd", "hbm_ns", "hbm_nd")
SHORT_PRINTS = {"hbm_short_t10", "hbm_short_t90"}
_NAMED       = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def _row(limits, name):
    rows = [row for row in tomllib.loads(limits.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{limits.name} holds {len(rows)} rows named {name}"
    return rows[0]


def _leak_corner(corner):
    vdd = _row(PAD_LIMITS, "pad_leakage")["at"]["vdd"]
    return pad_benches.Corner(corner.name, corner.process, corner.temp, vdd, corner.res, corner.cap)


def _bench_case(bench):
    return (PAD_CELL, PAD_LIMITS) if bench in ("leak_pad", "pad_y") else (IO_CELL, IO_LIMITS)


# -----------------------------------------------------------------------------
# Every deck on the stand-ins at tt
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    runs = {}
    for bench in pad_benches.FIGURES:
        netlist, limits = _bench_case(bench)
        corner = pad_benches.corners(limits)["tt"]
        if bench == "leak_pad":
            corner = _leak_corner(corner)
        folder = tmp_path_factory.mktemp(bench)
        figures = pad_benches.run_bench(bench, netlist, corner, folder)
        runs[bench] = (figures, (folder / f"{bench}.log").read_text())
    return runs


@pytest.mark.parametrize("bench", list(pad_benches.FIGURES))
def test_deck_prints_every_figure_once(typical, bench):
    figures, log = typical[bench]
    assert set(figures) == set(pad_benches.FIGURES[bench])
    assert all(math.isfinite(value) for value in figures.values())

    printed = [match.group(1) for match in map(_NAMED.match, log.splitlines()) if match]
    extra = SHORT_PRINTS if bench in HBM_BENCHES else set()
    assert sorted(printed) == sorted(set(pad_benches.FIGURES[bench]) | extra)


@pytest.mark.parametrize("bench", HBM_BENCHES)
def test_short_circuit_within_locked_bands(typical, bench):
    figures, _ = typical[bench]
    for row, name in (("hbm_source_short", "i_short_a"), ("hbm_source_rise", "t_rise_ns")):
        limits = _row(IO_LIMITS, row)
        assert limits["min"] <= figures[name] <= limits["max"], f"{bench} {name} = {figures[name]}"


@pytest.mark.parametrize("bench", HBM_BENCHES)
def test_hbm_peaks_are_positive_and_carry_the_zap(typical, bench):
    figures, _ = typical[bench]
    assert figures["v_pad_peak_v"] > 1.0
    assert figures["i_pad_peak_a"] == pytest.approx(figures["i_short_a"], rel=0.02)


def test_clamp_adds_to_ps(typical):
    assert typical["hbm_ps"][0]["v_pad_peak_v"] > typical["hbm_pd"][0]["v_pad_peak_v"]
    assert typical["hbm_nd"][0]["v_pad_peak_v"] > typical["hbm_ns"][0]["v_pad_peak_v"]


def test_worst_bias_is_inside_the_sweep(typical):
    figures, _ = typical["pad_y"]
    for name in ("v_worst_1g_v", "v_worst_1mhz_v"):
        assert 0.0 <= figures[name] <= 3.3 + 1e-9
        assert figures[name] * 10 == pytest.approx(round(figures[name] * 10), abs=1e-6)


# -----------------------------------------------------------------------------
# Worst picks in both orders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, bias", [("pad_guard_cap_rising.spice", 3.3), ("pad_guard_cap_falling.spice", 0.0)])
def test_pad_y_picks_the_worst_bias(tmp_path, case, bias):
    corner = pad_benches.corners(PAD_LIMITS)["tt"]
    figures = pad_benches.run_bench("pad_y", CASES / case, corner, tmp_path)
    assert figures["v_worst_1g_v"] == pytest.approx(bias, abs=1e-9)
    assert figures["v_worst_1mhz_v"] == pytest.approx(bias, abs=1e-9)


@pytest.mark.parametrize("case", ["pad_guard_leak_low.spice", "pad_guard_leak_high.spice"])
def test_leak_pad_picks_the_larger(tmp_path, case):
    corner = _leak_corner(pad_benches.corners(PAD_LIMITS)["tt"])
    figures = pad_benches.run_bench("leak_pad", CASES / case, corner, tmp_path)

    # vdd across the 1 GOhm resistor, in nA
    assert figures["i_pad_na"] == pytest.approx(corner.vdd, rel=1e-6)


# -----------------------------------------------------------------------------
# Through loss from Y11
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
@pytest.mark.parametrize("netlist, includes", [(PAD_CELL, []), (CHOSEN_CELL, CHOSEN_INCLUDES)],
                         ids=[PAD_CELL.name, CHOSEN_CELL.name])
def test_loss_from_y11_agrees_with_sp(tmp_path, netlist, includes, corner_name):
    corner = pad_benches.corners(PAD_LIMITS)[corner_name]
    figures = pad_benches.run_bench("pad_y", netlist, corner, tmp_path, includes)
    loss = pad_benches.loss_from_y11_db(figures["g11_10g_ms"] * 1e-3, figures["b11_10g_ms"] * 1e-3)
    assert loss > 0.0
    assert abs(loss - figures["loss_10g_db"]) < LOSS_TOL_DB


def test_loss_holds_the_pad_at_0v_on_a_leaky_cell(tmp_path):
    # 20 Ohm to VDD would lift the pad to 1.8 V through the ports, and move the junctions
    corner = pad_benches.corners(PAD_LIMITS)["tt"]
    figures = pad_benches.run_bench("pad_y", CASES / "pad_guard_leaky.spice", corner, tmp_path)
    loss = pad_benches.loss_from_y11_db(figures["g11_10g_ms"] * 1e-3, figures["b11_10g_ms"] * 1e-3)
    assert abs(loss - figures["loss_10g_db"]) < LOSS_TOL_DB


def test_loss_of_a_conductance_by_hand():
    assert pad_benches.loss_from_y11_db(2 / 50, 0.0) == pytest.approx(20 * math.log10(2), abs=1e-12)


def test_loss_of_no_admittance_is_zero():
    assert pad_benches.loss_from_y11_db(0.0, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_loss_grows_with_susceptance_of_either_sign():
    small = pad_benches.loss_from_y11_db(0.0, 1e-3)
    large = pad_benches.loss_from_y11_db(0.0, 2e-2)
    assert 0 < small < large
    assert pad_benches.loss_from_y11_db(0.0, -2e-2) == pytest.approx(large, abs=1e-12)


@pytest.mark.parametrize("g, b, z0", [
    (1e-3, 1e-2, -50.0),
    (1e-3, 1e-2, 0.0),
    (math.nan, 1e-2, 50.0),
    (1e-3, math.nan, 50.0),
    (1e-3, math.inf, 50.0),
    (-1e-3, 1e-2, 50.0),
    ("1e-3", 1e-2, 50.0),
])
def test_garbled_loss_input_fails(g, b, z0):
    with pytest.raises(ValueError):
        pad_benches.loss_from_y11_db(g, b, z0)


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

def test_header_takes_the_corner_sections():
    corner = pad_benches.corners(PAD_LIMITS)["ss_hot"]
    text = pad_benches.header(corner, PAD_CELL)
    for section in ("cornerMOShv.lib mos_ss", "cornerRES.lib res_bcs", "cornerCAP.lib cap_bcs",
                    "cornerDIO.lib dio_ss"):
        assert section in text
    assert ".temp 125" in text and ".param vdd=3" in text
    assert f".include {PAD_CELL.resolve()}" in text
    assert pad_benches.ESD_LIB not in text, "the diode section already loads the ESD cards"


def test_header_takes_own_model_files(tmp_path):
    corner = pad_benches.corners(PAD_LIMITS)["tt"]
    model = tmp_path / "own.lib"
    model.write_text("* own model\n")
    lines = pad_benches.header(corner, PAD_CELL, [model]).splitlines()
    assert lines.index(f".include {model}") < lines.index(f".include {PAD_CELL.resolve()}")
    with pytest.raises(FileNotFoundError):
        pad_benches.header(corner, PAD_CELL, [tmp_path / "none.lib"])


def test_deck_takes_vdd_and_paths_from_the_root():
    corner = pad_benches.corners(IO_LIMITS)["tt"]
    text = pad_benches.deck_text("hbm_ps", corner, IO_CELL)
    assert text.splitlines()[0].startswith("io_guard HBM PS")
    assert f".include {ROOT / 'benches/lib/hbm_source.sp'}" in text
    assert f"source {ROOT / 'benches/lib/hbm_short_figures.sp'}" in text

    leak = pad_benches.deck_text("leak_pad", pad_benches.Corner("x", "tt", 27, 3.6), PAD_CELL)
    assert "{vdd}" not in leak and "dc 3.6" in leak


def test_missing_kit_section_fails():
    with pytest.raises(kit.KitError, match="mos_zz"):
        pad_benches.header(pad_benches.Corner("zz", "zz", 27, 3.3), PAD_CELL)


def test_skewed_corner_takes_typical_diodes():
    text = pad_benches.header(pad_benches.Corner("sf", "sf", 27, 3.3), PAD_CELL)
    assert "mos_sf" in text and "dio_tt" in text and "dio_sf" not in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pad_benches.header(pad_benches.Corner("tt", "tt", 27, 3.3), tmp_path / "none.spice")


def test_unknown_bench_fails():
    with pytest.raises(ValueError, match="unknown"):
        pad_benches.deck_text("pad_z", pad_benches.Corner("tt", "tt", 27, 3.3), PAD_CELL)


def test_unreadable_corners_fail(tmp_path):
    with pytest.raises(ValueError):
        pad_benches.corners(tmp_path / "none.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(ValueError, match="no corners"):
        pad_benches.corners(empty)


GOOD_PAD_Y = "\n".join(f"{name} = 1.0" for name in pad_benches.FIGURES["pad_y"]) + "\n"


@pytest.mark.parametrize("output, message", [
    (GOOD_PAD_Y.replace("loss_10g_db = 1.0\n", ""), "missing"),
    (GOOD_PAD_Y.replace("c_pad_ff = 1.0", "c_pad_ff = 1.0x"), "no number"),
    (GOOD_PAD_Y.replace("c_pad_ff = 1.0", "c_pad_ff = nan"), "not finite"),
    (GOOD_PAD_Y + "c_pad_ff = 2.0\n", "twice"),
    ("", "missing"),
])
def test_garbled_run_output_fails(tmp_path, monkeypatch, output, message):
    monkeypatch.setattr(spice, "run", lambda text, folder, name: output)
    corner = pad_benches.corners(PAD_LIMITS)["tt"]
    with pytest.raises(FigureError, match=message):
        pad_benches.run_bench("pad_y", PAD_CELL, corner, tmp_path)


def test_simulator_error_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(PAD_CELL.read_text().replace("diodevss_4kv", "nokit_diode", 1))
    corner = pad_benches.corners(PAD_LIMITS)["tt"]
    with pytest.raises(spice.SpiceError):
        pad_benches.run_bench("pad_y", broken, corner, tmp_path)

# =============================================================================
# test_rings.py : the ring check on own cases and drawn cells
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

from agave_guard.blocks import pad_guard
from agave_guard.checks import rings
from agave_guard.extract import netlist
from agave_guard.layout import draw, esd_diodes, gallery
from agave_guard.sizing import primitives

ROOT          = Path(__file__).resolve().parents[1]
GENERATOR     = ROOT / "tests" / "cases" / "rings" / "make_cases.py"
SCHEMATIC     = ROOT / "cells" / "pad_guard_esd.spice"
EMPTY         = [cell for cell in primitives.gallery_cells()
                 if cell in primitives.RPPD_STRINGS or cell in primitives.CMIM_ARRAYS]
WITH_DEVICES = [cell for cell in primitives.gallery_cells() if cell not in EMPTY]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("make_cases", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator.write(tmp_path_factory.mktemp("rings"))


def _outside(report):
    return [device.place for device in report.outside]


def schematic_diodes(path, cell):
    """Diode instances of a subcircuit, read by the own extraction's schematic reader."""
    return sum(device.count for device in netlist.schematic_devices(path, cell) if device.model != "rppd")


# -----------------------------------------------------------------------------
# Closed rings
# -----------------------------------------------------------------------------

def test_closed_ring_passes(cases):
    report = rings.check(cases / "closed.gds")
    assert report.passed
    assert sorted(report.counts().items()) == [("MOS gate", 1), ("dantenna", 1)]
    assert {device.ring.kind for device in report.devices} == {"substrate"}
    assert report.devices[0].ring.box == (-0.5, -0.5, 4.5, 4.5)


def test_gap_of_one_grid_step_fails(cases):
    report = rings.check(cases / "gap.gds")
    assert not report.passed
    assert report.rings == []
    assert len(report.outside) == 2


def test_named_cell_is_checked(cases):
    assert rings.check(cases / "closed.gds", cell="closed").passed


def test_n_well_ring_passes(cases):
    report = rings.check(cases / "nwell.gds")
    assert report.passed
    assert [(device.kind, device.ring.kind) for device in report.devices] == [("dpantenna", "n-well")]


# -----------------------------------------------------------------------------
# Devices outside
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, place", [("straddle_edge", (4.6, 1.1)), ("straddle_across", (4.25, 2.0))])
def test_straddling_device_fails(cases, case, place):
    report = rings.check(cases / f"{case}.gds")
    assert not report.passed
    assert _outside(report) == [pytest.approx(place)]


@pytest.mark.parametrize("case", ["inside_first", "outside_first"])
def test_one_device_outside_fails_in_either_order(cases, case):
    report = rings.check(cases / f"{case}.gds")
    assert not report.passed
    assert len(report.devices) == 2
    assert _outside(report) == [pytest.approx((6.3, 2.0))]


@pytest.mark.parametrize("case", ["bare", "no_metal", "one_side"])
def test_uncontacted_ring_fails(cases, case):
    report = rings.check(cases / f"{case}.gds")
    assert not report.passed
    (ring,) = report.rings
    assert not ring.contacted and ring.bare > 2 * rings.CONTACT_REACH
    assert report.devices[0].closed[0] is ring


# -----------------------------------------------------------------------------
# Refused layouts
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [("missing.gds", "GDS missing"), ("garbled.gds", "unreadable GDS"),
                                         ("ring_only.gds", "no device")])
def test_refused_layouts(cases, name, words):
    with pytest.raises(rings.RingError, match=words):
        rings.check(cases / name)
    assert rings.main([str(cases / name)]) == 1


def test_missing_cell_is_refused(cases):
    with pytest.raises(rings.RingError, match="no cell named"):
        rings.check(cases / "closed.gds", cell="nosuch")
    assert rings.main(["--cell", "nosuch", str(cases / "closed.gds")]) == 1


def test_exit_status(cases, capsys):
    assert rings.main([str(cases / "closed.gds")]) == 0
    assert rings.main([str(cases / "closed.gds"), str(cases / "gap.gds")]) == 1
    assert "outside a closed ring" in capsys.readouterr().out


# -----------------------------------------------------------------------------
# Drawn cells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_gallery_cell_passes(cell, tmp_path):
    report = rings.check(gallery.write(cell, tmp_path))
    assert report.passed, "\n".join(report.lines())


@pytest.mark.parametrize("cell", EMPTY)
def test_gallery_cell_without_devices_is_refused(cell, tmp_path):
    with pytest.raises(rings.RingError, match="no device"):
        rings.check(gallery.write(cell, tmp_path))


def test_pad_guard_passes_with_every_diode(tmp_path):
    report = rings.check(pad_guard.write(tmp_path))
    assert report.passed, "\n".join(report.lines())
    assert len(report.devices) == schematic_diodes(SCHEMATIC, pad_guard.CELL)
    assert "MOS gate" not in report.counts()


@pytest.mark.xfail(strict=True, reason="a gate over the ring's inner edge cuts a notch into the tap, and the "
                   "notch counts as part of the hole, so the gate is taken as inside")
def test_gate_on_the_inner_edge_fails(cases):
    assert not rings.check(cases / "gate_on_inner_edge.gds").passed


def test_esd_pcell_own_ring_is_no_guard(tmp_path):
    layout, top = draw.new_layout("bare_pcell")
    draw.Canvas(layout, top).place(esd_diodes.pcell(layout, "diodevdd_4kv"), 0.0, 0.0)
    path = draw.write_gds(layout, tmp_path / "bare_pcell.gds")
    report = rings.check(path)
    assert [device.kind for device in report.devices] == ["diodevdd"]
    assert not report.passed


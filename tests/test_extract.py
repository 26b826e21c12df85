# =============================================================================
# test_extract.py : own extraction against hand figures and Magic
# =============================================================================

import math
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from agave_guard import tech
from agave_guard.extract import capacitance, compare, devices, magic, netlist, nets
from agave_guard.extract import ExtractionError
from agave_guard.layout import draw
from agave_guard.layout import esd_probe as probe

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "extract" / "tests"

ESD_CELLS = ("esd_vdd4_x1", "esd_vdd4_x2", "esd_vss4_x8", "esd_vdd2_x1", "esd_vss4_x1")
DOUBLE_SHIELD = ("Magic takes the substrate fringe of VDD's Metal1 and Metal2 edges off twice where VDD's "
                 "own NWell and Activ lie under VDD's own metal; the own extraction takes it off once")


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def _plates(path, plates):
    """Metal2 plates (name, x1, y1, x2, y2) in the given order, each labelled."""
    layout = db.Layout()
    layout.dbu = draw.DBU
    top = layout.create_cell("plates")
    canvas = draw.Canvas(layout, top)
    for name, x1, y1, x2, y2 in plates:
        canvas.rect("Metal2.drawing", x1, y1, x2, y2)
        canvas.label(name, (x1 + x2) / 2, (y1 + y2) / 2, x1, y1, x2, y2, metal="Metal2")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def _fringe_share(rules, layer, distance):
    rate = rules.area(layer) * tech.FRINGE_PER_AREA_CAP
    return 2 / math.pi * math.atan(rate * distance)


_cache = {}


def _extracted(cell, gds):
    """Own and Magic capacitances of one layout, folded and keyed by own net names."""
    if cell not in _cache:
        layout = nets.extract(gds, cell)
        own = capacitance.extract(layout)
        reference = magic.named(magic.run(gds, cell, ROOT / "build" / "extract" / cell / "magic"), layout)
        _cache[cell] = (layout, own, reference)
    return _cache[cell]


@pytest.fixture(scope="module")
def probes():
    folder = ROOT / "build" / "extract" / "probe"
    return {model: probe.write(model, folder) for model in ("diodevdd_4kv", "diodevss_4kv")}


# -----------------------------------------------------------------------------
# Coefficients
# -----------------------------------------------------------------------------

def test_unknown_layer_is_refused():
    rules = tech.read()
    with pytest.raises(tech.TechError):
        rules.area("Metal9")
    with pytest.raises(tech.TechError):
        rules.overlap("Metal2", "Poly")
    with pytest.raises(tech.TechError):
        rules.side_overlap("Metal7", "Metal1")


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(tech.TechError):
        tech.Coefficients(tmp_path / "none.tech")


# -----------------------------------------------------------------------------
# Capacitance by hand
# -----------------------------------------------------------------------------

SMALL = ("SMALL", 0.0, 0.0, 10.0, 20.0)
LARGE = ("LARGE", 30.0, 0.0, 70.0, 30.0)


@pytest.mark.parametrize("order", [(SMALL, LARGE), (LARGE, SMALL)], ids=["small_first", "large_first"])
def test_two_plates_take_area_and_perimeter(order):
    rules = tech.read()
    gds = _plates(BUILD / f"plates_{order[0][0].lower()}.gds", order)
    result = capacitance.extract(nets.extract(gds))
    assert not result.coupling
    for name, x1, y1, x2, y2 in order:
        area, perimeter = (x2 - x1) * (y2 - y1), 2 * (x2 - x1 + y2 - y1)
        hand = (rules.area("Metal2") * area + rules.perimeter("Metal2") * perimeter) * 1e-18
        assert result.ground[name] == pytest.approx(hand, rel=1e-9)
    assert result.ground["LARGE"] > 4 * result.ground["SMALL"]


NEAR  = ("NEAR", 0.0, 0.0, 10.0, 10.0)
BESIDE = ("BESIDE", 11.0, -5.0, 31.0, 15.0)


@pytest.mark.parametrize("order", [(NEAR, BESIDE), (BESIDE, NEAR)], ids=["near_first", "beside_first"])
def test_facing_plates_couple_by_sidewall(order):
    rules = tech.read()
    gds = _plates(BUILD / f"facing_{order[0][0].lower()}.gds", order)
    result = capacitance.extract(nets.extract(gds))
    value, offset = rules.sidewall("Metal2")
    facing, gap = 10.0, 1.0
    assert result.between("NEAR", "BESIDE") == pytest.approx(value / (gap + offset) * facing * 1e-18, rel=1e-9)
    blocked = rules.perimeter("Metal2") * (1 - _fringe_share(rules, "Metal2", gap)) * facing
    for name, x1, y1, x2, y2 in order:
        area, perimeter = (x2 - x1) * (y2 - y1), 2 * (x2 - x1 + y2 - y1)
        hand = rules.area("Metal2") * area + rules.perimeter("Metal2") * perimeter - blocked
        assert result.ground[name] == pytest.approx(hand * 1e-18, rel=1e-9)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    missing = tmp_path / "none.gds"
    with pytest.raises(ExtractionError):
        nets.extract(missing)
    with pytest.raises(ExtractionError):
        devices.run_deck(missing, "none", tmp_path / "deck")
    with pytest.raises(ExtractionError):
        magic.run(missing, "none", tmp_path / "magic")


def test_deck_time_out_fails(probes, tmp_path):
    name, gds, _ = probes["diodevdd_4kv"]
    with pytest.raises(ExtractionError, match="took over"):
        devices.run_deck(gds, name, tmp_path / "deck", timeout=0.01)


def test_magic_missing_tool_fails(probes, tmp_path, monkeypatch):
    name, gds, _ = probes["diodevdd_4kv"]
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(ExtractionError, match="not on PATH"):
        magic.run(gds, name, tmp_path / "magic")


def test_garbled_deck_output_fails():
    with pytest.raises(ExtractionError):
        devices.read_netlist(CASES / "deck_garbled.cir", "esd_pair")


def test_deck_terminals_reach_kit_order():
    found = devices.read_netlist(CASES / "deck_esd.cir", "esd_pair")
    for device in found:
        device.own = dict(device.nets)
    vdd, vss, res = found
    assert vdd.kit_order() == ["NW", "PADA", "SUBST"]
    assert vss.kit_order() == ["RINGNW", "PADB", "SUBST"]
    assert res.kit_order() == ["PADA", "$7", "SUBST"]
    assert res.params["w"] == "2u"


def test_garbled_magic_output_fails():
    with pytest.raises(ExtractionError):
        magic.read(CASES / "magic_flat.ext", CASES / "magic_garbled.spice", 0.005)
    with pytest.raises(ExtractionError):
        magic.read(CASES / "magic_no_substrate.ext", CASES / "magic_flat.spice", 0.005)
    good = magic.read(CASES / "magic_flat.ext", CASES / "magic_flat.spice", 0.005)
    assert good.ground == "VSS"
    assert good.capacitance.ground["VDD"] == pytest.approx(10.836e-15)
    assert good.capacitance.between("PAD", "VDD") == pytest.approx(18.5869e-15)


# -----------------------------------------------------------------------------
# Comparison helper
# -----------------------------------------------------------------------------

def _pair_of_nets(first, second):
    result = capacitance.Capacitance()
    result.add_ground("A", first)
    result.add_ground("B", second)
    return result


@pytest.mark.parametrize("errors", [(0.02, 0.08), (0.08, 0.02)])
def test_comparison_picks_the_worst_net_in_either_order(errors):
    reference = _pair_of_nets(10e-15, 20e-15)
    own = _pair_of_nets(10e-15 * (1 + errors[0]), 20e-15 * (1 + errors[1]))
    worst = compare.compare(own, reference).check()
    assert worst.net == ("A" if errors[0] > errors[1] else "B")
    assert abs(worst.error) == pytest.approx(max(errors))


@pytest.mark.parametrize("error, passes", [(0.099, True), (0.101, False), (-0.101, False)])
def test_comparison_limit(error, passes):
    reference = _pair_of_nets(10e-15, 20e-15)
    own = _pair_of_nets(10e-15 * (1 + error), 20e-15)
    result = compare.compare(own, reference)
    if passes:
        result.check()
    else:
        with pytest.raises(ExtractionError):
            result.check()


def test_comparison_fails_without_pad_capacitance(probes, tmp_path):
    name, gds, schematic = probes["diodevdd_4kv"]
    layout, _, reference = _extracted(name, gds)
    extraction = netlist.extract(name, gds, schematic, tmp_path)
    whole = netlist.write(extraction, tmp_path / f"{name}.spice", "test")
    compare.compare(netlist.read_capacitance(whole).folded(), reference, nets=["PAD"]).check()

    kept = [line for line in whole.read_text().splitlines()
            if not (line.startswith("C") and "PAD" in line.split()[1:3])]
    stripped = tmp_path / "no_pad.spice"
    stripped.write_text("\n".join(kept) + "\n")
    result = compare.compare(netlist.read_capacitance(stripped).folded(), reference, nets=["PAD"])
    assert any(row.net == "PAD" and row.other == "total" for row in result.misses)
    with pytest.raises(ExtractionError):
        result.check()


# -----------------------------------------------------------------------------
# Devices and netlist
# -----------------------------------------------------------------------------

def test_devices_come_from_the_layout(probes, tmp_path):
    for model, (name, gds, _) in probes.items():
        layout = nets.extract(gds, name)
        found = devices.extract(gds, name, layout, tmp_path / model)
        assert [(device.model, device.kit_order(), device.multiplier) for device in found] == \
            [(model, ["VDD", "PAD", "VSS"], 1)]


def test_netlist_has_schematic_ports_and_pad_resistors():
    cell = "esd_vss4_x8"
    gds, schematic = ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "cells" / f"{cell}.spice"
    extraction = netlist.extract(cell, gds, schematic, BUILD / cell)
    text = netlist.lines(extraction, "python -m agave_guard.extract esd_vss4_x8")
    assert text[0].startswith("* generated by: python -m agave_guard.extract")
    assert text[2] == f".subckt {cell} {' '.join(netlist.schematic_ports(schematic, cell))}"
    calls = [line for line in text if line.startswith("X")]
    assert len(calls) == 8 and all(line.split()[4] == "diodevss_4kv" for line in calls)
    pad_nodes = {node for a, b, _ in extraction.resistors["PAD"] for node in (a, b)}
    assert "PAD" in pad_nodes and len(pad_nodes) == 9
    assert all(ohms > 0 for a, b, ohms in extraction.resistors["PAD"])


def test_schematic_ports_missing_cell_fails():
    with pytest.raises(ExtractionError):
        netlist.schematic_ports(ROOT / "cells" / "rppd_x4.spice", "rppd_x5")


# -----------------------------------------------------------------------------
# Against Magic
# -----------------------------------------------------------------------------

def _judged(result, net):
    return [row for row in result.rows if row.net == net and row.judged]


def test_probe_diodevdd_pad_agrees(probes):
    name, gds, _ = probes["diodevdd_4kv"]
    _, own, reference = _extracted(name, gds)
    result = compare.compare(own.folded(), reference, nets=["PAD"])
    result.check()
    assert reference.total("PAD") == pytest.approx(23e-15, rel=0.05)


@pytest.mark.xfail(strict=True, reason=DOUBLE_SHIELD)
def test_probe_diodevdd_vdd_agrees(probes):
    name, gds, _ = probes["diodevdd_4kv"]
    _, own, reference = _extracted(name, gds)
    compare.compare(own.folded(), reference, nets=["VDD"]).check()


def test_probe_diodevdd_agrees_with_magic_shielding(probes):
    name, gds, _ = probes["diodevdd_4kv"]
    layout, _, reference = _extracted(name, gds)
    own = capacitance.extract(layout, double_shield=True).folded()
    assert abs(compare.compare(own, reference).check().error) < 0.01


def test_probe_diodevss_agrees(probes):
    name, gds, _ = probes["diodevss_4kv"]
    _, own, reference = _extracted(name, gds)
    compare.compare(own.folded(), reference).check()


def test_rppd_x4_largest_net_agrees():
    cell = "rppd_x4"
    _, own, reference = _extracted(cell, ROOT / "build" / "gds" / f"{cell}.gds")
    names = [net for net in reference.nets() if net != capacitance.BODY]
    largest = max(names, key=reference.total)
    result = compare.compare(own.folded(), reference, nets=[largest])
    result.check()


@pytest.mark.parametrize("cell", ESD_CELLS)
def test_esd_array_pad_agrees(cell):
    _, own, reference = _extracted(cell, ROOT / "build" / "gds" / f"{cell}.gds")
    compare.compare(own.folded(), reference, nets=["PAD"]).check()


@pytest.mark.parametrize("cell", [
    pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=DOUBLE_SHIELD))
    if cell.startswith("esd_vdd") else cell for cell in ESD_CELLS])
def test_esd_array_every_net_agrees(cell):
    _, own, reference = _extracted(cell, ROOT / "build" / "gds" / f"{cell}.gds")
    compare.compare(own.folded(), reference).check()

# =============================================================================
# test_extract_mos.py : own extraction of hv MOS fingers and cap_cmim
# =============================================================================

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from agave_guard import kit, tech
from agave_guard.extract import compare, devices, magic, names, netlist, nets, resistance
from agave_guard.extract import ExtractionError
from agave_guard.sizing import hand, primitives

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GDS   = ROOT / "build" / "gds"

MAGIC_CELLS     = ("hvn_f4w5", "hvp_f8w10", "hvn_f40w50", "cmim_cc2")
STRAP_CELL      = "hvn_f40w50"
STRAP_TOLERANCE = 0.20      # own network against hand.strap_resistance


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("extract_mos")


_cache = {}


def _extracted(cell, folder):
    """Own extraction of a gallery cell and its netlist, written and read back."""
    if cell not in _cache:
        extraction = netlist.extract(cell, GDS / f"{cell}.gds", ROOT / "cells" / f"{cell}.spice", folder / cell)
        written = netlist.write(extraction, folder / f"{cell}.spice", "test")
        _cache[cell] = (extraction, written)
    return _cache[cell]


def _without(cell, layer, path):
    """A copy of a gallery cell with one kit layer cleared."""
    layout = db.Layout()
    layout.read(str(GDS / f"{cell}.gds"))
    index = layout.find_layer(*kit.layer(layer))
    if index is not None:
        layout.clear_layer(index)
    layout.write(str(path))
    return path


def _strap(extraction):
    return netlist.strap_resistance(extraction, "S") + netlist.strap_resistance(extraction, "D")


def _finger(name, model, drain, source, gate, bulk):
    return devices.Device(name, model, {}, {"w": "5u", "l": "0.45u"},
                          own={"D": drain, "G": gate, "S": source, "B": bulk})


# -----------------------------------------------------------------------------
# Fingers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, model, fingers, w, bulk", [
    ("hvn_f4w5",  "sg13_hv_nmos", 4, "5u",  "B"),
    ("hvp_f8w10", "sg13_hv_pmos", 8, "10u", "B"),
])
def test_one_device_a_finger_on_its_own_nets(cell, model, fingers, w, bulk, folder):
    extraction, written = _extracted(cell, folder)
    found = extraction.devices
    assert [device.model for device in found] == [model] * fingers
    assert all(device.params["w"] == w for device in found)
    for device in found:
        assert {device.own["S"], device.own["D"]} == {"S", "D"}
        assert (device.own["G"], device.own["B"]) == ("G", bulk)
        assert device.contacts["S"].count() > 1 and device.contacts["D"].count() > 1

    # neighbours share a column, every finger the gate bar
    columns = {net: {extraction.nodes[(device.name, term)] for device in found for term in ("S", "D")
                     if device.own[term] == net} for net in ("S", "D")}
    assert len(columns["S"]) == fingers // 2 + 1
    assert len(columns["D"]) == fingers // 2
    assert not any((device.name, "G") in extraction.nodes for device in found)

    calls = [line.split() for line in written.read_text().splitlines() if line.startswith("X")]
    assert len(calls) == fingers
    assert all(words[4] == bulk and words[5:7] == [model, f"w={w}"] and words[8] == "ng=1" for words in calls)


def test_deck_lines_reach_kit_order():
    found = devices.read_netlist(CASES / "deck_mos.cir", "mos_pair")
    for device in found:
        device.own = dict(device.nets)
    nmos, pmos, cap = found
    assert nmos.kit_order() == ["D", "G", "S", "B"]
    assert pmos.kit_order() == ["S", "G", "D", "$4"]
    assert cap.kit_order() == ["T", "B"]
    assert (nmos.params["w"], pmos.params["l"], cap.multiplier) == ("5u", "0.4u", 1)


def test_schematic_fingers_count_as_devices():
    (instance,) = netlist.schematic_devices(ROOT / "cells" / "hvn_f40w50.spice", "hvn_f40w50")
    assert (instance.model, instance.nets, instance.count) == ("sg13_hv_nmos", ["D", "G", "S", "B"], 40)


def test_inverter_output_takes_its_name_either_way_round():
    layout = nets.Nets(cell="inverter", dbu=0.001, shapes={net: {} for net in ("A", "VDD", "VSS", "net7")},
                       labels={net: [("Metal1", net, None)] for net in ("A", "VDD", "VSS")})
    found = []
    for k in range(4):
        drain, source = ("net7", "VSS") if k % 2 == 0 else ("VSS", "net7")
        found.append(_finger(f"MN{k}", "sg13_hv_nmos", drain, source, "A", "VSS"))
        drain, source = ("VDD", "net7") if k % 2 == 0 else ("net7", "VDD")
        found.append(_finger(f"MP{k}", "sg13_hv_pmos", drain, source, "A", "VDD"))
    instances = netlist.schematic_devices(CASES / "extract_mos_inverter.spice", "inverter")
    assert names.match(layout, found, instances) == {"net7": "Y"}
    with pytest.raises(ExtractionError, match="matches no net"):
        names.match(layout, found[:-1], instances)


# -----------------------------------------------------------------------------
# cap_cmim
# -----------------------------------------------------------------------------

def test_cmim_plates(folder):
    extraction, written = _extracted("cmim_cc2", folder)
    found = extraction.devices
    assert [device.model for device in found] == ["cap_cmim"] * 4
    assert Counter(device.own["B"] for device in found) == Counter({"A": 2, "B": 2})
    assert all(device.own["A"] == "T" for device in found)
    for device in found:
        assert (device.metal("A"), device.metal("B")) == ("TopMetal1", "Metal5")
        plate = db.Region(device.contacts["B"].bbox())
        assert (device.contacts["A"] - plate).is_empty()
        assert device.contacts["B"].area() * extraction.nets.dbu ** 2 == pytest.approx(100.0)

    calls = [line.split() for line in written.read_text().splitlines() if line.startswith("X")]
    assert all(words[3:] == ["cap_cmim", "w=10u", "l=10u"] for words in calls)
    tops = {node for a, b, _ in extraction.resistors["T"] for node in (a, b)}
    assert {words[1] for words in calls} | {"T"} == tops


# -----------------------------------------------------------------------------
# Against Magic
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", MAGIC_CELLS)
def test_every_net_agrees_with_magic(cell, folder):
    extraction, written = _extracted(cell, folder)
    reference = magic.named(magic.run(GDS / f"{cell}.gds", cell, folder / cell / "magic"), extraction.nets)
    own = netlist.read_capacitance(written).folded()
    compare.compare(own, reference).check()
    assert own.wiring() >= 0.5 * reference.wiring()


# -----------------------------------------------------------------------------
# Strap resistance
# -----------------------------------------------------------------------------

def test_equal_share_by_hand():
    ladder = [("a", "b", 4.0), ("b", "P", 1.0)]
    assert resistance.equal_share(ladder, ["a", "b"], "P") == pytest.approx(4.0 / 4 + 1.0)
    assert resistance.equal_share(ladder, ["b", "b"], "P") == pytest.approx(1.0)
    assert resistance.equal_share(ladder, ["P"], "P") == 0.0


def test_strap_agrees_with_hand(folder):
    extraction, _ = _extracted(STRAP_CELL, folder)
    own = _strap(extraction)
    figure = hand.strap_resistance(primitives.MOS_ARRAYS[STRAP_CELL])
    assert abs(own / figure - 1) < STRAP_TOLERANCE


def test_strap_at_half_the_sheet_resistance_fails(folder, monkeypatch):
    figure = hand.strap_resistance(primitives.MOS_ARRAYS[STRAP_CELL])
    sheets, vias = tech.interconnect()
    monkeypatch.setattr(tech, "interconnect", lambda: ({name: value / 2 for name, value in sheets.items()}, vias))
    extraction = netlist.extract(STRAP_CELL, GDS / f"{STRAP_CELL}.gds", ROOT / "cells" / f"{STRAP_CELL}.spice",
                                 folder / "half_sheet")
    assert abs(_strap(extraction) / figure - 1) > STRAP_TOLERANCE


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_garbled_or_missing_input_fails(folder):
    with pytest.raises(ExtractionError):
        devices.read_netlist(CASES / "deck_mos_garbled.cir", "mos_pair")
    with pytest.raises(ExtractionError):
        netlist.schematic_devices(CASES / "extract_mos_bad_fingers.spice", "hvn_f4w5")
    with pytest.raises(ExtractionError):
        netlist.extract("hvn_f4w5", folder / "none.gds", ROOT / "cells" / "hvn_f4w5.spice", folder / "missing")
    with pytest.raises(ExtractionError, match="no resistor path"):
        resistance.equal_share([("a", "P", 1.0)], ["a", "b"], "P")


def test_gate_without_thick_oxide_fails(folder):
    layout = nets.extract(_without("hvn_f4w5", "ThickGateOx.drawing", folder / "thin.gds"))
    with pytest.raises(ExtractionError, match="ThickGateOx"):
        devices.attach([], layout)


def test_mim_without_vmim_fails(folder):
    layout = nets.extract(_without("cmim_cc2", "Vmim.drawing", folder / "no_vmim.gds"))
    with pytest.raises(ExtractionError, match="no Vmim"):
        devices.attach([], layout)

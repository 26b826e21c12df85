# =============================================================================
# test_extract_isolated.py : own extraction of the isolated diodevss
# =============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from agave_guard import kit, tech
from agave_guard.extract import capacitance, compare, devices, magic, netlist, nets
from agave_guard.extract import ExtractionError
from agave_guard.layout import esd_isolated

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "extract" / "isolated"
CELL  = esd_isolated.CELL
PLAIN = "esd_vss4_x1"


# -----------------------------------------------------------------------------
# Layouts
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def probe():
    """GDS and schematic of the D_N2 probe, drawn as make dn2 draws it."""
    gds = esd_isolated.write(BUILD / "gds")
    return gds, ROOT / "cells" / f"{CELL}.spice"


@pytest.fixture(scope="module")
def extraction(probe):
    gds, schematic = probe
    return netlist.extract(CELL, gds, schematic, BUILD / CELL)


def _with_nbulay(gds, path, shrink):
    """The probe with its nBuLay cut back from the top by shrink um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    index = layout.layer(*kit.layer("nBuLay.drawing"))
    box = db.Region(top.begin_shapes_rec(index)).bbox()
    top.shapes(index).clear()
    top.shapes(index).insert(db.Box(box.left, box.bottom, box.right, box.top - round(shrink / layout.dbu)))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


# -----------------------------------------------------------------------------
# Devices and nets
# -----------------------------------------------------------------------------

def test_probe_holds_one_isolated_diodevss(extraction):
    found = [(device.model, device.kit_order(), device.multiplier) for device in extraction.devices]
    assert found == [("idiodevss_4kv", ["VDD", "Y", "PAD"], 1)]
    text = netlist.lines(extraction, "test")
    cell = text[:text.index(".ends dn2_probe")]
    calls = [line.split() for line in cell if line.startswith("X")]
    assert len(calls) == 1 and calls[0][4] == "idiodevss_4kv"
    assert text[text.index(".ends dn2_probe") + 2].startswith(".subckt idiodevss_4kv")
    assert [node.split("_")[0] for node in calls[0][1:4]] == ["VDD", "Y", "PAD"]


def test_isolated_well_is_not_the_substrate(extraction):
    layout = extraction.nets
    assert layout.substrate is not None
    assert layout.substrate not in ("Y", "VDD", "PAD")
    taps = layout.region("Y", "Activ")
    assert (taps & layout.diffusion["ptap"]).is_empty()
    assert not (taps & layout.diffusion["ptap_isolated"]).is_empty()
    assert not layout.region("Y", "PWell").is_empty()
    assert layout.region(layout.substrate, "PWell").is_empty()


def test_isolated_device_has_hbm_path_resistance(extraction):
    device, = extraction.devices
    for term, port in (("B", "Y"), ("E", "PAD")):
        node = extraction.nodes[(device.name, term)]
        assert node.startswith(f"{port}_")
        resistors = extraction.resistors[port]
        assert {node for a, b, _ in resistors for node in (a, b)} == {port, node}
        assert all(0 < ohms < 1 for _, _, ohms in resistors)

    # the ring's contacts lie under the VDD pin, which is the port node itself
    assert (device.name, "C") not in extraction.nodes
    assert device.own["C"] == "VDD"


def test_deck_line_reaches_kit_order():
    device, = devices.read_netlist(CASES / "extract_isolated_deck.cir", CELL)
    device.own = dict(device.nets)
    assert device.kind == "idiodevss"
    assert device.nets == {"C": "VDD", "B": "Y", "E": "PAD"}
    assert device.kit_order() == ["VDD", "Y", "PAD"]


def test_plain_diodevss_still_extracts(tmp_path):
    gds, schematic = ROOT / "build" / "gds" / f"{PLAIN}.gds", ROOT / "cells" / f"{PLAIN}.spice"
    result = netlist.extract(PLAIN, gds, schematic, tmp_path)
    assert [(device.model, device.kit_order()) for device in result.devices] == \
        [("diodevss_4kv", ["VDD", "PAD", "VSS"])]
    assert result.nets.substrate == "VSS"
    assert result.nets.diffusion["ptap_isolated"].is_empty()
    assert all(result.nets.region(net, "PWell").is_empty() for net in result.nets.names())


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_garbled_or_missing_input_fails(probe, tmp_path):
    gds, schematic = probe
    garbled = CASES / "extract_isolated_garbled_gds.txt"
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(gds.read_bytes()[:2000])
    for path in (garbled, truncated):
        with pytest.raises(ExtractionError):
            nets.extract(path, CELL)
    with pytest.raises(ExtractionError):
        netlist.extract(CELL, garbled, schematic, tmp_path / "garbled")
    with pytest.raises(ExtractionError):
        netlist.extract(CELL, tmp_path / "none.gds", schematic, tmp_path / "missing")
    with pytest.raises(ExtractionError):
        netlist.extract(CELL, gds, tmp_path / "none.spice", tmp_path / "no_schematic")
    with pytest.raises(ExtractionError):
        devices.read_netlist(CASES / "extract_isolated_deck_garbled.cir", CELL)
    with pytest.raises(ExtractionError):
        devices.read_netlist(tmp_path / "none.cir", CELL)


def test_well_partly_over_nbulay_fails(probe, tmp_path):
    gds, _ = probe
    partial = _with_nbulay(gds, tmp_path / "partial.gds", 10.0)
    with pytest.raises(ExtractionError, match="partly over nBuLay"):
        nets.extract(partial, CELL)


# -----------------------------------------------------------------------------
# One-sided comparison
# -----------------------------------------------------------------------------

def _pad_and_rail(pad_ground, pad_rail, rail_ground=8e-15):
    result = capacitance.Capacitance()
    result.add_ground("PAD", pad_ground)
    result.add_coupling("PAD", "VDD", pad_rail)
    result.add_ground("VDD", rail_ground)
    return result


REFERENCE = (4e-15, 16e-15)


@pytest.mark.parametrize("scale, passes", [
    (0.95, False), (0.999, False), (1.0, True), (1.05, True), (1.099, True), (1.11, False)])
def test_pad_at_least_magic(scale, passes):
    reference = _pad_and_rail(*REFERENCE)
    own = _pad_and_rail(REFERENCE[0] * scale, REFERENCE[1] * scale)
    result = compare.compare(own, reference, at_least=("PAD",))
    if passes:
        result.check()
    else:
        assert {"total", "ground"} <= {row.other for row in result.misses if row.net == "PAD"}
        with pytest.raises(ExtractionError):
            result.check()


def test_pad_below_magic_passes_without_the_rule():
    reference = _pad_and_rail(*REFERENCE)
    own = _pad_and_rail(REFERENCE[0] * 0.95, REFERENCE[1] * 0.95)
    compare.compare(own, reference).check()


def test_pad_ground_below_magic_fails_under_a_larger_total():
    reference = _pad_and_rail(*REFERENCE)
    own = _pad_and_rail(REFERENCE[0] * 0.95, REFERENCE[1] * 1.05)
    result = compare.compare(own, reference, at_least=("PAD",))
    assert [(row.net, row.other) for row in result.misses] == [("PAD", "ground")]
    with pytest.raises(ExtractionError, match="below Magic"):
        result.check()


def test_small_pad_ground_is_judged_below_the_floor():
    reference = _pad_and_rail(0.2e-15, 40e-15)
    own = _pad_and_rail(0.19e-15, 40e-15)
    compare.compare(own, reference).check()
    with pytest.raises(ExtractionError):
        compare.compare(own, reference, at_least=("PAD",)).check()


@pytest.mark.parametrize("side", ["own", "magic", "both"])
def test_pad_missing_fails(side):
    with_pad, without = capacitance.Capacitance(), capacitance.Capacitance()
    with_pad.add_ground("PAD", 4e-15)
    for result in (with_pad, without):
        result.add_ground("VDD", 8e-15)
    own, reference = {"own": (without, with_pad), "magic": (with_pad, without),
                      "both": (without, without)}[side]
    compare.compare(own, reference, nets=["VDD"]).check()
    with pytest.raises(ExtractionError):
        compare.compare(own, reference, nets=["VDD"], at_least=("PAD",)).check()
    with pytest.raises(ExtractionError):
        compare.compare(own, reference, at_least=("PAD",)).check()


def test_at_least_takes_names_not_a_string():
    reference = _pad_and_rail(*REFERENCE)
    with pytest.raises(TypeError):
        compare.compare(reference, reference, at_least="PAD")


def _two_nets(pad_error, rail_error):
    result = capacitance.Capacitance()
    result.add_ground("PAD", 10e-15 * (1 + pad_error))
    result.add_ground("VDD", 20e-15 * (1 + rail_error))
    return result


@pytest.mark.parametrize("order", [["PAD", "VDD"], ["VDD", "PAD"]])
def test_worst_is_the_pad_miss_in_either_order(order):
    reference = _two_nets(0.0, 0.0)
    own = _two_nets(-0.02, 0.08)
    plain = compare.compare(own, reference, nets=order)
    assert plain.check().net == "VDD"
    result = compare.compare(own, reference, nets=order, at_least=("PAD",))
    assert result.worst.net == "PAD" and result.worst.error == pytest.approx(-0.02)
    with pytest.raises(ExtractionError):
        result.check()


@pytest.mark.parametrize("order", [["PAD", "VDD"], ["VDD", "PAD"]])
def test_worst_in_either_order_when_both_pass(order):
    reference = _two_nets(0.0, 0.0)
    own = _two_nets(0.03, -0.06)
    worst = compare.compare(own, reference, nets=order, at_least=("PAD",)).check()
    assert worst.net == "VDD" and worst.error == pytest.approx(-0.06)


# -----------------------------------------------------------------------------
# Against Magic
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def against_magic(probe, extraction):
    gds, _ = probe
    reference = magic.named(magic.run(gds, CELL, BUILD / CELL / "magic"), extraction.nets)
    return extraction, reference


def test_probe_pad_and_vdd_agree_with_magic(against_magic):
    extraction, reference = against_magic
    own = extraction.capacitance.folded()
    compare.compare(own, reference, nets=["PAD", "VDD"], at_least=("PAD",)).check()
    for other in ("PAD", "VDD"):
        assert own.between("Y", other) == pytest.approx(reference.between("Y", other), rel=0.02)
    assert own.ground["Y"] < 0.5 * reference.ground["Y"]


def test_magic_puts_the_own_tap_area_of_y_to_the_substrate(against_magic):
    """Magic takes Y's Metal1 over Y's own p+ in the isolated p-well as area capacitance to the
    substrate, beside the fringe it shields twice; the rest of Y agrees."""
    extraction, reference = against_magic
    layout = extraction.nets
    shielded = capacitance.extract(layout, double_shield=True).folded()
    overlap = (layout.region("Y", "Metal1") & layout.region("Y", "Activ")).area() * layout.dbu ** 2
    area = tech.read().area("Metal1") * overlap * 1e-18
    assert reference.ground["Y"] == pytest.approx(shielded.ground["Y"] + area, rel=0.01)
    assert reference.ground["PAD"] == pytest.approx(shielded.ground["PAD"], rel=0.01)

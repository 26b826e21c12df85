# =============================================================================
# test_io_guard_extract.py : io_guard's own extraction against Magic
# =============================================================================

from collections import Counter
from pathlib import Path

import pytest

from agave_guard import kit
from agave_guard.blocks import io_guard
from agave_guard.extract import ExtractionError, capacitance, compare, magic, netlist

ROOT      = Path(__file__).resolve().parents[1]
GDS       = ROOT / "build" / "gds" / "io_guard.gds"
EXTRACTED = ROOT / "build" / "extract" / "io_guard.spice"
SCHEMATIC = ROOT / "cells" / "io_guard_esd_rc_hold.spice"
PARTS     = {"pad_guard": ROOT / "cells" / "pad_guard_esd.spice",
             "rail_clamp": ROOT / "cells" / "rail_clamp_rc_hold.spice"}
CELL      = io_guard.CELL
PORTS     = ["PAD", "VDD", "VSS"]
NAMED     = ("CLAMP_gate", "PADCELL_X", "PADCELL_Y")
MESD      = "CLAMP_xMESD"
NMOS      = "sg13_hv_nmos"

# Listed misses: the n-well net's metal to the substrate, as X in pad_guard alone.
# Read on the first extraction of io_guard: PADCELL_X +20.8 %.
LISTED    = {("PADCELL_X", compare.GROUND)}


@pytest.fixture(scope="module")
def built():
    """The layout and the own netlist that make gds and make extract wrote; missing ones fail."""
    for path in (GDS, EXTRACTED):
        if not path.is_file():
            pytest.fail(f"{path} missing: run make gds extract first")
    return GDS, EXTRACTED


@pytest.fixture(scope="module")
def reference(built, tmp_path_factory):
    """Magic's capacitance of the built layout, its nodes named as the own nets."""
    gds, _ = built
    folder = tmp_path_factory.mktemp("io_magic")
    named = netlist.extract(CELL, gds, SCHEMATIC, folder / "own", with_resistance=False).nets
    found = magic.named(magic.run(gds, CELL, folder / "magic"), named)

    # the own netlist lumps coupling to resistor bodies into ground, so Magic's is lumped alike
    ground = dict(found.ground)
    for net, value in found.body.items():
        ground[net] = ground.get(net, 0.0) + value
    return capacitance.Capacitance(ground, dict(found.coupling), found.substrate)


def _own(extracted):
    return netlist.read_capacitance(extracted).folded()


def _row(result, net, other):
    (row,) = [row for row in result.rows if row.net == net and row.other == other]
    return row


def _copy(path, folder, edit):
    """The netlist with every line passed through edit."""
    copy = folder / path.name
    copy.write_text("\n".join(edit(line) for line in path.read_text().splitlines()) + "\n")
    return copy


def _scaled(own, net, factor):
    """A copy of the own figures with every capacitor of one net scaled."""
    scaled = capacitance.Capacitance(substrate=own.substrate)
    for name, value in own.ground.items():
        scaled.add_ground(name, value * (factor if name == net else 1.0))
    for (a, b), value in own.coupling.items():
        scaled.add_coupling(a, b, value * (factor if net in (a, b) else 1.0))
    return scaled


def _wanted(path, cell):
    wanted = Counter()
    for instance in netlist.schematic_devices(path, cell):
        wanted[instance.model] += instance.count
    return wanted


def _schematic_nets():
    nets = {net for instance in netlist.schematic_devices(SCHEMATIC, CELL) for net in instance.nets}
    return sorted(nets - {"VSS"})


# -----------------------------------------------------------------------------
# Devices and nets
# -----------------------------------------------------------------------------

def test_devices_match_the_flattened_schematic(built):
    _, extracted = built
    elements = netlist.read_elements(extracted)
    found = Counter(model for _, _, model, _ in elements.instances)
    wanted = _wanted(SCHEMATIC, CELL)
    assert found == wanted
    assert wanted == sum((_wanted(path, cell) for cell, path in PARTS.items()), Counter())
    assert elements.ports == PORTS
    assert elements.substrate == "VSS"


def test_netlist_without_one_device_differs(built, tmp_path):
    _, extracted = built
    dropped = []

    def drop(line):
        if not dropped and line.startswith("X") and f" {NMOS} " in line:
            dropped.append(line)
            return "* dropped"
        return line

    elements = netlist.read_elements(_copy(extracted, tmp_path, drop))
    found = Counter(model for _, _, model, _ in elements.instances)
    assert found != _wanted(SCHEMATIC, CELL)
    assert _wanted(SCHEMATIC, CELL) - found == Counter({NMOS: 1})


def test_flattened_names_follow_the_instances():
    devices = netlist.schematic_devices(SCHEMATIC, CELL)
    (mesd,) = [device for device in devices if device.name == MESD]
    assert mesd.nets == ["VDD", "CLAMP_gate", "VSS", "VSS"]
    assert {net for device in devices if device.name.startswith("PADCELL_") for net in device.nets} == {
        "PAD", "VDD", "VSS", "PADCELL_X", "PADCELL_Y"}


@pytest.mark.parametrize("old, new, words", [
    ("xCLAMP\n+ VDD VSS \n", "xCLAMP\n+ VDD VSS PAD \n", "3 nets for 2 ports"),
    ("xPADCELL\n+ PAD VDD VSS \n", "xPADCELL\n+ PAD VDD \n", "2 nets for 3 ports"),
    ("+ VDD VSS \n+ rail_clamp\n", "+ VDD VSS \n+ rail_clamp m=2\n", "parameters"),
    (".SUBCKT rail_clamp\n", ".SUBCKT rail_clamp_lost\n", "no kit device"),
])
def test_garbled_schematic_fails(tmp_path, old, new, words):
    text = SCHEMATIC.read_text()
    assert old in text
    garbled = tmp_path / SCHEMATIC.name
    garbled.write_text(text.replace(old, new))
    with pytest.raises(ExtractionError, match=words):
        netlist.schematic_devices(garbled, CELL)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(ExtractionError, match="schematic missing"):
        netlist.schematic_devices(tmp_path / "none.spice", CELL)


def unreachable(extracted):
    """Named nodes that no device or wiring resistor of a netlist reaches."""
    elements = netlist.read_elements(extracted)
    nodes = {node for _, listed, _, _ in elements.instances for node in listed}
    nodes |= {node for a, b, _ in elements.resistors for node in (a, b)}
    return [name for name in NAMED if name not in nodes]


def test_named_nodes_are_reachable(built):
    _, extracted = built
    assert unreachable(extracted) == []
    assert set(NAMED) <= set(_own(extracted).nets())


def test_mesd_gates_meet_the_trigger_node(built):
    _, extracted = built
    elements = netlist.read_elements(extracted)
    nets_of = netlist.node_nets(elements, extracted)
    fingers = [[nets_of.get(node, node) for node in listed] for _, listed, model, _ in elements.instances
               if model == NMOS and nets_of.get(listed[1], listed[1]) == "CLAMP_gate"]
    wanted = [device for device in netlist.schematic_devices(SCHEMATIC, CELL)
              if device.model == NMOS and device.nets[1] == "CLAMP_gate"]
    assert [device.name for device in wanted] == [MESD]
    assert len(fingers) == wanted[0].count > 1
    # a MOS is symmetric, so the extraction may name either channel end the drain
    assert {(frozenset((drain, source)), gate, bulk) for drain, gate, source, bulk in fingers} == {
        (frozenset(("VDD", "VSS")), "CLAMP_gate", "VSS")}


@pytest.mark.parametrize("name", NAMED)
def test_renamed_node_is_unreachable(built, tmp_path, name):
    _, extracted = built
    renamed = _copy(extracted, tmp_path, lambda line: line.replace(f" {name} ", f" {name}_lost "))
    assert unreachable(renamed) == [name]


# -----------------------------------------------------------------------------
# Capacitance against Magic
# -----------------------------------------------------------------------------

def test_every_schematic_net_is_compared(built, reference):
    _, extracted = built
    wanted = set(_schematic_nets())
    assert set(_own(extracted).nets()) == wanted
    assert wanted <= set(reference.nets())


def test_pad_at_least_magic(built, reference):
    _, extracted = built
    result = compare.compare(_own(extracted), reference, nets=["PAD"], at_least=("PAD",))
    for other in ("total", compare.GROUND):
        row = _row(result, "PAD", other)
        assert row.at_least and row.judged
        assert row.own >= row.magic, result.table()
    result.check()


def test_pad_five_percent_low_fails(built, reference):
    _, extracted = built
    low = _scaled(_own(extracted), "PAD", 0.95)
    result = compare.compare(low, reference, nets=["PAD"], at_least=("PAD",))
    assert _row(result, "PAD", "total") in result.misses
    with pytest.raises(ExtractionError, match="below Magic"):
        result.check()


@pytest.mark.parametrize("over, passes", [(1.001, True), (0.999, False)])
def test_pad_total_just_below_magic_fails(built, reference, over, passes):
    _, extracted = built
    own = _own(extracted)
    factor = over * reference.total("PAD") / own.total("PAD")
    result = compare.compare(_scaled(own, "PAD", factor), reference, nets=["PAD"], at_least=("PAD",))
    assert (_row(result, "PAD", "total") not in result.misses) == passes


@pytest.mark.parametrize("net", _schematic_nets())
def test_net_within_tolerance(built, reference, net):
    _, extracted = built
    result = compare.compare(_own(extracted), reference, nets=[net], at_least=("PAD",) if net == "PAD" else ())
    misses = [row for row in result.misses if (row.net, row.other) not in LISTED]
    assert not misses, result.table()


@pytest.mark.xfail(strict=True, reason="PADCELL_X to substrate reads about 21 % over Magic's, as X in pad_guard")
def test_padcell_x_ground_within_tolerance(built, reference):
    _, extracted = built
    row = _row(compare.compare(_own(extracted), reference, nets=["PADCELL_X"]), "PADCELL_X", compare.GROUND)
    assert abs(row.error) <= compare.TOLERANCE


# -----------------------------------------------------------------------------
# Wiring resistors
# -----------------------------------------------------------------------------

def _wiring_lines(extracted):
    lines = []
    for line in extracted.read_text().splitlines():
        if line.lower().startswith(".ends"):
            break
        if line.startswith("R"):
            lines.append(line)
    return lines


def test_every_wiring_resistor_carries_the_kit_coefficient(built):
    _, extracted = built
    coefficients = kit.wiring_coefficients()
    words = [f"tc1={coefficients.tc1:.6g}"] + ([f"tc2={coefficients.tc2:.6g}"] if coefficients.tc2 else [])
    lines = _wiring_lines(extracted)
    assert lines and all(line.split()[4:] == words for line in lines)
    elements = netlist.read_elements(extracted)
    assert len(elements.resistors) == len(lines)
    assert elements.coefficients == [(coefficients.tc1, coefficients.tc2)] * len(lines)
    assert all(ohms > 0 for _, _, ohms in elements.resistors)


def test_every_port_and_named_node_has_wiring(built):
    _, extracted = built
    elements = netlist.read_elements(extracted)
    nets_of = netlist.node_nets(elements, extracted)
    assert set(PORTS) | set(NAMED) <= {nets_of[a] for a, _, _ in elements.resistors}


@pytest.mark.parametrize("token, words", [
    ("tc1=0.0o353", "unreadable"), ("tc1=", "unreadable value"), ("tcl=0.00353", "temperature coefficient"),
    ("tc1=0.00353 tc1=0.00353", "temperature coefficient"), ("", "without tc1"),
])
def test_garbled_coefficient_fails(built, tmp_path, token, words):
    _, extracted = built
    first = _wiring_lines(extracted)[0]
    edited = " ".join(first.split()[:4] + ([token] if token else []))
    garbled = _copy(extracted, tmp_path, lambda line: edited if line == first else line)
    with pytest.raises(ExtractionError, match=words):
        netlist.read_elements(garbled)


def test_truncated_resistor_fails(built, tmp_path):
    _, extracted = built
    first = _wiring_lines(extracted)[0]
    garbled = _copy(extracted, tmp_path, lambda line: " ".join(line.split()[:2]) if line == first else line)
    with pytest.raises(ExtractionError, match="unreadable"):
        netlist.read_elements(garbled)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="missing"):
        netlist.read_elements(tmp_path / "none.spice")

# =============================================================================
# test_extract_names.py : schematic names for unlabelled own nets
# =============================================================================

from pathlib import Path

import pytest

from agave_guard.blocks import pad_guard
from agave_guard.extract import capacitance, devices, magic, names, netlist, nets
from agave_guard.extract import ExtractionError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
CELL      = pad_guard.CELL
SCHEMATIC = ROOT / "cells" / "pad_guard_esd.spice"


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("extract_names")


@pytest.fixture(scope="module")
def gds(folder):
    return pad_guard.write(folder / "gds")


@pytest.fixture(scope="module")
def extraction(gds, folder):
    return netlist.extract(CELL, gds, SCHEMATIC, folder / CELL)


def _layout(cell, labelled, unlabelled):
    """Nets without shapes, enough for the matching."""
    return nets.Nets(cell=cell, dbu=0.001, shapes={net: {} for net in labelled + unlabelled},
                     labels={net: [("Metal1", net, None)] for net in labelled})


def _resistor(name, a, b, bulk="SUB"):
    return devices.Device(name, "rppd", {}, {"w": "1u", "l": "4u"}, own={"A": a, "B": b, "W": bulk})


def _chain(first, second):
    """Two rppd in series through each inner net, each inner net between T1 and T2."""
    found = []
    for k, net in enumerate((first, second)):
        found += [_resistor(f"R{2 * k}", "T1", net), _resistor(f"R{2 * k + 1}", "T2", net)]
    return found


# -----------------------------------------------------------------------------
# pad_guard
# -----------------------------------------------------------------------------

def test_pad_guard_nets_take_the_schematic_names(extraction):
    assert set(extraction.nets.names()) == {"PAD", "VDD", "VSS", "X", "Y"}
    assert extraction.nets.substrate == "VSS"
    assert set(extraction.capacitance.nets()) >= {"X", "Y"}


def test_pad_diodes_reach_x_and_y(extraction):
    orders = [(device.model, device.kit_order()) for device in extraction.devices]
    front_p = [order for model, order in orders if model.startswith("diodevdd") and order[1] == "PAD"]
    front_n = [order for model, order in orders if model.startswith("idiodevss")]
    assert len(front_p) == 2 and all(order[0] == "X" for order in front_p)
    assert front_n == [["VDD", "Y", "PAD"]]


def test_x_and_y_carry_resistor_networks(extraction, folder):
    path = netlist.write(extraction, folder / f"{CELL}.spice", "test")
    text = path.read_text().splitlines()
    rows = [line.split() for line in text if line.startswith("R")]
    for net in ("X", "Y"):
        nodes = {node for _, a, b, *_ in rows for node in (a, b) if node == net or node.startswith(f"{net}_")}
        devices_on_net = [device for device in extraction.devices if net in device.own.values()]
        assert len(nodes) == len(devices_on_net) >= 2
        assert all(ohms > 0 for _, _, ohms in extraction.resistors[net])

        # the most central device node carries the net's own name
        assert net in nodes


def test_written_netlist_folds_onto_net_names(extraction, folder):
    path = netlist.write(extraction, folder / f"{CELL}_fold.spice", "test")
    read = netlist.read_capacitance(path).folded()
    own = extraction.capacitance.folded()
    assert set(read.nets()) == set(own.nets()) == {"PAD", "VDD", "X", "Y"}
    for net in own.nets():
        assert read.total(net) == pytest.approx(own.total(net), rel=1e-4)


def test_magic_nodes_take_x_and_y(extraction, gds, folder):
    reference = magic.named(magic.run(gds, CELL, folder / "magic"), extraction.nets)
    assert set(reference.nets()) - {capacitance.BODY} == {"PAD", "VDD", "X", "Y"}


# -----------------------------------------------------------------------------
# Matching by hand
# -----------------------------------------------------------------------------

def test_chain_matches_with_resistor_ends_either_way():
    layout = _layout("rppd_x4", ["T1", "T2", "SUB"], ["net1", "net2", "net3"])
    found = [_resistor("R0", "net1", "T1"), _resistor("R1", "net1", "net2"),
             _resistor("R2", "net3", "net2"), _resistor("R3", "T2", "net3")]
    instances = netlist.schematic_devices(ROOT / "cells" / "rppd_x4.spice", "rppd_x4")
    assert names.match(layout, found, instances) == {"net1": "n1", "net2": "n2", "net3": "n3"}


def test_two_nets_with_one_signature_fail():
    layout = _layout("parallel", ["T1", "T2", "SUB"], ["net1", "net2"])
    instances = netlist.schematic_devices(CASES / "extract_names_parallel.spice", "parallel")
    with pytest.raises(ExtractionError, match="alike"):
        names.match(layout, _chain("net1", "net2"), instances)


def test_two_nets_taking_one_name_fail():
    layout = _layout("parallel", ["T1", "T2", "SUB"], ["net1", "net2"])
    instances = [names.Instance("xR0", "rppd", ["T1", "n1", "SUB"]),
                 names.Instance("xR1", "rppd", ["n1", "T2", "SUB"])]
    with pytest.raises(ExtractionError, match="both be named n1"):
        names.match(layout, _chain("net1", "net2"), instances)


def test_schematic_without_the_cell_fails(gds, folder):
    schematic = CASES / "extract_names_no_cell.spice"
    with pytest.raises(ExtractionError, match="no subcircuit"):
        netlist.schematic_devices(schematic, CELL)
    with pytest.raises(ExtractionError, match="no subcircuit"):
        netlist.extract(CELL, gds, schematic, folder / "no_cell")


def test_schematic_net_without_match_fails(gds, folder):
    schematic = CASES / "extract_names_unmatched.spice"
    with pytest.raises(ExtractionError, match="matches no net"):
        netlist.extract(CELL, gds, schematic, folder / "unmatched")

# =============================================================================
# test_pad_extract.py : pad_guard's own extraction against Magic
# =============================================================================

from collections import Counter
from pathlib import Path

import pytest

from agave_guard.blocks import pad_guard
from agave_guard.extract import ExtractionError, capacitance, compare, magic, netlist
from agave_guard.sizing import pad

ROOT      = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "pad_guard_esd.spice"
CELL      = pad_guard.CELL


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The layout drawn, extracted by the own flow and by Magic, and the netlist written."""
    folder = tmp_path_factory.mktemp("pad_extract")
    gds = pad_guard.write(folder)
    extraction = netlist.extract(CELL, gds, SCHEMATIC, folder / "own")
    written = netlist.write(extraction, folder / f"{CELL}.spice", "test")
    reference = magic.named(magic.run(gds, CELL, folder / "magic"), extraction.nets)
    return extraction, written, reference


def _own(written):
    return netlist.read_capacitance(written).folded()


def _row(result, net, other):
    (row,) = [row for row in result.rows if row.net == net and row.other == other]
    return row


# -----------------------------------------------------------------------------
# Devices and nets
# -----------------------------------------------------------------------------

def test_devices_match_the_schematic(extracted):
    extraction, _, _ = extracted
    found = Counter(device.model for device in extraction.devices)
    schematic = Counter(device.model for device in netlist.schematic_devices(SCHEMATIC, CELL))
    assert found == schematic
    cell = pad.VERSIONS[pad.CHOSEN]
    assert sum(count for model, count in found.items() if model != "rppd") == \
        sum(group.count for _, _, _, group in cell.groups())


def test_inner_nets_take_the_schematic_names(extracted):
    extraction, written, _ = extracted
    assert set(_own(written).nets()) >= {"PAD", "VDD", "X", "Y"}
    assert extraction.nets.substrate == "VSS"
    assert {"X", "Y"} <= set(extraction.resistors)


def test_own_subcircuit_follows_the_cell(extracted):
    _, written, _ = extracted
    text = written.read_text().splitlines()
    end = text.index(f".ends {CELL}")
    assert any(line.startswith(".subckt idiodevss_4kv") for line in text[end:])


def test_stray_line_after_the_cell_fails(extracted, tmp_path):
    _, written, _ = extracted
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(written.read_text() + "R99 PAD VSS 1\n")
    with pytest.raises(ExtractionError):
        netlist.read_capacitance(garbled)


# -----------------------------------------------------------------------------
# Capacitance against Magic
# -----------------------------------------------------------------------------

def test_pad_at_least_magic(extracted):
    _, written, reference = extracted
    result = compare.compare(_own(written), reference, nets=["PAD"], at_least=("PAD",))
    assert _row(result, "PAD", "total").own >= _row(result, "PAD", "total").magic
    assert _row(result, "PAD", "ground").own >= _row(result, "PAD", "ground").magic
    result.check()


def test_pad_five_percent_low_fails(extracted):
    _, written, reference = extracted
    own = _own(written)
    low = capacitance.Capacitance(substrate=own.substrate)
    for net, value in own.ground.items():
        low.add_ground(net, value * (0.95 if net == "PAD" else 1.0))
    for (a, b), value in own.coupling.items():
        low.add_coupling(a, b, value * (0.95 if "PAD" in (a, b) else 1.0))
    result = compare.compare(low, reference, nets=["PAD"], at_least=("PAD",))
    assert _row(result, "PAD", "total") in result.misses
    with pytest.raises(ExtractionError):
        result.check()


@pytest.mark.parametrize("net, other", [
    ("X", "total"), ("X", "PAD"), ("X", "VDD"),
    ("Y", "total"), ("Y", "ground"), ("Y", "PAD"), ("Y", "VDD"),
    ("PAD", "X"), ("PAD", "Y"),
])
def test_inner_nets_within_ten_percent(extracted, net, other):
    _, written, reference = extracted
    row = _row(compare.compare(_own(written), reference, nets=[net]), net, other)
    assert abs(row.error) <= compare.TOLERANCE


# Listed misses: the n-well nets' metal to the substrate, as in issue 10's
# diodevdd cells. Read on the first extraction of the layout: X +20.8 %, VDD +12.7 %.
@pytest.mark.xfail(strict=True, reason="X to substrate reads about 21 % over Magic's")
def test_x_ground_within_ten_percent(extracted):
    _, written, reference = extracted
    row = _row(compare.compare(_own(written), reference, nets=["X"]), "X", "ground")
    assert abs(row.error) <= compare.TOLERANCE


@pytest.mark.xfail(strict=True, reason="VDD to substrate reads about 13 % over Magic's")
def test_vdd_ground_within_ten_percent(extracted):
    _, written, reference = extracted
    row = _row(compare.compare(_own(written), reference, nets=["VDD"]), "VDD", "ground")
    assert abs(row.error) <= compare.TOLERANCE

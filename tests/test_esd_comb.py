# =============================================================================
# test_esd_comb.py : ESD PCell comb figures against hand and extraction
# =============================================================================

import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from agave_guard import tech
from agave_guard.analysis import io_wiring
from agave_guard.extract import ExtractionError, netlist as own_netlist, resistance
from agave_guard.layout import esd_diodes
from agave_guard.sizing import esd_comb, hand, primitives
from agave_guard.sizing.esd_comb import Block, Column, Comb, CombError, Run

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extract"
TOLERANCE = io_wiring.HAND_TOLERANCE
GALLERY   = [("esd_vdd4_x1", "PAD"), ("esd_vdd4_x1", "VDD"), ("esd_vdd2_x1", "PAD"), ("esd_vdd2_x1", "VDD"),
             ("esd_vss4_x1", "PAD"), ("esd_vss4_x1", "VSS")]
SHEETS    = {"Metal1": 0.1, "Metal2": 0.05}
VIAS      = {"Via1": 8.0, esd_comb.CONTACT: 16.0}


# -----------------------------------------------------------------------------
# Formulas on small combs
# -----------------------------------------------------------------------------

def column(share=1.0, span=10.0, pieces=(4.0,), blocks=(Block(20, 10.0),)):
    return Column(width=2.0, span=span, contacts=100, share=share, pieces=pieces, blocks=blocks)


def test_one_column_one_block_by_hand():
    found = Comb("test", "PAD", (column(),), (Run(3.0, 1.5, ((0, 0),)),))
    parts = esd_comb.figure_parts(found, SHEETS, VIAS)
    assert parts["Cont"] == pytest.approx(16.0 / 100)
    assert parts["Metal1"] == pytest.approx(0.1 * 4.0 / (3 * 2.0) * (4.0 / 10.0) ** 2)
    assert parts["Via1"] == pytest.approx(8.0 / 20)
    assert parts["Metal2"] == pytest.approx(0.05 * 3.0 / 1.5)


def test_two_equal_columns_halve_the_banks():
    one = esd_comb.figure_parts(Comb("test", "PAD", (column(),), ()), SHEETS, VIAS)
    two = esd_comb.figure_parts(Comb("test", "PAD", (column(0.5), column(0.5)), ()), SHEETS, VIAS)
    for part in ("Cont", "Via1", "Metal1"):
        assert two[part] == pytest.approx(one[part] / 2)


def test_a_run_carries_the_blocks_beyond_it():
    blocks = (Block(10, 4.0), Block(10, 6.0))
    runs = (Run(2.0, 1.0, ((0, 0), (0, 1))), Run(3.0, 1.0, ((0, 1),)))
    found = Comb("test", "PAD", (column(blocks=blocks),), runs)
    expected = 0.05 * (2.0 * 1.0 ** 2 + 3.0 * 0.6 ** 2)
    assert esd_comb.figure_parts(found, SHEETS, VIAS)["Metal2"] == pytest.approx(expected)


@pytest.mark.parametrize("change", [
    {"share": 0.5},
    {"contacts": 0},
    {"width": 0.0},
    {"blocks": ()},
    {"blocks": (Block(0, 10.0),)},
    {"blocks": (Block(20, 9.0),)},
])
def test_garbled_comb_fails(change):
    found = Comb("test", "PAD", (dataclasses.replace(column(), **change),), ())
    with pytest.raises(CombError):
        esd_comb.figure_parts(found, SHEETS, VIAS)


def test_run_without_width_fails():
    with pytest.raises(CombError):
        esd_comb.figure_parts(Comb("test", "PAD", (column(),), (Run(1.0, 0.0, ((0, 0),)),)), SHEETS, VIAS)


# -----------------------------------------------------------------------------
# The kit's PCells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("device, role, contacts, vias, shares, fingers", [
    ("diodevdd_4kv", "PAD", 231, 24, [0.5, 0.5],         3),
    ("diodevdd_4kv", "VDD", 255, 18, [0.25, 0.5, 0.25],  4),
    ("diodevdd_2kv", "PAD", 231, 24, [1.0],              3),
    ("diodevdd_2kv", "VDD", 255, 18, [0.5, 0.5],         4),
    ("diodevss_4kv", "PAD", 231, 24, [0.5, 0.5],         3),
    ("diodevss_4kv", "VSS", 255, 18, [0.25, 0.5, 0.25],  4),
])
def test_pcell_read_as_drawn(device, role, contacts, vias, shares, fingers):
    found = esd_comb.comb(device, role)
    assert [column.share for column in found.columns] == pytest.approx(shares)
    assert all(column.contacts == contacts for column in found.columns)
    assert all(block.vias == vias and len(column.blocks) == fingers
               for column in found.columns for block in column.blocks)


def test_isolated_diode_is_its_diodevss():
    for role in ("PAD", "VSS"):
        assert esd_comb.resistance_parts("idiodevss_4kv", role) == esd_comb.resistance_parts("diodevss_4kv", role)


def test_parts_add_up_to_the_figure():
    parts = esd_comb.resistance_parts("diodevdd_4kv", "PAD")
    assert esd_comb.comb_resistance("diodevdd_4kv", "PAD") == pytest.approx(sum(parts.values()))
    above = esd_comb.comb_resistance("diodevdd_4kv", "PAD", esd_comb.ABOVE_CONTACTS)
    assert above == pytest.approx(parts["Metal2"] + parts["Via1"])


@pytest.mark.parametrize("device, role", [("diodevdd_9kv", "PAD"), ("nmoscl_4", "PAD"), ("diodevdd_4kv", "VSS"),
                                          ("diodevss_4kv", "VDD"), ("diodevdd_4kv", "GATE")])
def test_unknown_device_or_role_fails(device, role):
    with pytest.raises(ValueError):
        esd_comb.comb(device, role)


def test_unknown_part_fails():
    with pytest.raises(ValueError):
        esd_comb.comb_resistance("diodevdd_4kv", "PAD", ("Metal3",))


def test_library_without_the_pcell_fails():
    with pytest.raises(CombError):
        esd_comb.read("diodevdd_4kv", db.Library())


@pytest.mark.parametrize("missing", ["Metal2", "Via1", esd_comb.CONTACT])
def test_itf_without_a_value_fails(monkeypatch, missing):
    sheets, vias = tech.interconnect()
    sheets = {name: value for name, value in sheets.items() if name != missing}
    vias = {name: value for name, value in vias.items() if name != missing}
    monkeypatch.setattr(tech, "interconnect", lambda: (sheets, vias))
    with pytest.raises(CombError):
        esd_comb.resistance_parts("diodevdd_4kv", "PAD")


# -----------------------------------------------------------------------------
# Gallery cells, extracted
# -----------------------------------------------------------------------------

def extracted_terminal(cell, role, folder=EXTRACTED):
    """Ohms from a gallery cell's port to its one diode's node, from the own extraction."""
    array = primitives.ESD_ARRAYS[cell]
    elements = own_netlist.read_elements(Path(folder) / f"{cell}.spice")
    diodes = [instance for instance in elements.instances if instance[2] == array.device]
    if len(diodes) != 1 or array.count != 1:
        raise ExtractionError(f"{cell} holds {len(diodes)} {array.device}, not one")
    node = diodes[0][1][primitives.ESD_ROLES.index(role)]
    return resistance.equal_share(elements.resistors, [node], array.net(role))


@pytest.fixture(scope="module")
def gallery():
    """{(cell, role): extracted less the hand straps}; needs build/extract and fails without it."""
    found = {}
    for cell, role in GALLERY:
        array = primitives.ESD_ARRAYS[cell]
        strap = hand.esd_strap_resistance(array, esd_diodes.plan(array))[role]
        found[(cell, role)] = extracted_terminal(cell, role) - strap
    return found


def figures(factors=None, change=None, parts=esd_comb.ABOVE_CONTACTS):
    """{(cell, role): comb figure} with some of the kit's sheet and via values scaled, or the combs changed."""
    factors = factors or {}
    sheets, vias = tech.interconnect()
    sheets = {name: value * factors.get(name, 1.0) for name, value in sheets.items()}
    vias = {name: value * factors.get(name, 1.0) for name, value in vias.items()}
    found = {}
    for cell, role in GALLERY:
        comb = esd_comb.comb(primitives.ESD_ARRAYS[cell].device, role)
        values = esd_comb.figure_parts(change(comb) if change else comb, sheets, vias)
        found[(cell, role)] = sum(values[part] for part in parts)
    return found


def outside(gallery, found):
    return [key for key in GALLERY if not io_wiring.agrees(gallery[key], found[key], TOLERANCE)]


def test_gallery_cells_agree_with_the_comb_figure(gallery):
    assert outside(gallery, figures()) == []


@pytest.mark.xfail(strict=True, reason="the extraction takes a diode terminal at the Metal1 over its contacts "
                                       "and holds no contact resistance, 25 to 74 mOhm a terminal")
def test_gallery_cells_agree_with_the_figure_down_to_the_junction(gallery):
    assert outside(gallery, figures(parts=esd_comb.PARTS)) == []


def more_fingers(comb):
    """Twice the Metal2 fingers: every run twice as wide and every block twice the vias."""
    columns = tuple(dataclasses.replace(column, blocks=tuple(dataclasses.replace(block, vias=2 * block.vias)
                                                             for block in column.blocks))
                    for column in comb.columns)
    runs = tuple(dataclasses.replace(run, width=2 * run.width) for run in comb.runs)
    return dataclasses.replace(comb, columns=columns, runs=runs)


def more_columns(comb):
    """Twice the Metal1 columns, each at half its share, the runs carrying both copies."""
    count = len(comb.columns)
    columns = tuple(dataclasses.replace(column, share=column.share / 2) for column in comb.columns) * 2
    runs = tuple(dataclasses.replace(run, blocks=run.blocks + tuple((k + count, b) for k, b in run.blocks))
                 for run in comb.runs)
    return dataclasses.replace(comb, columns=columns, runs=runs)


@pytest.mark.parametrize("factors, change", [
    ({"Metal2": 0.5}, None),
    ({"Via1": 2.0},   None),
    ({"Via1": 0.5},   None),
    (None,            more_fingers),
    (None,            more_columns),
], ids=["metal2_half", "via1_double", "via1_half", "fingers_double", "columns_double"])
def test_factor_of_two_fails_every_gallery_terminal(gallery, factors, change):
    assert outside(gallery, figures(factors, change)) == GALLERY


@pytest.mark.xfail(strict=True, reason="Metal2 is a tenth to a third of each figure, which lies 8 to 19 % under "
                                       "the extraction, so a doubled Metal2 sheet stays within 20 %")
def test_doubled_metal2_sheet_fails_the_gallery(gallery):
    assert outside(gallery, figures({"Metal2": 2.0})) != []


def test_missing_gallery_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError):
        extracted_terminal("esd_vdd4_x1", "PAD", tmp_path)


def test_gallery_netlist_of_another_device_fails(tmp_path):
    text = (EXTRACTED / "esd_vdd4_x1.spice").read_text().replace("diodevdd_4kv", "diodevdd_2kv")
    (tmp_path / "esd_vdd4_x1.spice").write_text(text)
    with pytest.raises(ExtractionError):
        extracted_terminal("esd_vdd4_x1", "PAD", tmp_path)


# -----------------------------------------------------------------------------
# io_guard's hand legs
# -----------------------------------------------------------------------------

def test_hand_legs_hold_each_comb_at_its_share():
    found = io_wiring.plan()
    total = io_wiring.clamp.peak_current()
    with_combs, without = io_wiring.hand_legs(found), io_wiring.hand_legs(found, ())
    sides = {"ps": found.pad.front_p + [found.pad.d_n1], "nd": found.pad.front_n + [found.pad.d_p2]}
    for path, groups in sides.items():
        added = {}
        for group in groups:
            for role in ("PAD", group.comb_role):
                ohms = esd_comb.comb_resistance(group.array.device, role, io_wiring.COMB_PARTS)
                net = group.array.net(role)
                added[net] = added.get(net, 0.0) + ohms / group.array.count * (group.array.current_a / total) ** 2
        for label in io_wiring.ORDER[path]:
            assert with_combs[path][label] - without[path][label] == pytest.approx(added.get(label, 0.0), abs=1e-12)
    assert with_combs["ps"]["PAD"] > without["ps"]["PAD"] and with_combs["nd"]["Y"] > without["nd"]["Y"]

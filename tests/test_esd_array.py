# =============================================================================
# test_esd_array.py : ESD diode arrays, rings, ports and strap resistance
# =============================================================================

import dataclasses
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from agave_guard import kit, tech
from agave_guard.circuits import netlist
from agave_guard.layout import draw, esd_diodes, gallery
from agave_guard.sizing import hand, primitives

ESD_CELLS = list(primitives.ESD_ARRAYS)
CASES     = Path(__file__).resolve().parent / "cases"
STACK     = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
METALS    = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def _region(layout, top, name):
    return db.Region(top.begin_shapes_rec(draw.Canvas(layout, top).index(name))).merged()


def _fresh(name="probe"):
    return draw.new_layout(name)


def _labels(layout, top):
    """Port name: (metal, text position) of every label in the top cell."""
    canvas = draw.Canvas(layout, top)
    found = []
    for metal in METALS:
        for shape in top.shapes(canvas.index(f"{metal}.text")).each():
            if shape.is_text():
                found.append((shape.text_string, metal, shape.text.trans.disp))
    return found


def _net(layout, top, metal, point):
    """Every shape of the metal and via stack joined to the shape under a point, by layer."""
    layers = {name: _region(layout, top, f"{name}.drawing") for name in STACK}
    found = {name: db.Region() for name in STACK}
    found[metal] = layers[metal].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    changed = True
    while changed:
        changed = False
        for i, name in enumerate(STACK):
            for j in (i - 1, i + 1):
                if 0 <= j < len(STACK) and not found[STACK[j]].is_empty():
                    grown = (found[name] + layers[name].interacting(found[STACK[j]])).merged()
                    if grown.area() != found[name].area():
                        found[name], changed = grown, True
    return found


def _touches(net, metal, x, y):
    point = db.Point(draw.um(x), draw.um(y))
    return not net[metal].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


# -----------------------------------------------------------------------------
# Drawn instances and ring
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ESD_CELLS)
def test_instance_count_drawn(cell):
    # LVS merges parallel ESD diodes, so the drawn count is checked here
    layout, top = gallery.build_cell(cell)
    assert _region(layout, top, "Recog.esd").count() == primitives.ESD_ARRAYS[cell].count


@pytest.mark.parametrize("cell", ESD_CELLS)
def test_ring_closed_around_every_instance(cell):
    layout, top = gallery.build_cell(cell)
    activ = _region(layout, top, "Activ.drawing")
    devices = _region(layout, top, "Recog.esd")
    enclosing = []
    for polygon in activ.each():
        if polygon.holes() != 1:
            continue
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        if (devices - hole).is_empty():
            enclosing.append((polygon, hole))
    assert len(enclosing) == 1
    ring, hole = enclosing[0]

    # a p+ substrate tap, and every other Activ and n-well inside it
    assert (db.Region(ring) - _region(layout, top, "pSD.drawing")).is_empty()
    assert (db.Region(ring) & _region(layout, top, "NWell.drawing")).is_empty()
    assert ((activ - db.Region(ring)) - hole).is_empty()
    assert (_region(layout, top, "NWell.drawing") - hole).is_empty()


def test_row_and_column_follow_the_axis():
    layout, _ = _fresh()
    row = esd_diodes.build(layout, "row", primitives.EsdArray("diodevdd_4kv", 3, "x"))
    column = esd_diodes.build(layout, "column", primitives.EsdArray("diodevdd_4kv", 3, "y"))
    boxes = lambda cell: sorted((p.bbox().left, p.bbox().bottom) for p in _region(layout, cell, "Recog.esd").each())
    assert len({y for _, y in boxes(row)}) == 1 and len({x for x, _ in boxes(row)}) == 3
    assert len({x for x, _ in boxes(column)}) == 1 and len({y for _, y in boxes(column)}) == 3


@pytest.mark.parametrize("cell", ESD_CELLS)
def test_drawn_vias_match_the_plan(cell):
    array = primitives.ESD_ARRAYS[cell]
    layout, top = gallery.build_cell(cell)
    counts = esd_diodes.plan(array).via_counts
    for level in ("Via3", "Via4", "TopVia1"):
        assert _region(layout, top, f"{level}.drawing").count() == sum(counts[role][level] for role in counts)


# -----------------------------------------------------------------------------
# Ports and roles
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ESD_CELLS)
def test_every_port_labelled_once(cell):
    layout, top = gallery.build_cell(cell)
    assert sorted(text for text, _, _ in _labels(layout, top)) == sorted(primitives.ports(cell))


@pytest.mark.parametrize("cell", ESD_CELLS)
def test_ports_reach_their_own_terminals_only(cell):
    array = primitives.ESD_ARRAYS[cell]
    layout, top = gallery.build_cell(cell)
    found = esd_diodes.plan(array)
    device = found.device
    nets = {text: _net(layout, top, metal, point) for text, metal, point in _labels(layout, top)}

    # the PAD pin, the right comb's pin and the outer ring of every instance
    for x, y in found.origins:
        middle = y + device.height / 2
        assert _touches(nets[array.net("PAD")], "Metal2", x + device.left + 0.5, middle)
        assert _touches(nets[array.net(array.comb_role)], "Metal2", x + device.right - 0.5, middle)
        assert _touches(nets[array.net(array.ring_role)], "Metal1", x + device.ring / 2, middle)

    # no two ports joined on metal
    names = sorted(nets)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            for name in STACK:
                assert (nets[first][name] & nets[second][name]).is_empty(), f"{first} and {second} on {name}"


def test_role_mapping_renames_the_ports():
    array = primitives.EsdArray("diodevdd_4kv", 2, "x", nets={"PAD": "X"})
    assert array.ports() == ["VDD", "X", "VSS"]
    assert array.net("PAD") == "X" and array.net("VDD") == "VDD"

    layout, _ = _fresh()
    cell = esd_diodes.build(layout, "backing", array)
    labels = {text: (metal, point) for text, metal, point in _labels(layout, cell)}
    assert sorted(labels) == ["VDD", "VSS", "X"]

    # X is the label on the PAD combs
    device = esd_diodes.plan(array).device
    net = _net(layout, cell, *labels["X"])
    for x, y in esd_diodes.plan(array).origins:
        assert _touches(net, "Metal2", x + device.left + 0.5, y + device.height / 2)


def test_role_mapping_of_a_diodevss():
    array = primitives.EsdArray("diodevss_4kv", 1, nets={"PAD": "Y", "VDD": "VDDX"})
    assert array.ports() == ["VDDX", "Y", "VSS"]
    layout, _ = _fresh()
    cell = esd_diodes.build(layout, "front", array)
    assert sorted(text for text, _, _ in _labels(layout, cell)) == ["VDDX", "VSS", "Y"]


@pytest.mark.parametrize("nets, message", [
    ({"ANODE": "X"}, "no terminal role"),
    ({"PAD": "VDD"}, "share one net"),
    ({"PAD": "X 1"}, "not a net name"),
    ({"PAD": ""}, "not a net name"),
])
def test_bad_role_mapping_is_refused(nets, message):
    with pytest.raises(ValueError, match=message):
        primitives.EsdArray("diodevdd_4kv", 1, nets=nets)


# -----------------------------------------------------------------------------
# Refused arrays
# -----------------------------------------------------------------------------

def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="no kit ESD diode"):
        primitives.EsdArray("diodevdd_8kv", 1)
    with pytest.raises(ValueError, match="no kit ESD diode"):
        dataclasses.replace(primitives.ESD_ARRAYS["esd_vdd4_x1"], device="nmoscl_2")
    fake = SimpleNamespace(device="diodevdd_8kv", current_a=1.0)
    with pytest.raises(ValueError, match="no kit ESD diode"):
        hand.check_esd(fake, None)


@pytest.mark.parametrize("count", [0, -1, 1.5, "2"])
def test_count_below_one_or_fractional_is_refused(count):
    with pytest.raises(ValueError, match="whole count"):
        primitives.EsdArray("diodevdd_4kv", count)


def test_unknown_axis_is_refused():
    with pytest.raises(ValueError, match="axis"):
        primitives.EsdArray("diodevdd_4kv", 2, "z")


def test_negative_current_is_refused():
    array = dataclasses.replace(primitives.ESD_ARRAYS["esd_vdd4_x1"], current_a=-0.1)
    with pytest.raises(ValueError, match="negative"):
        hand.check_esd(array, None)


def test_current_just_past_the_strap_limit_is_refused():
    # the sheets grow with the current up to their largest reach, so the limit is that plan's
    widest = esd_diodes.plan(dataclasses.replace(primitives.ESD_ARRAYS["esd_vdd2_x1"], current_a=100.0))
    assert widest.reach == esd_diodes.MAX_REACH
    array = primitives.ESD_ARRAYS["esd_vdd2_x1"]
    limit = primitives.ESD_STRAP_DROP_V / max(hand.esd_strap_resistance(array, widest).values())
    below, above = (dataclasses.replace(array, current_a=k * limit) for k in (0.999, 1.001))
    hand.check_esd(below, esd_diodes.plan(below))
    with pytest.raises(ValueError, match="straps drop"):
        hand.check_esd(above, esd_diodes.plan(above))
    layout, _ = _fresh()
    with pytest.raises(ValueError, match="straps drop"):
        esd_diodes.build(layout, "thin", dataclasses.replace(array, current_a=1.001 * limit))


@pytest.mark.parametrize("pad, comb, worst", [(0.05, 0.01, "PAD"), (0.01, 0.05, "VDD")])
def test_the_worse_port_is_refused_in_either_order(pad, comb, worst):
    array = primitives.ESD_ARRAYS["esd_vdd4_x1"]

    # via counts that give the wanted resistances on Via2 alone
    counts = lambda ohms: {"Via2": round(9 / ohms), "Via3": 10 ** 9, "Via4": 10 ** 9, "TopVia1": 10 ** 9}
    plan = SimpleNamespace(via_counts={"PAD": counts(pad), "VDD": counts(comb)}, run={"PAD": None, "VDD": None})
    with pytest.raises(ValueError, match=f"{worst} straps drop"):
        hand.check_esd(array, plan)


# -----------------------------------------------------------------------------
# Hand strap resistance
# -----------------------------------------------------------------------------

def test_gallery_straps_hold_the_drop():
    for array in primitives.ESD_ARRAYS.values():
        ohms = hand.esd_strap_resistance(array, esd_diodes.plan(array))
        drops = [array.current_a * value for value in ohms.values()]
        assert max(drops) <= primitives.ESD_STRAP_DROP_V


def test_strap_resistance_by_hand():
    # 600 Via2, 1500 Via3 and Via4 at 9 ohm, 400 TopVia1 at 2.2 ohm, and one 18 um run
    # of a 9 x 36 um Metal3 to Metal5 sheet (0.088 ohm/sq each) in a row of two
    array = primitives.EsdArray("diodevdd_4kv", 2, "x")
    counts = {"Via2": 600, "Via3": 1500, "Via4": 1500, "TopVia1": 400}
    plan = SimpleNamespace(via_counts={"PAD": counts, "VDD": counts}, run={"PAD": None, "VDD": (18.0, 9.0, 36.0)})
    vias = 9 / 600 + 2 * 9 / 1500 + 2.2 / 400
    run = (0.088 / 3) * 18 ** 2 / (3 * 9 * 36) / 2
    found = hand.esd_strap_resistance(array, plan)
    assert found["PAD"] == pytest.approx(vias, rel=1e-3)
    assert found["VDD"] == pytest.approx(vias + run, rel=1e-3)


def test_strap_resistance_from_the_drawn_vias():
    # the single 4kv counted on the drawing: the vias under each TopMetal1 pin's net
    array = primitives.ESD_ARRAYS["esd_vdd4_x1"]
    layout, top = gallery.build_cell("esd_vdd4_x1")
    ohms = {"Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}
    found = hand.esd_strap_resistance(array, esd_diodes.plan(array))
    for text, metal, point in _labels(layout, top):
        if metal != "TopMetal1":
            continue
        net = _net(layout, top, metal, point)
        drawn = sum(value / net[level].count() for level, value in ohms.items())
        role = "PAD" if text == array.net("PAD") else array.comb_role
        assert found[role] == pytest.approx(drawn, rel=1e-3)
        assert 0.020 < found[role] < 0.040


def _plan_at(array, reach):
    layout, _ = _fresh()
    device = esd_diodes.read_device(layout, esd_diodes.pcell(layout, array.device))
    top = esd_diodes._sheet_height(array, device)
    return esd_diodes._place(array, device, esd_diodes._split(array, device, reach, top), reach, top)


def test_more_instances_lower_the_resistance():
    # the column needs no reach beyond the pins, so the single is taken at the same
    single_array = primitives.EsdArray("diodevdd_4kv", 1)
    column_array = primitives.EsdArray("diodevdd_4kv", 2, "y")
    assert esd_diodes.plan(column_array).reach == 0
    single = hand.esd_strap_resistance(single_array, _plan_at(single_array, 0.0))
    column = hand.esd_strap_resistance(column_array, esd_diodes.plan(column_array))
    for role in single:
        assert column[role] == pytest.approx(single[role] / 2, rel=0.05)


def test_missing_via_level_is_refused():
    array = primitives.ESD_ARRAYS["esd_vdd4_x1"]
    counts = {"Via2": 600, "Via3": 1500, "Via4": 0, "TopVia1": 400}
    plan = SimpleNamespace(via_counts={"PAD": counts, "VDD": counts}, run={"PAD": None, "VDD": None})
    with pytest.raises(ValueError, match="no Via4 drawn"):
        hand.esd_strap_resistance(array, plan)


def test_itf_without_a_level_is_refused(monkeypatch):
    sheets, vias = tech.interconnect()
    trimmed = {name: value for name, value in vias.items() if name != "TopVia1"}
    monkeypatch.setattr(tech, "interconnect", lambda: (sheets, trimmed))
    with pytest.raises(kit.KitError, match="TopVia1"):
        array = primitives.ESD_ARRAYS["esd_vdd4_x1"]
        hand.esd_strap_resistance(array, esd_diodes.plan(array))


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("netlist_esd_sized.spice",      "not expected"),
    ("netlist_esd_two_nets.spice",   "takes 3 nets"),
    ("netlist_esd_multiplier.spice", "not expected"),
])
def test_garbled_esd_netlist_raises(case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(CASES / case)

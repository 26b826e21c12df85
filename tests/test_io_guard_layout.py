# =============================================================================
# test_io_guard_layout.py : io_guard floorplan, joins and GDS
# =============================================================================

import dataclasses
import math
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from agave_guard import kit
from agave_guard.blocks import io_guard, pad_guard, rail_clamp
from agave_guard.checks import rings
from agave_guard.extract import netlist, nets
from agave_guard.layout import draw
from agave_guard.sizing import io_floor, pad_floor, rc_triggers

ROOT       = Path(__file__).resolve().parents[1]
GDS        = ROOT / "build" / "gds" / "io_guard.gds"
SCHEMATIC  = ROOT / "cells" / "io_guard_esd_rc_hold.spice"
CELL       = io_guard.CELL
PORTS      = ("PAD", "VDD", "VSS")
RAILS      = ("VDD", "VSS")
BLOCKS     = (pad_guard.CELL, rail_clamp.CELL)
TM2_SPACE  = pad_floor.TM2_SPACE     # TM2.b
TV2_SPACE  = pad_floor.TV2_SPACE     # TV2.b
TV2_SIZE   = pad_floor.TV2_SIZE      # TV2.a
SLIT_LIMIT = 30.0                    # Slt.c, widest TopMetal1 or TopMetal2 without a slit
LOW_PINS   = ("Activ.pin", "GatPoly.pin", "Metal1.pin", "Metal2.pin")


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def _read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(CELL)


def _index(layout, name):
    return layout.find_layer(*kit.layer(name))


def _flat(layout, cell, name):
    index = _index(layout, name)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _own(layout, cell, name):
    index = _index(layout, name)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def _boxes(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(draw.box(*box))
    return region.merged()


def _um(box):
    return tuple(round(value * draw.DBU, 3) for value in (box.left, box.bottom, box.right, box.top))


def _copy(gds, folder, edit):
    """The GDS with edit applied to its layout, written to folder."""
    layout, top = _read(gds)
    edit(layout, top)
    return draw.write_gds(layout, Path(folder) / f"{CELL}.gds")


def _texts(layout, cell, name):
    """{string: [Point]} of the texts on one layer of one cell."""
    index = _index(layout, name)
    found = {}
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(shape.text.trans.disp.to_p())
    return found


def separation(a, b):
    """Edge to edge distance of two boxes in um; the overlap's lesser side, negative, when they overlap."""
    across = min(a[2], b[2]) - max(a[0], b[0])
    along = min(a[3], b[3]) - max(a[1], b[1])
    if across > 0 and along > 0:
        return round(-min(across, along), 6)
    return round(math.hypot(max(-across, 0.0), max(-along, 0.0)), 6)


def nearer(region, others, space):
    """Edge pairs of region and others closer than space, overlaps counted as well."""
    return region.separation_check(others, draw.um(space)).count() + (region & others).count()


def wide(region):
    """Parts of a merged metal wider than the slit limit in both directions."""
    half = draw.um(SLIT_LIMIT / 2)
    return region.merged().sized(-half).sized(half)


def narrowed(join, factor):
    """A copy of a join with every run's metals made factor times narrower."""
    parts = tuple(dataclasses.replace(part, widths=tuple((layer, width / factor) for layer, width in part.widths))
                  if isinstance(part, pad_floor.Run) else part for part in join.parts)
    return dataclasses.replace(join, parts=parts)


# -----------------------------------------------------------------------------
# Label checks
# -----------------------------------------------------------------------------

def port_faults(layout, top, found):
    """Faults of the ports: one label each on the top cell's TopMetal2, on a pin wholly over its own net."""
    faults = []
    texts = _texts(layout, top, "TopMetal2.text")
    if sorted(texts) != sorted(PORTS) or any(len(points) != 1 for points in texts.values()):
        faults.append(f"port labels {sorted((name, len(points)) for name, points in texts.items())}")
    pins = _own(layout, top, "TopMetal2.pin").merged()
    if pins.count() != len(PORTS):
        faults.append(f"{pins.count()} TopMetal2 pin shapes")
    for name, points in texts.items():
        for point in points:
            pin = pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if pin.count() != 1:
                faults.append(f"label {name} on {pin.count()} pin shapes")
                continue
            if name not in found.shapes:
                faults.append(f"no net named {name}")
                continue
            if not (pin - found.region(name, "TopMetal2")).is_empty():
                faults.append(f"pin {name} not wholly over {name}'s TopMetal2")
            for other in found.shapes:
                if other != name and not pin.interacting(found.region(other, "TopMetal2")).is_empty():
                    faults.append(f"pin {name} touches {other}'s TopMetal2")
    return faults


def stray_labels(layout, top):
    """Labels and pins left in any cell but the top: none on a text layer or above Metal2, none in a block's cells."""
    names = {index: name for name, index in ((name, _index(layout, name)) for name in kit.layer_table())
             if index is not None}
    found = []
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        own = cell.name.startswith(BLOCKS)
        for index, name in names.items():
            shapes = cell.shapes(index)
            if shapes.is_empty():
                continue
            texts = sum(1 for shape in shapes.each() if shape.is_text())
            if texts and (own or name.endswith(".text")):
                found.append(f"{cell.name} {name}: {texts} texts")
            if name.endswith(".pin") and (own or name not in LOW_PINS):
                found.append(f"{cell.name} {name}: {shapes.size()} pin shapes")
    return found


# -----------------------------------------------------------------------------
# Fixtures
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built():
    """The layout that make gds wrote; a missing one fails."""
    if not GDS.is_file():
        pytest.fail(f"{GDS} missing: run make gds first")
    return GDS


@pytest.fixture(scope="module")
def drawn():
    """A fresh drawing of the cell and its floorplan."""
    layout = draw.new_layout()
    top, found = io_guard.draw_cell(layout)
    return layout, top, found


@pytest.fixture(scope="module")
def flat(built):
    """Nets of the built layout, flattened."""
    return nets.extract(built, CELL)


# -----------------------------------------------------------------------------
# Built layout
# -----------------------------------------------------------------------------

def test_built_top_cell_is_the_drawn_one(built, drawn):
    layout, top = _read(built)
    fresh, fresh_top, found = drawn
    for name in ("TopMetal2.drawing", "TopMetal1.drawing", "TopVia2.drawing", "TopMetal2.pin"):
        assert (_own(layout, top, name).merged() ^ _own(fresh, fresh_top, name).merged()).is_empty(), (
            f"{name} of {built} differs from a fresh drawing: run make gds")
    placed = sorted((inst.cell.name, str(inst.trans)) for inst in top.each_inst())
    assert placed == sorted((inst.cell.name, str(inst.trans)) for inst in fresh_top.each_inst())
    assert _own(layout, top, "TopVia2.drawing").count() == sum(found.tv2.values())


# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

def test_ports_are_labelled_on_their_own_nets(built, flat):
    layout, top = _read(built)
    assert port_faults(layout, top, flat) == []
    assert sorted(flat.labelled()) == sorted(PORTS)
    assert flat.substrate == "VSS"


def test_no_label_of_a_block_remains(built):
    layout, top = _read(built)
    assert stray_labels(layout, top) == []


def test_ports_join_both_blocks(drawn, flat):
    _, _, found = drawn
    for net in PORTS:
        metal = flat.region(net, "TopMetal2")
        pad_pin = _boxes([io_guard.mirrored(found.pad.pins[net], found.shift)])
        assert (pad_pin - metal).is_empty(), net
        if net in RAILS:
            assert (_boxes([found.rail.pins[net]]) - metal).is_empty(), net
    assert found.pins == {"PAD": io_guard.mirrored(found.pad.pins["PAD"], found.shift),
                          "VDD": found.rail.pins["VDD"], "VSS": found.rail.pins["VSS"]}


def _widened_pad_pin(layout, top):
    point = _texts(layout, top, "TopMetal2.text")["PAD"][0]
    pins = top.shapes(_index(layout, "TopMetal2.pin"))
    (shape,) = [shape for shape in pins.each() if shape.bbox().contains(point)]
    box = shape.box
    shape.box = db.Box(box.left - draw.um(20.0), box.bottom, box.right, box.top)


def _second_vdd(layout, top):
    point = _texts(layout, top, "TopMetal2.text")["VSS"][0]
    top.shapes(_index(layout, "TopMetal2.text")).insert(db.Text("VDD", db.Trans(db.Vector(point.x, point.y))))


def _vss_on_vdd(layout, top):
    labels = top.shapes(_index(layout, "TopMetal2.text"))
    vdd = _texts(layout, top, "TopMetal2.text")["VDD"][0]
    (shape,) = [shape for shape in labels.each() if shape.text.string == "VSS"]
    shape.text = db.Text("VSS", db.Trans(db.Vector(vdd.x + draw.um(3.0), vdd.y)))


@pytest.mark.parametrize("edit, words", [(_widened_pad_pin, "pin PAD not wholly over"),
                                         (_second_vdd, "port labels"),
                                         (_vss_on_vdd, "pin VSS not wholly over")])
def test_misplaced_port_fails(built, flat, tmp_path, edit, words):
    layout, top = _read(_copy(built, tmp_path, edit))
    assert any(words in fault for fault in port_faults(layout, top, flat))


@pytest.mark.parametrize("cell, name", [(rail_clamp.CELL, "TopMetal2.text"), (pad_guard.CELL, "TopMetal2.pin"),
                                        ("rail_clamp_mesd", "Metal1.pin"), ("esd", "Metal2.text")])
def test_label_left_in_a_block_fails(built, tmp_path, cell, name):
    def edit(layout, top):
        shapes = layout.cell(cell).shapes(layout.layer(*kit.layer(name)))
        if name.endswith(".text"):
            shapes.insert(db.Text("VSS", db.Trans(db.Vector(0, 0))))
        else:
            shapes.insert(draw.box(0.0, 0.0, 2.0, 2.0))

    layout, top = _read(_copy(built, tmp_path, edit))
    assert any(fault.startswith(f"{cell} {name}") for fault in stray_labels(layout, top))


# -----------------------------------------------------------------------------
# Block outlines
# -----------------------------------------------------------------------------

def _outlines(built):
    layout, top = _read(built)
    return {inst.cell.name: _um(inst.bbox()) for inst in top.each_inst()}


def test_blocks_keep_the_gap_apart(built, drawn):
    _, _, found = drawn
    outlines = _outlines(built)
    assert sorted(outlines) == sorted(BLOCKS)
    pad_box, rail_box = outlines[pad_guard.CELL], outlines[rail_clamp.CELL]
    assert pad_box == pytest.approx(found.pad_outline)
    assert separation(pad_box, rail_box) == separation(rail_box, pad_box)
    assert separation(pad_box, rail_box) >= io_floor.BLOCK_GAP - 1e-6


@pytest.mark.parametrize("lift, apart", [(0.0, True), (0.005, False), (io_floor.BLOCK_GAP + 1.0, False),
                                         (-0.005, True)])
def test_block_gap_limit_in_both_orders(built, lift, apart):
    outlines = _outlines(built)
    x1, y1, x2, y2 = outlines[pad_guard.CELL]
    pad_box, rail_box = (x1, y1 + lift, x2, y2 + lift), outlines[rail_clamp.CELL]
    for a, b in ((pad_box, rail_box), (rail_box, pad_box)):
        assert (separation(a, b) >= io_floor.BLOCK_GAP - 1e-6) == apart


@pytest.mark.parametrize("a, b, expected", [
    ((0, 0, 1, 1), (4, 5, 6, 6), 5.0),
    ((0, 0, 1, 1), (3, 0, 4, 1), 2.0),
    ((0, 0, 4, 4), (1, 1, 2, 3), -1.0),
    ((0, 0, 4, 4), (3, 2, 6, 6), -1.0),
    ((0, 0, 1, 1), (1, 0, 2, 1), 0.0),
])
def test_separation_in_both_orders(a, b, expected):
    assert separation(a, b) == pytest.approx(expected)
    assert separation(b, a) == pytest.approx(expected)


# -----------------------------------------------------------------------------
# Riser spacing
# -----------------------------------------------------------------------------

def test_risers_keep_tm2_space_to_other_nets(built, flat):
    layout, top = _read(built)
    joins = _own(layout, top, "TopMetal2.drawing").merged()
    for net in RAILS:
        risers = joins & flat.region(net, "TopMetal2")
        others = db.Region()
        for other in flat.shapes:
            if other != net:
                others += flat.region(other, "TopMetal2")
        assert not risers.is_empty(), net
        assert nearer(risers, others.merged(), TM2_SPACE) == 0, net
    assert (joins - flat.region("VDD", "TopMetal2") - flat.region("VSS", "TopMetal2")).is_empty()


def test_vdd_and_vss_joins_apart(drawn):
    _, _, found = drawn
    least = min(separation(a, b) for a in found.tm2["VDD"] for b in found.tm2["VSS"])
    assert least >= io_floor.RISER_GAP - 1e-6
    assert least == min(separation(b, a) for a in found.tm2["VDD"] for b in found.tm2["VSS"])


@pytest.mark.parametrize("other, near", [
    ((11.995, 0.0, 14.0, 40.0), True),
    ((12.0, 0.0, 14.0, 40.0), False),
    ((11.5, 41.3, 14.0, 44.0), True),
    ((11.5, 41.6, 14.0, 44.0), False),
    ((8.0, 10.0, 14.0, 12.0), True),
])
def test_tm2_space_limit_in_both_orders(other, near):
    riser, other = _boxes([(0.0, 0.0, 10.0, 40.0)]), _boxes([other])
    assert (nearer(riser, other, TM2_SPACE) > 0) == near
    assert (nearer(other, riser, TM2_SPACE) > 0) == near


@pytest.mark.parametrize("past, raises", [(0.0, False), (0.005, True)])
def test_riser_gap_check_at_its_limit(drawn, monkeypatch, past, raises):
    _, _, found = drawn
    gap = min(box[0] for box in found.tm2["VDD"][1:]) - max(box[2] for box in found.tm2["VSS"])
    monkeypatch.setattr(io_floor, "RISER_GAP", round(gap + past, 3))
    copy = dataclasses.replace(found, tm2={}, tm1={}, joins=[])
    if raises:
        with pytest.raises(ValueError, match="nearer than TM2.b"):
            io_guard._joins(copy)
    else:
        io_guard._joins(copy)
        assert copy.tm2 == found.tm2


# -----------------------------------------------------------------------------
# Slit rule
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("metal", ["TopMetal2", "TopMetal1"])
def test_joins_need_no_slit(built, drawn, metal):
    layout, top = _read(built)
    _, _, found = drawn
    boxes = (found.tm2 if metal == "TopMetal2" else found.tm1)
    joins = _boxes([box for net in RAILS for box in boxes[net]])
    assert all(min(x2 - x1, y2 - y1) <= SLIT_LIMIT for net in RAILS for x1, y1, x2, y2 in boxes[net])
    assert wide(_own(layout, top, f"{metal}.drawing")).is_empty()
    assert wide(_flat(layout, top, f"{metal}.drawing")).interacting(joins).is_empty()


@pytest.mark.parametrize("box, slit", [
    ((0.0, 0.0, SLIT_LIMIT, 90.0), False),
    ((0.0, 0.0, 90.0, SLIT_LIMIT), False),
    ((0.0, 0.0, 30.005, 30.005), True),
    ((0.0, 0.0, 30.005, 90.0), True),
    ((0.0, 0.0, 90.0, 30.005), True),
])
def test_slit_limit_in_both_directions(box, slit):
    assert (not wide(_boxes([box])).is_empty()) == slit


def test_two_joins_abutting_need_a_slit():
    left, right = (0.0, 0.0, 16.0, 60.0), (16.0, 0.0, 32.0, 60.0)
    assert wide(_boxes([left])).is_empty()
    assert not wide(_boxes([left, right])).is_empty()


# -----------------------------------------------------------------------------
# Join drops
# -----------------------------------------------------------------------------

def test_each_join_drops_less_than_its_limit(drawn):
    _, _, found = drawn
    assert sorted((join.name, join.net) for join in found.joins) == [("VDD_JOIN", "VDD"), ("VSS_JOIN", "VSS")]
    for join in found.joins:
        assert 0 < join.drop() < io_floor.JOIN_DROP_V, join.name
    io_floor.check_joins(found.joins)


def test_quarter_width_vdd_join_raises(drawn):
    _, _, found = drawn
    (join,) = [join for join in found.joins if join.net == "VDD"]
    assert narrowed(join, 4).drop() == pytest.approx(4 * join.drop())
    with pytest.raises(ValueError, match="join VDD_JOIN drops"):
        io_floor.check_joins([narrowed(join, 4)])


@pytest.mark.parametrize("net", RAILS)
@pytest.mark.parametrize("over, raises", [(0.999, False), (1.001, True)])
def test_join_drop_limit_in_both_orders(drawn, net, over, raises):
    _, _, found = drawn
    (join,) = [join for join in found.joins if join.net == net]
    (other,) = [other for other in found.joins if other.net != net]
    edited = narrowed(join, over * io_floor.JOIN_DROP_V / join.drop())
    for joins in ([edited, other], [other, edited]):
        if raises:
            with pytest.raises(ValueError, match=f"join {join.name} drops"):
                io_floor.check_joins(joins)
        else:
            io_floor.check_joins(joins)


@pytest.mark.parametrize("width", [0.0, -17.0])
def test_join_without_width_is_refused(drawn, width):
    _, _, found = drawn
    join = found.joins[0]
    run = dataclasses.replace(join.parts[0], widths=(("TopMetal2", width),))
    with pytest.raises(ValueError, match="has no resistance"):
        io_floor.check_joins([dataclasses.replace(join, parts=(run,) + join.parts[1:])])


def test_via_bank_without_vias_is_refused():
    with pytest.raises(ValueError, match="at least one via"):
        io_floor.via_bank(0, "empty bank")


# -----------------------------------------------------------------------------
# TopVia2
# -----------------------------------------------------------------------------

def test_every_topvia2_keeps_its_space(built):
    layout, top = _read(built)
    vias = _flat(layout, top, "TopVia2.drawing").merged()
    size = draw.um(TV2_SIZE)
    assert Counter((box.width(), box.height()) for box in (via.bbox() for via in vias.each())) == {
        (size, size): vias.count()}
    assert all(via.is_box() for via in vias.each())
    assert vias.space_check(draw.um(TV2_SPACE)).count() == 0


def test_join_lattices_keep_their_space_to_the_towers(built):
    layout, top = _read(built)
    joins = _own(layout, top, "TopVia2.drawing")
    (rail,) = [inst for inst in top.each_inst() if inst.cell.name == rail_clamp.CELL]
    towers = _flat(layout, rail.cell, "TopVia2.drawing").transformed(rail.trans)
    assert not joins.is_empty() and not towers.is_empty()
    assert nearer(joins, towers, TV2_SPACE) == 0


def test_join_vias_lie_inside_both_metals(built):
    layout, top = _read(built)
    vias = _own(layout, top, "TopVia2.drawing")
    inner = (_own(layout, top, "TopMetal2.drawing") & _own(layout, top, "TopMetal1.drawing")).merged()
    assert (vias - inner.sized(-draw.um(pad_floor.TV2_ENCLOSURE))).is_empty()


@pytest.mark.parametrize("x, near", [(2.955, True), (2.96, False), (1.5, True)])
def test_topvia2_space_limit_in_both_orders(x, near):
    tower, lattice = _boxes([(1.0, 0.0, 1.9, 0.9)]), _boxes([(x, 0.0, x + 0.9, 0.9)])
    assert (nearer(tower, lattice, TV2_SPACE) > 0) == near
    assert (nearer(lattice, tower, TV2_SPACE) > 0) == near


# -----------------------------------------------------------------------------
# Ring check
# -----------------------------------------------------------------------------

def _ring_counts(path, cell):
    """Counts the ring check should find: every diode, and every MOS finger as one gate."""
    wanted = Counter()
    for device in netlist.schematic_devices(path, cell):
        if device.model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            wanted["MOS gate"] += device.count
        elif "diode" in device.model:
            wanted[device.model.split("_")[0]] += device.count
    return dict(wanted)


def test_ring_check_passes_with_every_device(built):
    report = rings.check(built)
    assert report.passed, "\n".join(report.lines())
    assert report.counts() == _ring_counts(SCHEMATIC, CELL)


def test_ring_check_fails_without_one_ring(built, tmp_path):
    def edit(layout, top):
        layout.cell("rail_clamp_mnf").shapes(layout.find_layer(*kit.layer("Activ.drawing"))).clear()

    report = rings.check(_copy(built, tmp_path, edit))
    assert not report.passed
    assert len(report.outside) == rc_triggers.RC_HOLD.mn_fire.ng

# =============================================================================
# test_rail_clamp_layout.py : rail clamp channel, parts and block layout
# =============================================================================

import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from agave_guard import kit
from agave_guard.blocks import rail_clamp
from agave_guard.checks import rings
from agave_guard.layout import channel, clamp_parts, draw, mos_array
from agave_guard.sizing import clamp, rc_triggers

ROOT      = Path(__file__).resolve().parents[1]
BUILD     = ROOT / "build" / "tests_rail"
SIZE      = rc_triggers.RC_HOLD
Stub      = channel.Stub
VIAS      = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
MOS_NETS  = {"d": "drain", "g": "control", "s": "source"}
MOS_SIZES = {
    "one_finger":  rc_triggers.Mos(2.0),
    "two_fingers": rc_triggers.Mos(32.0, clamp.LENGTH, 2),
    "w0p5_l4":     rc_triggers.Mos(0.5, 4.0),
}

# tracks out of name order
ORDER  = ("b", "c", "a")
WIDTHS = {"c": 2.2}
ROUTED = [
    Stub("a", 0.0, 0.45, "Metal2", -2.0),
    Stub("b", 1.0, 1.45, "Metal2", 0.0),
    Stub("a", 2.0, 2.60, "Metal4", 12.0),
    Stub("c", 3.0, 3.60, "Metal4", 10.0),
    Stub("b", 4.0, 4.45, "Metal2", -1.0),
]


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def _canvas():
    layout, top = draw.new_layout("probe")
    return draw.Canvas(layout, top)


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(draw.Canvas(layout, cell).index(name))).merged()


def _um(box):
    return tuple(round(value * draw.DBU, 3) for value in (box.left, box.bottom, box.right, box.top))


def _inside(region, box):
    return (region - db.Region(draw.box(*box))).is_empty()


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _gates(layout, cell):
    """Channel boxes of every MOS gate in a cell, in um."""
    gates = _region(layout, cell, "GatPoly.drawing") & _region(layout, cell, "Activ.drawing")
    return [_um(polygon.bbox()) for polygon in gates.each()]


def _on_edge(layout, part, layer, top):
    """Metal inside the outline, and on the given edge only under the pins."""
    x1, y1, x2, y2 = part.outline
    y = y2 if top else y1
    metal = _region(layout, part.cell, f"{layer}.drawing")
    assert _inside(metal, part.outline)
    assert all(x1 <= pin.x1 < pin.x2 <= x2 and pin.layer == layer for pin in part.pins)
    strip = db.Region(draw.box(x1, y - draw.GRID, x2, y + draw.GRID))
    pins = db.Region()
    for pin in part.pins:
        pins.insert(draw.box(pin.x1, y - draw.GRID, pin.x2, y + draw.GRID))
    assert ((metal & strip) ^ (pins & db.Region(draw.box(*part.outline)))).is_empty()


def _apart(pins, space):
    """Pins of different nets keep the stub space between them."""
    for i, a in enumerate(pins):
        for b in pins[i + 1:]:
            if a.net != b.net:
                assert a.x2 + space <= b.x1 + 1e-6 or b.x2 + space <= a.x1 + 1e-6, (a, b)


# -----------------------------------------------------------------------------
# Channel stubs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("layer, edge", [("Metal2", 0.0), ("Metal4", 20.0)])
@pytest.mark.parametrize("gap", [0.0, 0.20])
def test_stubs_of_two_nets_that_meet_raise(layer, edge, gap):
    stubs = [Stub("a", 0.0, 0.45, layer, edge), Stub("b", 0.45 + gap, 0.90 + gap, layer, edge)]
    with pytest.raises(ValueError, match="stubs of a and b meet"):
        channel.route(_canvas(), stubs, 0.0, ("a", "b"))


@pytest.mark.parametrize("layer, edge", [("Metal2", 0.0), ("Metal4", 20.0)])
def test_stubs_of_two_nets_at_the_space_pass(layer, edge):
    gap = channel.STUB_SPACE[layer]
    stubs = [Stub("a", 0.0, 0.45, layer, edge), Stub("b", 0.45 + gap, 0.90 + gap, layer, edge)]
    assert list(channel.route(_canvas(), stubs, 0.0, ("a", "b")).tracks) == ["a", "b"]


def test_stubs_of_one_net_may_touch():
    stubs = [Stub("a", 0.0, 0.45, "Metal2", 0.0), Stub("a", 0.45, 0.90, "Metal2", 0.0)]
    assert list(channel.route(_canvas(), stubs, 0.0, ("a",)).tracks) == ["a"]


def test_stub_without_a_track_raises():
    stubs = [Stub("a", 0.0, 0.45, "Metal2", 0.0), Stub("b", 2.0, 2.45, "Metal2", 0.0)]
    with pytest.raises(ValueError, match=r"no track for nets \['b'\]"):
        channel.route(_canvas(), stubs, 0.0, ("a",))


@pytest.mark.parametrize("stub, words", [(Stub("a", 0.0, 0.45, "Metal2", 1.0), "from below starts above"),
                                         (Stub("a", 0.0, 0.60, "Metal4", 1.0), "from above starts below")])
def test_stub_starting_inside_the_channel_raises(stub, words):
    with pytest.raises(ValueError, match=words):
        channel.route(_canvas(), [stub], 0.0, ("a",))


# -----------------------------------------------------------------------------
# Channel tracks
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def routed():
    canvas = _canvas()
    return canvas, channel.route(canvas, ROUTED, 0.0, ORDER, widths=WIDTHS)


def test_every_stub_ends_on_its_own_track(routed):
    canvas, found = routed
    for stub in ROUTED:
        column = db.Region(draw.box(stub.x1, -50.0, stub.x2, 50.0))
        _, y1, _, y2 = _um((_region(canvas.layout, canvas.cell, f"{stub.layer}.drawing") & column).bbox())
        _, ty1, _, ty2 = found.tracks[stub.net]
        expected = (stub.edge, ty2) if stub.layer == "Metal2" else (ty1, stub.edge)
        assert (y1, y2) == pytest.approx(expected), stub


@pytest.mark.parametrize("via, layer", [("Via2", "Metal2"), ("Via3", "Metal4")])
def test_vias_lie_only_where_a_stub_meets_its_own_track(routed, via, layer):
    canvas, found = routed
    vias = _region(canvas.layout, canvas.cell, f"{via}.drawing")
    joins = db.Region()
    for stub in ROUTED:
        if stub.layer == layer:
            _, ty1, _, ty2 = found.tracks[stub.net]
            own = db.Region(draw.box(stub.x1, ty1, stub.x2, ty2))
            assert not (vias & own).is_empty(), stub
            joins += own
    assert (vias - joins).is_empty()


def test_tracks_are_stacked_in_order_apart(routed):
    canvas, found = routed
    assert list(found.tracks) == list(ORDER)
    boxes = [found.tracks[net] for net in ORDER]
    assert boxes[0][1] == pytest.approx(found.y1 + channel.TRACK_GAP)
    for below, above in zip(boxes, boxes[1:]):
        assert above[1] - below[3] == pytest.approx(channel.TRACK_GAP)
    assert boxes[-1][3] + channel.TRACK_GAP == pytest.approx(found.y2)
    assert found.tracks["c"][3] - found.tracks["c"][1] == pytest.approx(WIDTHS["c"])
    assert _region(canvas.layout, canvas.cell, "Metal3.drawing").count() == len(ORDER)


# -----------------------------------------------------------------------------
# Via towers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("bottom, top, levels", [
    ("Metal1", "Metal3",    ("Via1", "Via2")),
    ("Metal3", "TopMetal1", ("Via3", "Via4", "TopVia1")),
    ("Metal4", "TopMetal2", ("Via4", "TopVia1", "TopVia2")),
])
def test_tower_fills_every_level_between_its_metals(bottom, top, levels):
    canvas = _canvas()
    box = (0.0, 0.0, 6.0, 6.0)
    channel.tower(canvas, box, bottom, top)
    for via in VIAS:
        drawn = _region(canvas.layout, canvas.cell, f"{via}.drawing")
        assert drawn.is_empty() != (via in levels), via
        assert _inside(drawn, box)


@pytest.mark.parametrize("bottom, top", [("TopMetal2", "Metal4"), ("Metal3", "Metal3")])
def test_tower_that_does_not_climb_raises(bottom, top):
    with pytest.raises(ValueError, match="climbs from a lower metal"):
        channel.tower(_canvas(), (0.0, 0.0, 6.0, 6.0), bottom, top)


# -----------------------------------------------------------------------------
# Metal4 pieces
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("width", [12.0, 28.995, mos_array.SLIT_WIDTH])
def test_box_within_the_slit_width_stays_one_piece(width):
    box = (3.0, -1.0, round(3.0 + width, 3), 5.0)
    assert mos_array.pieces(box) == [box]


@pytest.mark.parametrize("width", [
    29.005, 60.0, 90.0,
    90.995,
])
def test_wide_box_splits_into_pieces(width):
    box = (3.0, -1.0, round(3.0 + width, 3), 5.0)
    found = mos_array.pieces(box)
    assert len(found) > 1
    assert (found[0][0], found[-1][2]) == (box[0], box[2])
    assert all((y1, y2) == (box[1], box[3]) for _, y1, _, y2 in found)
    assert all(x2 - x1 <= mos_array.SLIT_WIDTH + 1e-9 for x1, _, x2, _ in found)
    assert all(b[0] - a[2] == pytest.approx(mos_array.PIECE_GAP) for a, b in zip(found, found[1:]))
    edges = [x for x1, _, x2, _ in found for x in (x1, x2)]
    assert all(abs(x / draw.GRID - round(x / draw.GRID)) < 1e-6 for x in edges)


# -----------------------------------------------------------------------------
# Trigger parts
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("device, ring_nets", [("sg13_hv_nmos", ["VSS"]), ("sg13_hv_pmos", ["VDD", "VSS"])])
@pytest.mark.parametrize("size", list(MOS_SIZES.values()), ids=list(MOS_SIZES))
def test_mos_part_pins(device, ring_nets, size):
    layout = draw.new_layout()
    part = clamp_parts.mos_part(layout, "part", device, size, MOS_NETS)
    columns = [MOS_NETS["s"] if k % 2 == 0 else MOS_NETS["d"] for k in range(size.ng + 1)]
    assert sorted(pin.net for pin in part.pins) == sorted(columns + [MOS_NETS["g"]] + ring_nets)
    drawn = [pin.net for pin in sorted(part.pins, key=lambda pin: pin.x1) if pin.net in columns]
    assert drawn == columns
    _apart(part.pins, channel.STUB_SPACE["Metal2"])
    _on_edge(layout, part, "Metal2", top=True)


def test_cap_part_pins_end_on_the_bottom_edge():
    layout = draw.new_layout()
    part = clamp_parts.cap_part(layout, "part", SIZE.c_detect, {"plus": "top", "minus": "bottom"})
    assert sorted(pin.net for pin in part.pins) == ["bottom", "top"]
    _apart(part.pins, channel.STUB_SPACE["Metal4"])
    _on_edge(layout, part, "Metal4", top=False)


def test_cap_too_narrow_for_its_stubs_raises():
    with pytest.raises(ValueError, match="too narrow for its two stubs"):
        clamp_parts.cap_part(draw.new_layout(), "part", rc_triggers.Cap(4.0, 4.0), {"plus": "p", "minus": "m"})


def _strings(step):
    return [clamp_parts.String("RA", 0.5, 20.0, 2, ("a", "b"), x=0.0),
            clamp_parts.String("RB", 1.0, 20.0, 1, ("c", "d"), x=step)]


def test_bank_part_terminals_apart_with_a_ring_pin():
    part = clamp_parts.bank_part(draw.new_layout(), "part", _strings(rail_clamp.STRING_STEP))
    assert sorted(pin.net for pin in part.pins) == ["VSS", "a", "b", "c", "d"]
    _apart(part.pins, channel.STUB_SPACE["Metal4"])


def test_bank_part_strings_at_one_x_are_apart_or_refused():
    try:
        part = clamp_parts.bank_part(draw.new_layout(), "part", _strings(0.0))
    except ValueError:
        return
    _apart(part.pins, channel.STUB_SPACE["Metal4"])


def test_bank_part_pins_end_on_the_bottom_edge():
    layout = draw.new_layout()
    part = clamp_parts.bank_part(layout, "part", _strings(rail_clamp.STRING_STEP))
    _on_edge(layout, part, "Metal4", top=False)


# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------

def test_stub_on_metal3_raises():
    with pytest.raises(ValueError, match="a stub on Metal3"):
        channel.route(_canvas(), [Stub("a", 0.0, 0.45, "Metal3", 0.0)], 0.0, ("a",))


def test_net_named_twice_in_order_raises():
    with pytest.raises(ValueError):
        channel.route(_canvas(), [Stub("a", 0.0, 0.45, "Metal2", 0.0)], 0.0, ("a", "a"))


def test_tower_on_an_unknown_metal_raises():
    with pytest.raises(ValueError):
        channel.tower(_canvas(), (0.0, 0.0, 6.0, 6.0), "Metal4", "Metal6")


@pytest.mark.parametrize("device, size", [("sg13_lv_nmos", rc_triggers.Mos(2.0)),
                                          ("sg13_hv_nmos", rc_triggers.Mos(2.0, clamp.LENGTH, 0))])
def test_mos_part_refuses_a_garbled_device(device, size):
    with pytest.raises(ValueError):
        clamp_parts.mos_part(draw.new_layout(), "part", device, size, MOS_NETS)


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Block:
    """The drawn block, its floorplan and its GDS."""

    layout: object
    found:  object
    gds:    Path

    def part(self, name):
        placed = self.found.lower + self.found.upper + [self.found.bank, self.found.rev]
        (item,) = [item for item in placed if item.part.name in (name, f"{rail_clamp.CELL}_{name.lower()}")]
        return item


@pytest.fixture(scope="module")
def block():
    layout = draw.new_layout()
    _, found = rail_clamp.draw_cell(layout)
    return Block(layout, found, draw.write_gds(layout, BUILD / f"{rail_clamp.CELL}.gds"))


def _read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def test_ports_are_labelled_on_topmetal2(block):
    layout, top = _read(block.gds)
    texts = {shape.text.string: shape.text.trans.disp
             for shape in top.shapes(layout.find_layer(*kit.layer("TopMetal2.text"))).each()}
    assert sorted(texts) == ["VDD", "VSS"]
    pins = db.Region(top.shapes(layout.find_layer(*kit.layer("TopMetal2.pin"))))
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("TopMetal2.drawing")))).merged()
    under = {}
    for name, point in texts.items():
        spot = db.Region(db.Box(point, point).enlarged(1, 1))
        assert not pins.interacting(spot).is_empty()
        under[name] = metal.interacting(spot)
        assert under[name].count() == 1
    assert (under["VDD"] & under["VSS"]).is_empty()


def test_parts_do_not_overlap(block):
    found = block.found
    placed = found.lower + found.upper + [found.bank, found.rev]
    for i, a in enumerate(placed):
        for b in placed[i + 1:]:
            assert not _overlap(a.outline, b.outline), (a.part.name, b.part.name)
    assert all(item.outline[3] <= found.channel.y1 for item in found.lower)
    assert all(item.outline[1] >= found.channel.y2 for item in found.upper + [found.bank, found.rev])


def test_every_trigger_size_is_drawn():
    drawn = ({row[2] for row in rail_clamp.MOS} | {row[1] for row in rail_clamp.CAPS}
             | {row[1] for row in rail_clamp.STRINGS})
    assert drawn == {field.name for field in dataclasses.fields(SIZE)}


@pytest.mark.parametrize("name, attr", [(row[0], row[2]) for row in rail_clamp.MOS])
def test_trigger_mos_gates_match_sizing(block, name, attr):
    size = getattr(SIZE, attr)
    gates = _gates(block.layout, block.part(name).part.cell)
    assert len(gates) == size.ng
    assert all(x2 - x1 == pytest.approx(size.l) for x1, _, x2, _ in gates)
    assert sum(y2 - y1 for _, y1, _, y2 in gates) == pytest.approx(size.w)


@pytest.mark.parametrize("name, attr", [(row[0], row[1]) for row in rail_clamp.CAPS])
def test_trigger_caps_match_sizing(block, name, attr):
    size = getattr(SIZE, attr)
    mim = _region(block.layout, block.part(name).part.cell, "MIM.drawing")
    assert mim.count() == 1
    assert sorted((mim.bbox().width() * draw.DBU, mim.bbox().height() * draw.DBU)) == pytest.approx(
        sorted((size.w, size.l)))


def test_trigger_resistors_match_sizing(block):
    expected = sorted((getattr(SIZE, row[1]).l, getattr(SIZE, row[1]).w)
                      for row in rail_clamp.STRINGS for _ in range(getattr(SIZE, row[1]).count))
    bodies = _region(block.layout, block.found.bank.part.cell, "PolyRes.drawing")
    drawn = sorted((round(x2 - x1, 3), round(y2 - y1, 3))
                   for x1, y1, x2, y2 in (_um(polygon.bbox()) for polygon in bodies.each()))
    assert drawn == expected


def test_mesd_width_is_the_sized_one(block):
    size = rc_triggers.mesd()
    gates = _gates(block.layout, block.found.mesd.part.cell)
    assert len(gates) == size.ng
    assert {round(y2 - y1, 3) for _, y1, _, y2 in gates} == {round(size.w / size.ng, 3)}
    assert sum(y2 - y1 for _, y1, _, y2 in gates) == pytest.approx(size.w)


# -----------------------------------------------------------------------------
# Ring check
# -----------------------------------------------------------------------------

def test_ring_check_passes_with_every_device(block):
    report = rings.check(block.gds)
    assert report.passed, "\n".join(report.lines())
    gates = sum(getattr(SIZE, row[2]).ng for row in rail_clamp.MOS) + rc_triggers.mesd().ng
    assert report.counts() == {"MOS gate": gates, "diodevss": 1}


def test_ring_check_fails_without_one_ring(block):
    layout, _ = _read(block.gds)
    cell = layout.cell(f"{rail_clamp.CELL}_mnf")
    cell.shapes(layout.find_layer(*kit.layer("Activ.drawing"))).clear()
    report = rings.check(draw.write_gds(layout, BUILD / f"{rail_clamp.CELL}_no_ring.gds"))
    assert not report.passed
    assert len(report.outside) == SIZE.mn_fire.ng
    assert all(_overlap(device.box, block.part("MNF").outline) for device in report.outside)

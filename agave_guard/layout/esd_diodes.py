# =============================================================================
# esd_diodes.py : kit ESD diode arrays strapped on stacked metal
# =============================================================================

import dataclasses
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from agave_guard import kit
from agave_guard.layout import draw, rings
from agave_guard.sizing import hand, primitives

PCELL = "esd"

# Design rules used by the own wiring (SG13G2 layout rules)
METAL_GAP          = 0.60    # Mn.f, between nets on Metal3 to Metal5
TOP_GAP            = 1.64    # TM1.b
VIA_PITCH          = (primitives.VIA_SIZE + primitives.VIA_SPACE,      # Vn.b along x
                      primitives.VIA_SIZE + primitives.ARRAY_SPACE)    # Vn.b1 along y only
VIA_ENCLOSURE      = primitives.VIA_END
TOP_VIA_SIZE       = 0.42    # TV1.a
TOP_VIA_PITCH      = (0.84, 0.84)    # TV1.b 0.42
METAL5_OVER_TOP    = 0.10    # TV1.c
TOPMETAL_OVER_TOP  = 0.42    # TV1.d
RING_CLEARANCE     = 1.00    # anything drawn to the ring's Activ
COLUMN_GAP         = 1.00    # outline to outline in a column, over NW.b 0.62
SPLIT_STEP         = 0.25    # search step of the sheet split
REACH_STEP         = 0.50    # sheets beyond the Metal2 pins, grown in these steps
MAX_REACH          = 8.00
LATTICE_STEPS      = 4       # common lattice origins tried along each axis

LEVELS  = ("Via2", "Via3", "Via4", "TopVia1")
SHEETS  = ("Metal3", "Metal4", "Metal5")


# -----------------------------------------------------------------------------
# The PCell
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """Drawn facts of one esd PCell variant, in um of its own frame."""

    width: float          # Recog.esd box, from the origin
    height: float
    left: float           # Metal2 extent, the pins included
    right: float
    ring: float           # outer ring's Metal1 width
    combs: tuple          # (PAD, right comb) Metal2 regions in database units


def pcell(layout, device):
    library = kit.load_pcells()
    cell = layout.create_cell(PCELL, library.name(), {"model": device})
    if cell is None:
        raise RuntimeError(f"SG13_dev did not draw {PCELL} {device}")
    return cell


def _region(layout, cell, layer_name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(layer_name)))).merged()


def read_device(layout, cell):
    """Outline, Metal2 combs and outer ring of a placed-at-origin PCell variant."""
    name = cell.name
    recog = _region(layout, cell, "Recog.esd")
    combs = sorted(_region(layout, cell, "Metal2.drawing").each(), key=lambda polygon: polygon.bbox().left)
    pins = sorted(_region(layout, cell, "Metal2.pin").each(), key=lambda polygon: polygon.bbox().left)
    if recog.count() != 1 or len(combs) != 2 or len(pins) != 2:
        raise RuntimeError(f"{name}: {recog.count()} Recog.esd boxes, {len(combs)} Metal2 combs, {len(pins)} pins")
    outline = recog.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise RuntimeError(f"{name}: Recog.esd box {outline} does not start at the origin")
    for comb, pin in zip(combs, pins):
        if not pin.bbox().inside(comb.bbox()):
            raise RuntimeError(f"{name}: Metal2 pin {pin.bbox()} lies outside its comb")

    # outer ring: the Metal1 frame on the outline
    frames = [polygon for polygon in _region(layout, cell, "Metal1.drawing").each()
              if polygon.bbox() == outline and polygon.holes() == 1]
    if len(frames) != 1:
        raise RuntimeError(f"{name}: no Metal1 ring on the outline")
    hole = db.Polygon(list(frames[0].each_point_hole(0))).bbox()

    return Device(
        width  = outline.width() * draw.DBU,
        height = outline.height() * draw.DBU,
        left   = combs[0].bbox().left * draw.DBU,
        right  = combs[1].bbox().right * draw.DBU,
        ring   = (hole.left - outline.left) * draw.DBU,
        combs  = (db.Region(combs[0]), db.Region(combs[1])),
    )


# -----------------------------------------------------------------------------
# Via lattices
# -----------------------------------------------------------------------------

def lattice(region, size, pitch, search=True):
    """Square vias on a lattice of pitch (x, y) inside a region (database units).

    KLayout's fill places the vias. Its own origin search, one for each polygon,
    suits a rectangle; for other shapes a few common origins are tried beside
    it, and the fill with the most vias is kept. The region's polygons must
    therefore lie a via space or more apart.
    """
    scratch = db.Layout()
    scratch.dbu = draw.DBU
    via = scratch.create_cell("via")
    layer = scratch.layer(1, 0)
    s, px, py = draw.um(size), draw.um(pitch[0]), draw.um(pitch[1])
    via.shapes(layer).insert(db.Box(0, 0, s, s))
    frame = region.bbox()
    origins = [None]
    if search:
        origins += [db.Point(frame.left + i * px // LATTICE_STEPS, frame.bottom + j * py // LATTICE_STEPS)
                    for i in range(LATTICE_STEPS) for j in range(LATTICE_STEPS)]

    best, most = None, -1
    for origin in origins:
        fill = scratch.create_cell("fill")
        fill.fill_region(region, via.cell_index(), db.Box(0, 0, s, s),
                         db.Vector(px, 0), db.Vector(0, py), origin, None, db.Vector(), None)
        count = sum(item.cell_inst.size() for item in fill.each_inst())
        if count > most:
            best, most = fill, count

    # copied out while the scratch layout lives
    found = db.Region()
    for item in best.begin_shapes_rec(layer).each():
        found.insert(item.shape().box.transformed(item.trans()))
    return found


def _box_region(box):
    return db.Region(draw.box(*box))


def _shifted(region, x, y):
    return region.moved(draw.um(x), draw.um(y))


# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

@dataclass
class Plan:
    """Placement, own-net sheets and via lattices of an array, in um and database units."""

    device: Device
    origins: list         # lower-left corner of every instance
    split: float          # PAD sheet to comb sheet, in the instance frame
    reach: float          # sheets beyond the Metal2 pins, outwards
    sheets: dict          # role: Metal3 to Metal5 boxes
    tops: dict            # role: TopMetal1 boxes, the port's pin
    vias: dict            # role: {level: Region}
    run: dict             # role: (length, width, height) of a row's sheet outside its band, or None

    @property
    def via_counts(self):
        return {role: {level: region.count() for level, region in levels.items()}
                for role, levels in self.vias.items()}

    @property
    def bounds(self):
        boxes = [box for role in self.sheets for box in self.sheets[role]]
        boxes += [(x + self.device.left, y, x + self.device.right, y + self.device.height) for x, y in self.origins]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))


def _snap(value):
    return round(value / draw.GRID) * draw.GRID


def _sheet_height(array, device):
    """Top of the sheets in the instance frame; a diodevss keeps its top ring edge for VDD."""
    if array.ring_role == "VDD":
        return device.height - device.ring - METAL_GAP
    return device.height


def _edges(array, device, split, reach, gap):
    """x-extent of each role's sheet in the instance frame, PAD left of the split.

    A sheet stops where the other net's Metal2 comb begins: over the comb it
    would add PAD to rail capacitance, which the pad budget counts in full.
    """
    pad_clear = device.combs[1].bbox().left * draw.DBU
    comb_clear = device.combs[0].bbox().right * draw.DBU
    return {"PAD": (device.left - reach, min(split - gap / 2, pad_clear)),
            array.comb_role: (max(split + gap / 2, comb_clear), device.right + reach)}


def _assemble(array, device, split, reach, top, origins, sheets, tops, run):
    """Via2 onto the combs under their own sheets, and the stacked levels over every sheet."""
    roles = ("PAD", array.comb_role)
    edges = _edges(array, device, split, reach, METAL_GAP)
    vias = {role: {level: db.Region() for level in LEVELS} for role in roles}
    for index, role in enumerate(roles):
        x1, x2 = edges[role]
        inside = (device.combs[index] & _box_region((x1, 0.0, x2, top))).sized(-draw.um(VIA_ENCLOSURE))
        local = lattice(inside, primitives.VIA_SIZE, VIA_PITCH)
        for x, y in origins:
            vias[role]["Via2"] += _shifted(local, x, y)

        pins = db.Region()
        for box in tops[role]:
            pins.insert(draw.box(*box))
        for box in sheets[role]:
            sheet = _box_region(box)
            stacked = lattice(sheet.sized(-draw.um(VIA_ENCLOSURE)), primitives.VIA_SIZE, VIA_PITCH, search=False)
            vias[role]["Via3"] += stacked
            vias[role]["Via4"] += stacked
            inside = sheet.sized(-draw.um(METAL5_OVER_TOP)) & pins.sized(-draw.um(TOPMETAL_OVER_TOP))
            vias[role]["TopVia1"] += lattice(inside, TOP_VIA_SIZE, TOP_VIA_PITCH, search=False)
    return Plan(device, origins, split, reach, sheets, tops, vias, run)


def _place(array, device, split, reach, top):
    """Instances, sheets and pins: one instance, a column or a row."""
    roles = ("PAD", array.comb_role)
    edges = _edges(array, device, split, reach, METAL_GAP)
    top_edges = _edges(array, device, split, reach, TOP_GAP)
    sheets = {role: [] for role in roles}
    tops = {role: [] for role in roles}
    run = {role: None for role in roles}

    # one instance, or a column whose sheets and pins run its length
    if array.count == 1 or array.axis == "y":
        pitch = _snap(device.height + COLUMN_GAP + draw.GRID / 2)
        origins = [(0.0, i * pitch) for i in range(array.count)]
        length = origins[-1][1] + top
        for role in roles:
            sheets[role].append((edges[role][0], 0.0, edges[role][1], length))
            tops[role].append((top_edges[role][0], 0.0, top_edges[role][1], length))
        return _assemble(array, device, split, reach, top, origins, sheets, tops, run)

    # a row: a sheet for every instance and role, joined by two TopMetal1 bands, PAD below
    width = edges[array.comb_role][1] - edges["PAD"][0]
    pitch = _snap(width + METAL_GAP + draw.GRID / 2)
    origins = [(i * pitch, 0.0) for i in range(array.count)]
    for x, _ in origins:
        for role in roles:
            sheets[role].append((x + edges[role][0], 0.0, x + edges[role][1], top))
    middle = _snap(top / 2)
    x1, x2 = edges["PAD"][0], origins[-1][0] + edges[array.comb_role][1]
    tops["PAD"].append((x1, 0.0, x2, middle - TOP_GAP / 2))
    tops[array.comb_role].append((x1, middle + TOP_GAP / 2, x2, top))
    for role in roles:
        band = tops[role][0]
        run[role] = (top - (band[3] - band[1]), edges[role][1] - edges[role][0], top)
    return _assemble(array, device, split, reach, top, origins, sheets, tops, run)


def _worst_drop(array, found):
    return array.current_a * max(hand.esd_strap_resistance(array, found).values())


def _split(array, device, reach, top):
    """Sheet split in x where the PAD and comb resistances of one instance meet.

    Moving the split right adds to the PAD sheet and takes from the comb's, so
    the split is bisected on the sign of their difference, in SPLIT_STEP steps.
    """
    single = dataclasses.replace(array, count=1)

    def difference(k):
        found = _place(single, device, low_split + k * SPLIT_STEP, reach, top)
        resistance = hand.esd_strap_resistance(single, found)
        return resistance["PAD"] - resistance[array.comb_role], max(resistance.values())

    low_split = _snap(device.left + 2 * METAL_GAP)
    low, high = 0, int((device.right - device.left - 4 * METAL_GAP) / SPLIT_STEP)
    while high - low > 1:
        middle = (low + high) // 2
        if difference(middle)[0] > 0:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda k: difference(k)[1])
    return _snap(low_split + best * SPLIT_STEP)


@lru_cache(maxsize=None)
def plan(array):
    """Where the instances, sheets and vias of an array go; shared by the drawing and the hand figure.

    The sheets reach out beyond the pins in REACH_STEP steps until the straps
    hold the drop limit at the array's current, and no further than MAX_REACH.
    """
    layout = db.Layout()
    layout.dbu = draw.DBU
    device = read_device(layout, pcell(layout, array.device))
    top = _sheet_height(array, device)
    for step in range(int(round(MAX_REACH / REACH_STEP)) + 1):
        reach = step * REACH_STEP
        found = _place(array, device, _split(array, device, reach, top), reach, top)
        if _worst_drop(array, found) <= primitives.ESD_STRAP_DROP_V:
            break
    return found


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def _insert(canvas, layer_name, region):
    canvas.cell.shapes(canvas.index(layer_name)).insert(region)


def _label(canvas, text, box, metal):
    x1, y1, x2, y2 = box
    canvas.label(text, (x1 + x2) / 2, (y1 + y2) / 2, x1, y1, x2, y2, metal=metal)


def _join_column_rings(canvas, layout_plan):
    """Metal1 between the outer rings of neighbours in a column; a row has none."""
    device = layout_plan.device
    for (x, y), (x_next, y_next) in zip(layout_plan.origins, layout_plan.origins[1:]):
        if x_next != x or y_next <= y:
            continue
        canvas.rect("Metal1.drawing", x, y + device.height - device.ring, x + device.width, y_next + device.ring)


def _substrate_straps(canvas, layout_plan, ring):
    """diodevdd: Metal1 from the outer rings of the end instances to the substrate ring."""
    device = layout_plan.device
    x_first = layout_plan.origins[0][0]
    x_last = layout_plan.origins[-1][0] + device.width
    bottom = layout_plan.origins[0][1]
    top = layout_plan.origins[-1][1] + device.height
    _, ry1, _, ry2 = ring.outer
    canvas.rect("Metal1.drawing", x_first, ry1, x_last, bottom + device.ring)
    canvas.rect("Metal1.drawing", x_first, top - device.ring, x_last, ry2)


def _well_strip(canvas, layout_plan, start=0.0):
    """diodevss: Metal2 and Metal3 over the top ring edges, the VDD port; returns its box.

    start keeps the strip right of an x in the instance frame, so that a net
    running over the ring's left end has no VDD metal beneath it.
    """
    device = layout_plan.device
    top = max(y for _, y in layout_plan.origins)
    edge = [(x, y) for x, y in layout_plan.origins if y == top]
    y1, y2 = top + device.height - device.ring, top + device.height
    strip = (edge[0][0] + start, y1, edge[-1][0] + device.width, y2)
    canvas.rect("Metal2.drawing", *strip)
    canvas.rect("Metal3.drawing", *strip)
    for x, _ in edge:
        x1 = x + start if x == edge[0][0] else x
        draw.via_array(canvas, "Via1.drawing", x1, y1, x + device.width, y2)
        draw.via_array(canvas, "Via2.drawing", x1, y1, x + device.width, y2)
    return strip


def _substrate_tie(canvas, layout_plan, role, ring):
    """diodevss: the VSS sheets reach the ring's right side through Via2 and Via1."""
    rx1, _, rx2, _ = ring.metal_box("right")
    _, iy1, _, iy2 = ring.inner
    right = max(box[2] for box in layout_plan.sheets[role])
    for x1, y1, x2, y2 in layout_plan.sheets[role]:
        if x2 != right:
            continue
        y1, y2 = max(y1, iy1), min(y2, iy2)
        canvas.rect("Metal3.drawing", x2, y1, rx2, y2)
        canvas.rect("Metal2.drawing", rx1, y1, rx2, y2)
        draw.via_array(canvas, "Via1.drawing", rx1, y1, rx2, y2)
        draw.via_array(canvas, "Via2.drawing", rx1, y1, rx2, y2)


@dataclass
class Drawn:
    """What draw_array() placed: the plan, the substrate ring and the diodevss well strip."""

    plan: Plan
    ring: rings.Ring
    strip: tuple = None


def ring_inner(layout_plan, array, strip_top=None):
    """Inner box of the substrate ring around an array's plan."""
    x1, y1, x2, y2 = layout_plan.bounds
    if strip_top is not None:
        y2 = max(y2, strip_top)
    c = RING_CLEARANCE
    return (x1 - c, y1 - c, x2 + c, y2 + c)


def draw_array(canvas, array, labels=True, tie=True, strip_start=0.0):
    """Instances, their straps to one port each, and the substrate ring, in a canvas.

    labels names the TopMetal1 pins and the ring by the array's nets; tie joins a
    diodevss array's comb sheets to the substrate ring, which an isolated p-well
    must not have.
    """
    layout_plan = plan(array)
    hand.check_esd(array, layout_plan)
    device = pcell(canvas.layout, array.device)
    for x, y in layout_plan.origins:
        canvas.place(device, x, y)

    # own-net sheets, the TopMetal1 pins and the via lattices
    for role in layout_plan.sheets:
        for box in layout_plan.sheets[role]:
            for metal in SHEETS:
                canvas.rect(f"{metal}.drawing", *box)
        for box in layout_plan.tops[role]:
            canvas.rect("TopMetal1.drawing", *box)
        for level, region in layout_plan.vias[role].items():
            _insert(canvas, f"{level}.drawing", region)
        if labels:
            (pin,) = layout_plan.tops[role]
            _label(canvas, array.net(role), pin, "TopMetal1")

    # outer rings and the substrate ring
    _join_column_rings(canvas, layout_plan)
    strip = _well_strip(canvas, layout_plan, strip_start) if array.ring_role == "VDD" else None
    inner = ring_inner(layout_plan, array, strip[3] if strip else None)
    if array.ring_role == "VSS":
        ring = rings.draw_ring(canvas, inner, "p", label=array.net("VSS") if labels else None)
        _substrate_straps(canvas, layout_plan, ring)
    else:
        ring = rings.draw_ring(canvas, inner, "p")
        if tie:
            _substrate_tie(canvas, layout_plan, array.comb_role, ring)
        if labels:
            _label(canvas, array.net("VDD"), strip, "Metal3")
    return Drawn(layout_plan, ring, strip)


def build(layout, name, array):
    """A gallery cell: the array drawn with its ports labelled."""
    cell = layout.create_cell(name)
    draw_array(draw.Canvas(layout, cell), array)
    return cell

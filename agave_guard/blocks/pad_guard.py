# =============================================================================
# pad_guard.py : layout of the input protection cell
# =============================================================================

import argparse
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from agave_guard import kit
from agave_guard.layout import draw, esd_diodes, esd_isolated, rings
from agave_guard.sizing import clamp, hand, pad, pad_floor, primitives

CELL    = "pad_guard"
VERSION = pad.CHOSEN


# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------

@dataclass
class Group:
    """One diode group drawn in a subcell of its own, and where that subcell goes."""

    name:      str
    array:     primitives.EsdArray
    pad_role:  str                  # role of the group's net on the pad side of its diodes
    comb_net:  str                  # net of the right comb: X, Y, VDD or VSS
    isolated:  bool = False
    mirrored:  bool = False
    shift:     tuple = (0.0, 0.0)
    drawn:     esd_diodes.Drawn = None
    well:      esd_isolated.Well = None
    cell:      object = None

    def place(self, box):
        """A box of the subcell's frame in the top cell's frame."""
        x1, y1, x2, y2 = box
        if self.mirrored:
            y1, y2 = -y2, -y1
        dx, dy = self.shift
        return (round(x1 + dx, 3), round(y1 + dy, 3), round(x2 + dx, 3), round(y2 + dy, 3))

    @property
    def ring(self):
        return self.place(self.drawn.ring.outer)

    @property
    def comb_role(self):
        return self.array.comb_role

    def pin(self, role):
        (box,) = self.drawn.plan.tops[role]
        return self.place(box)

    def sheets(self, role):
        return [self.place(box) for box in self.drawn.plan.sheets[role]]


def front_groups(cell):
    """P-side and N-side front groups, the larger current nearest the port."""
    p_devices = [group.device for group in cell.d_p1 for _ in range(group.count)]
    n_devices = [pad.ISOLATED.get(group.device, group.device) for group in cell.d_n2 for _ in range(group.count)]
    p_currents = pad_floor.front_currents(p_devices)
    n_currents = pad_floor.front_currents(n_devices)
    p_side = [Group(f"D_P1_{i}", primitives.EsdArray(device, 1, nets=(("VDD", "X"),), current_a=current),
                    "PAD", "X")
              for i, (device, current) in enumerate(zip(p_devices, p_currents))]
    n_side = []
    for i, (group, current) in enumerate(zip([g for g in cell.d_n2 for _ in range(g.count)], n_currents)):
        if group.device not in pad.ISOLATED:
            raise ValueError(f"D_N2 must be an isolated diode, not {group.device}")
        n_side.append(Group(f"D_N2_{i}", primitives.EsdArray(pad.ISOLATED[group.device], 1,
                                                             nets=(("VSS", "Y"),), current_a=current),
                            "PAD", "Y", isolated=True, mirrored=True))
    by_current = lambda g: -g.array.current_a
    return sorted(p_side, key=by_current), sorted(n_side, key=by_current)


def backing_groups(cell):
    d_n1 = Group("D_N1", primitives.EsdArray(cell.d_n1.device, cell.d_n1.count, "x", nets=(("PAD", "X"),)),
                 "X", "VDD", mirrored=True)
    d_p2 = Group("D_P2", primitives.EsdArray(cell.d_p2.device, cell.d_p2.count, "x", nets=(("PAD", "Y"),)),
                 "Y", "VSS", mirrored=True)
    return d_n1, d_p2


# -----------------------------------------------------------------------------
# Group cells
# -----------------------------------------------------------------------------

def _draw_group(layout, group):
    group.cell = layout.create_cell(f"{CELL}_{group.name.lower()}")
    canvas = draw.Canvas(layout, group.cell)
    group.drawn = esd_diodes.draw_array(canvas, group.array, labels=False, tie=not group.isolated)
    if group.isolated:
        well = esd_isolated.read_well(layout, esd_diodes.pcell(layout, group.array.device))
        nbulay = esd_isolated.nbulay_box(well)
        esd_isolated.check_isolation(well, nbulay, group.drawn.ring.inner)
        canvas.rect("nBuLay.drawing", *nbulay)
        group.well = well


def _resistor_cell(layout, name, resistor):
    """An rppd segment with a via-stack pad on each head, in a substrate ring."""
    library = kit.load_pcells()
    device = layout.create_cell("rppd", library.name(), {"w": f"{resistor.w}u", "l": f"{resistor.l}u", "b": "0"})
    if device is None:
        raise RuntimeError("SG13_dev did not draw rppd")
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell)
    canvas.place(device, 0.0, 0.0)
    heads = sorted((box for box in db.Region(device.begin_shapes_rec(canvas.index("Metal1.drawing"))).merged().each()),
                   key=lambda polygon: polygon.bbox().bottom)
    if len(heads) != 2:
        raise RuntimeError(f"rppd PCell drew {len(heads)} Metal1 heads, expected 2")
    (bx1, by1, bx2, by2), (tx1, ty1, tx2, ty2) = [_um(head.bbox()) for head in heads]
    side = pad_floor.STACK_SIDE
    middle = (bx1 + bx2) / 2
    bottom = _snap_box((middle - side / 2, by2 - side, middle + side / 2, by2))
    top = _snap_box((middle - side / 2, ty1, middle + side / 2, ty1 + side))
    for box in (bottom, top):
        via_stack(canvas, box)
    outline = _um(device.bbox())
    c = esd_diodes.RING_CLEARANCE
    inner = (min(outline[0], bottom[0]) - c, bottom[1] - c, max(outline[2], bottom[2]) + c, top[3] + c)
    ring = rings.draw_ring(canvas, inner, "p")
    return cell, bottom, top, ring


def _um(box):
    return (box.left * draw.DBU, box.bottom * draw.DBU, box.right * draw.DBU, box.top * draw.DBU)


def _snap(value):
    return round(value / draw.GRID) * draw.GRID


def _snap_box(box):
    return tuple(round(_snap(value), 3) for value in box)


def via_stack(canvas, box):
    """Metal1 to TopMetal2 over one box, every level's vias inside it."""
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        canvas.rect(f"{metal}.drawing", *box)
    for level in ("Via1", "Via2", "Via3", "Via4"):
        draw.via_array(canvas, f"{level}.drawing", *box)
    _lattice(canvas, "TopVia1.drawing", box, esd_diodes.TOPMETAL_OVER_TOP, esd_diodes.TOP_VIA_SIZE,
             esd_diodes.TOP_VIA_PITCH)
    _lattice(canvas, "TopVia2.drawing", box, pad_floor.TV2_ENCLOSURE, pad_floor.TV2_SIZE,
             (pad_floor.TV2_SIZE + pad_floor.TV2_SPACE,) * 2)


def _lattice(canvas, layer_name, box, enclosure, size, pitch):
    region = db.Region(draw.box(*box)).sized(-draw.um(enclosure))
    found = esd_diodes.lattice(region, size, pitch, search=False)
    if found.is_empty():
        raise ValueError(f"no {layer_name} fits in {box}")
    canvas.cell.shapes(canvas.index(layer_name)).insert(found)
    return found.count()


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

@dataclass
class Floorplan:
    """Every group and resistor placed, and the straps on TopMetal2 and Metal3."""

    front_p:   list
    front_n:   list
    d_n1:      Group
    d_p2:      Group
    resistors: dict = field(default_factory=dict)     # name: (cell, shift, bottom pad, top pad, ring)
    tm2:       dict = field(default_factory=dict)     # net: [boxes]
    metal3:    dict = field(default_factory=dict)     # net: [boxes]
    metal1:    dict = field(default_factory=dict)     # net: [boxes]
    pins:      dict = field(default_factory=dict)     # net: box on TopMetal2
    straps:    list = field(default_factory=list)     # pad_floor.Strap, hand figures
    paths:     dict = field(default_factory=dict)     # PS and ND: names of their straps
    tv2:       dict = field(default_factory=dict)     # net: TopVia2 count

    @property
    def groups(self):
        return self.front_p + self.front_n + [self.d_n1, self.d_p2]


def _stack(groups, upward):
    """Shift each group so that its ring touches the one before; the first touches y = 0."""
    edge = 0.0
    for group in groups:
        group.shift = (0.0, 0.0)
        _, y1, _, y2 = group.ring
        group.shift = (0.0, round(edge - y1 if upward else edge - y2, 3))
        _, y1, _, y2 = group.ring
        edge = y2 if upward else y1


def _align_row(row, nearest, x_left):
    """A backing row beside its side's nearest front group, rings level."""
    row.shift = (0.0, 0.0)
    ring = row.ring
    _, fy1, _, fy2 = nearest.ring
    dy = fy1 - ring[1] if nearest.ring[1] >= 0 else fy2 - ring[3]
    row.shift = (round(x_left - ring[0], 3), round(dy, 3))


def _inset(box, bottom=0.0, top=0.0):
    x1, y1, x2, y2 = box
    return (x1, round(y1 + bottom, 3), x2, round(y2 - top, 3))


def plan_layout(layout, version=VERSION):
    """Draw the group cells and place them; returns the floorplan with its straps."""
    cell = pad.VERSIONS[version]
    front_p, front_n = front_groups(cell)
    d_n1, d_p2 = backing_groups(cell)
    for group in front_p + front_n + [d_n1, d_p2]:
        _draw_group(layout, group)

    # front column: P side above the port line at y = 0, N side below it
    _stack(front_p, upward=True)
    _stack(front_n, upward=False)
    x_rows = max(group.ring[2] for group in front_p + front_n)
    _align_row(d_n1, front_p[0], x_rows)
    _align_row(d_p2, front_n[0], x_rows)
    found = Floorplan(front_p, front_n, d_n1, d_p2)

    # resistors right of the rows, beyond the well track
    rows_right = max(d_n1.ring[2], d_p2.ring[2])
    track = (rows_right + pad_floor.TRACK_GAP, rows_right + pad_floor.TRACK_GAP + pad_floor.RAIL_TRACK)
    r_left = track[1]
    gap = pad_floor.TM1_SPACE
    for name, resistor, row in (("R_P", cell.r_p, d_n1), ("R_N", cell.r_n, d_p2)):
        r_cell, bottom, top, ring = _resistor_cell(layout, f"{CELL}_{name.lower()}", resistor)
        band_low, band_high = _bands(row)
        nets = tuple(row.pad_role if box == row.pin("PAD") else row.comb_net for box in (band_low, band_high))
        middle = (band_low[3] + band_high[1]) / 2
        dy = _snap(middle - (bottom[3] + top[1]) / 2)
        dx = _snap(r_left - ring.outer[0])
        found.resistors[name] = (r_cell, (dx, dy), _shift(bottom, dx, dy), _shift(top, dx, dy),
                                 _shift(ring.outer, dx, dy), nets)
    right = max(entry[4][2] for entry in found.resistors.values())
    _route(found, x_rows, track, right, gap)
    found.straps, found.paths = straps(found)
    pad_floor.check_straps(found.straps, found.paths)
    return found


def _shift(box, dx, dy):
    x1, y1, x2, y2 = box
    return (round(x1 + dx, 3), round(y1 + dy, 3), round(x2 + dx, 3), round(y2 + dy, 3))


def _bands(row):
    """The row's two TopMetal1 bands in the top frame, the lower first."""
    return sorted((row.pin(role) for role in row.drawn.plan.tops), key=lambda box: box[1])


# -----------------------------------------------------------------------------
# Routes
# -----------------------------------------------------------------------------

def _route(found, x_rows, track, right, gap):
    """PAD bus, X and Y straps, rail straps and pins, and the well track on Metal3."""
    # the straps run the rows' length, far over TM2.bR's run, so each keeps
    # TM2.bR's space from the strap beside it in its row and across the rows
    inset = (pad_floor.TM2_WIDE_SPACE - gap) / 2
    row_up, row_down = sorted((found.d_n1, found.d_p2), key=lambda row: row.ring[1], reverse=True)
    between = min(box[1] for box in _bands(row_up)) - max(box[3] for box in _bands(row_down))
    across = max(0.0, (pad_floor.TM2_WIDE_SPACE - between) / 2)

    def insets(row, box, other):
        """Bottom and top inset of a strap over the band box, whose row's other band is other."""
        bottom = inset if box[1] > other[1] else (across if row is row_up else 0.0)
        top = inset if box[1] < other[1] else (across if row is row_down else 0.0)
        return {"bottom": bottom, "top": top}

    tm2 = {net: [] for net in ("PAD", "X", "Y", "VDD", "VSS")}
    metal3 = {"VDD": []}
    column = found.front_n[::-1] + found.front_p           # bottom to top
    left = min(group.ring[0] for group in column)

    # PAD bus over every front pin, as wide as the column on the left
    pad_right = min(group.pin("PAD")[2] for group in column)
    bottom = column[0].pin("PAD")[1]
    top = column[-1].pin("PAD")[3]
    tm2["PAD"].append((left, bottom, pad_right, top))
    lower, upper = found.front_n[0].pin("PAD"), found.front_p[0].pin("PAD")
    found.pins["PAD"] = (left, lower[3], pad_right, upper[1])

    # X and Y: each front comb pin widened to the rows, joined across the gaps
    for side, net, row in ((found.front_p, "X", found.d_n1), (found.front_n, "Y", found.d_p2)):
        band = row.pin("PAD")
        rail = row.pin(row.comb_net)
        reach = min(x_rows, rail[0] - pad_floor.TM2_SPACE)
        for group in side:
            x1, y1, _, y2 = group.pin(group.comb_role)
            tm2[net].append((x1, y1, reach, y2))
        for a, b in zip(side, side[1:]):
            pa, pb = a.pin(a.comb_role), b.pin(b.comb_role)
            low, high = (pa, pb) if pa[1] < pb[1] else (pb, pa)
            tm2[net].append((min(pa[0], pb[0]), low[3], reach, high[1]))
        strap = _inset(band, **insets(row, band, rail))
        nearest = side[0].pin(side[0].comb_role)
        y1, y2 = max(strap[1], nearest[1]), min(strap[3], nearest[3])
        tm2[net].append((nearest[0], y1, right, y2))
        tm2[net].append((band[0], strap[1], right, strap[3]))

        # the rail band to its pin at the right edge
        rail_net = row.comb_net
        rail_strap = _inset(rail, **insets(row, rail, band))
        tm2[rail_net].append((rail_strap[0], rail_strap[1], right, rail_strap[3]))
        found.pins[rail_net] = (right - pad_floor.PIN_LENGTH, rail_strap[1], right, rail_strap[3])

    # well track: D_N2's and D_P2's well strips up to the last VDD sheet of D_N1
    strips = [group.place(group.drawn.strip) for group in found.front_n + [found.d_p2]]
    low_strip = min(strips, key=lambda box: box[1])
    feed_sheet = max(found.d_n1.sheets("VDD"), key=lambda box: box[2])
    vdd_band = found.d_n1.pin("VDD")
    feed_y = _snap((vdd_band[1] + vdd_band[3]) / 2)
    half = pad_floor.RAIL_TRACK / 2
    metal3["VDD"].append((min(box[0] for box in strips), low_strip[1], track[1], low_strip[3]))
    metal3["VDD"].append((track[0], low_strip[1], track[1], feed_y + half))
    metal3["VDD"].append((feed_sheet[2], feed_y - half, track[1], feed_y + half))

    # each resistor's ring joined to the rows' rings under the track
    metal1 = {"VSS": []}
    for (name, (_, _, _, _, ring, _)), row in zip(found.resistors.items(), (found.d_n1, found.d_p2)):
        middle = _snap((ring[1] + ring[3]) / 2)
        metal1["VSS"].append((row.ring[2] - rings.RING_WIDTH, middle - half / 2, ring[0], middle + half / 2))
    found.tm2, found.metal3, found.metal1 = tm2, metal3, metal1


# -----------------------------------------------------------------------------
# Hand figures of the straps
# -----------------------------------------------------------------------------

TM1, TM2 = "TopMetal1", "TopMetal2"


def _width(box):
    return round(box[2] - box[0], 3)


def _height(box):
    return round(box[3] - box[1], 3)


def _array_ohms(group, role):
    return hand.esd_strap_resistance(group.array, group.drawn.plan)[role]


def _column_runs(found, side, net, total):
    """A front side's pins from the port outwards, the nearest group first."""
    runs, through = [], total
    for index, group in enumerate(side):
        pin = group.pin("PAD" if net == "PAD" else group.comb_role)
        through -= group.array.current_a
        tm2 = max(_width(box) for box in found.tm2[net]
                  if box[1] <= pin[1] + 1e-6 and box[3] >= pin[3] - 1e-6 and box[0] <= pin[0] + 1e-6)
        runs.append(pad_floor.Run(_height(pin), ((TM1, _width(pin)), (TM2, tm2)), through, group.array.current_a))
        if index + 1 < len(side):
            following = side[index + 1].pin("PAD" if net == "PAD" else side[index + 1].comb_role)
            gap = abs(following[1] - pin[3]) if following[1] >= pin[3] else abs(pin[1] - following[3])
            runs.append(pad_floor.Run(gap, ((TM2, tm2),), through, 0.0))
    return runs


def _strap_over(found, net, band):
    """The net's tallest TopMetal2 box that runs a band's whole length."""
    return max((box for box in found.tm2[net] if box[0] <= band[0] + 1e-6 and box[2] >= band[2] - 1e-6),
               key=_height)


def _row_runs(found, row, role, net, total, port_x):
    """A backing row's band, fed evenly by its diodes, and its run to the port or the front."""
    band = row.pin(role)
    strap = _strap_over(found, net, band)
    along = pad_floor.Run(_width(band), ((TM1, _height(band)), (TM2, _height(strap))), 0.0, total)
    beyond = pad_floor.Run(abs(port_x - (band[2] if port_x > band[2] else band[0])), ((TM2, _height(strap)),),
                           total, 0.0)
    return [along, beyond]


def _comb_runs(found, side, net, strap):
    """The front comb pins of one side, each fed where the strap to the row crosses it.

    The nearest pin carries its own current from its far end to the strap, and
    the further groups' current too where the strap leaves its facing end
    uncovered; each further group adds the gap before it and its whole pin.
    """
    runs = []
    first = side[0].pin(side[0].comb_role)
    outside = round(_height(first) - max(0.0, min(first[3], strap[3]) - max(first[1], strap[1])), 3)
    beyond = sum(group.array.current_a for group in side[1:])
    if len(side) > 1:
        facing_up = side[1].pin(side[1].comb_role)[1] >= first[3]
        covered = strap[3] >= first[3] - 1e-6 if facing_up else strap[1] <= first[1] + 1e-6
        through = 0.0 if covered else beyond
    else:
        through = 0.0
    if outside > 0:
        runs.append(pad_floor.Run(outside, ((TM1, _width(first)), (TM2, _tm2_width(found, net, first))),
                                  through, side[0].array.current_a * outside / _height(first)))
    previous = first
    for index, group in enumerate(side[1:], start=1):
        pin = group.pin(group.comb_role)
        beyond -= group.array.current_a
        gap = pin[1] - previous[3] if pin[1] >= previous[3] else previous[1] - pin[3]
        runs.append(pad_floor.Run(round(gap, 3), ((TM2, _tm2_width(found, net, pin)),),
                                  beyond + group.array.current_a, 0.0))
        runs.append(pad_floor.Run(_height(pin), ((TM1, _width(pin)), (TM2, _tm2_width(found, net, pin))),
                                  beyond, group.array.current_a))
        previous = pin
    return runs


def _tm2_width(found, net, pin):
    """Width of the net's TopMetal2 that runs the pin's whole length."""
    widths = [_width(box) for box in found.tm2[net]
              if box[1] <= pin[1] + 1e-6 and box[3] >= pin[3] - 1e-6 and box[0] <= pin[0] + 1e-6]
    if not widths:
        raise ValueError(f"no {net} TopMetal2 runs the length of the pin at {pin}")
    return max(widths)


def straps(found):
    """Hand drop of every strap at its share of the HBM current, and the PS and ND paths."""
    total = clamp.peak_current()
    p_first, n_first = found.front_p[0], found.front_n[0]

    # PAD from its pin to each side's front
    pin = found.pins["PAD"]
    half = pad_floor.Run(_height(pin) / 2, ((TM2, _width(pin)),), total, 0.0)
    pad_p = pad_floor.Strap("PAD_P", "PAD", total, (half, *_column_runs(found, found.front_p, "PAD", total)))
    pad_n = pad_floor.Strap("PAD_N", "PAD", total, (half, *_column_runs(found, found.front_n, "PAD", total)))

    # X and Y from the fronts' comb pins to the rows' bands
    result = [pad_p, pad_n]
    for name, side, row in (("X", found.front_p, found.d_n1), ("Y", found.front_n, found.d_p2)):
        band = row.pin("PAD")
        drawn = _strap_over(found, name, band)
        nearest = side[0].pin(side[0].comb_role)
        strap = (nearest[0], max(drawn[1], nearest[1]), band[0], min(drawn[3], nearest[3]))
        cross = pad_floor.Run(round(band[0] - (nearest[0] + nearest[2]) / 2, 3), ((TM2, _height(strap)),),
                              total, 0.0)
        along = pad_floor.Run(_width(band), ((TM1, _height(band)), (TM2, _height(drawn))), 0.0, total)
        result.append(pad_floor.Strap(name, name, total, (*_comb_runs(found, side, name, strap), cross, along)))

    # rails from the bands to their pins
    for net, row in (("VDD", found.d_n1), ("VSS", found.d_p2)):
        result.append(pad_floor.Strap(net, net, total, tuple(_row_runs(found, row, net, net, total,
                                                                         found.pins[net][2]))))

    # the arrays' own straps, pins to combs, on each path
    arrays = [pad_floor.Strap(f"{group.name}_{role}", group.array.net(role), group.array.current_a,
                              (pad_floor.Fixed(f"{group.name} {role} straps", _array_ohms(group, role),
                                               group.array.current_a),))
              for group in (p_first, n_first, found.d_n1, found.d_p2) for role in ("PAD", group.comb_role)]
    paths = {
        "PS": ["PAD_P", "X", "VDD", f"{p_first.name}_PAD", f"{p_first.name}_VDD", "D_N1_PAD", "D_N1_VDD"],
        "ND": ["PAD_N", "Y", "VSS", f"{n_first.name}_PAD", f"{n_first.name}_VSS", "D_P2_PAD", "D_P2_VSS"],
    }
    return result + arrays, paths


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def _merged(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(draw.box(*box))
    return region.merged()


def draw_cell(layout, version=VERSION, ports=True):
    """The top cell: group cells, resistors, straps, TopVia2 lattices and, with ports, the port pins."""
    found = plan_layout(layout, version)
    top = layout.create_cell(CELL)
    canvas = draw.Canvas(layout, top)
    for group in found.groups:
        trans = db.Trans(0, group.mirrored, db.Vector(draw.um(group.shift[0]), draw.um(group.shift[1])))
        top.insert(db.CellInstArray(group.cell.cell_index(), trans))
    for r_cell, (dx, dy), *_ in found.resistors.values():
        canvas.place(r_cell, dx, dy)

    # TopMetal2 and the TopVia2 under it, where TopMetal1 of the same net lies
    tm1 = _tm1_by_net(found)
    for net, boxes in found.tm2.items():
        region = _merged(boxes)
        canvas.cell.shapes(canvas.index("TopMetal2.drawing")).insert(region)
        inside = (region & _merged(tm1[net])).sized(-draw.um(pad_floor.TV2_ENCLOSURE))
        vias = esd_diodes.lattice(inside, pad_floor.TV2_SIZE, (pad_floor.TV2_SIZE + pad_floor.TV2_SPACE,) * 2,
                                  search=False)
        canvas.cell.shapes(canvas.index("TopVia2.drawing")).insert(vias)
        found.tv2[net] = vias.count()
    for net, boxes in found.metal3.items():
        canvas.cell.shapes(canvas.index("Metal3.drawing")).insert(_merged(boxes))
    for net, boxes in found.metal1.items():
        canvas.cell.shapes(canvas.index("Metal1.drawing")).insert(_merged(boxes))
    for net, box in found.pins.items():
        x1, y1, x2, y2 = box
        if ports:
            canvas.label(net, (x1 + x2) / 2, (y1 + y2) / 2, x1, y1, x2, y2, metal="TopMetal2")
    return top, found


def _tm1_by_net(found):
    tm1 = {net: [] for net in found.tm2}
    for group in found.front_p + found.front_n:
        tm1["PAD"].append(group.pin("PAD"))
        tm1[group.comb_net].append(group.pin(group.comb_role))
    for row in (found.d_n1, found.d_p2):
        tm1[row.pad_role].append(row.pin("PAD"))
        tm1[row.comb_net].append(row.pin(row.comb_net))
    for name, (_, _, bottom, top, _, nets) in found.resistors.items():
        tm1[nets[0]].append(bottom)
        tm1[nets[1]].append(top)
    return tm1


def write(folder, version=VERSION):
    layout = draw.new_layout()
    draw_cell(layout, version)
    return draw.write_gds(layout, Path(folder) / f"{CELL}.gds")


def main():
    parser = argparse.ArgumentParser(description="write the pad_guard layout")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    print(write(args.out))


if __name__ == "__main__":
    main()

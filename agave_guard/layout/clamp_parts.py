# =============================================================================
# clamp_parts.py : trigger devices drawn with pins for a routing channel
# =============================================================================

from dataclasses import dataclass, field

import klayout.db as db

from agave_guard import kit
from agave_guard.layout import draw, esd_diodes, mos_array, rings
from agave_guard.sizing import primitives

# Each part is a subcell whose pins are Metal stubs ending on one edge of its
# outline: Metal2 on the top edge for a part below the channel, Metal4 on the
# bottom edge for a part above it.

STUB_M2_W        = primitives.STRAP_M2_W     # 0.45, one per contact column
STUB_M4_W        = 0.60
GATE_PAD_SIDE    = 0.40     # Metal1 under the gate's Via1
GATE_STUB_SPACE  = 0.40     # gate stub to the last column's stub
RING_PIN_INSET   = 0.30     # ring stub from the ring's left end
MIM_TAB          = 2.40     # Metal5 tab below the bottom plate
MIM_ISLAND       = 2.00     # Metal5 island under the top plate's TopVia1, TM1.a 1.64
MIM_TAB_GAP      = 0.80     # island to the bottom plate, over Mn.f 0.6
MIM_FOOT         = 1.00     # stubs below the lowest Metal5
TOP_VIA1         = esd_diodes.TOP_VIA_SIZE
SEGMENT_GAP      = 1.00     # GatPoly space between resistor rows
TERMINAL_PITCH   = 1.40     # x step of the terminal via stacks left of a string
STACK_PAD        = 0.60     # Metal1 to Metal4 pad of a terminal via stack


@dataclass
class Pin:
    """A stub of one net ending on a part's edge, in the part's frame."""

    net:   str
    x1:    float
    x2:    float
    layer: str          # Metal2 on a top edge, Metal4 on a bottom edge


@dataclass
class Part:
    """A drawn part: its subcell, outline and pins."""

    name:    str
    cell:    object
    outline: tuple
    pins:    list = field(default_factory=list)
    boxes:   dict = field(default_factory=dict)     # named boxes for the block, part frame


def _um(box):
    return (box.left * draw.DBU, box.bottom * draw.DBU, box.right * draw.DBU, box.top * draw.DBU)


def _boxes(cell, canvas, layer_name):
    return sorted(_um(shape.bbox()) for shape in cell.each_shape(canvas.index(layer_name)))


def _pcell(layout, name, params):
    library = kit.load_pcells()
    device = layout.create_cell(name, library.name(), params)
    if device is None:
        raise RuntimeError(f"SG13_dev did not draw {name}")
    return device


def _stack(canvas, levels, box):
    """Vias of the given levels over one box, with the metals between them."""
    below = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3", "Via4": "Metal4"}
    above = {"Via1": "Metal2", "Via2": "Metal3", "Via3": "Metal4", "Via4": "Metal5"}
    for level in levels:
        canvas.rect(f"{below[level]}.drawing", *box)
        canvas.rect(f"{above[level]}.drawing", *box)
        draw.via_array(canvas, f"{level}.drawing", *box)


# -----------------------------------------------------------------------------
# MOS below the channel
# -----------------------------------------------------------------------------

def mos_part(layout, name, device, size, nets):
    """An hv MOS with a Metal2 stub on every column and on its gate, in its rings.

    nets maps d, g and s to net names; the rings go to VSS (p+) and VDD (n+).
    """
    if device not in mos_array.PCELLS:
        raise ValueError(f"no hv MOS named {device!r}")
    if size.ng < 1:
        raise ValueError(f"{name}: {size.ng} fingers")
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell)
    finger = round(size.w / size.ng, 3)
    pcell = _pcell(layout, mos_array.PCELLS[device], {"w": f"{size.w:g}u", "l": f"{size.l:g}u", "ng": str(size.ng)})
    canvas.place(pcell, 0.0, 0.0)

    columns = _boxes(pcell, canvas, "Metal1.drawing")
    gates = _boxes(pcell, canvas, "GatPoly.drawing")
    if len(columns) != size.ng + 1 or len(gates) != size.ng:
        raise RuntimeError(f"{name}: the PCell drew {len(columns)} columns and {len(gates)} gates")
    centres = [round((x1 + x2) / 2 / draw.GRID) * draw.GRID for x1, _, x2, _ in columns]

    # gate bar with a pad right of the last column
    top = finger
    gx1, gx2 = gates[0][0], gates[-1][2]
    canvas.rect("GatPoly.drawing", gx1, top + mos_array.POLY_BAR_Y1, gx2, top + mos_array.POLY_BAR_Y2)
    cy1 = top + mos_array.GATE_CONT_Y1
    draw.contact_row(canvas, gx1, cy1 - draw.ACTIV_OVER_CONT, gx2, cy1 + draw.CONT_SIZE + draw.ACTIV_OVER_CONT)
    gate_x = centres[-1] + STUB_M2_W + GATE_STUB_SPACE
    pad_y1 = top + mos_array.METAL1_BAR_Y1
    pad_y2 = pad_y1 + GATE_PAD_SIDE
    canvas.rect("Metal1.drawing", gx1, pad_y1, gate_x + GATE_PAD_SIDE / 2, top + mos_array.METAL1_BAR_Y2)
    gate_pad = (gate_x - GATE_PAD_SIDE / 2, pad_y1, gate_x + GATE_PAD_SIDE / 2, pad_y2)
    canvas.rect("Metal1.drawing", *gate_pad)
    draw.via_array(canvas, "Via1.drawing", *gate_pad)

    # thick oxide over the gate bar
    outline = _um(pcell.bbox())
    oy2 = max(outline[3], top + mos_array.POLY_BAR_Y2 + mos_array.TGO_OVER_POLY)
    canvas.rect("ThickGateOx.drawing", outline[0], outline[1], outline[2], oy2)
    body = (outline[0], outline[1], max(outline[2], gate_pad[2]), max(oy2, pad_y2))

    # rings
    c = mos_array.RING_CLEARANCE
    inner = (body[0] - c, body[1] - c, body[2] + c, body[3] + c)
    ring_nets = []
    if device == "sg13_hv_nmos":
        outer_ring = rings.draw_ring(canvas, inner, "p")
        ring_nets.append((outer_ring, "VSS"))
    else:
        well_ring = rings.draw_ring(canvas, inner, "n")
        g = draw.NWELL_OVER_NTAP + mos_array.WELL_TO_SUBSTRATE
        x1, y1, x2, y2 = well_ring.outer
        outer_ring = rings.draw_ring(canvas, (x1 - g, y1 - g, x2 + g, y2 + g), "p")
        ring_nets += [(well_ring, "VDD"), (outer_ring, "VSS")]
    edge = outer_ring.outer[3]

    # column stubs: Metal1 and Via1 along each column, Metal2 up to the edge
    part = Part(name, cell, outer_ring.outer)
    half = primitives.STRAP_M1_W / 2
    for k, xc in enumerate(centres):
        canvas.rect("Metal1.drawing", xc - half, 0.0, xc + half, finger)
        draw.via_array(canvas, "Via1.drawing", xc - half, 0.0, xc + half, finger)
        canvas.rect("Metal2.drawing", xc - STUB_M2_W / 2, 0.0, xc + STUB_M2_W / 2, edge)
        part.pins.append(Pin(nets["s"] if k % 2 == 0 else nets["d"], xc - STUB_M2_W / 2, xc + STUB_M2_W / 2,
                             "Metal2"))
    canvas.rect("Metal2.drawing", gate_x - STUB_M2_W / 2, gate_pad[1], gate_x + STUB_M2_W / 2, edge)
    part.pins.append(Pin(nets["g"], gate_x - STUB_M2_W / 2, gate_x + STUB_M2_W / 2, "Metal2"))

    # ring stubs from each ring's top side
    for ring, net in ring_nets:
        x1, y1, _, y2 = ring.metal_box("top")
        sx = x1 + RING_PIN_INSET
        box = (sx, y1, sx + STUB_M2_W, y2)
        draw.via_array(canvas, "Via1.drawing", *box)
        canvas.rect("Metal2.drawing", sx, y1, sx + STUB_M2_W, edge)
        part.pins.append(Pin(net, sx, sx + STUB_M2_W, "Metal2"))
    return part


# -----------------------------------------------------------------------------
# cap_cmim above the channel
# -----------------------------------------------------------------------------

def cap_part(layout, name, size, nets):
    """One cap_cmim with Metal4 stubs below it: minus from the plate, plus from the top plate.

    nets maps plus and minus to net names.
    """
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell)
    pcell = _pcell(layout, "cmim", {"w": f"{size.w:g}u", "l": f"{size.l:g}u"})
    canvas.place(pcell, 0.0, 0.0)
    plate = _boxes(pcell, canvas, "Metal5.drawing")[0]
    top_plate = _boxes(pcell, canvas, "TopMetal1.drawing")[0]
    w = size.w

    # minus: a Metal5 tab down from the plate, Via4 onto Metal4
    tab = (plate[0], plate[1] - MIM_TAB, plate[0] + MIM_ISLAND, plate[1])
    canvas.rect("Metal5.drawing", *tab)
    minus_box = (tab[0], tab[1], tab[2], tab[1] + MIM_ISLAND)
    _stack(canvas, ("Via4",), minus_box)

    # plus: TopMetal1 down past the plate onto a Metal5 island
    iy2 = plate[1] - MIM_TAB_GAP
    island = (top_plate[2] - MIM_ISLAND, iy2 - MIM_ISLAND, top_plate[2], iy2)
    if island[0] - tab[2] < MIM_TAB_GAP:
        raise ValueError(f"{name}: a cap_cmim of {w} um is too narrow for its two stubs")
    canvas.rect("TopMetal1.drawing", island[0], island[1], island[2], top_plate[1])
    canvas.rect("Metal5.drawing", *island)
    cx, cy = (island[0] + island[2]) / 2, (island[1] + island[3]) / 2
    h = TOP_VIA1 / 2
    canvas.rect("TopVia1.drawing", cx - h, cy - h, cx + h, cy + h)
    _stack(canvas, ("Via4",), island)

    # Metal4 stubs down to the bottom edge
    edge = min(tab[1], island[1]) - MIM_FOOT
    part = Part(name, cell, (plate[0], edge, plate[2], plate[3]))
    for net, box in ((nets["minus"], minus_box), (nets["plus"], island)):
        x1 = (box[0] + box[2]) / 2 - STUB_M4_W / 2
        canvas.rect("Metal4.drawing", x1, edge, x1 + STUB_M4_W, box[3])
        part.pins.append(Pin(net, x1, x1 + STUB_M4_W, "Metal4"))
    return part


# -----------------------------------------------------------------------------
# rppd strings above the channel
# -----------------------------------------------------------------------------

def _check_columns(name, stacks):
    """Stacks of different nets must stand in columns apart, since their stubs run down past each other."""
    for i, (net_a, a) in enumerate(stacks):
        for net_b, b in stacks[i + 1:]:
            if net_a != net_b and a[0] < b[2] + STUB_M4_W and b[0] < a[2] + STUB_M4_W:
                raise ValueError(f"{name}: terminal stacks of {net_a} and {net_b} share a column")


@dataclass
class String:
    """One resistor: its rppd segments laid along x in rows, and its two nets."""

    name:   str
    w:      float
    l:      float
    count:  int
    nets:   tuple       # (first, last)
    x:      float = 0.0     # left end of its rows in the bank


def _rppd_rotated(layout, w, l):
    """An rppd segment turned to run along x, left head at x < 0, body over y 0 to w."""
    name = f"rppd_x_{w:g}_{l:g}".replace(".", "p")
    if layout.has_cell(name):
        return layout.cell(name)
    pcell = _pcell(layout, "rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"})
    holder = layout.create_cell(name)
    holder.insert(db.CellInstArray(pcell.cell_index(), db.Trans(3, False, db.Vector(0, draw.um(w)))))
    return holder


def bank_part(layout, name, strings, bottom_gap=0.0):
    """rppd strings in rows inside one substrate ring, their ends on Metal4 stubs below.

    The strings are stacked from the bottom in the order given. Each string's rows alternate direction through Metal1 straps at the ends. A
    terminal at the left end takes a via stack left of the string; a terminal
    at the right end (odd count) takes one right of it.
    """
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell)
    part = Part(name, cell, None)
    stacks = []
    body = [None, None, None, None]
    y_next = 0.0

    for string in strings:
        holder = _rppd_rotated(layout, string.w, string.l)
        heads = sorted(_um(poly.bbox()) for poly in db.Region(holder.begin_shapes_rec(canvas.index("Metal1.drawing"))).each())
        left_head, right_head = heads[0], heads[-1]
        pitch = string.w + SEGMENT_GAP
        rows = []
        for j in range(string.count):
            y = round(y_next + j * pitch, 3)
            canvas.place(holder, string.x, y)
            rows.append(y)
            box = _um(holder.bbox())
            extent = (string.x + box[0], y + box[1], string.x + box[2], y + box[3])
            body = [extent[i] if body[i] is None else (min if i < 2 else max)(body[i], extent[i]) for i in range(4)]

        y_next = round(y_next + string.count * pitch, 3)

        # series straps at alternating ends
        for j in range(string.count - 1):
            head = right_head if j % 2 == 0 else left_head
            x1, x2 = string.x + head[0], string.x + head[2]
            canvas.rect("Metal1.drawing", x1, rows[j] + head[1], x2, rows[j + 1] + head[3])

        # terminals: first row's left head, last row's free head
        last_head = left_head if string.count % 2 == 0 else right_head
        ends = [(string.nets[0], rows[0], left_head, -1), (string.nets[1], rows[-1], last_head,
                                                             -1 if string.count % 2 == 0 else 1)]
        for index, (net, y, head, side) in enumerate(ends):
            hx1, hy1, hx2, hy2 = string.x + head[0], y + head[1], string.x + head[2], y + head[3]
            step = TERMINAL_PITCH * (index + 1)
            sx = hx1 - step if side < 0 else hx2 + step - STACK_PAD
            pad = (round(sx / draw.GRID) * draw.GRID, (hy1 + hy2) / 2 - STACK_PAD / 2, 0.0, 0.0)
            pad = (pad[0], round(pad[1] / draw.GRID) * draw.GRID, pad[0] + STACK_PAD,
                   round(pad[1] / draw.GRID) * draw.GRID + STACK_PAD)
            canvas.rect("Metal1.drawing", min(pad[0], hx1), hy1, max(pad[2], hx2), hy2)
            _stack(canvas, ("Via1", "Via2", "Via3"), pad)
            stacks.append((net, pad))
            body = [min(body[0], pad[0]), min(body[1], pad[1]), max(body[2], pad[2]), max(body[3], pad[3])]

    # ring, then the stubs through its bottom side
    c = esd_diodes.RING_CLEARANCE
    inner = (body[0] - c, body[1] - c - bottom_gap, body[2] + c, body[3] + c)
    ring = rings.draw_ring(canvas, inner, "p")
    edge = ring.outer[1]
    part.outline = ring.outer
    for net, pad in stacks:
        x1 = (pad[0] + pad[2]) / 2 - STUB_M4_W / 2
        canvas.rect("Metal4.drawing", x1, edge, x1 + STUB_M4_W, pad[3])
        part.pins.append(Pin(net, x1, x1 + STUB_M4_W, "Metal4"))

    # ring tie to VSS at the left end of its bottom side
    x1, y1, _, y2 = ring.metal_box("bottom")
    tie = (x1 + RING_PIN_INSET, y1, x1 + RING_PIN_INSET + STACK_PAD, y2)
    _stack(canvas, ("Via1", "Via2", "Via3"), tie)
    stacks.append(("VSS", tie))
    part.pins.append(Pin("VSS", tie[0], tie[2], "Metal4"))
    _check_columns(name, stacks)
    return part

# =============================================================================
# rail_clamp.py : layout of the 3.3 V rail clamp with the rc_hold trigger
# =============================================================================

import argparse
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from agave_guard.layout import channel, clamp_parts, draw, esd_diodes, mos_array, rings
from agave_guard.sizing import clamp, pad_floor, primitives, rc_triggers

CELL = "rail_clamp"

# trigger MOS below the channel, left to right: name, device, size, d, g, s
MOS = (
    ("MPS",  "sg13_hv_pmos", "mp_set",   "fire",    "detect", "VDD"),
    ("MNS",  "sg13_hv_nmos", "mn_set",   "fire",    "detect", "VSS"),
    ("MNF",  "sg13_hv_nmos", "mn_fire",  "hold",    "fire",   "VSS"),
    ("MPH",  "sg13_hv_pmos", "mp_hold",  "n1",      "hold",   "VDD"),
    ("MP1",  "sg13_hv_pmos", "mp1",      "n1",      "detect", "VDD"),
    ("MN1",  "sg13_hv_nmos", "mn1",      "n1",      "detect", "n1_foot"),
    ("MN1H", "sg13_hv_nmos", "mn1_hold", "n1_foot", "hold",   "VSS"),
    ("MP2",  "sg13_hv_pmos", "mp2",      "n2",      "n1",     "VDD"),
    ("MN2",  "sg13_hv_nmos", "mn2",      "n2",      "n1",     "VSS"),
    ("MN3",  "sg13_hv_nmos", "mn3",      "gate",    "n2",     "VSS"),
    ("MP3",  "sg13_hv_pmos", "mp3",      "gate",    "n2",     "VDD"),
)

# cap_cmim above the channel: name, size, plus (top plate), minus
CAPS = (
    ("CD", "c_detect", "detect", "VSS"),
    ("CH", "c_hold",   "VDD",    "hold"),
    ("CC", "c_couple", "VDD",    "gate"),
)

# rppd strings in the bank, bottom rows first: name, size, first net, last net
STRINGS = (
    ("RS", "r_set",    "fire",   "VSS"),
    ("RG", "r_gate",   "gate",   "VSS"),
    ("RD", "r_detect", "VDD",    "detect"),
    ("RH", "r_hold",   "VDD",    "hold"),
)

TRACKS       = ("VSS", "n1_foot", "n1", "n2", "fire", "detect", "hold", "gate", "VDD")
RAIL_TRACK   = pad_floor.STACK_SIDE
PART_GAP     = 1.00     # ring to ring in a row
CHANNEL_GAP  = 0.60     # part edge to the channel
STRING_STEP  = 2.80     # left end of each string's rows, one terminal column pair apart
CAP_GAP      = 3.00     # cap to cap, over TM1.b 1.64
GATE_STUB    = 8.00     # MESD gate stub pitch along its gate bar
GATE_PAD_Y   = (0.18, 0.64)
GATE_VIA_Y   = (0.30, 0.59)
# MESD's half towers off the gap between the halves: the towers run the
# fingers' 50 um and the buses beyond them, so they keep TM2.bR's space
HALF_INSET   = round((pad_floor.TM2_WIDE_SPACE - primitives.HALF_GAP) / 2, 3)
PIN_SIDE     = 4.00
# MESD's fingers between substrate tie columns: a group of 38 spans 32 um,
# so no part of its N+ Activ lies 18 um or more from a tie (LU.b: 20 um)
TIE_FINGERS  = 38
WELL_JUMP    = 0.50     # Metal3 overlap of the well strip's jumper
REV_SHIFT    = 8.00     # D_REV's mirror axis right of the VSS tower
BANK_GAP     = 2.00
BUS_OVER_PIN = 0.50


@dataclass
class Placed:
    part:     clamp_parts.Part
    dx:       float
    dy:       float
    mirrored: bool = False      # about the y axis

    def box(self, box):
        x1, y1, x2, y2 = box
        if self.mirrored:
            x1, x2 = -x2, -x1
        return (round(x1 + self.dx, 3), round(y1 + self.dy, 3), round(x2 + self.dx, 3), round(y2 + self.dy, 3))

    @property
    def outline(self):
        return self.box(self.part.outline)


def _snap(value):
    return round(value / draw.GRID) * draw.GRID


# -----------------------------------------------------------------------------
# Parts
# -----------------------------------------------------------------------------

def mesd_array():
    size = rc_triggers.mesd()
    return primitives.MosArray(clamp.DEVICE, size.ng, round(size.w / size.ng, 3), size.l, clamp.peak_current())


def mesd_part(layout):
    """MESD in its substrate ring, with tie columns between its finger groups, gate stubs up from its gate bar."""
    cell = layout.create_cell(f"{CELL}_mesd")
    canvas = draw.Canvas(layout, cell)
    array = mesd_array()
    terminals, outline = mos_array.draw_device(canvas, array, tie_fingers=TIE_FINGERS)
    c = mos_array.RING_CLEARANCE
    ring = rings.draw_ring(canvas, (outline[0] - c, outline[1] - c, outline[2] + c, outline[3] + c), "p")
    edge = ring.outer[3]
    part = clamp_parts.Part("MESD", cell, ring.outer, boxes=dict(terminals))

    # gate stubs along the bar
    gx1, _, gx2, _ = terminals["G"]
    top = array.w
    count = max(1, int((gx2 - gx1) / GATE_STUB))
    half = primitives.STRAP_M1_W / 2
    for k in range(count):
        x = _snap(gx1 + (k + 0.5) * (gx2 - gx1) / count)
        canvas.rect("Metal1.drawing", x - half, top + GATE_PAD_Y[0], x + half, top + GATE_PAD_Y[1])
        draw.via_array(canvas, "Via1.drawing", x - half, top + GATE_VIA_Y[0], x + half, top + GATE_VIA_Y[1])
        w = clamp_parts.STUB_M2_W
        canvas.rect("Metal2.drawing", x - w / 2, top + GATE_VIA_Y[0], x + w / 2, edge)
        part.pins.append(clamp_parts.Pin("gate", x - w / 2, x + w / 2, "Metal2"))

    # ring stub at the left end of its top side
    x1, y1, _, y2 = ring.metal_box("top")
    sx = x1 + clamp_parts.RING_PIN_INSET
    draw.via_array(canvas, "Via1.drawing", sx, y1, sx + clamp_parts.STUB_M2_W, y2)
    canvas.rect("Metal2.drawing", sx, y1, sx + clamp_parts.STUB_M2_W, edge)
    part.pins.append(clamp_parts.Pin("VSS", sx, sx + clamp_parts.STUB_M2_W, "Metal2"))
    return part


def reverse_part(layout):
    """D_REV: one diodevss_4kv, cathode and n-well ring on VDD, anode on VSS."""
    cell = layout.create_cell(f"{CELL}_d_rev")
    canvas = draw.Canvas(layout, cell)
    array = primitives.EsdArray(rc_triggers.REVERSE_DIODE, 1, nets=(("VDD", "WELL"), ("PAD", "VDD")),
                                current_a=clamp.peak_current())
    drawn = esd_diodes.draw_array(canvas, array, labels=False, tie=True)
    (cathode,) = drawn.plan.tops["PAD"]
    (anode,) = drawn.plan.tops["VSS"]

    # n-well ring onto the cathode: its strip's Metal3 down to the cathode's sheet
    sx1, sy1, _, _ = drawn.strip
    canvas.rect("Metal3.drawing", sx1, cathode[3] - WELL_JUMP, cathode[2], sy1 + WELL_JUMP)
    return clamp_parts.Part("D_REV", cell, drawn.ring.outer,
                            boxes={"VDD": cathode, "VSS": anode, "WELL": drawn.strip})


def trigger_parts(layout):
    size = rc_triggers.RC_HOLD
    mos = [clamp_parts.mos_part(layout, f"{CELL}_{name.lower()}", device, getattr(size, attr),
                                {"d": d, "g": g, "s": s})
           for name, device, attr, d, g, s in MOS]
    caps = [clamp_parts.cap_part(layout, f"{CELL}_{name.lower()}", getattr(size, attr),
                                 {"plus": plus, "minus": minus})
            for name, attr, plus, minus in CAPS]
    strings = []
    for index, (name, attr, first, last) in enumerate(STRINGS):
        resistor = getattr(size, attr)
        strings.append(clamp_parts.String(name, resistor.w, resistor.l, resistor.count, (first, last),
                                          x=index * STRING_STEP))
    bank = clamp_parts.bank_part(layout, f"{CELL}_bank", strings)
    return mos, caps, bank


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

def _row(parts, x, y_edge, top_aligned):
    """Parts side by side from x, their top (or bottom) edges on y_edge."""
    placed = []
    for part in parts:
        x1, y1, x2, y2 = part.outline
        dy = y_edge - y2 if top_aligned else y_edge - y1
        placed.append(Placed(part, _snap(x - x1), _snap(dy)))
        x += x2 - x1 + PART_GAP
    return placed


def _stubs(placed, top_edge):
    found = []
    for item in placed:
        x1, y1, x2, y2 = item.outline
        for pin in item.part.pins:
            px1, _, px2, _ = item.box((pin.x1, 0.0, pin.x2, 0.0))
            found.append(channel.Stub(pin.net, px1, px2, pin.layer, y2 if top_edge else y1))
    return found


def _clear_x(stubs, x_range, width, layer="Metal4"):
    """The rightmost x of a tower of this width inside x_range that no stub of the layer crosses."""
    taken = sorted((stub.x1, stub.x2) for stub in stubs if stub.layer == layer)
    x = x_range[1] - width
    while x >= x_range[0]:
        if all(x + width + channel.TRACK_GAP <= a or x >= b + channel.TRACK_GAP for a, b in taken):
            return _snap(x)
        x -= 0.5
    raise ValueError(f"no room for a tower between x = {x_range[0]} and {x_range[1]}")


def _merged(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(draw.box(*box))
    return region.merged()


@dataclass
class Floorplan:
    """Every part placed, the channel, the MESD towers and the rail buses."""

    lower:   list
    upper:   list
    bank:    Placed
    mesd:    Placed
    rev:     Placed
    towers:  dict               # net: MESD half tower box
    channel: object = None
    buses:   dict = None        # net: [TopMetal2 boxes]
    pins:    dict = None        # net: TopMetal2 pin box


def _channel_height():
    widths = [RAIL_TRACK if net in ("VDD", "VSS") else channel.TRACK_WIDTH for net in TRACKS]
    return channel.TRACK_GAP + sum(width + channel.TRACK_GAP for width in widths)


def plan_layout(layout):
    """Draw the parts and place them around the channel."""
    mos, caps, bank = trigger_parts(layout)
    mesd = mesd_part(layout)
    rev = reverse_part(layout)

    # lower row: trigger MOS then MESD, top edges level at y = 0
    lower = _row(mos + [mesd], 0.0, 0.0, top_aligned=True)
    mesd = lower[-1]
    s_half = mesd.box(mesd.part.boxes["S"])
    d_half = mesd.box(mesd.part.boxes["D"])
    towers = {"VSS": (s_half[0], s_half[1], s_half[2] - HALF_INSET, s_half[3]),
              "VDD": (d_half[0] + HALF_INSET, d_half[1], d_half[2], d_half[3])}

    # upper line past the channel: D_REV mirrored over MESD, the caps in the room
    # left between the bank's stubs and D_REV, or beyond D_REV when they are large
    y_upper = _snap(CHANNEL_GAP + _channel_height() + CHANNEL_GAP)
    rev_placed = Placed(rev, _snap(towers["VSS"][2] + REV_SHIFT), _snap(y_upper - rev.outline[1]), mirrored=True)
    bank_dx = _snap(lower[0].outline[0] - bank.outline[0])
    blocked = [(pin.x1 + bank_dx - CAP_GAP, pin.x2 + bank_dx + CAP_GAP) for pin in bank.pins]
    blocked.append((rev_placed.outline[0] - CAP_GAP, rev_placed.outline[2] + CAP_GAP))
    x, upper = lower[0].outline[0], []
    for part in caps:
        width = part.outline[2] - part.outline[0]
        while any(x < b and x + width > a for a, b in blocked):
            x = min(b for a, b in blocked if x < b and x + width > a)
        upper.append(Placed(part, _snap(x - part.outline[0]), _snap(y_upper - part.outline[1])))
        x += width + CAP_GAP

    # bank above the tallest of them
    y_bank = max(item.outline[3] for item in upper + [rev_placed]) + BANK_GAP
    bank_placed = Placed(bank, bank_dx, _snap(y_bank - bank.outline[1]))
    return Floorplan(lower, upper, bank_placed, mesd, rev_placed, towers)


def _bus(pin, tower, toward_left):
    """A rail bus on TopMetal2: the tower, and a strip up to D_REV's pin on its own side."""
    px1, _, px2, py2 = pin
    if toward_left:
        strip = (px1 - BUS_OVER_PIN, tower[3] - HALF_INSET, tower[2], py2)
    else:
        strip = (tower[0], tower[3] - HALF_INSET, px2 + BUS_OVER_PIN, py2)
    return [tower, strip]


def _tower_pieces(found, net):
    """The Metal4 pieces of a MESD half, clipped to its tower."""
    tx1, _, tx2, _ = found.towers[net]
    half = found.mesd.box(found.mesd.part.boxes["S" if net == "VSS" else "D"])
    return [(max(x1, tx1), y1, min(x2, tx2), y2) for x1, y1, x2, y2 in mos_array.pieces(half)]


def draw_cell(layout, ports=True):
    """The top cell: parts, channel, MESD towers, rail buses and, with ports, the port pins."""
    found = plan_layout(layout)
    top = layout.create_cell(CELL)
    canvas = draw.Canvas(layout, top)
    for item in found.lower + found.upper + [found.bank, found.rev]:
        mirror = 2 if item.mirrored else 0
        trans = db.Trans(mirror, item.mirrored, db.Vector(draw.um(item.dx), draw.um(item.dy)))
        top.insert(db.CellInstArray(item.part.cell.cell_index(), trans))

    # MESD half towers, piece by piece
    for net in found.towers:
        for piece in _tower_pieces(found, net):
            channel.tower(canvas, piece, "Metal4", "TopMetal2")

    # channel, with the rail towers on the VSS and VDD tracks under their buses
    stubs = _stubs(found.lower, top_edge=True) + _stubs(found.upper + [found.bank], top_edge=False)
    rev = found.rev
    pins = {net: rev.box(rev.part.boxes[net]) for net in ("VDD", "VSS")}
    found.buses = {"VSS": _bus(pins["VSS"], found.towers["VSS"], toward_left=True),
                   "VDD": _bus(pins["VDD"], found.towers["VDD"], toward_left=False)}
    rail = {}
    for net, (_, strip) in found.buses.items():
        x = _clear_x(stubs, (strip[0] + BUS_OVER_PIN, strip[2] - BUS_OVER_PIN), RAIL_TRACK)
        rail[net] = (x, x + RAIL_TRACK)
    widths = {"VDD": RAIL_TRACK, "VSS": RAIL_TRACK}
    found.channel = channel.route(canvas, stubs, CHANNEL_GAP, TRACKS, widths=widths, reach=rail)
    for net, (x1, x2) in rail.items():
        _, y1, _, y2 = found.channel.tracks[net]
        channel.tower(canvas, (x1, y1, x2, y2), "Metal3", "TopMetal2")

    # rail buses up to D_REV's pins, TopVia2 where they cross their own pin
    for net, boxes in found.buses.items():
        region = _merged(boxes)
        tower = found.towers[net]
        foot = (tower[0], tower[1], tower[2], tower[1] + PIN_SIDE)
        region -= db.Region(draw.box(*tower))
        region += _merged(_tower_pieces(found, net) + [foot])
        canvas.cell.shapes(canvas.index("TopMetal2.drawing")).insert(region)
        inside = (region & db.Region(draw.box(*pins[net]))).sized(-draw.um(pad_floor.TV2_ENCLOSURE))
        vias = esd_diodes.lattice(inside, pad_floor.TV2_SIZE, (pad_floor.TV2_SIZE + pad_floor.TV2_SPACE,) * 2,
                                  search=False)
        if vias.is_empty():
            raise ValueError(f"no TopVia2 joins the {net} bus to D_REV")
        canvas.cell.shapes(canvas.index("TopVia2.drawing")).insert(vias)

    # ports at the foot of each bus
    found.pins = {}
    for net, tower in found.towers.items():
        x1, y1, x2, _ = tower
        box = (x1, y1, x2, y1 + PIN_SIDE)
        if ports:
            canvas.label(net, (x1 + x2) / 2, y1 + PIN_SIDE / 2, *box, metal="TopMetal2")
        found.pins[net] = box
    return top, found


def write(folder):
    layout = draw.new_layout()
    draw_cell(layout)
    return draw.write_gds(layout, Path(folder) / f"{CELL}.gds")


def main():
    parser = argparse.ArgumentParser(description="write the rail_clamp layout")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    print(write(args.out))


if __name__ == "__main__":
    main()

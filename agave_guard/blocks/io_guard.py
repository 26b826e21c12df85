# =============================================================================
# io_guard.py : input cell and rail clamp placed together
# =============================================================================

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from agave_guard.blocks import pad_guard, rail_clamp
from agave_guard.layout import draw, esd_diodes
from agave_guard.sizing import clamp, io_floor, pad_floor

CELL = "io_guard"
TM1, TM2 = "TopMetal1", "TopMetal2"


@dataclass
class Floorplan:
    """Both blocks placed, the joins of VDD and VSS, and the port pins."""

    pad:    object                                  # pad_guard's floorplan
    rail:   object                                  # rail_clamp's floorplan
    shift:  tuple                                   # um, the mirrored input cell's offset
    pad_outline:  tuple = ()                        # um, the input cell in the top frame
    tm2:    dict = field(default_factory=dict)      # net: [boxes]
    tm1:    dict = field(default_factory=dict)      # net: [boxes]
    pins:   dict = field(default_factory=dict)      # net: box on TopMetal2
    joins:  list = field(default_factory=list)      # pad_floor.Strap, hand figures
    landed: dict = field(default_factory=dict)      # the input cell's straps as they land on the joins
    tv2:    dict = field(default_factory=dict)      # net: TopVia2 count


def _snap(value):
    return round(round(value / draw.DBU) * draw.DBU, 3)


def _width(box):
    return round(box[2] - box[0], 3)


def _height(box):
    return round(box[3] - box[1], 3)


def mirrored(box, shift):
    """A box of the input cell in the top frame: mirrored about y = 0, then shifted."""
    x1, y1, x2, y2 = box
    dx, dy = shift
    return (round(x1 + dx, 3), round(-y2 + dy, 3), round(x2 + dx, 3), round(-y1 + dy, 3))


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

def _placement(pad_top, pad_found, rail_top, rail_found):
    """The input cell under the clamp, mirrored so that its VSS bus faces MESD's VSS half."""
    pad_box, rail_box = pad_top.dbbox(), rail_top.dbbox()
    dx = rail_found.towers["VSS"][2] - pad_found.pins["VSS"][2]
    dy = rail_box.bottom - io_floor.BLOCK_GAP + pad_box.bottom
    return (_snap(dx), _snap(dy))


def _spread(boxes, space=pad_floor.TM2_WIDE_SPACE):
    """Risers side by side, each pair's facing edges drawn back until they stand space apart.

    The risers run from the input cell's buses to the towers, near TM2.bR's
    run, so they keep its space rather than the towers' piece gap.
    """
    found = [list(box) for box in sorted(boxes)]
    for a, b in zip(found, found[1:]):
        short = space - (b[0] - a[2])
        if short > 1e-9:
            half = math.ceil(round(short / 2 / draw.GRID, 6)) * draw.GRID
            a[2], b[0] = round(a[2] - half, 3), round(b[0] + half, 3)
    return [tuple(box) for box in found]


def _stacked(boxes):
    return tuple((layer, _width(box)) for layer in (TM2, TM1) for box in boxes)


def _joins(found):
    """VSS straight up into MESD's VSS half; VDD past the input cell's edge, then up into the VDD half."""
    pad_found, rail_found, shift = found.pad, found.rail, found.shift
    pad_top, pad_right = found.pad_outline[3], found.pad_outline[2]
    overlap = io_floor.JOIN_OVERLAP

    # VSS: one riser over each of the VSS tower's pieces, clipped to the input cell's VSS bus
    vss_bus = mirrored(pad_found.pins["VSS"], shift)
    bus_left = min(mirrored(box, shift)[0] for box in pad_found.tm2["VSS"])
    vss_tower = rail_found.towers["VSS"]
    vss = [(max(x1, bus_left), vss_bus[1], x2, vss_tower[1] + overlap)
           for x1, _, x2, _ in rail_clamp._tower_pieces(rail_found, "VSS")]
    vss = [box for box in _spread(vss) if _width(box) >= pad_floor.TM2_WIDTH]
    if not vss or max(box[2] for box in vss) > vss_bus[2] + 1e-6:
        raise ValueError("the VSS risers find no room over the input cell's VSS bus")

    # VDD: the bus carried past the input cell, then one riser over each piece
    vdd_bus = mirrored(pad_found.pins["VDD"], shift)
    vdd_tower = rail_found.towers["VDD"]
    pieces = rail_clamp._tower_pieces(rail_found, "VDD")
    if pieces[0][0] - vss_bus[2] < io_floor.RISER_GAP - 1e-6:
        raise ValueError("the VDD risers come nearer than TM2.b to the VSS risers")
    extension = (vdd_bus[2] - overlap, vdd_bus[1], vdd_tower[2], vdd_bus[3])
    vdd = _spread([(x1, vdd_bus[1], x2, vdd_tower[1] + overlap) for x1, _, x2, _ in pieces])
    found.tm2 = {"VSS": vss, "VDD": [extension] + vdd}

    # TopMetal1 under the risers, clear of the input cell and the towers' vias
    clear = pad_top + pad_floor.TM1_SPACE
    if vdd[0][0] < pad_right + pad_floor.TM1_SPACE - 1e-6:
        raise ValueError("the VDD risers' TopMetal1 comes nearer than TM1.b to the input cell")
    found.tm1 = {"VSS": [(x1, clear, x2, y2) for x1, _, x2, y2 in vss], "VDD": list(vdd)}

    # hand figures at the full HBM current
    total = clamp.peak_current()
    vss_plain = pad_floor.Run(round(clear - (vss_bus[1] + vss_bus[3]) / 2, 3),
                              tuple((TM2, _width(box)) for box in vss), total, 0.0)
    vss_stack = pad_floor.Run(round(vss_tower[1] - clear, 3), _stacked(vss), total, 0.0)
    along = pad_floor.Run(round((vdd[0][0] + vdd[-1][2]) / 2 - (vdd_bus[0] + vdd_bus[2]) / 2, 3),
                          ((TM2, _height(extension)),), total, 0.0)
    rise = pad_floor.Run(round(vdd_tower[1] - (vdd_bus[1] + vdd_bus[3]) / 2, 3), _stacked(vdd), total, 0.0)
    found.joins = [pad_floor.Strap("VSS_JOIN", "VSS", total, (vss_plain, vss_stack)),
                   pad_floor.Strap("VDD_JOIN", "VDD", total, (along, rise))]
    io_floor.check_joins(found.joins)
    found.landed = {"VSS": _landed_vss(found, vss, total)}


def _landed_vss(found, risers, total):
    """The input cell's VSS strap as the risers take it: D_P2's band, fed evenly, drained under the risers.

    Current from the band left of the risers runs along the band to them and
    leaves evenly under them, and current from the band under them rises
    straight up, so the strap is a run fed evenly up to the risers and one
    drained evenly across them.
    """
    row = found.pad.d_p2
    band = mirrored(row.pin("VSS"), found.shift)
    bus = max((mirrored(box, found.shift) for box in found.pad.tm2["VSS"]
               if box[0] <= row.pin("VSS")[0] + 1e-6 and box[2] >= row.pin("VSS")[2] - 1e-6), key=_height)
    left, right = min(box[0] for box in risers), max(box[2] for box in risers)
    span = _width(band)
    before = max(0.0, min(left, band[2]) - band[0])
    across = max(0.0, min(right, band[2]) - max(left, band[0]))
    if span <= 0 or across <= 0:
        raise ValueError("the VSS risers land on no part of D_P2's band")
    widths = ((TM1, _height(band)), (TM2, _height(bus)))
    share = total * before / span
    return pad_floor.Strap("VSS", "VSS", total, (pad_floor.Run(round(before, 3), widths, 0.0, share),
                                                 pad_floor.Run(round(across, 3), widths, 0.0, share)))


def plan_layout(layout, version=pad_guard.VERSION):
    """Draw both blocks without their port labels and place them; returns the floorplan."""
    pad_top, pad_found = pad_guard.draw_cell(layout, version, ports=False)
    rail_top, rail_found = rail_clamp.draw_cell(layout, ports=False)
    shift = _placement(pad_top, pad_found, rail_top, rail_found)
    box = pad_top.dbbox()
    found = Floorplan(pad_found, rail_found, shift, mirrored((box.left, box.bottom, box.right, box.top), shift))
    _joins(found)

    # PAD at the input cell's pin, the rails at the clamp's
    found.pins = {"PAD": mirrored(pad_found.pins["PAD"], found.shift),
                  "VDD": rail_found.pins["VDD"], "VSS": rail_found.pins["VSS"]}
    return found


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def _merged(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(draw.box(*box))
    return region.merged()


def draw_cell(layout, version=pad_guard.VERSION):
    """The top cell: both blocks, the joins on TopMetal2 over TopMetal1, and the port pins."""
    found = plan_layout(layout, version)
    pad_cell, rail_cell = layout.cell(pad_guard.CELL), layout.cell(rail_clamp.CELL)
    top = layout.create_cell(CELL)
    canvas = draw.Canvas(layout, top)
    dx, dy = found.shift
    top.insert(db.CellInstArray(pad_cell.cell_index(), db.Trans(0, True, db.Vector(draw.um(dx), draw.um(dy)))))
    top.insert(db.CellInstArray(rail_cell.cell_index(), db.Trans(0, False, db.Vector(0, 0))))

    # joins, with TopVia2 where both metals lie and below the towers' own vias
    for net in ("VSS", "VDD"):
        tm2, tm1 = _merged(found.tm2[net]), _merged(found.tm1[net])
        canvas.cell.shapes(canvas.index("TopMetal2.drawing")).insert(tm2)
        canvas.cell.shapes(canvas.index("TopMetal1.drawing")).insert(tm1)
        tower_y = found.rail.towers[net][1] - pad_floor.TV2_SPACE
        below = db.Region(draw.box(-1e4, -1e4, 1e4, tower_y))
        inside = (tm2 & tm1 & below).sized(-draw.um(pad_floor.TV2_ENCLOSURE))
        vias = esd_diodes.lattice(inside, pad_floor.TV2_SIZE, (pad_floor.TV2_SIZE + pad_floor.TV2_SPACE,) * 2,
                                  search=False)
        if vias.is_empty():
            raise ValueError(f"no TopVia2 joins the {net} risers' metals")
        canvas.cell.shapes(canvas.index("TopVia2.drawing")).insert(vias)
        found.tv2[net] = vias.count()

    for net, box in found.pins.items():
        x1, y1, x2, y2 = box
        canvas.label(net, (x1 + x2) / 2, (y1 + y2) / 2, x1, y1, x2, y2, metal="TopMetal2")
    return top, found


def write(folder, version=pad_guard.VERSION):
    layout = draw.new_layout()
    draw_cell(layout, version)
    return draw.write_gds(layout, Path(folder) / f"{CELL}.gds")


def main():
    parser = argparse.ArgumentParser(description="write the io_guard layout")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    print(write(args.out))


if __name__ == "__main__":
    main()

# =============================================================================
# esd_isolated.py : diodevss_4kv over nBuLay, the D_N2 probe
# =============================================================================

import argparse
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from agave_guard import kit
from agave_guard.layout import draw, esd_diodes, rings

CELL   = "dn2_probe"
DEVICE = "diodevss_4kv"

# Design rules of the isolation (SG13G2 layout rules)
NBULAY_INSET    = 0.00    # nBuLay edge to the n-well ring's outer edge
NMOSI_B         = 1.24    # nmosi.b, nBuLay enclosure of iso-PWell Activ
NMOSI_C         = 0.39    # nmosi.c, NWell space to iso-PWell Activ
NMOSI_D         = 0.62    # nmosi.d, NWell and nBuLay ring width
NBL_F           = 0.50    # NBL.f, nBuLay to unrelated P+ Activ
RING_CLEARANCE  = esd_diodes.RING_CLEARANCE    # outline and combs to the substrate ring's Activ


class IsolationError(ValueError):
    pass


# -----------------------------------------------------------------------------
# The PCell's well
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Well:
    """The n-well ring of a diodevss PCell and what it holds, in um of its frame."""

    outer:  tuple    # n-well outline, the drawn isolbox
    hole:   tuple    # the p-well inside the ring
    active: tuple    # Activ inside the hole, the iso-PWell Activ once over nBuLay

    @property
    def width(self):
        return round(self.outer[2] - self.outer[0], 3)

    @property
    def length(self):
        return round(self.outer[3] - self.outer[1], 3)

    @property
    def ring(self):
        return round(min(self.hole[0] - self.outer[0], self.hole[1] - self.outer[1],
                         self.outer[2] - self.hole[2], self.outer[3] - self.hole[3]), 3)


def _um_box(box):
    return tuple(round(value * draw.DBU, 3) for value in (box.left, box.bottom, box.right, box.top))


def read_well(layout, cell):
    """The single n-well ring of the PCell, its hole and the Activ inside the hole."""
    wells = list(db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("NWell.drawing")))).merged().each())
    if len(wells) != 1 or wells[0].holes() != 1:
        raise IsolationError(f"{cell.name}: expected one n-well ring, found {len(wells)} n-well polygons")
    hole = db.Polygon(list(wells[0].each_point_hole(0)))
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Activ.drawing")))).merged()
    inside = activ & db.Region(hole).sized(-1)
    if inside.is_empty():
        raise IsolationError(f"{cell.name}: no Activ inside the n-well ring")
    return Well(_um_box(wells[0].bbox()), _um_box(hole.bbox()), _um_box(inside.bbox()))


def nbulay_box(well):
    x1, y1, x2, y2 = well.outer
    d = NBULAY_INSET
    return (x1 + d, y1 + d, x2 - d, y2 - d)


def check_isolation(well, nbulay, ring_inner):
    """The nmosi and NBL rules that the placement sets; raises on the first one missed."""
    ax1, ay1, ax2, ay2 = well.active
    bx1, by1, bx2, by2 = nbulay
    hx1, hy1, hx2, hy2 = well.hole
    enclosure = min(ax1 - bx1, ay1 - by1, bx2 - ax2, by2 - ay2)
    overlap = min(hx1 - bx1, hy1 - by1, bx2 - hx2, by2 - hy2)
    space = min(ax1 - hx1, ay1 - hy1, hx2 - ax2, hy2 - ay2)
    rx1, ry1, rx2, ry2 = ring_inner
    clearance = min(bx1 - rx1, by1 - ry1, rx2 - bx2, ry2 - by2)
    found = {
        "nmosi.b": (enclosure, NMOSI_B),
        "nmosi.c": (space, NMOSI_C),
        "nmosi.d": (overlap, NMOSI_D),
        "NBL.f":   (clearance, NBL_F),
    }
    for rule, (value, least) in found.items():
        if value < least - 1e-9:
            raise IsolationError(f"{rule}: {value:.3f} um drawn, {least:.2f} um needed")
    return found


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def _pin_label(canvas, text, region, metal):
    x1, y1, x2, y2 = _um_box(region.bbox())
    canvas.label(text, (x1 + x2) / 2, (y1 + y2) / 2, x1, y1, x2, y2, metal=metal)


def build(layout, name=CELL):
    """The PCell over nBuLay, its ring on VDD, the p-well on Y, PAD on the n+ comb, and a substrate ring."""
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell)
    device_cell = esd_diodes.pcell(layout, DEVICE)
    device = esd_diodes.read_device(layout, device_cell)
    well = read_well(layout, device_cell)
    canvas.place(device_cell, 0.0, 0.0)

    # isolation under the ring and the p-well
    nbulay = nbulay_box(well)
    canvas.rect("nBuLay.drawing", *nbulay)

    # substrate ring around the outline and the Metal2 combs
    c = RING_CLEARANCE
    inner = (min(device.left, 0.0) - c, -c, max(device.right, device.width) + c, device.height + c)
    check_isolation(well, nbulay, inner)

    # The ring is left unlabelled. The kit's LVS deck drops a net that reaches
    # no device, and idiodevss_4kv has no substrate terminal, so a VSS port
    # would be lost and fail LVS. In pad_guard VSS reaches D_P2.
    rings.draw_ring(canvas, inner, "p")

    # ports: n+ comb, p+ comb and the ring's top edge
    pins = sorted(db.Region(device_cell.begin_shapes_rec(canvas.index("Metal2.pin"))).merged().each(),
                  key=lambda polygon: polygon.bbox().left)
    _pin_label(canvas, "PAD", db.Region(pins[0]), "Metal2")
    _pin_label(canvas, "Y", db.Region(pins[-1]), "Metal2")
    _pin_label(canvas, "VDD", db.Region(device_cell.begin_shapes_rec(canvas.index("Metal1.pin"))), "Metal1")
    return cell


def isolbox_size():
    """Drawn isolbox width, length and ring width in um, read from the PCell."""
    layout = draw.new_layout()
    well = read_well(layout, esd_diodes.pcell(layout, DEVICE))
    return well.width, well.length, well.ring


def write(folder):
    layout = draw.new_layout()
    build(layout)
    return draw.write_gds(layout, Path(folder) / f"{CELL}.gds")


def main():
    parser = argparse.ArgumentParser(description="write the D_N2 probe GDS")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    print(write(args.out))


if __name__ == "__main__":
    main()

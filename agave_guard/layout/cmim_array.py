# =============================================================================
# cmim_array.py : common-centroid cap_cmim unit arrays
# =============================================================================

import argparse
from dataclasses import dataclass

import klayout.db as db

from agave_guard import kit
from agave_guard.layout import draw, rings
from agave_guard.sizing import primitives

# Design rules used by the own wiring (SG13G2 layout rules)
ISLAND_OVER_MIM  = 0.60    # MIM.c, drawn by the PCell
UNIT_GAP         = 0.60    # Metal5 space between unit islands, Mn.f for islands over 10 um
VIA_SIZE         = 0.19    # Vn.a
TRACK_WIDTH      = 0.50    # Metal4 group track under a column
BUS_WIDTH        = 0.80    # Metal3 group bus below the array
BUS_SPACE        = 1.00
BUS_CLEARANCE    = 1.50    # array edge to the first bus
TAB_WIDTH        = 1.00    # Metal5 from the dummy frame to the ring
PAD_LENGTH       = 0.50    # via stack pads on the ring's Metal1
RING_CLEARANCE   = 1.00    # anything drawn to the ring's Activ
PIN_SIZE         = 2.00    # pin box on the shared plate

STACK = [("Via4", "Metal4"), ("Via3", "Metal3"), ("Via2", "Metal2"), ("Via1", "Metal1")]


# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    """One placed unit: its MIM box in um and its group, or None for a dummy."""

    row: int
    column: int
    box: tuple
    group: str = None

    @property
    def centre(self):
        x1, y1, x2, y2 = self.box
        return (x1 + x2) / 2, (y1 + y2) / 2


def pitch(array):
    return array.w + 2 * ISLAND_OVER_MIM + UNIT_GAP, array.l + 2 * ISLAND_OVER_MIM + UNIT_GAP


def units(array):
    """Every unit of the array, dummies included, row 0 of the pattern on top."""
    ring = 1 if array.dummies else 0
    rows, columns = array.rows + 2 * ring, array.columns + 2 * ring
    px, py = pitch(array)
    placed = []
    for row in range(rows):
        for column in range(columns):
            x, y = column * px, (rows - 1 - row) * py
            inside = ring <= row < rows - ring and ring <= column < columns - ring
            group = array.pattern[row - ring][column - ring] if inside else None
            placed.append(Unit(row, column, (x, y, x + array.w, y + array.l), group))
    return placed


def centre(array):
    """Centre of the array's MIM, dummies included, in um."""
    boxes = [unit.box for unit in units(array)]
    x = (min(b[0] for b in boxes) + max(b[2] for b in boxes)) / 2
    y = (min(b[1] for b in boxes) + max(b[3] for b in boxes)) / 2
    return x, y


def track_x(array, unit, group):
    """Centre of a group's Metal4 track under a unit's column."""
    index = array.groups.index(group)
    x = unit.box[0] + array.w * (index + 1) / (len(array.groups) + 1)
    return round(x / draw.GRID) * draw.GRID


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def _via(canvas, layer, x, y):
    h = VIA_SIZE / 2
    canvas.rect(f"{layer}.drawing", x - h, y - h, x + h, y + h)


def _tracks_and_buses(canvas, array, placed, bottom):
    """Group tracks down every column to one Metal3 bus per group; returns the bus boxes."""
    active = [unit for unit in placed if unit.group]
    bus_top = [bottom - BUS_CLEARANCE - k * (BUS_WIDTH + BUS_SPACE) for k in range(len(array.groups))]
    track_end = bus_top[-1] - BUS_WIDTH

    # a via from every unit's plate down to its group's track
    for unit in active:
        _via(canvas, "Via4", track_x(array, unit, unit.group), unit.centre[1])

    # the tracks of one column end together under its top active unit
    h = TRACK_WIDTH / 2
    xs = []
    for column in sorted({unit.column for unit in active}):
        in_column = [unit for unit in active if unit.column == column]
        top = max(unit.centre[1] for unit in in_column) + h
        for group in sorted({unit.group for unit in in_column}):
            x = track_x(array, in_column[0], group)
            canvas.rect("Metal4.drawing", x - h, track_end, x + h, top)
            _via(canvas, "Via3", x, bus_top[array.groups.index(group)] - BUS_WIDTH / 2)
            xs.append(x)

    # buses of equal length
    x1, x2 = min(xs) - BUS_WIDTH / 2, max(xs) + BUS_WIDTH / 2
    buses = {}
    for group, top in zip(array.groups, bus_top):
        buses[group] = (x1, top - BUS_WIDTH, x2, top)
        canvas.rect("Metal3.drawing", *buses[group])
    return buses


def _dummy_frame(canvas, placed, sheet):
    """Metal5 joining the dummies' bottom plates into one frame."""
    active = [unit.box for unit in placed if unit.group]
    g = ISLAND_OVER_MIM + UNIT_GAP
    ix1 = min(b[0] for b in active) - g
    iy1 = min(b[1] for b in active) - g
    ix2 = max(b[2] for b in active) + g
    iy2 = max(b[3] for b in active) + g
    ox1, oy1, ox2, oy2 = sheet
    for side in ((ox1, oy1, ox2, iy1), (ox1, iy2, ox2, oy2), (ox1, iy1, ix1, iy2), (ix2, iy1, ox2, iy2)):
        canvas.rect("Metal5.drawing", *side)


def _substrate_tab(canvas, ring, x, y_from):
    """Metal5 tab from the dummy frame onto the ring's top side, and a via stack down to its Metal1."""
    _, ry1, _, ry2 = ring.metal_box("top")
    canvas.rect("Metal5.drawing", x - TAB_WIDTH / 2, y_from, x + TAB_WIDTH / 2, ry2)
    y = (ry1 + ry2) / 2
    for via, metal in STACK:
        _via(canvas, via, x, y)
        if metal != "Metal1":
            canvas.rect(f"{metal}.drawing", x - PAD_LENGTH / 2, ry1, x + PAD_LENGTH / 2, ry2)


def build(layout, name, array):
    """A gallery cell: the units, the shared plate, group tracks and buses, and the substrate ring."""
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell)
    library = kit.load_pcells()
    device = layout.create_cell("cmim", library.name(), {"w": f"{array.w}u", "l": f"{array.l}u"})
    if device is None:
        raise RuntimeError("SG13_dev did not draw cmim")

    placed = units(array)
    for unit in placed:
        canvas.place(device, unit.box[0], unit.box[1])

    # shared top plate over every unit and gap
    e = ISLAND_OVER_MIM
    sheet = (min(u.box[0] for u in placed) - e, min(u.box[1] for u in placed) - e,
             max(u.box[2] for u in placed) + e, max(u.box[3] for u in placed) + e)
    canvas.rect("TopMetal1.drawing", *sheet)

    buses = _tracks_and_buses(canvas, array, placed, sheet[1])
    if array.dummies:
        _dummy_frame(canvas, placed, sheet)

    # ring around everything, the substrate tab reaching its top side
    c = RING_CLEARANCE
    bus_bottom = min(box[1] for box in buses.values())
    inner = (min(sheet[0], *(b[0] for b in buses.values())) - c, bus_bottom - c,
             max(sheet[2], *(b[2] for b in buses.values())) + c, sheet[3] + c)
    ring = rings.draw_ring(canvas, inner, "p", label="SUB")
    if array.dummies:
        _substrate_tab(canvas, ring, (sheet[0] + sheet[2]) / 2, sheet[3])

    # labels
    cx, cy = centre(array)
    h = PIN_SIZE / 2
    canvas.label("T", cx, cy, cx - h, cy - h, cx + h, cy + h, metal="TopMetal1")
    for group, (x1, y1, x2, y2) in buses.items():
        canvas.label(group, x1 + BUS_WIDTH / 2, (y1 + y2) / 2, x1, y1, x1 + BUS_WIDTH, y2, metal="Metal3")
    return cell


# -----------------------------------------------------------------------------
# Drawn groups
# -----------------------------------------------------------------------------

def _merged(layout, top, layer_name):
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(layer_name)))).merged()


def drawn_groups(layout, top):
    """MIM centres in um of each group, traced from its Metal3 label through bus, track and plate."""
    metal3, via3, metal4, via4, metal5, mim = (_merged(layout, top, name) for name in (
        "Metal3.drawing", "Via3.drawing", "Metal4.drawing", "Via4.drawing", "Metal5.drawing", "MIM.drawing"))
    found = {}
    for shape in top.shapes(layout.layer(*kit.layer("Metal3.text"))).each():
        if not shape.is_text():
            continue
        point = db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
        plates = metal5.interacting(via4.interacting(metal4.interacting(via3.interacting(metal3.interacting(point)))))
        centres = [polygon.bbox().center() for polygon in mim.interacting(plates).each()]
        found[shape.text_string] = [(c.x * layout.dbu, c.y * layout.dbu) for c in centres]
    return found


def centroid(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def gradient_error_pct(first, other, gradient_pct_mm=1.0):
    """Ratio error of two groups, given their centroids' offsets from the array centre in um,
    under a linear capacitance gradient along the line that joins them."""
    dx, dy = other[0] - first[0], other[1] - first[1]
    distance = (dx * dx + dy * dy) ** 0.5
    if distance == 0:
        return 0.0
    g = gradient_pct_mm / 100 / 1000
    along_first = (first[0] * dx + first[1] * dy) / distance
    along_other = (other[0] * dx + other[1] * dy) / distance
    return 100 * ((1 + g * along_other) / (1 + g * along_first) - 1)


def main():
    parser = argparse.ArgumentParser(description="group centroids of the drawn cap_cmim arrays")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    for name in args.cells or list(primitives.CMIM_ARRAYS):
        array = primitives.CMIM_ARRAYS[name]
        layout = draw.new_layout()
        top = build(layout, name, array)
        cx, cy = centre(array)
        groups = drawn_groups(layout, top)
        offsets = {}
        for group in array.groups:
            x, y = centroid(groups[group])
            offsets[group] = (x - cx, y - cy)
            print(f"{name} {group}: {len(groups[group])} units, centroid offset "
                  f"({1000 * offsets[group][0]:.1f}, {1000 * offsets[group][1]:.1f}) nm")
        first = array.groups[0]
        for group in array.groups[1:]:
            error = gradient_error_pct(offsets[first], offsets[group])
            print(f"{name} {group}/{first}: ratio error {error:.5f} % under a 1 %/mm gradient")


if __name__ == "__main__":
    main()

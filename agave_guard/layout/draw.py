# =============================================================================
# draw.py : shape, contact and label helpers in micrometres
# =============================================================================

import math
from pathlib import Path

import klayout.db as db

from agave_guard import kit
from agave_guard.sizing import primitives

DBU  = 0.001
GRID = 0.005

# Design rules used by the own wiring (SG13G2 layout rules)
CONT_SIZE         = 0.16    # Cnt.a
CONT_SPACE        = 0.18    # Cnt.b
ACTIV_OVER_CONT   = 0.07    # Cnt.c
METAL1_OVER_CONT  = 0.05    # M1.c1, kept on every side
PSD_OVER_ACTIV    = 0.10    # pSD.c1 is 0.03
NWELL_OVER_NTAP   = 0.24    # NW.c1


def um(value):
    """Database units of a length in um, on the kit's 5 nm grid."""
    return int(round(value / GRID)) * int(round(GRID / DBU))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def new_layout(name=None):
    """An empty layout in the kit's units, with a top cell when a name is given."""
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return (layout, layout.create_cell(name)) if name else layout


def write_gds(layout, path):
    """Write a layout with its PCell variants as plain cells, so that other tools read the file alone."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


class Canvas:
    """A cell being drawn, with kit layers looked up by name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._layers = {}

    def index(self, layer_name):
        if layer_name not in self._layers:
            number, datatype = kit.layer(layer_name)
            self._layers[layer_name] = self.layout.layer(number, datatype)
        return self._layers[layer_name]

    def rect(self, layer_name, x1, y1, x2, y2):
        self.cell.shapes(self.index(layer_name)).insert(box(x1, y1, x2, y2))

    def region(self, layer_name):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer_name)))

    def label(self, text, x, y, x1, y1, x2, y2, metal="Metal1"):
        """Port label: text plus a pin shape over the given box, on one metal."""
        self.cell.shapes(self.index(f"{metal}.text")).insert(db.Text(text, db.Trans(db.Vector(um(x), um(y)))))
        self.rect(f"{metal}.pin", x1, y1, x2, y2)

    def place(self, child, x, y, rotate=0):
        trans = db.Trans(rotate, False, db.Vector(um(x), um(y)))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


# -----------------------------------------------------------------------------
# Contact rows
# -----------------------------------------------------------------------------

def contact_count(length):
    """Contacts that fit in a row of the given length, with Activ enclosure."""
    usable = length - 2 * ACTIV_OVER_CONT
    if usable < CONT_SIZE - 1e-9:
        return 0
    return 1 + int(math.floor((usable - CONT_SIZE) / (CONT_SIZE + CONT_SPACE) + 1e-9))


def contact_row(canvas, x1, y1, x2, y2):
    """Fill a box with a centred array of contacts."""
    columns = contact_count(x2 - x1)
    rows = contact_count(y2 - y1)
    if columns == 0 or rows == 0:
        raise ValueError(f"no contact fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    pitch = CONT_SIZE + CONT_SPACE
    x0 = (x1 + x2 - (columns * pitch - CONT_SPACE)) / 2
    y0 = (y1 + y2 - (rows * pitch - CONT_SPACE)) / 2
    x0 = round(x0 / 0.005) * 0.005
    y0 = round(y0 / 0.005) * 0.005
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * pitch
            y = y0 + j * pitch
            canvas.rect("Cont.drawing", x, y, x + CONT_SIZE, y + CONT_SIZE)


# -----------------------------------------------------------------------------
# Via arrays
# -----------------------------------------------------------------------------

def via_array(canvas, layer_name, x1, y1, x2, y2):
    """Vias filling a box with the metal enclosure on every side; returns their count."""
    size = primitives.VIA_SIZE
    columns, rows, space = primitives.via_grid(x2 - x1, y2 - y1)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer_name} fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    pitch = size + space
    gx = round(((x1 + x2) - (columns * pitch - space)) / 2 / GRID) * GRID
    gy = round(((y1 + y2) - (rows * pitch - space)) / 2 / GRID) * GRID
    for i in range(columns):
        for j in range(rows):
            canvas.rect(layer_name, gx + i * pitch, gy + j * pitch, gx + i * pitch + size, gy + j * pitch + size)
    return columns * rows

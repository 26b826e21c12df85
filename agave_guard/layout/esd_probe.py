# =============================================================================
# esd_probe.py : one bare kit ESD PCell with port labels
# =============================================================================

from pathlib import Path

import klayout.db as db

from agave_guard import kit
from agave_guard.layout import draw

ROLES = ("VDD", "PAD", "VSS")


def comb_role(model):
    return "VDD" if model.startswith("diodevdd") else "VSS"


def ring_role(model):
    return "VSS" if model.startswith("diodevdd") else "VDD"


def write(model, folder):
    """GDS and schematic of probe_MODEL: the PCell, PAD and comb on Metal2, the ring on Metal1."""
    library = kit.load_pcells()
    layout = db.Layout()
    layout.dbu = draw.DBU
    name = f"probe_{model}"
    top = layout.create_cell(name)
    device = layout.create_cell("esd", library.name(), {"model": model})
    if device is None:
        raise ValueError(f"SG13_dev did not draw esd {model}")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    canvas = draw.Canvas(layout, top)

    # the kit's own pin shapes: two Metal2 combs and the Metal1 ring
    def pins(layer_name):
        shapes = device.shapes(canvas.index(layer_name))
        return sorted((shape.bbox() for shape in shapes.each()), key=lambda box: box.left)

    combs, ring = pins("Metal2.pin"), pins("Metal1.pin")
    if len(combs) != 2 or len(ring) != 1:
        raise ValueError(f"esd {model} drew {len(combs)} Metal2 and {len(ring)} Metal1 pins, expected 2 and 1")
    for role, box, metal in (("PAD", combs[0], "Metal2"), (comb_role(model), combs[1], "Metal2"),
                             (ring_role(model), ring[0], "Metal1")):
        um = [value * draw.DBU for value in (box.left, box.bottom, box.right, box.top)]
        canvas.label(role, (um[0] + um[2]) / 2, (um[1] + um[3]) / 2, *um, metal=metal)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(gds), options)
    schematic = folder / f"{name}.spice"
    schematic.write_text(f"* {name}: one bare kit {model}, written by agave_guard.layout.esd_probe\n"
                         f".subckt {name} {' '.join(ROLES)}\n"
                         f"X1 {' '.join(ROLES)} {model}\n"
                         f".ends {name}\n")
    return name, gds, schematic

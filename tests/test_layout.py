# =============================================================================
# test_layout.py : gallery layouts, rings and labels
# =============================================================================

import klayout.db as db
import pytest

from agave_guard.layout import draw, gallery, rings
from agave_guard.sizing import primitives


def _region(layout, top, name):
    canvas = draw.Canvas(layout, top)
    return db.Region(top.begin_shapes_rec(canvas.index(name))).merged()


def _labels(layout, top):
    canvas = draw.Canvas(layout, top)
    found = []
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        shapes = top.shapes(canvas.index(f"{metal}.text")).each()
        found += [shape.text_string for shape in shapes if shape.is_text()]
    return found


def _ring_count(cell):
    if cell in primitives.DIODE_STRIPS:
        return 2 if primitives.DIODE_STRIPS[cell].device == "dpantenna" else 1
    if cell in primitives.MOS_ARRAYS:
        return 2 if primitives.MOS_ARRAYS[cell].device == "sg13_hv_pmos" else 1
    return 1


@pytest.mark.parametrize("cell", primitives.gallery_cells())
def test_every_port_labelled_once(cell):
    layout, top = gallery.build_cell(cell)
    assert sorted(_labels(layout, top)) == sorted(primitives.ports(cell))


# the kit's ESD PCells draw rings of their own; test_esd_array.py checks those cells
@pytest.mark.parametrize("cell", [cell for cell in primitives.gallery_cells() if cell not in primitives.ESD_ARRAYS])
def test_devices_sit_inside_closed_rings(cell):
    layout, top = gallery.build_cell(cell)
    activ = _region(layout, top, "Activ.drawing")
    rings_found = [polygon for polygon in activ.each() if polygon.holes() > 0]
    assert len(rings_found) == _ring_count(cell)
    inner = min(rings_found, key=lambda polygon: polygon.area())
    hole = db.Region(db.Polygon(list(inner.each_point_hole(0))))
    devices = activ - db.Region(rings_found)
    if cell in primitives.RPPD_STRINGS:
        devices = _region(layout, top, "PolyRes.drawing")
    if cell in primitives.CMIM_ARRAYS:
        devices = _region(layout, top, "MIM.drawing")
    assert not devices.is_empty()
    assert (devices - hole).is_empty()


def test_ring_metal_is_closed():
    layout, top = gallery.build_cell("dant_w20")
    metal = _region(layout, top, "Metal1.drawing")
    assert any(polygon.holes() == 1 for polygon in metal.each())


def test_ring_too_narrow_fails():
    layout = db.Layout()
    canvas = draw.Canvas(layout, layout.create_cell("narrow"))
    with pytest.raises(ValueError, match="holds no contact"):
        rings.draw_ring(canvas, (0, 0, 5, 5), "p", width=0.29)
    with pytest.raises(ValueError, match="kind"):
        rings.draw_ring(canvas, (0, 0, 5, 5), "x")


def test_unknown_gallery_cell_fails():
    with pytest.raises(KeyError):
        gallery.build_cell("nocell")


@pytest.mark.parametrize("cell", list(primitives.DIODE_STRIPS))
def test_strip_count_drawn(cell):
    # LVS merges parallel diodes, so the drawn count is checked here
    layout, top = gallery.build_cell(cell)
    diodes = _region(layout, top, "Recog.diode")
    assert diodes.count() == primitives.DIODE_STRIPS[cell].count

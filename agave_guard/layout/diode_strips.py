# =============================================================================
# diode_strips.py : antenna-diode strips inside tap rings
# =============================================================================

from agave_guard import kit
from agave_guard.layout import draw, rings

RING_CLEARANCE    = 0.80    # strip Activ to ring Activ
WELL_TO_SUBSTRATE = 1.00    # n-well edge to the outer substrate ring's Activ
MIN_METAL1_AREA   = 0.09    # M1.d


def draw_strips(canvas, strip, x0=0.0, y0=0.0):
    """Place the strips and join their Metal1; returns the joined Metal1 box."""
    library = kit.load_pcells()
    layout = canvas.layout
    params = {"w": f"{strip.w}u", "l": f"{strip.l}u"}
    device = layout.create_cell(strip.device, library.name(), params)
    if device is None:
        raise RuntimeError(f"SG13_dev did not draw {strip.device}")
    for i in range(strip.count):
        canvas.place(device, x0, y0 + i * strip.pitch)

    # Metal1 over every strip's contacts, grown for M1.c1, joined across the gaps
    metal = device.bbox_per_layer(canvas.index("Metal1.drawing"))
    mx1 = metal.left * draw.DBU - draw.METAL1_OVER_CONT
    mx2 = metal.right * draw.DBU + draw.METAL1_OVER_CONT
    my1 = metal.bottom * draw.DBU - draw.METAL1_OVER_CONT
    my2 = metal.top * draw.DBU + draw.METAL1_OVER_CONT + (strip.count - 1) * strip.pitch
    # a lone small strip needs more Metal1 for M1.d (0.09 um2)
    while (mx2 - mx1) * (my2 - my1) < MIN_METAL1_AREA:
        mx1, my1, mx2, my2 = mx1 - 0.005, my1 - 0.005, mx2 + 0.005, my2 + 0.005
    joined = (x0 + mx1, y0 + my1, x0 + mx2, y0 + my2)
    canvas.rect("Metal1.drawing", *joined)
    return joined


def build(layout, name, strip):
    """A gallery cell: strips, their ring, and labelled terminals."""
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell)
    joined = draw_strips(canvas, strip)

    activ = (0.0, 0.0, strip.w, strip.l + (strip.count - 1) * strip.pitch)
    c = RING_CLEARANCE
    inner = (activ[0] - c, activ[1] - c, activ[2] + c, activ[3] + c)
    strip_terminal = "C" if strip.device == "dantenna" else "A"
    ring_terminal = "A" if strip.device == "dantenna" else "C"
    ring = rings.draw_ring(canvas, inner, "p" if strip.device == "dantenna" else "n", label=ring_terminal)

    if strip.device == "dpantenna":
        g = draw.NWELL_OVER_NTAP + WELL_TO_SUBSTRATE
        x1, y1, x2, y2 = ring.outer
        rings.draw_ring(canvas, (x1 - g, y1 - g, x2 + g, y2 + g), "p", label="SUB")

    jx1, jy1, jx2, jy2 = joined
    canvas.label(strip_terminal, (jx1 + jx2) / 2, (jy1 + jy2) / 2, jx1, jy1, jx2, jy2)
    return cell

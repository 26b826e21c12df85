# =============================================================================
# rppd_string.py : series rppd segments inside a substrate ring
# =============================================================================

from agave_guard import kit
from agave_guard.layout import draw, rings

RING_CLEARANCE = 1.00    # PCell outline to ring Activ


def _heads(device, canvas):
    """Bottom and top Metal1 heads of one rppd segment, in um."""
    heads = []
    for shape in device.each_shape(canvas.index("Metal1.drawing")):
        b = shape.bbox()
        heads.append((b.left * draw.DBU, b.bottom * draw.DBU, b.right * draw.DBU, b.top * draw.DBU))
    heads.sort(key=lambda h: h[1])
    if len(heads) != 2:
        raise RuntimeError(f"rppd PCell drew {len(heads)} Metal1 heads, expected 2")
    return heads


def draw_string(canvas, string, x0=0.0, y0=0.0):
    """Place the segments in series; returns the two terminal heads."""
    library = kit.load_pcells()
    params = {"w": f"{string.w}u", "l": f"{string.l}u", "b": "0"}
    device = canvas.layout.create_cell("rppd", library.name(), params)
    if device is None:
        raise RuntimeError("SG13_dev did not draw rppd")
    bottom, top = _heads(device, canvas)
    for i in range(string.count):
        canvas.place(device, x0 + i * string.pitch, y0)

    # straps, alternating top and bottom
    for i in range(string.count - 1):
        head = top if i % 2 == 0 else bottom
        x1 = x0 + i * string.pitch + head[0]
        x2 = x0 + (i + 1) * string.pitch + head[2]
        canvas.rect("Metal1.drawing", x1, y0 + head[1], x2, y0 + head[3])

    def shifted(head, i):
        return (x0 + i * string.pitch + head[0], y0 + head[1], x0 + i * string.pitch + head[2], y0 + head[3])

    last = string.count - 1
    last_free = bottom if string.count % 2 == 0 else top
    return shifted(bottom, 0), shifted(last_free, last), device


def build(layout, name, string):
    """A gallery cell: the string, its substrate ring and labelled terminals."""
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell)
    first, last, device = draw_string(canvas, string)

    outline = device.bbox()
    c = RING_CLEARANCE
    x1 = outline.left * draw.DBU - c
    y1 = outline.bottom * draw.DBU - c
    x2 = (string.count - 1) * string.pitch + outline.right * draw.DBU + c
    y2 = outline.top * draw.DBU + c
    rings.draw_ring(canvas, (x1, y1, x2, y2), "p", label="SUB")

    for text, head in (("T1", first), ("T2", last)):
        hx1, hy1, hx2, hy2 = head
        canvas.label(text, (hx1 + hx2) / 2, (hy1 + hy2) / 2, hx1, hy1, hx2, hy2)
    return cell

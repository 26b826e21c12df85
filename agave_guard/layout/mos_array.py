# =============================================================================
# mos_array.py : multi-finger hv MOS with strapped source, drain and gate
# =============================================================================

from agave_guard import kit
from agave_guard.layout import draw, rings
from agave_guard.sizing import hand, primitives

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

RING_CLEARANCE    = 1.00    # device outline to ring Activ
WELL_TO_SUBSTRATE = 1.00    # n-well edge to the outer substrate ring's Activ

# gate bar above the fingers, from the top Activ edge
POLY_BAR_Y1       = 0.12    # overlaps the PCell's 0.18 um end caps
POLY_BAR_Y2       = 0.46
GATE_CONT_Y1      = 0.23    # Cont.e 0.14 to Activ, poly enclosure 0.07
METAL1_BAR_Y1     = 0.18    # M1.b 0.18 to the source and drain stripes
METAL1_BAR_Y2     = 0.44
TGO_OVER_POLY     = 0.34    # TGO.c
SLIT_WIDTH        = 29.00   # widest metal piece, under Slt.c 30 um
PIECE_GAP         = 2.00    # between the pieces of a wide half, TM2.b for the towers above


def _boxes(cell, canvas, layer_name):
    boxes = []
    for shape in cell.each_shape(canvas.index(layer_name)):
        b = shape.bbox()
        boxes.append((b.left * draw.DBU, b.bottom * draw.DBU, b.right * draw.DBU, b.top * draw.DBU))
    return sorted(boxes)


def pieces(box):
    """A Metal4 half cut along x into pieces no wider than SLIT_WIDTH, the last one taking the remainder."""
    x1, y1, x2, y2 = box
    count = 1
    while True:
        width = int((x2 - x1 - (count - 1) * PIECE_GAP) / count / draw.GRID) * draw.GRID
        last = x2 - x1 - (count - 1) * (width + PIECE_GAP)
        if last <= SLIT_WIDTH + 1e-9:
            break
        count += 1
    found = [(round(x1 + k * (width + PIECE_GAP), 3), y1, round(x1 + k * (width + PIECE_GAP) + width, 3), y2)
             for k in range(count - 1)]
    return found + [(round(x1 + (count - 1) * (width + PIECE_GAP), 3), y1, x2, y2)]


def groups(array, tie_fingers=None):
    """Finger counts of the PCells that an array is drawn as, left to right.

    Without tie_fingers the array is one PCell. With it, an nMOS array wider
    than tie_fingers is cut into near-equal groups of at most that many
    fingers, with a substrate tie between each two (LU.b). The groups hold an
    even count, so that a source column faces each tie, except the last of an
    odd count, which takes the odd finger.
    """
    if tie_fingers is None or array.fingers <= tie_fingers:
        return [array.fingers]
    if array.device != "sg13_hv_nmos":
        raise ValueError(f"substrate ties between fingers are for nMOS, not {array.device}")
    if tie_fingers < 2 or tie_fingers % 2:
        raise ValueError(f"tie_fingers must be an even count of two or more, not {tie_fingers}")
    count = -(-array.fingers // tie_fingers)
    pairs, extra = divmod(array.fingers // 2, count)
    found = [2 * (pairs + (1 if k < extra else 0)) for k in range(count)]
    found[-1] += array.fingers % 2
    return found


def draw_device(canvas, array, x0=0.0, y0=0.0, tie_fingers=None):
    """The PCell or PCells, their straps and gate bar; returns the terminal boxes and the outline.

    With tie_fingers an nMOS array is drawn as groups of PCells (groups()),
    each with its own gate poly and thick oxide, and a substrate tie column
    of Activ and Metal1 between each two, from the ring's bottom side (drawn
    RING_CLEARANCE under the outline) up to the fingers' top edge, where the
    gate's Metal1 bar crosses it.
    """
    if array.device not in PCELLS:
        raise ValueError(f"no hv MOS named {array.device!r}")
    hand.check_mos(array)
    library = kit.load_pcells()
    w = array.w
    top = y0 + w
    cut = groups(array, tie_fingers)
    centres, gate_ends, outlines = [], [], []
    x = x0
    for fingers in cut:
        params = {"w": f"{fingers * w:g}u", "l": f"{array.l:g}u", "ng": str(fingers)}
        device = canvas.layout.create_cell(PCELLS[array.device], library.name(), params)
        if device is None:
            raise RuntimeError(f"SG13_dev did not draw {PCELLS[array.device]}")
        bbox = device.bbox()
        # the first PCell at x0, each further one with its outline's left edge at x
        left = x0 if not outlines else round(x - bbox.left * draw.DBU, 3)
        canvas.place(device, left, y0)
        columns = _boxes(device, canvas, "Metal1.drawing")
        gates = _boxes(device, canvas, "GatPoly.drawing")
        if len(columns) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"{PCELLS[array.device]} drew {len(columns)} contact columns and {len(gates)} gates")
        centres += [left + (cx1 + cx2) / 2 for cx1, _, cx2, _ in columns]
        gate_ends.append((left + gates[0][0], left + gates[-1][2]))
        ox1, oy1 = left + bbox.left * draw.DBU, y0 + bbox.bottom * draw.DBU
        ox2 = left + bbox.right * draw.DBU
        oy2 = max(y0 + bbox.top * draw.DBU, top + POLY_BAR_Y2 + TGO_OVER_POLY)
        outlines.append((round(ox1, 3), round(oy1, 3), round(ox2, 3), round(oy2, 3)))
        x = ox2 + 2 * RING_CLEARANCE + rings.RING_WIDTH

    # substrate tie columns between the groups, joined to the ring's bottom side
    for (_, oy1, ox2, _), _ in zip(outlines, outlines[1:]):
        cx1 = ox2 + RING_CLEARANCE
        cx2 = cx1 + rings.RING_WIDTH
        cy1 = oy1 - RING_CLEARANCE - rings.RING_WIDTH
        canvas.rect("Activ.drawing", cx1, cy1, cx2, top)
        canvas.rect("Metal1.drawing", cx1, cy1, cx2, top)
        canvas.rect("pSD.drawing", cx1 - draw.PSD_OVER_ACTIV, cy1 - draw.PSD_OVER_ACTIV,
                    cx2 + draw.PSD_OVER_ACTIV, top + draw.PSD_OVER_ACTIV)
        draw.contact_row(canvas, cx1, oy1 - RING_CLEARANCE, cx2, top)

    # Metal3 bands across the fingers, source on even bands
    height = primitives.band_height(w)
    bands = []
    for j in range(primitives.band_count(w)):
        by1 = y0 + j * (height + primitives.BAND_GAP)
        bands.append(("S" if j % 2 == 0 else "D", by1, by1 + height))
    bx1 = centres[0] - primitives.STRAP_M2_W / 2
    bx2 = centres[-1] + primitives.STRAP_M2_W / 2
    for _, by1, by2 in bands:
        canvas.rect("Metal3.drawing", bx1, by1, bx2, by2)

    # stripes: source on even columns of each group, drain on odd, Via2 only into their own bands
    index = 0
    for fingers in cut:
        for k in range(fingers + 1):
            xc = centres[index + k]
            net = "S" if k % 2 == 0 else "D"
            canvas.rect("Metal1.drawing", xc - primitives.STRAP_M1_W / 2, y0, xc + primitives.STRAP_M1_W / 2, top)
            canvas.rect("Metal2.drawing", xc - primitives.STRAP_M2_W / 2, y0, xc + primitives.STRAP_M2_W / 2, top)
            draw.via_array(canvas, "Via1.drawing", xc - primitives.STRAP_M1_W / 2, y0,
                           xc + primitives.STRAP_M1_W / 2, top)
            for band_net, by1, by2 in bands:
                if band_net == net:
                    draw.via_array(canvas, "Via2.drawing", xc - primitives.STRAP_M2_W / 2, by1,
                                   xc + primitives.STRAP_M2_W / 2, by2)
        index += fingers + 1

    # Metal4 halves: source on the left, drain on the right
    middle = (bx1 + bx2) / 2
    halves = {
        "S": (bx1, y0, middle - primitives.HALF_GAP / 2, top),
        "D": (middle + primitives.HALF_GAP / 2, y0, bx2, top),
    }
    for net, half in halves.items():
        for hx1, hy1, hx2, hy2 in pieces(half):
            canvas.rect("Metal4.drawing", hx1, hy1, hx2, hy2)
            for band_net, by1, by2 in bands:
                if band_net == net:
                    draw.via_array(canvas, "Via3.drawing", hx1, by1, hx2, by2)

    # gate bars: poly joining each group's finger ends, contacted to one Metal1 bar
    cy1 = top + GATE_CONT_Y1
    for gx1, gx2 in gate_ends:
        canvas.rect("GatPoly.drawing", gx1, top + POLY_BAR_Y1, gx2, top + POLY_BAR_Y2)
        draw.contact_row(canvas, gx1, cy1 - draw.ACTIV_OVER_CONT, gx2, cy1 + draw.CONT_SIZE + draw.ACTIV_OVER_CONT)
    gate = (gate_ends[0][0], top + METAL1_BAR_Y1, gate_ends[-1][1], top + METAL1_BAR_Y2)
    canvas.rect("Metal1.drawing", *gate)

    # thick oxide over each group's gate bar as well
    for outline in outlines:
        canvas.rect("ThickGateOx.drawing", *outline)
    outline = (outlines[0][0], min(box[1] for box in outlines), outlines[-1][2], max(box[3] for box in outlines))
    return {"S": halves["S"], "D": halves["D"], "G": gate}, outline


def build(layout, name, array):
    """A gallery cell: the device, its ring or rings, and labelled terminals."""
    cell = layout.create_cell(name)
    canvas = draw.Canvas(layout, cell)
    terminals, outline = draw_device(canvas, array)

    for text, metal in (("S", "Metal4"), ("D", "Metal4"), ("G", "Metal1")):
        x1, y1, x2, y2 = terminals[text]
        canvas.label(text, (x1 + x2) / 2, (y1 + y2) / 2, x1, y1, x2, y2, metal=metal)

    if not array.ring:
        return cell
    c = RING_CLEARANCE
    x1, y1, x2, y2 = outline
    inner = (x1 - c, y1 - c, x2 + c, y2 + c)
    if array.device == "sg13_hv_nmos":
        rings.draw_ring(canvas, inner, "p", label="B")
    else:
        ring = rings.draw_ring(canvas, inner, "n", label="B")
        g = draw.NWELL_OVER_NTAP + WELL_TO_SUBSTRATE
        rx1, ry1, rx2, ry2 = ring.outer
        rings.draw_ring(canvas, (rx1 - g, ry1 - g, rx2 + g, ry2 + g), "p", label="SUB")
    return cell


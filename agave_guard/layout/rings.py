# =============================================================================
# rings.py : closed substrate and n-well tap rings
# =============================================================================

from dataclasses import dataclass

from agave_guard.layout import draw

RING_WIDTH = 0.50


@dataclass
class Ring:
    """Inner and outer edges of a drawn ring's Activ, in um."""

    kind: str
    inner: tuple
    outer: tuple
    width: float

    def metal_box(self, side):
        """Metal1 of one side, for a label or a strap."""
        x1, y1, x2, y2 = self.outer
        w = self.width
        return {
            "left":   (x1, y1, x1 + w, y2),
            "right":  (x2 - w, y1, x2, y2),
            "bottom": (x1, y1, x2, y1 + w),
            "top":    (x1, y2 - w, x2, y2),
        }[side]


def _ring_rect_sides(x1, y1, x2, y2, w):
    """Four non-overlapping rectangles of a ring: full bottom and top, then the sides."""
    return [
        (x1, y1, x2, y1 + w),
        (x1, y2 - w, x2, y2),
        (x1, y1 + w, x1 + w, y2 - w),
        (x2 - w, y1 + w, x2, y2 - w),
    ]


def draw_ring(canvas, inner, kind, width=RING_WIDTH, label=None):
    """Draw a closed tap ring around the inner box.

    kind 'p' is a p+ substrate tap; kind 'n' is an n+ tap inside n-well.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"ring kind must be 'p' or 'n', not {kind!r}")
    if width < 2 * draw.ACTIV_OVER_CONT + draw.CONT_SIZE:
        raise ValueError(f"ring width {width} um holds no contact")
    x1, y1, x2, y2 = inner
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width

    # Activ and Metal1
    for side in _ring_rect_sides(ox1, oy1, ox2, oy2, width):
        canvas.rect("Activ.drawing", *side)
        canvas.rect("Metal1.drawing", *side)

    # contacts, the side rows kept clear of the corner rows
    pitch = draw.CONT_SIZE + draw.CONT_SPACE
    for index, side in enumerate(_ring_rect_sides(ox1, oy1, ox2, oy2, width)):
        sx1, sy1, sx2, sy2 = side
        if index >= 2:
            sy1 += pitch - draw.ACTIV_OVER_CONT
            sy2 -= pitch - draw.ACTIV_OVER_CONT
            if sy2 - sy1 < draw.CONT_SIZE + 2 * draw.ACTIV_OVER_CONT:
                continue
        draw.contact_row(canvas, sx1, sy1, sx2, sy2)

    # implants and well
    if kind == "p":
        grow = draw.PSD_OVER_ACTIV
        for side in _ring_rect_sides(ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow, width + 2 * grow):
            canvas.rect("pSD.drawing", *side)
    else:
        grow = draw.NWELL_OVER_NTAP
        canvas.rect("NWell.drawing", ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow)

    ring = Ring(kind, inner, (ox1, oy1, ox2, oy2), width)
    if label:
        lx1, ly1, lx2, ly2 = ring.metal_box("left")
        canvas.label(label, (lx1 + lx2) / 2, (ly1 + ly2) / 2, lx1, ly1, lx2, ly2)
    return ring

# Generates the GDS cases of tests/test_rings.py: python tests/cases/rings/make_cases.py FOLDER
# =============================================================================
# make_cases.py : ring check cases, drawn on SG13G2 layers
# =============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from agave_guard.layout import draw  # noqa: E402

HOLE        = (0.0, 0.0, 4.0, 4.0)    # ring's inner edge
WIDTH       = 0.50                    # ring's Activ
IMPLANT     = 0.10                    # pSD over the ring's Activ
WELL        = 0.24                    # NWell over the n-well ring's Activ
INSET       = draw.CONT_SIZE + draw.CONT_SPACE - draw.ACTIV_OVER_CONT    # side rows clear of the corner rows
GAP         = 0.005                   # one grid step
SLOT        = (1.80, 2.20)            # implant left off the right side, in y


# -----------------------------------------------------------------------------
# Parts
# -----------------------------------------------------------------------------

def _sides(x1, y1, x2, y2, width):
    """Bottom, top, left and right of a ring, the bottom and top running full length."""
    return {
        "bottom": (x1, y1, x2, y1 + width),
        "top":    (x1, y2 - width, x2, y2),
        "left":   (x1, y1 + width, x1 + width, y2 - width),
        "right":  (x2 - width, y1 + width, x2, y2 - width),
    }


def ring(canvas, kind="p", contacts=("bottom", "top", "left", "right"), metal=True, gap=False, slot=False):
    """A tap ring around HOLE; gap cuts its right side's Activ, slot its right side's pSD."""
    x1, y1, x2, y2 = HOLE
    outer = (x1 - WIDTH, y1 - WIDTH, x2 + WIDTH, y2 + WIDTH)
    sides = _sides(*outer, WIDTH)

    # Activ and Metal1
    for name, (sx1, sy1, sx2, sy2) in sides.items():
        middle = (sy1 + sy2) / 2
        if name == "right" and gap:
            canvas.rect("Activ.drawing", sx1, sy1, sx2, middle)
            canvas.rect("Activ.drawing", sx1, middle + GAP, sx2, sy2)
        else:
            canvas.rect("Activ.drawing", sx1, sy1, sx2, sy2)
        if metal:
            canvas.rect("Metal1.drawing", sx1, sy1, sx2, sy2)

    # contacts
    for name in contacts:
        sx1, sy1, sx2, sy2 = sides[name]
        if name in ("left", "right"):
            sy1, sy2 = sy1 + INSET - WIDTH, sy2 - INSET + WIDTH
        draw.contact_row(canvas, sx1, sy1, sx2, sy2)

    # implant or well
    if kind == "p":
        grown = (outer[0] - IMPLANT, outer[1] - IMPLANT, outer[2] + IMPLANT, outer[3] + IMPLANT)
        for name, (sx1, sy1, sx2, sy2) in _sides(*grown, WIDTH + 2 * IMPLANT).items():
            if name == "right" and slot:
                canvas.rect("pSD.drawing", sx1, sy1, sx2, SLOT[0])
                canvas.rect("pSD.drawing", sx1, SLOT[1], sx2, sy2)
            else:
                canvas.rect("pSD.drawing", sx1, sy1, sx2, sy2)
    else:
        canvas.rect("NWell.drawing", outer[0] - WELL, outer[1] - WELL, outer[2] + WELL, outer[3] + WELL)


def antenna(canvas, x1, y1, x2, y2, kind="n"):
    """A dantenna (n+ Activ) or dpantenna (p+ Activ) under its recognition box."""
    canvas.rect("Activ.drawing", x1, y1, x2, y2)
    canvas.rect("Recog.diode", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    if kind == "p":
        canvas.rect("pSD.drawing", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)


def gate(canvas, x1, y1, x2, y2, poly_x):
    """An n-type MOS: an Activ strip with a GatPoly line across it at poly_x."""
    canvas.rect("Activ.drawing", x1, y1, x2, y2)
    canvas.rect("GatPoly.drawing", poly_x[0], y1 - 0.2, poly_x[1], y2 + 0.2)


def centre(canvas, kind="n"):
    antenna(canvas, 1.7, 1.7, 2.3, 2.3, kind)


def beside(canvas):
    antenna(canvas, 6.0, 1.7, 6.6, 2.3)


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def closed(canvas):
    ring(canvas)
    centre(canvas)
    gate(canvas, 1.0, 0.6, 3.0, 1.2, (1.9, 2.1))


def gap(canvas):
    ring(canvas, gap=True)
    centre(canvas)
    gate(canvas, 1.0, 0.6, 3.0, 1.2, (1.9, 2.1))


def straddle_edge(canvas):
    ring(canvas)
    centre(canvas)
    gate(canvas, 4.2, 0.9, 5.4, 1.3, (4.3, 4.9))


def straddle_across(canvas):
    ring(canvas, slot=True)
    antenna(canvas, 3.0, SLOT[0] + 0.1, 5.5, SLOT[1] - 0.1)


def inside_first(canvas):
    ring(canvas)
    centre(canvas)
    beside(canvas)


def outside_first(canvas):
    beside(canvas)
    centre(canvas)
    ring(canvas)


def bare(canvas):
    ring(canvas, contacts=(), metal=False)
    centre(canvas)


def no_metal(canvas):
    ring(canvas, metal=False)
    centre(canvas)


def one_side(canvas):
    ring(canvas, contacts=("bottom",))
    centre(canvas)


def nwell(canvas):
    ring(canvas, kind="n")
    centre(canvas, kind="p")


def ring_only(canvas):
    ring(canvas)


def gate_on_inner_edge(canvas):
    ring(canvas)
    gate(canvas, -0.2, 1.5, 1.0, 2.5, (-0.1, 0.1))


CASES = {case.__name__: case for case in (closed, gap, straddle_edge, straddle_across, inside_first,
                                           outside_first, bare, no_metal, one_side, nwell, ring_only,
                                           gate_on_inner_edge)}
GARBLED = b"HEADER 600\nBGNLIB this is text, not a GDS stream\n"


def write(folder):
    """Every case as FOLDER/NAME.gds with a top cell NAME, and garbled.gds; returns the folder."""
    folder = Path(folder)
    for name, case in CASES.items():
        layout, top = draw.new_layout(name)
        case(draw.Canvas(layout, top))
        draw.write_gds(layout, folder / f"{name}.gds")
    (folder / "garbled.gds").write_bytes(GARBLED)
    return folder


def main():
    parser = argparse.ArgumentParser(description="write the ring check's GDS cases")
    parser.add_argument("folder", nargs="?", default=str(Path(__file__).resolve().parent))
    args = parser.parse_args()
    print(write(args.folder))


if __name__ == "__main__":
    main()

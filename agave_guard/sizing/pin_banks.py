# =============================================================================
# pin_banks.py : TopVia2 pin banks, sheet spread and spine landing
# =============================================================================

import math

from agave_guard import tech
from agave_guard.sizing import pad_floor

TV2_PITCH = pad_floor.TV2_SIZE + pad_floor.TV2_SPACE
TOLERANCE = 1e-9
MODES     = 100       # series terms for each ratio of a strip's length to its exit


# -----------------------------------------------------------------------------
# TopVia2 banks
# -----------------------------------------------------------------------------

def via_columns(width):
    """TopVia2 columns across a TopMetal1 pin of this width under TopMetal2.

    The lattice keeps the enclosure e inside the pin and steps by the pitch p,
    size a plus space, so a width w holds 1 + (w - 2 e - a) // p columns once
    it holds one.
    """
    if not math.isfinite(width) or width < 0:
        raise ValueError(f"a pin of {width} um has no width")
    inside = width - 2 * pad_floor.TV2_ENCLOSURE - pad_floor.TV2_SIZE
    if inside < -TOLERANCE:
        return 0
    return 1 + int(inside / TV2_PITCH + TOLERANCE)


def via_count(width, height):
    """TopVia2 on a rectangle of TopMetal1 wholly under TopMetal2 of its net."""
    return via_columns(width) * via_columns(height)


# -----------------------------------------------------------------------------
# Sheets between TopVia1 and Via2
# -----------------------------------------------------------------------------

def _fraction(span, at):
    low, high = span
    return min(max((at - low) / (high - low), 0.0), 1.0)


def profile(low, high, source, sink):
    """Integral over [low, high] of (F_source - F_sink)^2, each span fed or drained evenly.

    F is the fraction of a span's current that lies below a point, so the
    bracket is the current that crosses it per unit of the whole.
    """
    for low_end, high_end in (source, sink):
        if not low - TOLERANCE <= low_end < high_end <= high + TOLERANCE:
            raise ValueError(f"span {low_end} to {high_end} does not lie inside {low} to {high}")
    points = sorted({low, high, *source, *sink})
    total = 0.0
    for a, b in zip(points, points[1:]):
        u = _fraction(source, a) - _fraction(sink, a)
        v = _fraction(source, b) - _fraction(sink, b)
        total += (b - a) * (u * u + u * v + v * v) / 3
    return total


def sheet_spread(sheet, feed, drain, ohms):
    """Ohms of a sheet carrying its current from where TopVia1 feeds it to where Via2 leaves it.

    The boxes (x1, y1, x2, y2) are in um. TopVia1 feeds the sheet evenly over
    the feed box and Via2 drains it evenly over the drain box. Along y the
    current crossing a line is I (F_feed - F_drain), so a sheet of width w
    and sheet resistance r adds r / w times the integral of its square; across
    x likewise with the height h, and the two add.
    """
    width, height = sheet[2] - sheet[0], sheet[3] - sheet[1]
    if width <= 0 or height <= 0 or ohms <= 0:
        raise ValueError(f"a sheet {sheet} of {ohms} Ohm per square has no resistance")
    along = ohms / width * profile(sheet[1], sheet[3], (feed[1], feed[3]), (drain[1], drain[3]))
    across = ohms / height * profile(sheet[0], sheet[2], (feed[0], feed[2]), (drain[0], drain[2]))
    return along + across


def stack_sheet(names=("Metal3", "Metal4", "Metal5")):
    """Ohms per square of the metals in parallel, joined over their area by their vias."""
    sheets, _ = tech.interconnect()
    missing = [name for name in names if name not in sheets]
    if missing:
        raise ValueError(f"no sheet resistance for {missing} in the kit's ITF")
    return 1.0 / sum(1.0 / sheets[name] for name in names)


# -----------------------------------------------------------------------------
# Spine landing
# -----------------------------------------------------------------------------

def _strip(length, width, exit_length, ohms):
    """Power-equivalent ohms of a strip fed evenly over its area, left at one end of an edge.

    The strip is width across the current and length along the edge it
    leaves by, through exit_length of that edge next to one end.
    """
    lateral = ohms * width / (3 * length)
    if exit_length >= length - TOLERANCE:
        return lateral
    ratio = exit_length / length
    modes = sum(math.sin(n * math.pi * ratio) ** 2 / math.tanh(n * math.pi * width / length) / n ** 3
                for n in range(1, math.ceil(MODES / ratio) + 1))
    return lateral + 2 * ohms / (math.pi ** 3 * ratio * ratio) * modes


def spine_landing(spine, roots, ohms):
    """Ohms of a comb's Metal2 spine from its Via2 landing to the roots of its fingers.

    The spine (x1, y1, x2, y2) in um is fed evenly over its area by Via2 and
    is left at the roots, spans (y1, y2) of its inner edge where the fingers
    begin. It is cut at each root's middle and halfway between roots into
    strips; a strip of length t along the edge carries t / H of the current
    and leaves through the half root h beside its cut. Its power splits
    exactly into an even flow across the width w to the whole edge and a
    flow along the edge from the whole of it to the root, which a cosine
    series in the strip solves:
        R = r w / (3 t) + 2 r t^2 / (pi^3 h^2) sum sin^2(n pi h / t) coth(n pi w / t) / n^3
    and the strip adds (t / H)^2 R. The root is taken to draw its current
    evenly; a root at one potential draws more at its ends, so the figure
    bounds the landing from above.
    """
    x1, y1, x2, y2 = spine
    width, height = x2 - x1, y2 - y1
    if width <= 0 or height <= 0 or ohms <= 0:
        raise ValueError(f"a spine {spine} of {ohms} Ohm per square has no resistance")
    roots = sorted(roots)
    if not roots:
        raise ValueError(f"the spine {spine} has no finger roots")
    for (low, high), following in zip(roots, roots[1:] + [(y2, y2)]):
        if not y1 - TOLERANCE <= low < high <= following[0] + TOLERANCE:
            raise ValueError(f"finger roots {roots} do not lie apart along the spine {y1} to {y2}")

    bounds = [y1] + [(a[1] + b[0]) / 2 for a, b in zip(roots, roots[1:])] + [y2]
    total = 0.0
    for (low, high), start, end in zip(roots, bounds, bounds[1:]):
        middle = (low + high) / 2
        for length in (middle - start, end - middle):
            if length > TOLERANCE:
                share = length / height
                total += share * share * _strip(length, width, (high - low) / 2, ohms)
    return total

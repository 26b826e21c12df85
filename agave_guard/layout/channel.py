# =============================================================================
# channel.py : Metal3 routing channel and via towers
# =============================================================================

from dataclasses import dataclass

import klayout.db as db

from agave_guard.layout import draw, esd_diodes
from agave_guard.sizing import pad_floor

TRACK_WIDTH  = 0.80
TRACK_GAP    = 0.60     # Mn.f
TRACK_END    = 0.30     # track beyond its last stub
STUB_SPACE   = {"Metal2": 0.21, "Metal4": 0.21}     # M2.b and Mn.b

# lower metal, via, upper metal of each level a tower climbs
LEVELS = (
    ("Metal1", "Via1", "Metal2"),
    ("Metal2", "Via2", "Metal3"),
    ("Metal3", "Via3", "Metal4"),
    ("Metal4", "Via4", "Metal5"),
    ("Metal5", "TopVia1", "TopMetal1"),
    ("TopMetal1", "TopVia2", "TopMetal2"),
)
METALS = [level[0] for level in LEVELS] + ["TopMetal2"]


@dataclass
class Stub:
    """One pin's stub in the block frame, from its part's edge to its track."""

    net:   str
    x1:    float
    x2:    float
    layer: str      # Metal2 from below, Metal4 from above
    edge:  float    # y of its part's edge


@dataclass
class Channel:
    """The drawn channel: its extent and each net's track."""

    y1:     float
    y2:     float
    tracks: dict     # net: (x1, y1, x2, y2)


# -----------------------------------------------------------------------------
# Towers
# -----------------------------------------------------------------------------

def _lattice(canvas, layer_name, box, enclosure, size, space):
    region = db.Region(draw.box(*box)).sized(-draw.um(enclosure))
    found = esd_diodes.lattice(region, size, (size + space,) * 2, search=False)
    if found.is_empty():
        raise ValueError(f"no {layer_name} fits in {box}")
    canvas.cell.shapes(canvas.index(layer_name)).insert(found)


def tower(canvas, box, bottom, top):
    """Metals from bottom to top over one box, every via level filled inside it."""
    first, last = METALS.index(bottom), METALS.index(top)
    if first >= last:
        raise ValueError(f"a tower climbs from a lower metal: {bottom} to {top}")
    for metal in METALS[first:last + 1]:
        canvas.rect(f"{metal}.drawing", *box)
    for lower, via, _ in LEVELS[first:last]:
        if via == "TopVia1":
            _lattice(canvas, "TopVia1.drawing", box, esd_diodes.TOPMETAL_OVER_TOP, esd_diodes.TOP_VIA_SIZE,
                     esd_diodes.TOP_VIA_PITCH[0] - esd_diodes.TOP_VIA_SIZE)
        elif via == "TopVia2":
            _lattice(canvas, "TopVia2.drawing", box, pad_floor.TV2_ENCLOSURE, pad_floor.TV2_SIZE,
                     pad_floor.TV2_SPACE)
        else:
            draw.via_array(canvas, f"{via}.drawing", *box)


# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------

def _check_stubs(stubs, spans):
    """Stubs of different nets on one metal must keep their space."""
    for layer, space in STUB_SPACE.items():
        by_net = {}
        for stub, (y1, y2) in zip(stubs, spans):
            if stub.layer == layer:
                by_net.setdefault(stub.net, db.Region()).insert(draw.box(stub.x1, y1, stub.x2, y2))
        nets = sorted(by_net)
        for i, a in enumerate(nets):
            grown = by_net[a].sized(draw.um(space) - 1)
            for b in nets[i + 1:]:
                if not (grown & by_net[b]).is_empty():
                    raise ValueError(f"{layer} stubs of {a} and {b} meet in the channel")


def route(canvas, stubs, y1, order, widths=None, reach=None):
    """Tracks of the nets in order from y1 upward, and every stub to its own track.

    widths gives a wider track to a net; reach stretches a net's track over
    more x (x1, x2), for its towers.
    """
    widths = widths or {}
    reach = reach or {}
    if len(set(order)) != len(order):
        raise ValueError(f"a net is named twice in the track order {order}")
    unknown = sorted({stub.net for stub in stubs} - set(order))
    if unknown:
        raise ValueError(f"no track for nets {unknown}")
    tracks = {}
    y = y1 + TRACK_GAP
    for net in order:
        mine = [stub for stub in stubs if stub.net == net]
        xs = [x for stub in mine for x in (stub.x1, stub.x2)] + list(reach.get(net, ()))
        if not xs:
            raise ValueError(f"net {net} has no stub in the channel")
        height = widths.get(net, TRACK_WIDTH)
        tracks[net] = (min(xs) - TRACK_END, y, max(xs) + TRACK_END, y + height)
        y += height + TRACK_GAP
    y2 = y

    # stubs: Metal2 from below to their track's top, Metal4 from above to its bottom
    spans = []
    for stub in stubs:
        tx1, ty1, tx2, ty2 = tracks[stub.net]
        if stub.layer == "Metal2":
            if stub.edge > y1 + 1e-6:
                raise ValueError(f"a {stub.net} stub from below starts above the channel")
            spans.append((stub.edge, ty2))
        elif stub.layer == "Metal4":
            if stub.edge < y2 - 1e-6:
                raise ValueError(f"a {stub.net} stub from above starts below the channel")
            spans.append((ty1, stub.edge))
        else:
            raise ValueError(f"a stub on {stub.layer}")
    _check_stubs(stubs, spans)

    for (net, (tx1, ty1, tx2, ty2)) in tracks.items():
        canvas.rect("Metal3.drawing", tx1, ty1, tx2, ty2)
    for stub, (sy1, sy2) in zip(stubs, spans):
        canvas.rect(f"{stub.layer}.drawing", stub.x1, sy1, stub.x2, sy2)
        _, ty1, _, ty2 = tracks[stub.net]
        via = "Via2" if stub.layer == "Metal2" else "Via3"
        draw.via_array(canvas, f"{via}.drawing", stub.x1, ty1, stub.x2, ty2)
    return Channel(y1, y2, tracks)

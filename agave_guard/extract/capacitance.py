# =============================================================================
# capacitance.py : net capacitances by area, overlap, fringe and sidewall
# =============================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from agave_guard import tech
from agave_guard.extract import ExtractionError
from agave_guard.extract.nets import MIM

AF          = 1e-18
TWO_OVER_PI = 2.0 / math.pi
BODY        = "(device body)"
WELL        = "NWell"
PWELL       = "PWell"       # isolated p-well, a net of its own over nBuLay
MIM_PLANE   = "cap1"        # Magic's plane of the MIM top plate


# -----------------------------------------------------------------------------
# Result
# -----------------------------------------------------------------------------

def pair(a, b):
    if a == b:
        raise ExtractionError(f"a coupling needs two nets, got {a!r} twice")
    return (a, b) if a < b else (b, a)


@dataclass
class Capacitance:
    """Capacitance of every net to ground and between nets, in farads."""

    ground: dict    = field(default_factory=dict)    # net -> F
    coupling: dict  = field(default_factory=dict)    # (net, net) -> F
    substrate: str  = None                           # net that holds the substrate, if any
    body: dict      = field(default_factory=dict)    # net -> F to device bodies

    def add_body(self, net, value):
        self.body[net] = self.body.get(net, 0.0) + float(value)

    def add_ground(self, net, value):
        self.ground[net] = self.ground.get(net, 0.0) + float(value)

    def add_coupling(self, a, b, value):
        if BODY in (a, b):
            self.add_body(b if a == BODY else a, value)
            return
        key = pair(a, b)
        self.coupling[key] = self.coupling.get(key, 0.0) + float(value)

    def nets(self):
        names = set(self.ground)
        for a, b in self.coupling:
            names.update((a, b))
        return sorted(names)

    def between(self, a, b):
        return self.coupling.get(pair(a, b), 0.0)

    def total(self, net):
        return self.ground.get(net, 0.0) + sum(value for key, value in self.coupling.items() if net in key)

    def wiring(self):
        return sum(self.ground.values()) + sum(self.coupling.values()) + sum(self.body.values())

    def folded(self):
        """The substrate net merged into ground, the way Magic reports a tapped substrate."""
        if self.substrate is None:
            return Capacitance(dict(self.ground), dict(self.coupling), None, dict(self.body))
        result = Capacitance(body={net: value for net, value in self.body.items() if net != self.substrate})
        for net, value in self.ground.items():
            if net != self.substrate:
                result.add_ground(net, value)
        for (a, b), value in self.coupling.items():
            if self.substrate in (a, b):
                result.add_ground(b if a == self.substrate else a, value)
            else:
                result.add_coupling(a, b, value)
        return result


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------

class _Boxes:
    """Rectangles of one layer in um, with the index of their net."""

    def __init__(self, layer, pieces, dbu):
        rows = []
        for net_index, region in pieces:
            for polygon in region.each_merged():
                if not polygon.is_rectilinear():
                    raise ExtractionError(f"{layer} holds a non-Manhattan shape at {polygon.bbox()}")
            for polygon in region.decompose_trapezoids_to_region().each():
                if not polygon.is_box():
                    raise ExtractionError(f"{layer} did not decompose into rectangles at {polygon.bbox()}")
                box = polygon.bbox()
                rows.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu, net_index))
        table = np.array(rows, dtype=float).reshape(-1, 5)
        self.x1, self.y1, self.x2, self.y2 = (table[:, i] for i in range(4))
        self.net = table[:, 4].astype(int)

    def in_frame(self, frame):
        """(t_low, t_high, n_low, n_high, net) of the rectangles seen by an edge's halo."""
        x0, y0, ux, uy, length, halo = frame
        if ux:
            t1, t2 = (self.x1 - x0) * ux, (self.x2 - x0) * ux
            n1, n2 = (self.y1 - y0) * ux, (self.y2 - y0) * ux
        else:
            t1, t2 = (self.y1 - y0) * uy, (self.y2 - y0) * uy
            n1, n2 = -(self.x1 - x0) * uy, -(self.x2 - x0) * uy
        t_low, t_high = np.minimum(t1, t2), np.maximum(t1, t2)
        n_low, n_high = np.minimum(n1, n2), np.maximum(n1, n2)
        seen = (t_high > 0) & (t_low < length) & (n_high > 0) & (n_low < halo)
        return t_low[seen], t_high[seen], n_low[seen], n_high[seen], self.net[seen]


def _covering(found, middle, limit):
    """Intervals (n_near, n_far, net) of rectangles over a point of the edge, inside limit."""
    t_low, t_high, n_low, n_high, nets = found
    over = (t_low < middle) & (t_high > middle)
    pieces = []
    for near, far, net in zip(n_low[over], n_high[over], nets[over]):
        near, far = max(near, 0.0), min(far, limit)
        if far > near:
            pieces.append((near, far, int(net)))
    return pieces


def _visible(pieces, covered):
    """Parts of the pieces not under a nearer level, and the new covered list."""
    shown = []
    for near, far, net in pieces:
        spans = [(near, far)]
        for low, high in covered:
            spans = [part for start, stop in spans
                     for part in ((start, min(stop, low)), (max(start, high), stop)) if part[1] > part[0]]
        shown += [(start, stop, net) for start, stop in spans]
    merged = sorted(covered + [(near, far) for near, far, _ in pieces])
    union = []
    for low, high in merged:
        if union and low <= union[-1][1]:
            union[-1] = (union[-1][0], max(union[-1][1], high))
        else:
            union.append((low, high))
    return shown, union


def _spread(rate, near, far):
    """Share of an edge's fringe that lands between two distances from it."""
    return TWO_OVER_PI * (math.atan(rate * far) - math.atan(rate * near))


# -----------------------------------------------------------------------------
# Rules with the isolated p-well
# -----------------------------------------------------------------------------

class _Rules:
    """The kit's rules, with the isolated p-well and the MIM top plate as conductors.

    The extract tech gives the pwell type exactly the substrate's area and
    perimeter values, and Magic puts a p-well over nBuLay on its own node. So
    a layer over the isolated p-well couples to that well's net by the
    substrate values, where the tech itself knows pwell only as the substrate.

    The MIM top plate lies on its own plane between Metal5 and TopMetal1. It
    couples to nothing by area, because the plate over its Metal5 is the
    cap_cmim itself, but it shields what lies above it from Metal5.
    """

    def __init__(self, rules):
        self.rules = rules
        self.halo = rules.halo

    def sources(self):
        return self.rules.sources()

    def conductors(self):
        return sorted(self.rules.conductors() + [PWELL, MIM], key=self.level)

    def level(self, layer):
        if layer == MIM:
            if MIM_PLANE not in self.rules.plane_order:
                raise ExtractionError(f"the extract tech has no planeorder of {MIM_PLANE}")
            return self.rules.plane_order[MIM_PLANE]
        return self.rules.level(WELL if layer == PWELL else layer)

    def area(self, layer):
        return self.rules.area(layer)

    def perimeter(self, layer):
        return self.rules.perimeter(layer)

    def sidewall(self, layer):
        return self.rules.sidewall(layer)

    def overlap(self, upper, lower):
        if MIM in (upper, lower):
            return 0.0
        return self.rules.area(upper) if lower == PWELL else self.rules.overlap(upper, lower)

    def side_overlap(self, edge, other):
        if other == MIM:
            return self.rules.mim_side_overlap(edge)
        return self.rules.perimeter(edge) if other == PWELL else self.rules.side_overlap(edge, other)

    def fringe_rate(self, layer, other=None):
        if other == MIM:
            return self.rules.fringe_rate(layer, "Metal5") if self.rules.mim_side_overlap(layer) else 0.0
        return self.rules.fringe_rate(layer, None if other == PWELL else other)


# -----------------------------------------------------------------------------
# Extraction
# -----------------------------------------------------------------------------

class _Extractor:

    def __init__(self, nets, rules, double_shield):
        self.rules = rules
        self.double_shield = double_shield
        self.dbu = nets.dbu
        self.names = nets.names() + [BODY]
        self.body = len(self.names) - 1
        self.bodies = nets.bodies
        self.result = Capacitance(substrate=nets.substrate)

        # Edges of a gate on its own source or drain take no fringe, because
        # Magic counts none there.
        self.joined = dict(nets.bodies)
        diffusion = db.Region()
        for region in nets.diffusion.values():
            diffusion += region
        if not diffusion.is_empty():
            self.joined["GatPoly"] = (self.joined.get("GatPoly", db.Region()) + diffusion).merged()

        # conductors present, device bodies as shields
        self.layers = {}
        for layer in rules.conductors():
            pieces = [(i, nets.region(name, layer)) for i, name in enumerate(self.names[:-1])]
            if layer in nets.bodies:
                pieces.append((self.body, nets.bodies[layer]))
            pieces = [(i, region) for i, region in pieces if not region.is_empty()]
            if pieces:
                self.layers[layer] = pieces
        self.boxes = {layer: _Boxes(layer, pieces, self.dbu) for layer, pieces in self.layers.items()}
        self.levels = sorted({rules.level(layer) for layer in self.layers})

    def _at(self, level):
        return [layer for layer in self.layers if self.rules.level(layer) == level]

    def area(self, layer):
        """Area to the nearest conductor below, or to the substrate where there is none."""
        rules, scale = self.rules, self.dbu ** 2 * AF
        below = [level for level in self.levels if level < rules.level(layer)]
        for index, region in self.layers[layer]:
            if index == self.body:
                continue
            owner = self.names[index]
            remaining = region
            for level in reversed(below):
                shield = db.Region()
                for lower in self._at(level):
                    for other, plate in self.layers[lower]:
                        shield += plate
                        if other == index:
                            continue
                        overlap = (remaining & plate).area()
                        if overlap:
                            value = rules.overlap(layer, lower) * overlap * scale
                            self.result.add_coupling(owner, self.names[other], value)
                remaining = remaining - shield
                if remaining.is_empty():
                    break
            self.result.add_ground(owner, rules.area(layer) * remaining.area() * scale)

    def edges(self, layer):
        """Perimeter fringe, sidewall and side overlap along every outer edge."""
        level = self.rules.level(layer)
        below = [lv for lv in reversed(self.levels) if lv < level]
        above = [lv for lv in self.levels if lv > level]
        joined = self.joined.get(layer)
        for index, region in self.layers[layer]:
            if index == self.body:
                continue
            edges = region.edges()
            if joined is not None:
                edges = (region + joined).merged().edges() & edges
            for edge in edges.each():
                self._edge(layer, index, edge, below, above)

    def _edge(self, layer, index, edge, below, above):
        rules, dbu, halo = self.rules, self.dbu, self.rules.halo
        x1, y1, x2, y2 = edge.p1.x * dbu, edge.p1.y * dbu, edge.p2.x * dbu, edge.p2.y * dbu
        dx, dy = x2 - x1, y2 - y1
        if dx and dy:
            raise ExtractionError(f"{layer} edge {edge} is not Manhattan")
        length = abs(dx) + abs(dy)
        if length == 0:
            return
        frame = (x1, y1, dx / length, dy / length, length, halo)
        owner = self.names[index]

        # halo contents, cut at rectangle ends
        found = {other: self.boxes[other].in_frame(frame) for other in self.layers}
        cuts = {0.0, length}
        for t_low, t_high, _, _, _ in found.values():
            cuts.update(t for t in np.concatenate((t_low, t_high)) if 0.0 < t < length)
        cuts = sorted(cuts)

        perimeter = rules.perimeter(layer)
        substrate_rate = rules.fringe_rate(layer)
        for start, stop in zip(cuts[:-1], cuts[1:]):
            piece = (stop - start) * AF
            middle = 0.5 * (start + stop)
            self.result.add_ground(owner, perimeter * piece)

            # nearest shape, same layer
            same = _covering(found[layer], middle, halo)
            limit = halo
            if same:
                near, _, net = min(same)
                limit = near
                blocked = 1.0 - _spread(substrate_rate, 0.0, near)
                self.result.add_ground(owner, -perimeter * blocked * piece)
                if net != index:
                    value, offset = rules.sidewall(layer)
                    if near + offset <= 0:
                        raise ExtractionError(f"{layer} gap of {near} um leaves no sidewall distance")
                    self.result.add_coupling(owner, self.names[net], 0.5 * value / (near + offset) * piece)

            # fringe onto conductors below
            covered = []
            for level in below:
                pieces = []
                for lower in self._at(level):
                    pieces += [(near, far, net, lower) for near, far, net in _covering(found[lower], middle, limit)]
                if self.double_shield:
                    for near, far, net, lower in pieces:
                        if net == index:
                            self.result.add_ground(owner, -perimeter * _spread(substrate_rate, near, far) * piece)
                shown, covered = _visible([(near, far, (net, lower)) for near, far, net, lower in pieces], covered)
                for near, far, (net, lower) in shown:
                    if self.double_shield and net == index:
                        continue
                    self.result.add_ground(owner, -perimeter * _spread(substrate_rate, near, far) * piece)
                    if net != index:
                        rate = rules.fringe_rate(layer, lower)
                        value = rules.side_overlap(layer, lower) * _spread(rate, near, far) * piece
                        self.result.add_coupling(owner, self.names[net], value)

            # fringe onto conductors above
            covered = []
            for level in above:
                pieces = []
                for upper in self._at(level):
                    pieces += [(near, far, net, upper) for near, far, net in _covering(found[upper], middle, limit)]
                shown, covered = _visible([(near, far, (net, upper)) for near, far, net, upper in pieces], covered)
                for near, far, (net, upper) in shown:
                    if net != index:
                        rate = rules.fringe_rate(layer, upper)
                        value = rules.side_overlap(layer, upper) * _spread(rate, near, far) * piece
                        self.result.add_coupling(owner, self.names[net], value)


def extract(nets, rules=None, double_shield=False):
    """Capacitance of every net of a cell from its layout shapes.

    Fringe from an edge to the substrate stops at the nearest conductor below
    it. Magic 8.3 also takes off the fringe over a conductor of the edge's own
    net where a nearer layer already shields it, so it counts that shielding
    twice; double_shield=True does the same, for comparison with Magic only.
    """
    rules = _Rules(rules or tech.read())
    extractor = _Extractor(nets, rules, double_shield)
    for layer in rules.sources():
        if layer in extractor.layers:
            extractor.area(layer)
            extractor.edges(layer)
    return extractor.result

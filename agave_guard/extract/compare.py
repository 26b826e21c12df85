# =============================================================================
# compare.py : own capacitances against Magic's, net by net
# =============================================================================

import math
from dataclasses import dataclass, field

from agave_guard.extract import ExtractionError
from agave_guard.extract.capacitance import BODY

TOLERANCE = 0.10     # relative, own against Magic
FLOOR     = 0.05     # a part under this share of its net's total is shown, not judged
GROUND    = "ground"
BODIES    = "device bodies"


@dataclass
class Row:
    net: str
    other: str            # GROUND, BODIES, a net, or "total"
    own: float            # F
    magic: float          # F
    judged: bool
    at_least: bool = False    # own may not fall below Magic at all

    @property
    def error(self):
        if self.magic == 0:
            return 0.0 if self.own == 0 else math.inf
        return (self.own - self.magic) / self.magic


@dataclass
class Comparison:
    rows: list
    tolerance: float
    misses: list = field(default_factory=list)

    @property
    def worst(self):
        """The judged row with the largest error, a miss before any row that passes."""
        judged = [row for row in self.rows if row.judged]
        if not judged:
            raise ExtractionError("the comparison judged no capacitance")
        return max(judged, key=lambda row: (row in self.misses, abs(row.error)))

    def table(self):
        lines = [f"{'net':<10} {'to':<14} {'own fF':>9} {'Magic fF':>9} {'error':>8}"]
        for row in self.rows:
            mark = "" if row.judged else "  (not judged)"
            if row.at_least:
                mark = "  (at least)"
            if row in self.misses:
                mark = "  MISS"
            lines.append(f"{row.net:<10} {row.other:<14} {row.own * 1e15:9.3f} {row.magic * 1e15:9.3f} "
                         f"{_percent(row.error):>8}{mark}")
        worst = self.worst
        lines.append(f"worst: {worst.net} to {worst.other}, {_percent(worst.error)} "
                     f"(tolerance {100 * self.tolerance:.0f}%)")
        return "\n".join(lines)

    def check(self):
        if self.misses:
            shown = "; ".join(f"{row.net} to {row.other} {_percent(row.error)}"
                              + (" below Magic" if row.at_least and row.own < row.magic else "")
                              for row in self.misses)
            raise ExtractionError(f"own extraction differs from Magic by over "
                                  f"{100 * self.tolerance:.0f}% or falls below it: {shown}")
        return self.worst


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def _percent(error):
    return "inf" if math.isinf(error) else f"{100 * error:+.1f}%"


def _misses(row, tolerance):
    if not row.judged:
        return False
    if row.at_least:
        return row.own < row.magic or row.error > tolerance
    return abs(row.error) > tolerance


def _parts(capacitance, net):
    parts = {GROUND: capacitance.ground.get(net, 0.0), BODIES: capacitance.body.get(net, 0.0)}
    for (a, b), value in capacitance.coupling.items():
        if net in (a, b):
            parts[b if a == net else a] = value
    return parts


def compare(own, magic, nets=None, tolerance=TOLERANCE, floor=FLOOR, at_least=()):
    """Rows of every net's total and parts, own against Magic; both folded alike.

    A net named in at_least is always compared. Its total and its ground part
    are judged one-sided, whatever their share: own below Magic is a miss, and
    own above Magic by more than the tolerance.
    """
    if tolerance <= 0 or floor < 0:
        raise ValueError("the tolerance must be positive and the floor not negative")
    if isinstance(at_least, str):
        raise TypeError("at_least takes a list of net names, not one string")
    names = sorted(set(own.nets()) | set(magic.nets())) if nets is None else list(nets)
    names += [name for name in at_least if name not in names]
    names = [name for name in names if name != BODY]
    if not names:
        raise ExtractionError("no net to compare")
    rows = []
    for net in names:
        mine, theirs = _parts(own, net), _parts(magic, net)
        own_total, magic_total = sum(mine.values()), sum(theirs.values())
        if own_total == 0 and magic_total == 0:
            raise ExtractionError(f"net {net} has no capacitance in either extraction")
        one_sided = net in at_least
        rows.append(Row(net, "total", own_total, magic_total, True, one_sided))
        for other in sorted(set(mine) | set(theirs), key=lambda name: (name != GROUND, name)):
            a, b = mine.get(other, 0.0), theirs.get(other, 0.0)
            if a == 0 and b == 0:
                continue
            share = max(a / own_total if own_total else 1.0, b / magic_total if magic_total else 1.0)
            if one_sided and other == GROUND:
                rows.append(Row(net, other, a, b, True, True))
            else:
                rows.append(Row(net, other, a, b, share >= floor))
    result = Comparison(rows, tolerance)
    result.misses = [row for row in rows if _misses(row, tolerance)]
    return result

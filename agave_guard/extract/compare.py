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
        judged = [row for row in self.rows if row.judged]
        if not judged:
            raise ExtractionError("the comparison judged no capacitance")
        return max(judged, key=lambda row: abs(row.error))

    def table(self):
        lines = [f"{'net':<10} {'to':<14} {'own fF':>9} {'Magic fF':>9} {'error':>8}"]
        for row in self.rows:
            mark = "" if row.judged else "  (not judged)"
            if row in self.misses:
                mark = "  MISS"
            error = "inf" if math.isinf(row.error) else f"{100 * row.error:+.1f}%"
            lines.append(f"{row.net:<10} {row.other:<14} {row.own * 1e15:9.3f} {row.magic * 1e15:9.3f} "
                         f"{error:>8}{mark}")
        worst = self.worst
        lines.append(f"worst: {worst.net} to {worst.other}, {100 * worst.error:+.1f}% "
                     f"(tolerance {100 * self.tolerance:.0f}%)")
        return "\n".join(lines)

    def check(self):
        if self.misses:
            shown = "; ".join(f"{row.net} to {row.other} {100 * row.error:+.1f}%" for row in self.misses)
            raise ExtractionError(f"own extraction differs from Magic by over "
                                  f"{100 * self.tolerance:.0f}%: {shown}")
        return self.worst


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def _parts(capacitance, net):
    parts = {GROUND: capacitance.ground.get(net, 0.0), BODIES: capacitance.body.get(net, 0.0)}
    for (a, b), value in capacitance.coupling.items():
        if net in (a, b):
            parts[b if a == net else a] = value
    return parts


def compare(own, magic, nets=None, tolerance=TOLERANCE, floor=FLOOR):
    """Rows of every net's total and parts, own against Magic; both folded alike."""
    if tolerance <= 0 or floor < 0:
        raise ValueError("the tolerance must be positive and the floor not negative")
    names = sorted(set(own.nets()) | set(magic.nets())) if nets is None else list(nets)
    names = [name for name in names if name != BODY]
    if not names:
        raise ExtractionError("no net to compare")
    rows = []
    for net in names:
        mine, theirs = _parts(own, net), _parts(magic, net)
        own_total, magic_total = sum(mine.values()), sum(theirs.values())
        if own_total == 0 and magic_total == 0:
            raise ExtractionError(f"net {net} has no capacitance in either extraction")
        rows.append(Row(net, "total", own_total, magic_total, True))
        for other in sorted(set(mine) | set(theirs), key=lambda name: (name != GROUND, name)):
            a, b = mine.get(other, 0.0), theirs.get(other, 0.0)
            if a == 0 and b == 0:
                continue
            share = max(a / own_total if own_total else 1.0, b / magic_total if magic_total else 1.0)
            rows.append(Row(net, other, a, b, share >= floor))
    result = Comparison(rows, tolerance)
    result.misses = [row for row in rows if row.judged and abs(row.error) > tolerance]
    return result

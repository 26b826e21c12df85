# =============================================================================
# io_floor.py : joins of the input cell and the clamp
# =============================================================================

from agave_guard import tech
from agave_guard.sizing import clamp, pad_floor

# Placement: the input cell mirrored under the clamp, its VSS bus nearest MESD
BLOCK_GAP       = 3.00    # um, the input cell's outline to the clamp's
JOIN_OVERLAP    = 1.00    # um, a join reaches this far into the tower it meets
RISER_GAP       = pad_floor.TM2_SPACE + 0.20

# Limit of each join at the full HBM current, as for each of the input cell's straps
JOIN_DROP_V     = pad_floor.STRAP_DROP_V


# -----------------------------------------------------------------------------
# Hand figures
# -----------------------------------------------------------------------------

def via_bank(count, what, current=None):
    """A TopVia2 bank of count vias in parallel, as a fixed part of a strap."""
    _, vias = tech.interconnect()
    if count < 1:
        raise ValueError(f"{what}: a via bank needs at least one via, not {count}")
    current = clamp.peak_current() if current is None else current
    return pad_floor.Fixed(what, vias["TopVia2"] / count, current)


def check_joins(joins):
    """Refuse a plan whose joins drop more than their limit at the full current."""
    for join in joins:
        if join.drop() > JOIN_DROP_V:
            raise ValueError(f"join {join.name} drops {join.drop():.4f} V at {join.current:.3f} A, "
                             f"more than {JOIN_DROP_V} V")

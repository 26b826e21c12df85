# =============================================================================
# pad_floor.py : pad cell straps, hand resistance and capacitance
# =============================================================================

import math
from dataclasses import dataclass

from agave_guard import tech
from agave_guard.sizing import clamp, esd_cards

# Design rules of the top metals (SG13G2 layout rules)
TM2_WIDTH       = 2.00    # TM2.a
TM2_SPACE       = 2.00    # TM2.b
TM2_WIDE_SPACE  = 5.00    # TM2.bR, beside a line wider than 5 um over a run of more than 50 um
TV2_SIZE        = 0.90    # TV2.a
TV2_SPACE       = 1.06    # TV2.b
TV2_ENCLOSURE   = 0.50    # TV2.c and TV2.d
TM1_SPACE       = 1.64    # TM1.b

# Straps of the cell
STACK_SIDE      = 2.20    # um, a via stack's landing pad from Metal1 to TopMetal2
RAIL_TRACK      = 2.00    # um, the Metal3 track that joins the well rings to VDD
TRACK_GAP       = 0.60    # Mn.f, the track to any other Metal3
PIN_LENGTH      = 4.00    # um, a rail pin beyond the last ring
PORT_OVERLAP    = 1.00    # um, a bridge reaches this far into each pin it joins

# Limits the layout's plan is held to. The chosen clamp leaves PS 0.45 V under
# 10 V on the schematic and MESD's straps take 0.09 V of it, so the cell's
# straps keep to 0.30 V and leave the rest to the diodes' own metal. With rows
# of seven backing diodes and the straps 5 um apart (TM2.bR) the X strap drops
# 55.3 mV, so each strap may take 0.06 V, and the path limit binds.
STRAP_DROP_V    = 0.06    # each strap at its share of 1.333 A
PATH_DROP_V     = 0.30    # the PS or ND path's straps in all


# -----------------------------------------------------------------------------
# Currents
# -----------------------------------------------------------------------------

def front_currents(devices, total=None, steps=60):
    """Share of the pad current in each parallel front device, by equal forward voltage.

    The hand forward voltage of each card (27 C) is bisected for the common
    voltage at which the device currents add up to the total.
    """
    total = clamp.peak_current() if total is None else total
    if not devices:
        raise ValueError("a front needs at least one device")
    if total <= 0:
        raise ValueError(f"the pad current must be positive, not {total}")
    if len(devices) == 1:
        return [total]

    def current_at(device, volts):
        low, high = 1e-12, total
        if esd_cards.forward_voltage(device, high) <= volts:
            return high
        for _ in range(steps):
            middle = math.sqrt(low * high)
            if esd_cards.forward_voltage(device, middle) > volts:
                high = middle
            else:
                low = middle
        return low

    low, high = 0.0, max(esd_cards.forward_voltage(device, total) for device in devices)
    for _ in range(steps):
        volts = (low + high) / 2
        if sum(current_at(device, volts) for device in devices) > total:
            high = volts
        else:
            low = volts
    shares = [current_at(device, low) for device in devices]
    scale = total / sum(shares)
    return [share * scale for share in shares]


# -----------------------------------------------------------------------------
# Straps
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    """A straight run of a strap, length along the current in um, on metals in parallel.

    widths holds (layer, width across the current in um) for every metal of the run.
    """

    length:   float
    widths:   tuple
    through:  float     # A that passes on to runs further from the port
    own:      float     # A that the devices under the run draw evenly along it

    def resistance(self):
        """Ohm of the run carrying one current end to end."""
        sheets, _ = tech.interconnect()
        if self.length < 0 or not self.widths or any(width <= 0 for _, width in self.widths):
            raise ValueError(f"a run of {self.length} um on {self.widths} has no resistance")
        missing = [layer for layer, _ in self.widths if layer not in sheets]
        if missing:
            raise ValueError(f"no sheet resistance for {missing} in the kit's ITF")
        return self.length / sum(width / sheets[layer] for layer, width in self.widths)

    def drop(self):
        """Largest drop along the run: the through current whole, the devices' half."""
        return self.resistance() * (self.through + self.own / 2)


@dataclass(frozen=True)
class Fixed:
    """A part whose resistance another hand figure gives, such as an array's own straps."""

    what:     str
    ohms:     float
    current:  float

    def drop(self):
        if self.ohms < 0:
            raise ValueError(f"{self.what}: negative resistance {self.ohms}")
        return self.ohms * self.current


@dataclass(frozen=True)
class Strap:
    """A net's route between device groups or to its port, as runs and via banks."""

    name:     str
    net:      str
    current:  float     # A into the strap at its port end
    parts:    tuple     # Run and Fixed items in series

    def drop(self):
        return sum(part.drop() for part in self.parts)

    def resistance(self):
        return self.drop() / self.current


def check_straps(straps, paths):
    """Refuse a plan whose straps drop more than their limits at their currents."""
    for strap in straps:
        if strap.drop() > STRAP_DROP_V:
            raise ValueError(f"strap {strap.name} drops {strap.drop():.4f} V at {strap.current:.3f} A, "
                             f"more than {STRAP_DROP_V} V")
    for path, names in paths.items():
        total = sum(strap.drop() for strap in straps if strap.name in names)
        if total > PATH_DROP_V:
            raise ValueError(f"the {path} path's straps drop {total:.4f} V, more than {PATH_DROP_V} V")


# -----------------------------------------------------------------------------
# PAD metal
# -----------------------------------------------------------------------------

def _area(boxes):
    return sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes)


def route_capacitance(boxes, covered_um2, perimeter_um, layer="TopMetal2"):
    """Hand capacitance in fF of a route over the substrate.

    The route's area counts where no metal of its own net lies beneath it
    (covered_um2 is the part that does), and its whole outline counts as edge,
    so that the figure is an upper bound.
    """
    if covered_um2 < 0 or perimeter_um < 0:
        raise ValueError("covered area and perimeter must be positive")
    area = _area(boxes)
    if covered_um2 > area + 1e-6:
        raise ValueError(f"{covered_um2:.2f} um2 covered of a route of {area:.2f} um2")
    rules = tech.read()
    return (rules.area(layer) * (area - covered_um2) + rules.perimeter(layer) * perimeter_um) * 1e-3

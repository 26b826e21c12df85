# =============================================================================
# primitives.py : sizes of the primitives gallery
# =============================================================================

from dataclasses import dataclass


@dataclass(frozen=True)
class DiodeStrip:
    """Parallel antenna-diode strips, w along x and l along y, in um."""

    device: str          # dantenna or dpantenna
    count: int
    w: float
    l: float
    gap: float = 0.50    # Activ space between strips

    @property
    def pitch(self):
        return self.l + self.gap


@dataclass(frozen=True)
class RppdString:
    """Series rppd segments, w along x and l along y, in um."""

    count: int
    w: float
    l: float
    gap: float = 1.00    # GatPoly space between segments

    @property
    def pitch(self):
        return self.w + self.gap


# -----------------------------------------------------------------------------
# Gallery
# -----------------------------------------------------------------------------

# smallest legal diode is 0.48 x 0.48 um; thesis widths 20, 40, 60 um by 1.9 um;
# a square and a narrow strip hold the Metal1 edge term of the hand figure
DIODE_STRIPS = {
    "dant_min":   DiodeStrip("dantenna",  1,  0.48, 0.48),
    "dant_w20":   DiodeStrip("dantenna",  1, 20.00, 1.90),
    "dant_w40":   DiodeStrip("dantenna",  1, 40.00, 1.90),
    "dant_w60":   DiodeStrip("dantenna",  1, 60.00, 1.90),
    "dant_x16":   DiodeStrip("dantenna", 16,  3.75, 1.90),
    "dant_sq5":   DiodeStrip("dantenna",  1,  5.00, 5.00),
    "dpant_min":  DiodeStrip("dpantenna", 1,  0.48, 0.48),
    "dpant_w20":  DiodeStrip("dpantenna", 1, 20.00, 1.90),
    "dpant_w40":  DiodeStrip("dpantenna", 1, 40.00, 1.90),
    "dpant_w60":  DiodeStrip("dpantenna", 1, 60.00, 1.90),
    "dpant_n10":  DiodeStrip("dpantenna", 1, 10.00, 0.48),
}

# smallest legal rppd is 0.5 x 0.5 um
RPPD_STRINGS = {
    "rppd_min":   RppdString(1, 0.50, 0.50),
    "rppd_x4":    RppdString(4, 2.00, 4.00),
    "rppd_long":  RppdString(32, 0.50, 20.00),
}

# forward-voltage probe: the largest thesis pad diode at the HBM peak current
FORWARD_CELL = "dpant_w60"
FORWARD_CURRENT_A = 1.33


def gallery_cells():
    return list(DIODE_STRIPS) + list(RPPD_STRINGS)


def ports(cell):
    if cell in DIODE_STRIPS:
        return ["A", "C"] if DIODE_STRIPS[cell].device == "dantenna" else ["A", "C", "SUB"]
    if cell in RPPD_STRINGS:
        return ["T1", "T2", "SUB"]
    raise KeyError(f"no gallery cell named {cell!r}")

# =============================================================================
# primitives.py : sizes of the primitives gallery
# =============================================================================

import re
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


# Source and drain straps of a MOS array: Metal1 and Metal2 over every contact
# column with Via1 along it, Metal3 bands across the fingers alternating source
# and drain with Via2 only onto their own stripes, and two Metal4 halves (source
# left, drain right) joining the bands of each net through Via3
STRAP_M1_W   = 0.29     # holds Via1 with V1.c 0.01 and stays 0.54 um apart
STRAP_M2_W   = 0.45     # 0.33 um apart at the pMOS pitch, Mn.e 0.24
BAND_PITCH   = 5.00     # aimed Metal3 band pitch along the fingers
BAND_GAP     = 0.60     # Mn.f, for bands over 10 um long
HALF_GAP     = 1.00     # Metal4 source half to drain half
VIA_SIZE     = 0.19     # V1.a and Vn.a
VIA_SPACE    = 0.22     # V1.b and Vn.b, in a single column
ARRAY_SPACE  = 0.29     # Vn.b1, in an array over three by three
VIA_END      = 0.05     # V1.c1 and Vn.c1, metal beyond the vias
STRAP_DROP_V = 0.15     # largest strap drop at the current asked


def via_count(length, space=VIA_SPACE):
    """Vias of one row that fit in a metal run of the given length."""
    usable = length - 2 * VIA_END
    if usable < VIA_SIZE - 1e-9:
        return 0
    return 1 + int((usable - VIA_SIZE) / (VIA_SIZE + space) + 1e-9)


def via_grid(width, height):
    """Columns, rows and space of the vias that fill a box.

    The wider array space holds only past three by three, so a box that fits
    no more than three either way takes the narrow space, held to three
    columns where both counts would pass three.
    """
    columns = via_count(width, ARRAY_SPACE)
    rows = via_count(height, ARRAY_SPACE)
    if columns > 3 and rows > 3:
        return columns, rows, ARRAY_SPACE
    columns, rows = via_count(width), via_count(height)
    if columns > 3 and rows > 3:
        columns = 3
    return columns, rows, VIA_SPACE


def band_count(w):
    """Metal3 bands across fingers of width w: an even count, source first."""
    return 2 * max(1, int(w / (2 * BAND_PITCH) + 0.5))


def band_height(w):
    count = band_count(w)
    return int((w - (count - 1) * BAND_GAP) / count / 0.005 + 1e-9) * 0.005


@dataclass(frozen=True)
class MosArray:
    """Multi-finger hv MOS on one Activ strip, fingers along x, in um."""

    device: str          # sg13_hv_nmos or sg13_hv_pmos
    fingers: int
    w: float             # one finger's width
    l: float
    current: float       # A that the source and drain straps carry
    ring: bool = True    # substrate ring (nMOS) or n-well ring (pMOS)

    @property
    def total_w(self):
        return self.fingers * self.w


@dataclass(frozen=True)
class CmimArray:
    """cap_cmim units placed by rows of group letters, w along x and l along y, in um."""

    w: float
    l: float
    pattern: tuple           # rows of group letters, top row first
    dummies: bool = True     # one ring of dummy units around the pattern

    def __post_init__(self):
        if not self.pattern or len({len(row) for row in self.pattern}) != 1:
            raise ValueError(f"pattern {self.pattern} is not a rectangle of rows")
        letters = set("".join(self.pattern))
        if len(letters) < 2 or not all(letter.isalpha() and letter.isupper() for letter in letters):
            raise ValueError(f"pattern {self.pattern} needs two or more groups named A to Z")
        if "T" in letters:
            raise ValueError("group T would share its name with the shared plate")

    @property
    def rows(self):
        return len(self.pattern)

    @property
    def columns(self):
        return len(self.pattern[0])

    @property
    def groups(self):
        return sorted(set("".join(self.pattern)))

    @property
    def dummy_count(self):
        return 2 * (self.rows + self.columns) + 4 if self.dummies else 0

    @property
    def instance_count(self):
        return self.rows * self.columns + self.dummy_count

    def unit_counts(self):
        text = "".join(self.pattern)
        return {group: text.count(group) for group in self.groups}

    def ports(self):
        return ["T", *self.groups, "SUB"]

    def instance_nets(self):
        """(plus, minus) of every unit: top plate T, bottom plate on its group; dummies on SUB."""
        active = [("T", group) for row in self.pattern for group in row]
        return active + [("T", "SUB")] * self.dummy_count


# Kit ESD diodes of the SG13_dev esd PCell. The subcircuits take their terminals
# in the order VDD PAD VSS. PAD is the left Metal2 comb, the right comb is VDD on
# a diodevdd and VSS on a diodevss, and the outer ring is the third terminal.
ESD_DEVICES       = ("diodevdd_4kv", "diodevdd_2kv", "diodevss_4kv", "diodevss_2kv")
ESD_ROLES         = ("VDD", "PAD", "VSS")
ESD_STRAP_DROP_V  = 0.05    # four array ports lie on the PD path, 0.2 V of its 0.5 V wiring budget
NET_NAME          = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass(frozen=True)
class EsdArray:
    """Kit ESD diodes in a row or a column, with the net on each terminal role."""

    device: str                 # one of ESD_DEVICES
    count: int
    axis: str = "x"             # x for a row, y for a column
    nets: tuple = ()            # role to net, as a dict or pairs; a role not given keeps its name
    current_a: float = 1.333    # A that the PAD and comb straps carry

    def __post_init__(self):
        if self.device not in ESD_DEVICES:
            raise ValueError(f"no kit ESD diode named {self.device!r}")
        if not isinstance(self.count, int) or self.count < 1:
            raise ValueError(f"an ESD array needs a whole count of one or more, not {self.count!r}")
        if self.axis not in ("x", "y"):
            raise ValueError(f"axis must be 'x' or 'y', not {self.axis!r}")

        # role mapping, held as pairs in the kit's order
        given = dict(self.nets)
        unknown = sorted(set(given) - set(ESD_ROLES))
        if unknown:
            raise ValueError(f"no terminal role named {', '.join(unknown)}; the roles are {ESD_ROLES}")
        pairs = tuple((role, given.get(role, role)) for role in ESD_ROLES)
        names = [net for _, net in pairs]
        for net in names:
            if not isinstance(net, str) or not NET_NAME.fullmatch(net):
                raise ValueError(f"{net!r} is not a net name")
        if len(set(names)) != len(names):
            raise ValueError(f"two terminal roles share one net in {dict(pairs)}")
        object.__setattr__(self, "nets", pairs)

    @property
    def comb_role(self):
        """Role of the right Metal2 comb, which carries the HBM current with PAD."""
        return "VDD" if self.device.startswith("diodevdd") else "VSS"

    @property
    def ring_role(self):
        """Role of the outer ring: the substrate on a diodevdd, the n-well on a diodevss."""
        return "VSS" if self.device.startswith("diodevdd") else "VDD"

    def net(self, role):
        return dict(self.nets)[role]

    def ports(self):
        return [self.net(role) for role in ESD_ROLES]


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

# a clamp-sized nMOS of 2 mm as 40 fingers of 50 um, carrying the HBM peak,
# and two small devices at signal currents
MOS_ARRAYS = {
    "hvn_f40w50": MosArray("sg13_hv_nmos", 40, 50.00, 0.45, 1.333),
    "hvn_f4w5":   MosArray("sg13_hv_nmos",  4,  5.00, 0.45, 0.010),
    "hvp_f8w10":  MosArray("sg13_hv_pmos",  8, 10.00, 0.40, 0.010),
}

# 10 x 10 um units (150 fF each); a 2 x 2 without dummies, 4 x 4 of 1:1 and 6 x 6
# of 1:2 in dummy rings, and the 4 x 4 side by side as the reference
CMIM_ARRAYS = {
    "cmim_cc2":   CmimArray(10.0, 10.0, ("AB", "BA"), dummies=False),
    "cmim_cc4":   CmimArray(10.0, 10.0, ("ABBA", "BAAB", "BAAB", "ABBA")),
    "cmim_cc6":   CmimArray(10.0, 10.0, ("BBABBA", "BABBAB", "ABBABB", "BBABBA", "BABBAB", "ABBABB")),
    "cmim_side4": CmimArray(10.0, 10.0, ("AABB", "AABB", "AABB", "AABB")),
}

# one and two 4kv cells as the pad diodes, eight as a backing diode, the 2kv,
# and the N-side pad diode
ESD_ARRAYS = {
    "esd_vdd4_x1":  EsdArray("diodevdd_4kv", 1),
    "esd_vdd4_x2":  EsdArray("diodevdd_4kv", 2, "y"),
    "esd_vss4_x8":  EsdArray("diodevss_4kv", 8, "x"),
    "esd_vdd2_x1":  EsdArray("diodevdd_2kv", 1),
    "esd_vss4_x1":  EsdArray("diodevss_4kv", 1),
}

# forward-voltage probe: the largest thesis pad diode at the HBM peak current
FORWARD_CELL = "dpant_w60"
FORWARD_CURRENT_A = 1.33


def gallery_cells():
    return list(DIODE_STRIPS) + list(RPPD_STRINGS) + list(MOS_ARRAYS) + list(CMIM_ARRAYS) + list(ESD_ARRAYS)


def ports(cell):
    if cell in DIODE_STRIPS:
        return ["A", "C"] if DIODE_STRIPS[cell].device == "dantenna" else ["A", "C", "SUB"]
    if cell in RPPD_STRINGS:
        return ["T1", "T2", "SUB"]
    if cell in MOS_ARRAYS:
        return ["D", "G", "S", "B"] if MOS_ARRAYS[cell].device == "sg13_hv_nmos" else ["D", "G", "S", "B", "SUB"]
    if cell in CMIM_ARRAYS:
        return CMIM_ARRAYS[cell].ports()
    if cell in ESD_ARRAYS:
        return ESD_ARRAYS[cell].ports()
    raise KeyError(f"no gallery cell named {cell!r}")

# =============================================================================
# pad.py : pad cell versions, limits and the choice of MESD
# =============================================================================

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from agave_guard import tech
from agave_guard.sizing import clamp, esd_cards, hand, primitives

ROOT        = Path(__file__).resolve().parents[2]
PAD_LIMITS  = ROOT / "signoff" / "pad_guard.limits.toml"
IO_LIMITS   = ROOT / "signoff" / "io_guard.limits.toml"

WIRING_V    = 0.5       # of the pad budget, kept for the cells' metal and the routes
PAD_SWEEP   = [round(0.1 * k, 1) for k in range(34)]    # V, the pad rows' bias sweep
BACK_COUNTS = range(2, 13)
LEAK_SHARE  = 0.5       # of the clamp leakage row kept for MESD; the trigger takes the rest
R_TARGET    = 1000.0    # Ohm, R_P and R_N

# pad route estimate: one TopMetal1 bus from the pad edge to the four front cells
ROUTE_LAYER     = "TopMetal1"
ROUTE_LENGTH_UM = 60.0
ROUTE_WIDTH_UM  = 10.0

# N-side pad diode: the isolated diodevss, composed in benches/lib/idiodevss.lib,
# pins in the kit LVS deck's order: isolation, p-well anode, n+ cathode
ISOLATED       = {"idiodevss_4kv": "diodevss_4kv"}
ISOLATED_PORTS = ("VDD", "PWELL", "PAD")

# gallery cell whose extracted PAD metal stands for one front device
METAL_CELL = {
    "diodevdd_4kv":  "esd_vdd4_x1",
    "diodevdd_2kv":  "esd_vdd2_x1",
    "idiodevss_4kv": "esd_vss4_x1",
    "diodevss_4kv":  "esd_vss4_x1",
}


# -----------------------------------------------------------------------------
# Cell description
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Diodes:
    """count instances of one device; w and l only for antenna strips."""

    device: str
    count:  int = 1
    w:      float = 0.0     # um
    l:      float = 0.0     # um

    def __post_init__(self):
        known = set(primitives.ESD_DEVICES) | set(ISOLATED) | set(hand.DIODE_MODELS)
        if self.device not in known:
            raise ValueError(f"no diode named {self.device!r}")
        if not isinstance(self.count, int) or self.count < 1:
            raise ValueError(f"{self.device}: a count of one or more is needed, not {self.count!r}")
        strip = self.device in hand.DIODE_MODELS
        if strip != (self.w > 0 and self.l > 0):
            raise ValueError(f"{self.device}: w and l are given for antenna strips and only for them")

    @property
    def strip(self):
        return self.device in hand.DIODE_MODELS

    @property
    def model(self):
        """The kit ESD subcircuit whose junction card the device uses."""
        return ISOLATED.get(self.device, self.device)


@dataclass(frozen=True)
class Resistor:
    """An rppd string of count equal segments."""

    w:     float    # um
    l:     float    # um
    count: int = 1

    @property
    def ohms(self):
        return hand.rppd_resistance(self.w, self.l, self.count)


@dataclass(frozen=True)
class PadCell:
    """The thesis's resistor-diode cell; each front a tuple of device groups."""

    name: str
    d_p1: tuple                 # pad diode, P side: PAD to X
    d_n1: Diodes                # backing diode, P side: X to VDD
    d_n2: tuple                 # pad diode, N side: Y to PAD
    d_p2: Diodes                # backing diode, N side: VSS to Y
    r_p:  Resistor
    r_n:  Resistor
    about: str = field(default="", compare=False)

    def groups(self):
        """(name, anode, cathode, diodes) for every group, in the thesis's order."""
        rows = [("D_P1", "PAD", "X", group) for group in self.d_p1]
        rows.append(("D_N1", "X", "VDD", self.d_n1))
        rows += [("D_N2", "Y", "PAD", group) for group in self.d_n2]
        rows.append(("D_P2", "VSS", "Y", self.d_p2))
        return rows

    def front(self):
        return [group for _, _, _, group in self.groups()[: len(self.d_p1)]] + list(self.d_n2)


def rppd_for(ohms, w=1.0):
    """A single rppd segment of width w nearest the target resistance."""
    per_um = hand.rppd_resistance(w, 2.0) - hand.rppd_resistance(w, 1.0)
    ends = hand.rppd_resistance(w, 1.0) - per_um
    length = round((ohms - ends) / per_um, 2)
    return Resistor(w, length)


# -----------------------------------------------------------------------------
# Versions
# -----------------------------------------------------------------------------

THESIS_STRIP = (60.0, 1.9)      # the thesis's largest diode, um
STRIP_W      = hand.MIN_DIODE_UM
STRIP_L      = 250.0            # um, the longest minimum-width strip inside the row (main() checks)


def esd_version(name, p_front, n_front, back, about):
    r = rppd_for(R_TARGET)
    return PadCell(
        name = name,
        d_p1 = tuple(Diodes(device) for device in p_front),
        d_n1 = Diodes("diodevdd_4kv", back),
        d_n2 = tuple(Diodes(device) for device in n_front),
        d_p2 = Diodes("diodevss_4kv", back),
        r_p  = r,
        r_n  = r,
        about = about,
    )


def strip_version(name, w, l, count, ohms, about):
    r = rppd_for(ohms)
    return PadCell(
        name = name,
        d_p1 = (Diodes("dpantenna", count, w, l),),
        d_n1 = Diodes("dpantenna", count, w, l),
        d_n2 = (Diodes("dantenna", count, w, l),),
        d_p2 = Diodes("dantenna", count, w, l),
        r_p  = r,
        r_n  = r,
        about = about,
    )


# The chosen version: the smallest front that holds the pad capacitance with the
# cells' metal. The backing count and MESD's width are the laid-out attempt that
# sizing/io_levers.py chooses from the rows of the extracted io_guard (the
# schematic trade of main() started at five and 89).
CHOSEN_BACK  = 7
MESD_FINGERS = 150      # of clamp.FINGER_W

VERSIONS = {
    "esd":           esd_version("esd", ("diodevdd_4kv", "diodevdd_2kv"), ("idiodevss_4kv",), CHOSEN_BACK,
                          "chosen: 4kv and 2kv in front on the P side, one isolated 4kv on the N side"),
    "probe":         esd_version("probe", ("diodevdd_4kv", "diodevdd_4kv"), ("idiodevss_4kv", "idiodevss_4kv"), 8,
                          "the schematic probe: two 4kv in front and eight behind on each side"),
    "strips_thesis": strip_version("strips_thesis", *THESIS_STRIP, 1, 100.0,
                             "antenna strips at the thesis's largest size, 60 x 1.9 um and 100 Ohm"),
    "strips_300f":   strip_version("strips_300f", STRIP_W, STRIP_L, 1, R_TARGET,
                             "antenna strips of minimum width, the largest perimeter inside 300 fF"),
}
CHOSEN = "esd"


# -----------------------------------------------------------------------------
# Specification
# -----------------------------------------------------------------------------

def _table(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error


def _limit(table, name, path):
    rows = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{path} holds no single {name} row with a max")
    return float(rows[0]["max"])


@dataclass(frozen=True)
class Limits:
    pad_peak_v:  float
    cap_ff:      float
    leak_na:     float
    clamp_leak_ua: float
    corners:     tuple      # (name, process, temp, vdd, res, cap)


def limits(pad_path=PAD_LIMITS, io_path=IO_LIMITS, rail_path=clamp.LIMITS):
    pad, io, rail = _table(pad_path), _table(io_path), _table(rail_path)
    peaks = {_limit(io, f"pad_peak_{mode}", io_path) for mode in ("ps", "pd", "ns", "nd")}
    caps = {_limit(pad, name, pad_path) for name in ("pad_capacitance", "pad_capacitance_junction")}
    corners = tuple((row["name"], row["process"], float(row["temp"]), float(row["vdd"]),
                     row.get("res", "typ"), row.get("cap", "typ")) for row in pad.get("corner", []))
    if not corners:
        raise ValueError(f"{pad_path} holds no corners")
    return Limits(min(peaks), min(caps), _limit(pad, "pad_leakage", pad_path),
                  _limit(rail, "clamp_leakage", rail_path), corners)


# -----------------------------------------------------------------------------
# Hand capacitance
# -----------------------------------------------------------------------------

def route_ff():
    """TopMetal1 bus of the pad route over the substrate, area and edges."""
    rules = tech.read()
    area = rules.area(ROUTE_LAYER) * ROUTE_LENGTH_UM * ROUTE_WIDTH_UM
    edges = rules.perimeter(ROUTE_LAYER) * 2 * (ROUTE_LENGTH_UM + ROUTE_WIDTH_UM)
    return (area + edges) * 1e-3


def junction_ff(device, volts, count=1):
    """Hand junction capacitance of an ESD card at a bias (reverse negative), 27 C, in fF."""
    card = esd_cards.esd_card(ISOLATED.get(device, device)).card
    zero = esd_cards.junction_capacitance(ISOLATED.get(device, device), count)
    if volts >= card["vj"] / 2:
        raise ValueError(f"{device}: {volts} V is past the card's depletion range")
    return zero * (1 - volts / card["vj"]) ** -card["m"] * 1e15


# -----------------------------------------------------------------------------
# MESD against the clamp bound
# -----------------------------------------------------------------------------

def clamp_bound(mode_volts, limit, wiring=WIRING_V):
    """Largest clamp voltage at one temperature that keeps PS and ND under the limit."""
    return limit - wiring - max(mode_volts["ps"], mode_volts["nd"])


def mesd_fingers(table, bounds, temps_of):
    """Fewest fingers whose voltage, straps included, holds the bound at every ss corner."""
    counts = sorted(next(iter(table.values())))
    for n in counts:
        if all(clamp.with_straps(n, table[corner][n]) <= bounds[temps_of[corner]] for corner in table):
            return n
    raise ValueError(f"no swept width up to {counts[-1] * clamp.FINGER_W:g} um holds the clamp bound")


# -----------------------------------------------------------------------------
# Choice over the backing count
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Choice:
    back:       int
    bounds:     dict        # temp: V
    fingers:    int
    leak_ua:    float
    area_um2:   float


def with_back(cell, count):
    return PadCell(cell.name, cell.d_p1, Diodes(cell.d_n1.device, count), cell.d_n2,
                   Diodes(cell.d_p2.device, count), cell.r_p, cell.r_n, cell.about)


def choose(choices, leak_limit_ua):
    """Least area among the choices whose MESD leakage keeps inside the share."""
    fitting = [c for c in choices if c.leak_ua <= leak_limit_ua]
    if not fitting:
        raise ValueError(f"no backing count keeps MESD under {leak_limit_ua:g} uA")
    return min(fitting, key=lambda c: (c.area_um2, c.back))


FRONTS = {
    "p_4kv":      (("diodevdd_4kv",), ("idiodevss_4kv",)),
    "p_4kv_2kv":  (("diodevdd_4kv", "diodevdd_2kv"), ("idiodevss_4kv",)),
    "p_4kv_4kv":  (("diodevdd_4kv", "diodevdd_4kv"), ("idiodevss_4kv",)),
    "both_4kv_4kv": (("diodevdd_4kv", "diodevdd_4kv"), ("idiodevss_4kv", "idiodevss_4kv")),
}

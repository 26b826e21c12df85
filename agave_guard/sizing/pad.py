# =============================================================================
# pad.py : pad cell diodes, resistors and the clamp bound
# =============================================================================

import argparse
import math
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from agave_guard import kit, tech
from agave_guard import spice
from agave_guard.analysis import esd_figures
from agave_guard.sizing import clamp, hand, primitives

ROOT        = Path(__file__).resolve().parents[2]
PAD_LIMITS  = ROOT / "signoff" / "pad_guard.limits.toml"
IO_LIMITS   = ROOT / "signoff" / "io_guard.limits.toml"
EXTRACTED   = ROOT / "build" / "extract"
GDS         = ROOT / "build" / "gds"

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


def _esd(name, p_front, n_front, back, about):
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


def _strips(name, w, l, count, ohms, about):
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
# cells' metal, and the fewest backing diodes whose clamp bound MESD can meet
# inside its leakage share (main() prints the trade that set them).
CHOSEN_BACK  = 5
MESD_FINGERS = 89       # of clamp.FINGER_W, gate at the drain

VERSIONS = {
    "esd":           _esd("esd", ("diodevdd_4kv", "diodevdd_2kv"), ("idiodevss_4kv",), CHOSEN_BACK,
                          "chosen: 4kv and 2kv in front on the P side, one isolated 4kv on the N side"),
    "probe":         _esd("probe", ("diodevdd_4kv", "diodevdd_4kv"), ("idiodevss_4kv", "idiodevss_4kv"), 8,
                          "the schematic probe: two 4kv in front and eight behind on each side"),
    "strips_thesis": _strips("strips_thesis", *THESIS_STRIP, 1, 100.0,
                             "antenna strips at the thesis's largest size, 60 x 1.9 um and 100 Ohm"),
    "strips_300f":   _strips("strips_300f", STRIP_W, STRIP_L, 1, R_TARGET,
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
# Netlists for the sizing runs
# -----------------------------------------------------------------------------

def _instance(name, anode, cathode, group, index, vdd="VDD", vss="VSS"):
    """One device as the kit or project subcircuit takes it."""
    device = group.device
    if group.strip:
        return f"X{name}_{index} {anode} {cathode} {device} w={group.w:g}u l={group.l:g}u"
    if device.startswith("diodevdd"):
        return f"X{name}_{index} {cathode} {anode} {vss} {device}"
    if device in ISOLATED:
        pins = dict(zip(ISOLATED_PORTS, (vdd, anode, cathode)))
        return f"X{name}_{index} {' '.join(pins[pin] for pin in ISOLATED_PORTS)} {device}"
    return f"X{name}_{index} {vdd} {cathode} {anode} {device}"


def _cell_instance(name, anode, cathode, group, index):
    """A front device as its gallery cell's extracted netlist (ports VDD PAD VSS)."""
    if group.device.startswith("diodevdd"):
        nets = (cathode, anode, "VSS")
    else:
        nets = ("VDD", cathode, anode)
    return f"X{name}_{index} {' '.join(nets)} {METAL_CELL[group.device]}"


def subcircuit(cell, name="padcell", metal=False):
    """The cell as a plain netlist for the sizing runs; metal puts the gallery cells in front."""
    lines = [f".subckt {name} PAD VDD VSS"]
    front = len(cell.d_p1)
    for k, (label, anode, cathode, group) in enumerate(cell.groups()):
        in_front = k < front or label == "D_N2"
        for i in range(group.count):
            if metal and in_front:
                lines.append(_cell_instance(f"{label}_{k}", anode, cathode, group, i))
            else:
                lines.append(_instance(f"{label}_{k}", anode, cathode, group, i))
    for label, a, b, r in (("R_P", "X", "VDD", cell.r_p), ("R_N", "Y", "VSS", cell.r_n)):
        nodes = [a] + [f"{label}_{k}" for k in range(1, r.count)] + [b]
        for k in range(r.count):
            lines.append(f"X{label}_{k} {nodes[k]} {nodes[k + 1]} VSS rppd w={r.w:g}u l={r.l:g}u")
    lines.append(f".ends {name}")
    return lines


ISOLATED_LIB = ROOT / "benches" / "lib" / "idiodevss.lib"


def _header(process="tt", res="typ", cap="typ"):
    if not ISOLATED_LIB.is_file():
        raise ValueError(f"{ISOLATED_LIB} is missing")
    return [f".lib cornerMOShv.lib mos_{process}", f".lib cornerRES.lib res_{res}",
            f".lib cornerCAP.lib cap_{cap}", f".lib cornerDIO.lib dio_{process}", f".include {ISOLATED_LIB}"]


# -----------------------------------------------------------------------------
# Forward drops at the HBM current
# -----------------------------------------------------------------------------

MODES = {"ps": ("D_P1", "D_N1"), "pd": ("D_P1", "D_N1"), "nd": ("D_N2", "D_P2"), "ns": ("D_N2", "D_P2")}


def drops_deck(cell, temps, current):
    """Each front and backing group forced to the HBM current on its own."""
    lines = [f"pad diode drops at {current:.4f} A", *_header()]
    names = []
    for label in ("D_P1", "D_N1", "D_N2", "D_P2"):
        groups = [(a, c, g) for n, a, c, g in cell.groups() if n == label]
        node = f"n_{label.lower()}"
        lines.append(f"I_{label} 0 {node} dc {current:.6f}")
        # a diodevss's well diode runs from its anode to VDD, so VDD sits on the anode
        for k, (_, _, group) in enumerate(groups):
            for i in range(group.count):
                lines.append(_instance(f"{label}_{k}", node, "0", group, i, vdd=node, vss="0"))
        names.append((label, node))
    lines += [".control", "set num_threads=1"]
    for t in temps:
        lines += [f"option temp={t:g}", "op"]
        lines += [f"let v_{label.lower()}_{_tag(t)}_v = v({node})\nprint v_{label.lower()}_{_tag(t)}_v"
                  for label, node in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _tag(temp):
    return f"m{abs(temp):g}" if temp < 0 else f"p{temp:g}"


def drops(cell, temps, folder, current=None):
    """{temp: {group: forward volts}} of each group alone at the HBM current."""
    current = clamp.peak_current() if current is None else current
    text = spice.run(drops_deck(cell, temps, current), Path(folder) / f"drops_{cell.name}")
    names = [f"v_{label.lower()}_{_tag(t)}_v" for t in temps for label in ("D_P1", "D_N1", "D_N2", "D_P2")]
    values = spice.read_figures(text, names)
    return {t: {label: values[f"v_{label.lower()}_{_tag(t)}_v"] for label in ("D_P1", "D_N1", "D_N2", "D_P2")}
            for t in temps}


def mode_drops(group_drops):
    """Diode voltage of each pad mode from the group drops; the clamp is not counted."""
    return {mode: sum(group_drops[label] for label in labels) for mode, labels in MODES.items()}


# -----------------------------------------------------------------------------
# Pad capacitance
# -----------------------------------------------------------------------------

FREQUENCIES = {"1mhz": 1e6, "1g": 1e9}


def _metal_includes(cell, folder=EXTRACTED):
    paths = sorted({Path(folder) / f"{METAL_CELL[group.device]}.spice" for group in cell.front()})
    for path in paths:
        if not path.is_file():
            raise ValueError(f"{path} is missing; run make extract")
    return [f".include {path}" for path in paths]


def capacitance_deck(cell, corner, metal=False):
    """Im(Y11)/omega over the pad sweep at one corner, of the junctions alone or with the front cells."""
    name, process, temp, vdd, res, cap = corner
    extra = _metal_includes(cell) if metal else []
    lines = [f"pad capacitance of {cell.name} at {name}", *_header(process, res, cap), *extra,
             *subcircuit(cell, metal=metal),
             f"Vdd vdd 0 dc {vdd:g}", "Vpad pad 0 dc 0 ac 1", "Xcell pad vdd 0 padcell",
             ".control", "set num_threads=1", f"option temp={temp:g}"]
    for k, bias in enumerate(PAD_SWEEP):
        lines.append(f"alter vpad dc = {bias:g}")
        for tag, hertz in FREQUENCIES.items():
            lines += [f"ac lin 1 {hertz:g} {hertz:g}",
                      f"let c_{tag}_{k}_ff = -imag(i(vpad)) / (2 * pi * {hertz:g}) * 1e15",
                      f"print c_{tag}_{k}_ff", "destroy"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitance(cell, corner, folder, metal=False):
    """{tag: [fF at each bias of PAD_SWEEP]} at one corner."""
    run = Path(folder) / f"cap_{cell.name}_{corner[0]}{'_metal' if metal else ''}"
    text = spice.run(capacitance_deck(cell, corner, metal), run)
    names = [f"c_{tag}_{k}_ff" for tag in FREQUENCIES for k in range(len(PAD_SWEEP))]
    values = spice.read_figures(text, names)
    return {tag: [values[f"c_{tag}_{k}_ff"] for k in range(len(PAD_SWEEP))] for tag in FREQUENCIES}


def worst_point(sweeps):
    """(corner, bias, fF) of the largest figure over {corner: [fF over PAD_SWEEP]}."""
    best = None
    for corner, values in sweeps.items():
        if len(values) != len(PAD_SWEEP):
            raise ValueError(f"{corner}: {len(values)} points where the sweep has {len(PAD_SWEEP)}")
        for bias, value in zip(PAD_SWEEP, values):
            if not math.isfinite(value):
                raise ValueError(f"{corner}: capacitance at {bias} V is not a number")
            if best is None or value > best[2]:
                best = (corner, bias, value)
    if best is None:
        raise ValueError("no capacitance sweep to judge")
    return best


def cell_metal_ff(cell_name, folder=EXTRACTED):
    """Metal on PAD of one gallery ESD cell, read from its own extraction."""
    path = Path(folder) / f"{cell_name}.spice"
    if not path.is_file():
        raise ValueError(f"{path} is missing; run make extract")
    parasitics = esd_figures.cell_parasitics(path.read_text(), cell_name, source=path.name)
    return esd_figures.metal_capacitance(parasitics, "PAD") * 1e15


def front_metal_ff(cell, folder=EXTRACTED):
    """{device: fF} of the PAD metal of each front device of an ESD-diode cell."""
    metal = {}
    for group in cell.front():
        if group.device not in METAL_CELL:
            raise ValueError(f"{group.device} has no gallery cell to read its PAD metal from")
        metal[group.device] = metal.get(group.device, 0.0) + group.count * cell_metal_ff(
            METAL_CELL[group.device], folder)
    return metal


def route_ff():
    """TopMetal1 bus of the pad route over the substrate, area and edges."""
    rules = tech.read()
    area = rules.area(ROUTE_LAYER) * ROUTE_LENGTH_UM * ROUTE_WIDTH_UM
    edges = rules.perimeter(ROUTE_LAYER) * 2 * (ROUTE_LENGTH_UM + ROUTE_WIDTH_UM)
    return (area + edges) * 1e-3


def junction_ff(device, volts, count=1):
    """Hand junction capacitance of an ESD card at a bias (reverse negative), 27 C, in fF."""
    card = esd_figures.esd_card(ISOLATED.get(device, device)).card
    zero = esd_figures.junction_capacitance(ISOLATED.get(device, device), count)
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


def leakage_deck(counts, corner, vdd):
    name, process, temp = corner
    lines = [f"MESD leakage at {vdd:g} V, {name}", f".lib cornerMOShv.lib mos_{process}",
             f"Vdd vdd 0 dc {vdd:g}"]
    for n in counts:
        lines += [f"V{n} vdd d{n} dc 0", f"X{n} d{n} 0 0 0 {clamp.DEVICE} w={n * clamp.FINGER_W:g}u "
                  f"l={clamp.LENGTH:g}u ng={n}"]
    lines += [".control", "set num_threads=1", f"option temp={temp:g}", "op"]
    lines += [f"let i_f{n}_ua = i(v{n}) * 1e6\nprint i_f{n}_ua" for n in counts]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mesd_leakage(counts, corner, vdd, folder):
    """{fingers: uA} of MESD off (gate, source and bulk at 0) at one corner."""
    text = spice.run(leakage_deck(counts, corner, vdd), Path(folder) / f"leak_{corner[0]}")
    values = spice.read_figures(text, [f"i_f{n}_ua" for n in counts])
    return {n: abs(values[f"i_f{n}_ua"]) for n in counts}


# -----------------------------------------------------------------------------
# Area estimate
# -----------------------------------------------------------------------------

def _bbox_um2(cell, folder=GDS):
    import klayout.db as db
    path = Path(folder) / f"{cell}.gds"
    if not path.is_file():
        raise ValueError(f"{path} is missing; run make gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout.top_cell().dbbox().area()


def area_rates(folder=GDS):
    """um2 per backing diode (a row of eight), per front cell, and per um of MESD."""
    array = primitives.ESD_ARRAYS["esd_vss4_x8"]
    mesd = primitives.MOS_ARRAYS["hvn_f40w50"]
    return {
        "back":  _bbox_um2("esd_vss4_x8", folder) / array.count,
        "front": {device: _bbox_um2(cell, folder) for device, cell in METAL_CELL.items()},
        "mesd":  _bbox_um2("hvn_f40w50", folder) / mesd.total_w,
    }


# -----------------------------------------------------------------------------
# Trade over the backing count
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


def trade(cell, lim, folder, back_counts=BACK_COUNTS):
    """Clamp bound, MESD width, its leakage and the area at each backing count."""
    rail_corners, _ = clamp.locked()
    slow = [c for c in rail_corners if c.process == "ss"]
    leak_corner = max(((c[0], c[1], c[2]) for c in lim.corners if c[1] == "ff"), key=lambda c: c[2])
    temps_of = {c.name: c.temp for c in slow}
    table = clamp.simulate(Path(folder) / "mesd", slow)
    leakage = mesd_leakage(sorted(next(iter(table.values()))), leak_corner, max(c[3] for c in lim.corners),
                           folder)
    rates = area_rates()
    fronts = sum(rates["front"][group.device] * group.count for group in cell.front())

    choices, details = [], {}
    for count in back_counts:
        candidate = with_back(cell, count)
        by_temp = drops(candidate, sorted(set(temps_of.values())), folder)
        bounds = {t: clamp_bound(mode_drops(d), lim.pad_peak_v) for t, d in by_temp.items()}
        try:
            fingers = mesd_fingers(table, bounds, temps_of)
        except ValueError:
            continue
        area = fronts + 2 * count * rates["back"] + fingers * clamp.FINGER_W * rates["mesd"]
        choices.append(Choice(count, bounds, fingers, leakage[fingers], area))
        details[count] = by_temp
    return choices, details, table, leak_corner


def capacitance_budget(cell, lim, folder):
    """Worst junction point over the corners, plus the front cells' metal and the route."""
    sweeps = {corner[0]: capacitance(cell, corner, folder) for corner in lim.corners}
    worst = {tag: worst_point({name: s[tag] for name, s in sweeps.items()}) for tag in FREQUENCIES}
    metal = front_metal_ff(cell)
    route = route_ff()
    total = worst["1mhz"][2] + sum(metal.values()) + route
    return worst, metal, route, total, sweeps


def metal_capacitance(cell, lim, folder):
    """Worst 1 MHz point over the corners with the gallery cells' extracted netlists in front."""
    sweeps = {corner[0]: capacitance(cell, corner, folder, metal=True)["1mhz"] for corner in lim.corners}
    return worst_point(sweeps)


FRONTS = {
    "p_4kv":      (("diodevdd_4kv",), ("idiodevss_4kv",)),
    "p_4kv_2kv":  (("diodevdd_4kv", "diodevdd_2kv"), ("idiodevss_4kv",)),
    "p_4kv_4kv":  (("diodevdd_4kv", "diodevdd_4kv"), ("idiodevss_4kv",)),
    "both_4kv_4kv": (("diodevdd_4kv", "diodevdd_4kv"), ("idiodevss_4kv", "idiodevss_4kv")),
}


def fronts(lim, folder, back=CHOSEN_BACK):
    """Capacitance budget and clamp bound of each front at one backing count."""
    temps = sorted({c[2] for c in lim.corners if c[1] == "ss"})
    rows = []
    for name, (p_front, n_front) in FRONTS.items():
        cell = _esd(name, p_front, n_front, back, name)
        worst, metal, route, total, _ = capacitance_budget(cell, lim, folder)
        bounds = {t: clamp_bound(mode_drops(d), lim.pad_peak_v) for t, d in drops(cell, temps, folder).items()}
        rows.append((name, worst["1mhz"][2], sum(metal.values()) + route, total, min(bounds.values())))
    return rows


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(cell, lim, folder):
    choices, details, table, leak_corner = trade(cell, lim, folder)
    chosen = choose(choices, LEAK_SHARE * lim.clamp_leak_ua)
    worst, metal, route, total, _ = capacitance_budget(cell, lim, folder)
    drops_at = details[chosen.back]

    rows = [("i_hbm_a", clamp.peak_current()), ("wiring_v", WIRING_V)]
    for t, group in sorted(drops_at.items()):
        for label, volts in group.items():
            rows.append((f"v_{label.lower()}_{_tag(t)}_v", volts))
        for mode, volts in mode_drops(group).items():
            rows.append((f"v_{mode}_diodes_{_tag(t)}_v", volts))
        rows.append((f"clamp_bound_{_tag(t)}_v", chosen.bounds[t]))
    rows += [
        ("back_count", chosen.back),
        ("mesd_fingers", chosen.fingers),
        ("mesd_width_um", chosen.fingers * clamp.FINGER_W),
        ("mesd_leak_ua", chosen.leak_ua),
        ("area_estimate_um2", chosen.area_um2),
        ("r_p_ohm", cell.r_p.ohms),
        ("r_n_ohm", cell.r_n.ohms),
    ]
    for corner, volts in table.items():
        n = chosen.fingers
        rows.append((f"v_mesd_{corner}_v", clamp.with_straps(n, volts[n])))
    rows += [
        ("c_junction_1mhz_ff", worst["1mhz"][2]),
        ("c_junction_1mhz_bias_v", worst["1mhz"][1]),
        ("c_junction_1g_ff", worst["1g"][2]),
        ("c_metal_ff", sum(metal.values())),
        ("c_route_ff", route),
        ("c_budget_ff", total),
        ("c_margin_ff", lim.cap_ff - total),
        ("c_with_cells_ff", metal_capacitance(cell, lim, folder)[2]),
    ]

    words = [f"version {cell.name}: {cell.about}",
             f"capacitance worst at {worst['1mhz'][0]}, pad {worst['1mhz'][1]:g} V (1 MHz); "
             f"{worst['1g'][0]}, pad {worst['1g'][1]:g} V (1 GHz)",
             "front metal from the gallery cells' own extraction: "
             + ", ".join(f"{device} {ff:.2f} fF" for device, ff in metal.items()),
             f"MESD leakage at {leak_corner[0]}, kept under {LEAK_SHARE * lim.clamp_leak_ua:g} uA",
             "trade over the backing count (count, bound at each temperature, MESD um, leakage uA, area um2):"]
    for c in choices:
        bounds = " ".join(f"{b:.3f}@{t:g}C" for t, b in sorted(c.bounds.items()))
        words.append(f"  {c.back:2d}  {bounds}  {c.fingers * clamp.FINGER_W:6.0f}  {c.leak_ua:.3f}  "
                     f"{c.area_um2:8.0f}")
    words.append(f"fronts with {chosen.back} behind (name, junction 1 MHz fF, metal and route fF, budget fF, "
                 "lowest clamp bound V):")
    for name, junction, metal_ff, budget, bound in fronts(lim, folder, chosen.back):
        words.append(f"  {name:13s} {junction:7.1f} {metal_ff:7.1f} {budget:7.1f}  {bound:6.3f}")
    return rows, words, chosen


# -----------------------------------------------------------------------------
# Antenna strips inside the capacitance row
# -----------------------------------------------------------------------------

def strip_budget(lim, folder, length):
    """Worst 1 MHz junction over the corners plus the front strips' Metal1 by hand, in fF."""
    cell = _strips("strips_trial", STRIP_W, length, 1, R_TARGET, "trial")
    sweeps = {corner[0]: capacitance(cell, corner, folder)["1mhz"] for corner in lim.corners}
    junction = worst_point(sweeps)[2]
    metal = sum(hand.strip_capacitance(g.device, g.w, g.l, g.count) - hand.junction_capacitance(
        g.device, g.w, g.l, g.count) for g in cell.front()) * 1e15
    return junction + metal


def strip_length(lim, folder, trial=100.0):
    """Longest minimum-width strip (whole um) whose front holds the capacitance row."""
    scale = strip_budget(lim, folder, trial) / trial
    length = math.floor(lim.cap_ff / scale)
    while strip_budget(lim, folder, length) > lim.cap_ff:
        length -= 1
    return length, strip_budget(lim, folder, length)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def _run(args, folder):
    lim = limits()
    if args.version == "strips_300f":
        length, budget = strip_length(lim, folder)
        rows = [("strip_length_um", length), ("strip_budget_ff", budget)]
        if length != STRIP_L:
            raise ValueError(f"the longest strip inside the row is {length:g} um, the version holds {STRIP_L:g}")
        return rows, []
    cell = VERSIONS[args.version]
    if any(group.strip for group in cell.front()):
        raise ValueError(f"{args.version} has no clamp bound: its strips take the pad peak alone")
    rows, words, chosen = report(cell, lim, folder)
    if args.version == CHOSEN and (chosen.back, chosen.fingers) != (cell.d_n1.count, MESD_FINGERS):
        raise ValueError(f"the trade chooses {chosen.back} backing diodes and {chosen.fingers} MESD fingers, "
                         f"the version holds {cell.d_n1.count} and {MESD_FINGERS}")
    return rows, words


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the pad cell and the clamp bound")
    parser.add_argument("--version", default=CHOSEN, choices=sorted(VERSIONS))
    parser.add_argument("--folder", help="run folder (default: a temporary one)")
    args = parser.parse_args(argv)

    try:
        if args.folder:
            rows, words = _run(args, args.folder)
        else:
            with tempfile.TemporaryDirectory() as folder:
                rows, words = _run(args, folder)
    except (ValueError, kit.KitError, spice.SpiceError, spice.FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    for line in words:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

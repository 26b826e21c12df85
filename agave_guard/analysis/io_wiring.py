# =============================================================================
# io_wiring.py : io_guard's extracted HBM legs against hand and rise
# =============================================================================

import argparse
import dataclasses
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import splu

from agave_guard import kit, spice, tech
from agave_guard.analysis import clamp_bound, pad_benches, pad_wiring
from agave_guard.analysis.pad_wiring import ROLES, WiringError
from agave_guard.blocks import io_guard, pad_guard
from agave_guard.extract import ExtractionError, devices as own_devices, netlist as own_netlist
from agave_guard.layout import draw, esd_diodes
from agave_guard.sizing import clamp, esd_comb, hand, io_floor, pad, pad_floor, pin_banks
from agave_guard.spice import FigureError, read_figures

ROOT            = Path(__file__).resolve().parents[2]
EXTRACTED       = ROOT / "build" / "extract" / "io_guard.spice"
SCHEMATIC       = ROOT / "cells" / "io_guard_esd_rc_hold.spice"
CELL            = io_guard.CELL
RAILS           = ("VDD", "VSS")

CORNER          = "ss_hot"
BENCHES         = {"ps": "hbm_ps", "nd": "hbm_nd"}
HAND_TOLERANCE  = 0.20      # each extracted leg against its hand figure
RISE_TOLERANCE  = 0.15      # pad peak rise against the path resistance times the peak current
SHARE_TOLERANCE = 1e-9
JOBS            = 2

# The extraction puts a diode's terminal at the Metal1 over its contacts, so
# the hand legs hold the parts of the PCell's own metal above them.
COMB_PARTS      = esd_comb.ABOVE_CONTACTS

# legs of each path in the order the current takes them
ORDER = {"ps": ("PAD", "X", "VDD", "VSS"), "nd": ("VDD", "VSS", "Y", "PAD")}

# the floorplan's route straps on each leg; the arrays' own straps and MESD's are added by net
ROUTES = {
    "ps": {"PAD": ("PAD_P",), "X": ("X",), "VDD": ("VDD", "VDD_JOIN"), "VSS": ()},
    "nd": {"VDD": (), "VSS": ("VSS_JOIN", "VSS"), "Y": ("Y",), "PAD": ("PAD_N",)},
}

_TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)


# -----------------------------------------------------------------------------
# Extracted netlist
# -----------------------------------------------------------------------------

@dataclass
class Extracted:
    path:     Path
    elements: object     # own_netlist.Elements
    nets:     dict       # node: net

    def net(self, node):
        return self.nets.get(node, node)


def _frame(path, text, ports):
    """One .subckt of the cell with the schematic's ports, then its .ends."""
    heads = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0].lower() == ".subckt":
            heads.append((number, words[1:2], words[2:]))
    else:
        raise WiringError(f"{path} has no .ends of its subcircuit {CELL}")
    if [name for _, name, _ in heads] != [[CELL]]:
        raise WiringError(f"{path}: expected one .subckt {CELL} before its .ends, found "
                          f"{[' '.join(name) for _, name, _ in heads]}")
    if heads[0][2] != ports:
        raise WiringError(f"{path}:{heads[0][0]}: ports {heads[0][2]} differ from the schematic's {ports}")


def read(path=EXTRACTED, schematic=SCHEMATIC):
    """The own extracted io_guard, checked line by line and device by device."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"extracted netlist missing: {path}")
    try:
        ports = own_netlist.schematic_ports(schematic, CELL)
        elements = own_netlist.read_elements(path)
        _frame(path, path.read_text(), ports)
        nets = own_netlist.node_nets(elements, path)
    except ExtractionError as error:
        raise WiringError(str(error)) from None

    # wiring resistors and their coefficients
    for (a, b, ohms), (tc1, tc2) in zip(elements.resistors, elements.coefficients):
        if not math.isfinite(ohms) or ohms <= 0:
            raise WiringError(f"{path}: wiring resistor {a} {b} of {ohms} Ohm is not positive")
        if not math.isfinite(tc1) or not math.isfinite(tc2):
            raise WiringError(f"{path}: wiring resistor {a} {b} has a coefficient that is not finite")

    # kit devices with their pins
    for name, nodes, model, _ in elements.instances:
        kind = own_devices.MODELS.get(model)
        if kind is None or len(nodes) != len(own_devices.KINDS[kind][2]):
            raise WiringError(f"{path}: {name} is no kit device of the own extraction with its pins: {model}")
    return Extracted(path, elements, nets)


def cell_text(extracted):
    """The cell's lines up to its .ends, without the own device subcircuits the decks include."""
    kept = []
    for line in extracted.path.read_text().splitlines():
        kept.append(line)
        words = line.split()
        if words and words[0].lower() == ".ends":
            return "\n".join(kept) + "\n"
    raise WiringError(f"{extracted.path} has no .ends")


# -----------------------------------------------------------------------------
# Device groups
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Leg:
    path:    str       # ps or nd
    label:   str       # PAD, X, Y, VDD or VSS
    net:     str       # the net's name in the netlist
    sources: tuple     # (node, share) where the current enters
    sinks:   tuple     # (node, share) where it leaves


def _diodes(extracted, anode, cathode):
    found = []
    for name, nodes, model, _ in extracted.elements.instances:
        roles = ROLES.get(model, ())
        if "anode" not in roles:
            continue
        pins = dict(zip(roles, nodes))
        if anode(extracted.net(pins["anode"])) and cathode(extracted.net(pins["cathode"])):
            found.append((name, model, pins))
    return found


def _inner(group, role, extracted, what):
    found = {extracted.net(pins[role]) for _, _, pins in group}
    if len(found) != 1:
        raise WiringError(f"{extracted.path}: the {what} lie on {len(found)} nets: {sorted(found)}")
    return found.pop()


def front_shares(models):
    """Share of the pad current in each front device, by the floorplan's equal forward voltage."""
    currents = pad_floor.front_currents([pad.ISOLATED.get(model, model) for model in models])
    total = sum(currents)
    return [current / total for current in currents]


def _shared(group, role, shares=None):
    shares = shares or [1.0 / len(group)] * len(group)
    return tuple((pins[role], share) for (_, _, pins), share in zip(group, shares))


def _size(params, key, where):
    try:
        return spice.number(params.get(key, "0"), where)
    except spice.NumberError as error:
        raise WiringError(str(error)) from None


def mesd_fingers(extracted):
    """Drain and source nodes of MESD's fingers, one entry a finger: nMOS from VDD to VSS."""
    drains, sources, gates = [], [], set()
    for name, nodes, model, params in extracted.elements.instances:
        if model != clamp.DEVICE:
            continue
        drain, gate, source, _ = nodes
        ends = {extracted.net(drain): drain, extracted.net(source): source}
        if set(ends) != set(RAILS):
            continue
        where = f"{extracted.path}: {name}"
        width, length = _size(params, "w", where) * 1e6, _size(params, "l", where) * 1e6
        if (not math.isclose(width, clamp.FINGER_W) or not math.isclose(length, clamp.LENGTH)
                or params.get("ng", "1") != "1"):
            raise WiringError(f"{where} joins VDD to VSS but is no MESD finger of "
                              f"{clamp.FINGER_W:g} x {clamp.LENGTH:g} um")
        drains.append(ends["VDD"])
        sources.append(ends["VSS"])
        gates.add(extracted.net(gate))
    if not drains:
        raise WiringError(f"{extracted.path} holds no MESD finger between VDD and VSS")
    if len(drains) != pad.MESD_FINGERS or len(gates) != 1:
        raise WiringError(f"{extracted.path} holds {len(drains)} MESD fingers on {len(gates)} gate nets, "
                          f"not {pad.MESD_FINGERS} on one")
    return drains, sources


def _groups(extracted):
    """Front and backing diodes of both sides, found by model and net, and the inner nets X and Y."""
    ports = set(extracted.elements.ports)
    front_p = _diodes(extracted, lambda n: n == "PAD", lambda n: n not in ports)
    front_n = _diodes(extracted, lambda n: n not in ports, lambda n: n == "PAD")
    if not front_p or not front_n:
        raise WiringError(f"{extracted.path}: no pad diode from PAD to an inner net on the P or N side")
    x = _inner(front_p, "cathode", extracted, "P-side pad diode cathodes")
    y = _inner(front_n, "anode", extracted, "N-side pad diode anodes")
    back_p = _diodes(extracted, lambda n: n == x, lambda n: n == "VDD")
    back_n = _diodes(extracted, lambda n: n == "VSS", lambda n: n == y)
    if not back_p or not back_n:
        raise WiringError(f"{extracted.path}: no backing diode from X to VDD or from VSS to Y")
    return front_p, front_n, back_p, back_n, x, y


def legs(extracted):
    """{path: [Leg]} of PS and ND, the shares as the floorplan's."""
    front_p, front_n, back_p, back_n, x, y = _groups(extracted)
    drains, sources = mesd_fingers(extracted)
    p_shares = front_shares([model for _, model, _ in front_p])
    n_shares = front_shares([model for _, model, _ in front_n])
    fingers = lambda nodes: tuple((node, 1.0 / len(nodes)) for node in nodes)
    port = lambda name: ((name, 1.0),)
    return {
        "ps": [Leg("ps", "PAD", "PAD", port("PAD"), _shared(front_p, "anode", p_shares)),
               Leg("ps", "X",   x,     _shared(front_p, "cathode", p_shares), _shared(back_p, "anode")),
               Leg("ps", "VDD", "VDD", _shared(back_p, "cathode"), fingers(drains)),
               Leg("ps", "VSS", "VSS", fingers(sources), port("VSS"))],
        "nd": [Leg("nd", "VDD", "VDD", port("VDD"), fingers(drains)),
               Leg("nd", "VSS", "VSS", fingers(sources), _shared(back_n, "anode")),
               Leg("nd", "Y",   y,     _shared(back_n, "cathode"), _shared(front_n, "anode", n_shares)),
               Leg("nd", "PAD", "PAD", _shared(front_n, "cathode", n_shares), port("PAD"))],
    }


def diode_set(extracted):
    """Sorted models of the P-side and N-side front diodes, and the backing diodes' models on each side."""
    return tuple(sorted(model for _, model, _ in group) for group in _groups(extracted)[:4])


# -----------------------------------------------------------------------------
# Power-equivalent resistance
# -----------------------------------------------------------------------------

def _check_shares(shares, what):
    if not shares:
        raise WiringError(f"the {what} of a leg are empty")
    if any(not math.isfinite(share) or share <= 0 for _, share in shares):
        raise WiringError(f"the {what} of a leg hold a share that is not positive")
    if abs(sum(share for _, share in shares) - 1.0) > SHARE_TOLERANCE:
        raise WiringError(f"the {what} of a leg add up to {sum(share for _, share in shares)}, not 1")


def power_resistance(resistors, sources, sinks):
    """Ohms of a network carrying 1 A in at the sources' shares and out at the sinks': P / I^2."""
    _check_shares(sources, "sources")
    _check_shares(sinks, "sinks")
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)}
                   | {node for node, _ in sources} | {node for node, _ in sinks})
    index = {node: i for i, node in enumerate(nodes)}
    rows, columns, values = [], [], []
    for a, b, ohms in resistors:
        if not math.isfinite(ohms) or ohms <= 0:
            raise WiringError(f"resistor {a} {b} of {ohms} Ohm is not positive")
        if a == b:
            continue
        i, j, g = index[a], index[b], 1.0 / ohms
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [g, g, -g, -g]
    laplacian = sparse.coo_matrix((values, (rows, columns)), shape=(len(nodes), len(nodes))).tocsr()
    injected = np.zeros(len(nodes))
    for node, share in sources:
        injected[index[node]] += share
    for node, share in sinks:
        injected[index[node]] -= share

    # every source and sink on the reference's piece of wiring
    _, piece = csgraph.connected_components(laplacian, directed=False)
    reference = index[sinks[0][0]]
    ends = {node for node, _ in sources} | {node for node, _ in sinks}
    cut = sorted(node for node in ends if piece[index[node]] != piece[reference])
    if cut:
        raise WiringError(f"no wiring joins {cut[:3]} to {sinks[0][0]}")
    keep = np.array([i for i in range(len(nodes)) if piece[i] == piece[reference] and i != reference], dtype=int)
    if not len(keep) or not np.any(injected[keep]):
        return 0.0
    volts = splu(laplacian[keep][:, keep].tocsc()).solve(injected[keep])
    return float(injected[keep] @ volts)


def heated(extracted, temp):
    """The wiring resistors at a temperature, each by its own tc1 and tc2 about the kit's TNOM."""
    rise = temp - kit.TNOM
    found = []
    for (a, b, ohms), (tc1, tc2) in zip(extracted.elements.resistors, extracted.elements.coefficients):
        factor = 1.0 + tc1 * rise + tc2 * rise * rise
        if factor <= 0:
            raise WiringError(f"{extracted.path}: resistor {a} {b} is not positive at {temp:g} C")
        found.append((a, b, ohms * factor))
    return found


def leg_resistance(extracted, temp=None):
    """{path: {label: ohms}} of the extracted legs, at the kit's TNOM unless a temperature is given."""
    resistors = extracted.elements.resistors if temp is None else heated(extracted, temp)
    by_net = {}
    for a, b, ohms in resistors:
        by_net.setdefault(extracted.net(a), []).append((a, b, ohms))
    return {path: {leg.label: power_resistance(by_net.get(leg.net, []), leg.sources, leg.sinks)
                   for leg in found}
            for path, found in legs(extracted).items()}


# -----------------------------------------------------------------------------
# Pin banks, sheets and spines
# -----------------------------------------------------------------------------

def _um(box):
    return (box.left * draw.DBU, box.bottom * draw.DBU, box.right * draw.DBU, box.top * draw.DBU)


def top_vias(pad_found):
    """{net: Region} of the input cell's TopVia2, placed as pad_guard.draw_cell places them.

    Each net's lattice fills its TopMetal2 over its TopMetal1 inside
    TV2_ENCLOSURE, and its count must be the one the drawing recorded.
    """
    tm1 = pad_guard._tm1_by_net(pad_found)
    pitch = pad_floor.TV2_SIZE + pad_floor.TV2_SPACE
    found = {}
    for net, boxes in pad_found.tm2.items():
        inside = (pad_guard._merged(boxes) & pad_guard._merged(tm1[net])).sized(-draw.um(pad_floor.TV2_ENCLOSURE))
        found[net] = esd_diodes.lattice(inside, pad_floor.TV2_SIZE, (pitch, pitch), search=False)
        if found[net].count() != pad_found.tv2.get(net):
            raise WiringError(f"{net}: {found[net].count()} TopVia2 placed, but the drawn input cell "
                              f"holds {pad_found.tv2.get(net)}")
    return found


def pin_vias(vias, group, role):
    """TopVia2 count under one TopMetal1 pin of a group."""
    net = group.array.net(role)
    if net not in vias:
        raise WiringError(f"{group.name} {role}: no TopMetal2 route of net {net}")
    return vias[net].inside(db.Region(draw.box(*group.pin(role)))).count()


def pin_bank_parts(pad_found):
    """{strap name: [Fixed]} of the TopVia2 bank under each TopMetal1 pin a route reaches.

    Every current between a TopMetal2 route and a pin crosses the pin's own
    lattice, so each pin adds R_TopVia2 / n at the current it passes: a front
    pin its device's share, a backing row's band the whole.
    """
    vias = top_vias(pad_found)
    total = clamp.peak_current()
    bank = lambda group, role, current: io_floor.via_bank(pin_vias(vias, group, role),
                                                          f"{group.name} {role} TopVia2", current)
    pad_pins = lambda side: [bank(group, "PAD", group.array.current_a) for group in side]
    comb_pins = lambda side: [bank(group, group.comb_role, group.array.current_a) for group in side]
    return {"PAD_P": pad_pins(pad_found.front_p),
            "PAD_N": pad_pins(pad_found.front_n),
            "X":     comb_pins(pad_found.front_p) + [bank(pad_found.d_n1, "PAD", total)],
            "Y":     comb_pins(pad_found.front_n) + [bank(pad_found.d_p2, "PAD", total)],
            "VDD":   [bank(pad_found.d_n1, "VDD", total)],
            "VSS":   [bank(pad_found.d_p2, "VSS", total)]}


def array_ohms(group, role):
    """Ohms of an array's own straps from its TopMetal1 pin to its Metal2 combs.

    The via levels are hand.esd_strap_resistance's banks. In place of its row
    run, each instance's Metal3 to Metal5 stack carries the current from the
    TopVia1 lattice to the Via2 landing (pin_banks.sheet_spread), the
    instances in parallel.
    """
    plan = group.drawn.plan
    banks = hand.esd_strap_resistance(group.array, dataclasses.replace(plan, run=dict.fromkeys(plan.run)))[role]
    sheet = plan.sheets[role][0]
    region = db.Region(draw.box(*sheet))
    feed, drain = (plan.vias[role][level] & region for level in ("TopVia1", "Via2"))
    if feed.is_empty() or drain.is_empty():
        raise WiringError(f"{group.name} {role}: the sheet at {sheet} holds no TopVia1 or no Via2")
    stack = pin_banks.stack_sheet(hand.ESD_SHEETS)
    return banks + pin_banks.sheet_spread(sheet, _um(feed.bbox()), _um(drain.bbox()), stack) / group.array.count


@lru_cache(maxsize=None)
def spines(device):
    """(spine, roots) of the PAD comb and the right comb of a kit esd PCell, in um of its frame.

    A spine is the comb's Metal2 pin; its roots are the spans of its inner
    edge where the comb's fingers leave it.
    """
    layout = draw.new_layout()
    cell = esd_diodes.pcell(layout, device)
    region = lambda name: db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()
    pins = sorted((polygon.bbox() for polygon in region("Metal2.pin").each()), key=lambda box: box.left)
    combs = region("Metal2.drawing")
    if len(pins) != 2:
        raise WiringError(f"{device}: {len(pins)} Metal2 pins, expected two")
    found = []
    for index, pin in enumerate(pins):
        edge = pin.right if index == 0 else pin.left - 1
        probe = db.Region(db.Box(edge, pin.bottom, edge + 1, pin.top))
        roots = [(box[1], box[3]) for box in sorted(_um(polygon.bbox()) for polygon in (combs & probe).each())]
        if not roots:
            raise WiringError(f"{device}: no finger leaves the Metal2 spine at {_um(pin)}")
        found.append((_um(pin), tuple(roots)))
    return tuple(found)


def landing_ohms(group, role):
    """Ohms of the array's Metal2 spines from the Via2 landing to the finger roots, instances in parallel."""
    sheets, _ = tech.interconnect()
    spine, roots = spines(group.array.device)[0 if role == "PAD" else 1]
    return pin_banks.spine_landing(spine, roots, sheets["Metal2"]) / group.array.count


def banked_straps(pad_found):
    """The input cell's straps with their pins' TopVia2 banks and the arrays' straps with their sheets' spread."""
    added = pin_bank_parts(pad_found)
    groups = {group.name: group for group in pad_found.groups}
    found = []
    for strap in pad_found.straps:
        if strap.name in added:
            strap = dataclasses.replace(strap, parts=strap.parts + tuple(added.pop(strap.name)))
        else:
            name, role = strap.name.rsplit("_", 1)
            group = groups.get(name)
            if group is None or group.array.net(role) != strap.net:
                raise WiringError(f"strap {strap.name} of the input cell is neither a route nor an array's")
            strap = dataclasses.replace(strap, parts=(
                pad_floor.Fixed(f"{name} {role} straps", array_ohms(group, role), strap.current),))
        found.append(strap)
    if added:
        raise WiringError(f"the input cell holds no strap {', '.join(sorted(added))}")
    return found


def strap_drop(strap):
    """Volts of a strap at its currents: its runs and whole-current parts, and the worst branch bank.

    A part that passes less than the strap's current lies on one device's
    branch, and the branches of a side stand in parallel.
    """
    whole = lambda part: isinstance(part, pad_floor.Run) or math.isclose(part.current, strap.current, rel_tol=1e-6)
    branches = [part.drop() for part in strap.parts if not whole(part)]
    return sum(part.drop() for part in strap.parts if whole(part)) + max(branches, default=0.0)


# -----------------------------------------------------------------------------
# Hand figures
# -----------------------------------------------------------------------------

def part_power(part):
    """Watts in a strap part: a run fed evenly by its own current and carrying the through current."""
    if isinstance(part, pad_floor.Run):
        through, own = part.through, part.own
        return part.resistance() * (through * through + through * own + own * own / 3)
    if part.ohms < 0:
        raise ValueError(f"{part.what}: negative resistance {part.ohms}")
    return part.ohms * part.current * part.current


def mesd_halves(array):
    """Drain and source parts of hand.strap_resistance: each net's stripe columns and its bands."""
    stripe = hand.stripe_resistance(array.w)
    band = hand.band_resistance(array)
    columns = array.fingers + 1
    shares = [(1 if k in (0, columns - 1) else 2) / array.fingers for k in range(columns)]
    source = stripe * sum(share * share for share in shares[0::2]) + band
    drain = stripe * sum(share * share for share in shares[1::2]) + band
    if not math.isclose(drain + source, hand.strap_resistance(array), rel_tol=1e-9):
        raise ValueError("the drain and source halves do not add up to hand.strap_resistance")
    return drain, source


def _array_parts(found, path, comb_parts=COMB_PARTS):
    """{net: [Fixed]} of the arrays on a path: straps, spine landings and combs.

    Each device's own spine and comb carry its equal share of the array's
    current, so an array of n adds their figures over n at the array's current.
    """
    groups = (found.pad.front_p + [found.pad.d_n1]) if path == "ps" else (found.pad.front_n + [found.pad.d_p2])
    parts = {}
    for group in groups:
        current = group.array.current_a
        for role in ("PAD", group.comb_role):
            comb = esd_comb.comb_resistance(group.array.device, role, comb_parts) / group.array.count
            parts.setdefault(group.array.net(role), []).extend(
                [pad_floor.Fixed(f"{group.name} {role} straps", array_ohms(group, role), current),
                 pad_floor.Fixed(f"{group.name} {role} landing", landing_ohms(group, role), current),
                 pad_floor.Fixed(f"{group.name} {role} combs", comb, current)])
    return parts


def hand_legs(found, comb_parts=COMB_PARTS):
    """{path: {label: ohms}} by hand at the floorplan's shares, power-equivalent as the extracted legs."""
    total = clamp.peak_current()
    straps = {strap.name: strap for strap in banked_straps(found.pad)}
    for name, strap in found.landed.items():
        banks = tuple(part for part in straps[name].parts if isinstance(part, pad_floor.Fixed))
        straps[name] = dataclasses.replace(strap, parts=strap.parts + banks)
    straps.update({strap.name: strap for strap in found.joins})
    drain, source = mesd_halves(clamp.array(pad.MESD_FINGERS))
    mesd = {"VDD": drain, "VSS": source}
    result = {}
    for path, routes in ROUTES.items():
        arrays = _array_parts(found, path, comb_parts)
        result[path] = {}
        for label in ORDER[path]:
            missing = [name for name in routes[label] if name not in straps]
            if missing:
                raise ValueError(f"the floorplan holds no strap {', '.join(missing)}")
            parts = [part for name in routes[label] for part in straps[name].parts] + arrays.get(label, [])
            result[path][label] = sum(part_power(part) for part in parts) / total ** 2 + mesd.get(label, 0.0)
    return result


def floor_diodes(found):
    """diode_set of the floorplan's groups, in the netlist's model names."""
    inverse = {model: isolated for isolated, model in pad.ISOLATED.items()}
    models = lambda groups: sorted(inverse[group.array.device] if group.isolated else group.array.device
                                   for group in groups for _ in range(group.array.count))
    return (models(found.pad.front_p), models(found.pad.front_n), models([found.pad.d_n1]),
            models([found.pad.d_p2]))


def plan():
    """io_guard's floorplan, drawn in a layout of its own."""
    return io_guard.plan_layout(draw.new_layout())


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def error(measured, expected):
    """Relative error of measured against expected."""
    if not all(math.isfinite(value) for value in (measured, expected)):
        raise ValueError(f"figures {measured} and {expected} are not finite")
    if expected <= 0 or measured < 0:
        raise ValueError(f"figures {measured} against {expected} cannot be compared")
    return measured / expected - 1.0


def agrees(measured, expected, tolerance):
    """True when measured lies within the tolerance of expected; False when they cannot be compared."""
    try:
        return abs(error(measured, expected)) <= tolerance
    except ValueError:
        return False


def compare(extracted_legs, hand_figures, tolerance=HAND_TOLERANCE):
    """[(path, label, extracted, hand, error or None, passed)] of every leg of both paths."""
    rows = []
    for path in ORDER:
        for label in ORDER[path]:
            if label not in extracted_legs.get(path, {}) or label not in hand_figures.get(path, {}):
                raise WiringError(f"leg {label} of {path} has no extracted or no hand figure")
            found, expected = extracted_legs[path][label], hand_figures[path][label]
            try:
                off = error(found, expected)
            except ValueError:
                off = None
            rows.append((path, label, found, expected, off, off is not None and abs(off) <= tolerance))
    return rows


def worst(rows):
    """The row furthest off its hand figure; a row that cannot be compared is the worst."""
    if not rows:
        raise ValueError("no legs to pick the worst of")
    return max(rows, key=lambda row: math.inf if row[4] is None else abs(row[4]))


rise_ratio = pad_wiring.ratio


def rise_agrees(rise, resistance, current, tolerance=RISE_TOLERANCE):
    """True when the peak rise is the path resistance times the peak current within the tolerance."""
    return pad_wiring.agrees(rise, resistance, current, tolerance)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def window(deck):
    """Stop time in seconds of a deck's transient line."""
    match = _TRAN.search(deck)
    if not match:
        raise ValueError("the deck holds no tran line")
    return spice.number(match.group(2), "tran stop")


def run(netlist, bench, corner, folder):
    """Figures and the window of one pad bench, as the tree holds it, on a netlist at a corner."""
    deck = clamp_bound.deck(bench, corner, netlist, False)
    stop = window(deck)
    folder = Path(folder) / bench / corner.name
    output = spice.run(deck, folder, f"{bench}.sp")
    (folder / f"{bench}.log").write_text(output)
    return {**read_figures(output, pad_benches.FIGURES[bench]), "window_s": stop}


def run_all(runs, jobs=JOBS):
    """Figures and failures by key of (key, netlist, bench, corner, folder) runs, jobs at a time."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run, *args) for key, *args in runs}
    results, failures = {}, {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except (ValueError, FileNotFoundError, kit.KitError, spice.SpiceError, FigureError) as problem:
            failures[key] = " ".join(str(problem).split())[:300]
    return results, failures


def rise_rows(path, resistance, figures):
    """Rows and the verdict of one path's rise check."""
    keys = [(version, path) for version in ("schematic", "extracted")]
    if not all(key in figures for key in keys):
        return [], False
    schematic, extracted = (figures[key]["v_pad_peak_v"] for key in keys)
    current = figures[keys[1]]["i_pad_peak_a"]
    rise = extracted - schematic
    rows = [(f"t_window_{path}_ns", figures[keys[1]]["window_s"] * 1e9),
            (f"v_pad_peak_{path}_schematic_v", schematic),
            (f"v_pad_peak_{path}_extracted_v", extracted),
            (f"v_rise_{path}_v", rise),
            (f"i_pad_peak_{path}_a", current),
            (f"v_rise_wiring_{path}_v", resistance * current)]
    try:
        rows.append((f"rise_ratio_{path}", rise_ratio(rise, resistance, current)))
    except ValueError:
        pass
    return rows, rise_agrees(rise, resistance, current)


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

def hand_rows(rows):
    table = []
    for path, label, found, expected, off, _ in rows:
        name = f"r_{label.lower()}_{path}"
        table += [(f"{name}_mohm", found * 1e3), (f"{name}_hand_mohm", expected * 1e3)]
        if off is not None:
            table.append((f"{name}_error_pct", off * 100))
    return table


def study(folder, extracted_path=EXTRACTED, jobs=JOBS):
    """Rows, words and the verdict of the leg and rise checks."""
    folder = Path(folder)
    extracted = read(extracted_path)
    found = plan()
    if diode_set(extracted) != floor_diodes(found):
        raise WiringError(f"{extracted.path}: the pad and backing diodes {diode_set(extracted)} differ from "
                          f"the floorplan's {floor_diodes(found)}")
    corner = pad_benches.corners(clamp_bound.LIMITS).get(CORNER)
    if corner is None:
        raise ValueError(f"{clamp_bound.LIMITS} holds no corner {CORNER}")

    # legs against the hand figures at TNOM
    cold = leg_resistance(extracted)
    legs_rows = compare(cold, hand_legs(found))
    drain, source = mesd_halves(clamp.array(pad.MESD_FINGERS))
    rows = hand_rows(legs_rows) + [("r_mesd_drain_hand_mohm", drain * 1e3), ("r_mesd_source_hand_mohm", source * 1e3)]
    far = worst(legs_rows)
    words = [f"worst_leg = {far[1].lower()}_{far[0]}   # "
             + (f"{far[4]:+.1%} off its hand figure" if far[4] is not None else "cannot be compared")]
    missed = [f"{label.lower()}_{path}" for path, label, *_, passed in legs_rows if not passed]
    words.append(f"check_legs = {'pass' if not missed else 'fail'}   # each leg within {HAND_TOLERANCE:.0%} "
                 f"of its hand figure" + (f"; outside: {', '.join(missed)}" if missed else ""))

    # the rise of the pad peaks over the schematic at the check corner
    hot = leg_resistance(extracted, corner.temp)
    netlist = folder / "io_guard_extracted.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(cell_text(extracted))
    runs = [((version, path), source, bench, corner, folder / version)
            for path, bench in BENCHES.items()
            for version, source in (("extracted", netlist), ("schematic", SCHEMATIC))]
    figures, failures = run_all(runs, jobs)
    passed = not missed
    for path in BENCHES:
        resistance = sum(hot[path].values())
        rows += [(f"r_path_{path}_mohm", sum(cold[path].values()) * 1e3),
                 (f"r_path_{path}_{corner.name}_mohm", resistance * 1e3)]
        found_rows, good = rise_rows(path, resistance, figures)
        rows += found_rows
        words.append(f"check_rise_{path} = {'pass' if good else 'fail'}   # "
                     + ("no run" if not found_rows else
                        f"rise within {RISE_TOLERANCE:.0%} of r_path at {corner.temp:g} C times i_pad_peak"))
        passed &= good
    words.append(f"legs are power-equivalent at the floorplan's shares (front diodes by equal forward voltage, "
                 f"backing diodes and MESD fingers equal); VDD_JOIN lies in vdd_ps and VSS_JOIN in vss_nd")
    words.append(f"hand legs hold each diode's own {' and '.join(COMB_PARTS)} down to the Metal1 over its "
                 f"contacts, where the extraction puts its terminal; the contacts lie outside both")
    words.append("hand legs hold the TopVia2 bank under every TopMetal1 pin a route reaches, the Metal3 to Metal5 "
                 "sheets from TopVia1 to Via2, and each comb's Metal2 spine from Via2 to its finger roots")
    failed = [f"{'/'.join(key)}: {message}" for key, message in failures.items()]
    return rows, words, passed and not failed, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="io_guard's extracted HBM legs against hand and the pad peak rise")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--folder", default="build/study/io_wiring")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    try:
        rows, words, passed, failed = study(args.folder, args.extracted, args.jobs)
    except (ValueError, FileNotFoundError, kit.KitError, spice.SpiceError, FigureError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    spice.print_table(rows, words)
    for line in failed:
        print(f"error: run failed: {line}", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

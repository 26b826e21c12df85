# =============================================================================
# netlist.py : the own extracted netlist of a cell, written and read
# =============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from agave_guard.extract import capacitance, devices, nets, resistance
from agave_guard.extract import ExtractionError

GROUND    = "0"
SUBSTRATE = "* substrate:"
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES    = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


@dataclass
class CellExtraction:
    cell: str
    ports: list
    nets: nets.Nets
    devices: list
    capacitance: capacitance.Capacitance
    resistors: dict = field(default_factory=dict)     # net -> [(node_a, node_b, ohms)]
    nodes: dict = field(default_factory=dict)         # (device, terminal) -> node


# -----------------------------------------------------------------------------
# Schematic ports
# -----------------------------------------------------------------------------

def schematic_ports(path, cell):
    """Port order of a cell in its SPICE schematic, continuation lines included."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"schematic missing: {path}")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise ExtractionError(f"subcircuit {cell} in {path} has no ports")
            return ports
    raise ExtractionError(f"{path} holds no subcircuit {cell}")


# -----------------------------------------------------------------------------
# Extraction
# -----------------------------------------------------------------------------

def _node(net, device):
    return f"{net}_{re.sub(r'[^A-Za-z0-9]', '', device.name)}"


def _hbm_nets(extraction):
    names = list(extraction.ports)
    substrate = extraction.nets.substrate
    if substrate and substrate not in names:
        names.append(substrate)
    return names


def _resistance(extraction, grid):
    layout = extraction.nets
    reach = round(grid / layout.dbu)
    for net in _hbm_nets(extraction):
        pin_layer, pin = layout.pin(net)
        terminals = {net: (pin_layer, pin)}
        for device in extraction.devices:
            for term, own in device.own.items():
                if own != net or term not in device.contacts:
                    continue
                contacts = device.contacts[term]

                # contacts under the pin itself are the port node
                if pin_layer == "Metal1" and not (pin.sized(reach) & contacts).is_empty():
                    continue
                node = _node(net, device)
                if node in terminals:
                    raise ExtractionError(f"{device.name} has two terminals on {net}")
                terminals[node] = ("Metal1", contacts)
                extraction.nodes[(device.name, term)] = node
        if len(terminals) < 2:
            continue
        layers = {name: layout.region(net, name) for name in nets.METALS}
        layers = {name: region for name, region in layers.items() if not region.is_empty()}
        vias = {}
        for name, lower, upper in nets.VIAS:
            region = layout.region(net, name)
            if not region.is_empty():
                vias[name] = (lower, upper, region)
        extraction.resistors[net] = resistance.reduce(layers, vias, terminals, grid)


def extract(cell, gds, schematic, folder, with_resistance=True, grid=0.25):
    """Devices, capacitance and HBM-path resistance of a cell's layout."""
    layout = nets.extract(gds, cell)
    ports = schematic_ports(schematic, cell)
    missing = [port for port in ports if port not in layout.shapes]
    if missing:
        raise ExtractionError(f"{cell}: no labelled net for ports {missing}")
    found = devices.extract(gds, cell, layout, Path(folder) / "deck")
    extraction = CellExtraction(cell, ports, layout, found, capacitance.extract(layout))
    if with_resistance:
        _resistance(extraction, grid)
    return extraction


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

def _params(device):
    if device.kind == "res":
        return [f"w={device.params['w']}", f"l={device.params['l']}", f"b={device.params.get('b', '0')}"]
    return []


def _farads(value):
    return f"{value * 1e15:.6g}f"


def lines(extraction, command):
    """Netlist text: devices, the HBM resistor networks and the capacitors."""
    ground = extraction.capacitance.substrate or GROUND
    cap = extraction.capacitance.folded()
    text = [f"* generated by: {command}",
            f"{SUBSTRATE} {ground}",
            f".subckt {extraction.cell} {' '.join(extraction.ports)}"]

    for device in extraction.devices:
        terms = devices.KINDS[device.kind][2]
        nodes = [extraction.nodes.get((device.name, term), device.own[term]) for term in terms]
        multiplier = [f"m={device.multiplier}"] if device.multiplier != 1 else []
        name = re.sub(r"[^A-Za-z0-9]", "", device.name)
        text.append(" ".join([f"X{name}", *nodes, device.model, *_params(device), *multiplier]))

    count = 0
    for net in extraction.resistors:
        for a, b, ohms in extraction.resistors[net]:
            count += 1
            text.append(f"R{count} {a} {b} {ohms:.6g}")

    count = 0
    for net, value in sorted(cap.ground.items()):
        if value:
            count += 1
            text.append(f"C{count} {net} {ground} {_farads(value)}")
    for (a, b), value in sorted(cap.coupling.items()):
        if value:
            count += 1
            text.append(f"C{count} {a} {b} {_farads(value)}")
    if cap.body:
        text.append("* coupling to resistor bodies, lumped to the substrate")
        for net, value in sorted(cap.body.items()):
            if value:
                count += 1
                text.append(f"C{count} {net} {ground} {_farads(value)}")
    text.append(f".ends {extraction.cell}")
    return text


def write(extraction, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines(extraction, command)) + "\n")
    return path


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def _value(text, line):
    match = re.fullmatch(rf"({NUMBER})([afpnumk]?)", text.lower())
    if not match:
        raise ExtractionError(f"unreadable value {text!r} in netlist line: {line}")
    return float(match.group(1)) * SCALES[match.group(2)]


def read_capacitance(path):
    """Capacitors of an own netlist by net, each resistor network joined to its port."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"netlist missing: {path}")
    substrate, ports, resistors, capacitors = None, None, [], []
    for line in path.read_text().splitlines():
        text = line.strip()
        if text.startswith(SUBSTRATE):
            substrate = text[len(SUBSTRATE):].strip()
            continue
        if not text or text.startswith("*"):
            continue
        words = text.split()
        head = words[0][0].upper()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower() == ".ends" or head == "X":
            continue
        elif head in "RC" and len(words) == 4:
            (resistors if head == "R" else capacitors).append((words[1], words[2], _value(words[3], line)))
        else:
            raise ExtractionError(f"unreadable line in {path}: {line}")
    if ports is None or substrate is None:
        raise ExtractionError(f"{path} lacks its .subckt line or its substrate comment")

    # nodes joined by wiring resistors take their port's name
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for a, b, _ in resistors:
        ra, rb = root(a), root(b)
        if ra == rb:
            continue
        if ra in ports and rb in ports:
            raise ExtractionError(f"a wiring resistor joins ports {ra} and {rb} in {path}")
        if ra in ports:
            parent[rb] = ra
        else:
            parent[ra] = rb
    result = capacitance.Capacitance(substrate=None if substrate == GROUND else substrate)
    for a, b, farads in capacitors:
        a, b = root(a), root(b)
        if a == b:
            raise ExtractionError(f"capacitor across one net {a} in {path}")
        if GROUND in (a, b):
            result.add_ground(b if a == GROUND else a, farads)
        else:
            result.add_coupling(a, b, farads)
    return result

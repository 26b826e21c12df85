# =============================================================================
# netlist.py : the own extracted netlist of a cell, written and read
# =============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from agave_guard import kit
from agave_guard.extract import capacitance, devices, names, nets, resistance
from agave_guard.extract import ExtractionError

ROOT        = Path(__file__).resolve().parents[2]
OWN_DEVICES = {"idiodevss_4kv": ROOT / "benches" / "lib" / "idiodevss.lib"}

GROUND       = "0"
SUBSTRATE    = "* substrate:"
COEFFICIENTS = ("tc1", "tc2")
NUMBER       = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES       = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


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
# Schematic
# -----------------------------------------------------------------------------

def _statements(path):
    """Lines of a SPICE file with their continuation lines joined, comments left out."""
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
    return lines


def schematic_ports(path, cell):
    """Port order of a cell in its SPICE schematic, continuation lines included."""
    for line in _statements(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise ExtractionError(f"subcircuit {cell} in {path} has no ports")
            return ports
    raise ExtractionError(f"{path} holds no subcircuit {cell}")


def _subcircuits(path):
    """{name: ports} of every subcircuit a SPICE file defines."""
    found = {}
    for line in _statements(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            found[words[1]] = [word for word in words[2:] if "=" not in word]
    return found


def schematic_devices(path, cell, prefix="", nets_of=None, depth=0):
    """Kit devices of a cell in its SPICE schematic, nets in the kit's terminal order.

    An instance of another subcircuit of the same file is flattened: its
    devices take the instance's name as a prefix, its ports the nets they meet
    and its inner nets the instance's name without the x, joined by '_'.
    """
    if depth > 8:
        raise ExtractionError(f"{path}: subcircuits nest deeper than 8 levels at {cell}")
    subcircuits = _subcircuits(path)
    nets_of = nets_of or {}
    found = []
    for inside, words, line in devices.statements_of(_statements(path), cell, path):
        keyword = words[0].lower()
        if not inside or keyword.startswith("."):
            continue
        positional = [word for word in words if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = positional[-1]
        outer = [nets_of.get(net, f"{prefix}{net}" if prefix else net) for net in positional[1:-1]]
        if keyword[0] == "x" and model in subcircuits and model not in devices.MODELS:
            ports = subcircuits[model]
            if len(ports) != len(outer) or params:
                raise ExtractionError(f"instance of {model} with {len(outer)} nets for {len(ports)} ports, "
                                      f"or with parameters, in schematic line: {line}")
            inner = f"{prefix}{words[0][1:]}_"
            found += schematic_devices(path, model, inner, dict(zip(ports, outer)), depth + 1)
            continue
        if keyword[0] != "x" or len(positional) < 3 or model not in devices.MODELS:
            raise ExtractionError(f"no kit device of the own extraction in schematic line: {line}")
        nets = outer
        kind = devices.MODELS[model]
        terminals = devices.KINDS[kind][2]
        if len(nets) != len(terminals):
            raise ExtractionError(f"{model} wants {len(terminals)} nets in schematic line: {line}")

        # a MOS of ng fingers is drawn as ng one-finger devices
        count = devices.multiplier(params, line, "schematic")
        if kind == "mos":
            count *= devices.multiplier(params, line, "schematic", key="ng")
        found.append(names.Instance(f"{prefix}{words[0]}", model, nets, count))
    return found


# -----------------------------------------------------------------------------
# Extraction
# -----------------------------------------------------------------------------

def _node(net, device):
    return f"{net}_{re.sub(r'[^A-Za-z0-9]', '', device.name)}"


def _hbm_nets(extraction):
    """Ports, and the substrate where a device contact lies on it."""
    found = list(extraction.ports)
    substrate = extraction.nets.substrate
    reached = any(device.own.get(term) == substrate
                  for device in extraction.devices for term in device.contacts)
    if substrate and substrate not in found and reached:
        found.append(substrate)
    return found


def _inner_nets(extraction, hbm):
    """Other nets, not the substrate, with device contacts on two or more devices."""
    owners = {}
    for device in extraction.devices:
        for term in device.contacts:
            owners.setdefault(device.own[term], set()).add(device.name)
    return [net for net in extraction.nets.names()
            if net not in hbm and net != extraction.nets.substrate and len(owners.get(net, ())) >= 2]


def _central(resistors):
    """Node with the least summed effective resistance to the other nodes of a network."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    index = {node: i for i, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        laplacian[i, i] += 1 / ohms
        laplacian[j, j] += 1 / ohms
        laplacian[i, j] -= 1 / ohms
        laplacian[j, i] -= 1 / ohms
    inverse = np.linalg.pinv(laplacian)
    diagonal = np.diag(inverse)
    effective = diagonal[:, None] + diagonal[None, :] - 2 * inverse
    return nodes[int(np.argmin(effective.sum(axis=1)))]


def _terminal_groups(extraction, net, pin_layer, pin, reach):
    """Device terminals of one net that share a node: {node: (layer, contacts)}.

    Terminals whose contacts overlap, such as two fingers on one diffusion
    column or every finger on one gate bar, take one node, named after the
    first device. Contacts touching the pin on its own layer are the port node.
    """
    groups = {}      # node -> [layer, Region, [(device, term)]]
    for device in extraction.devices:
        for term, own in device.own.items():
            if own != net or term not in device.contacts:
                continue
            layer, contacts = device.metal(term), device.contacts[term]
            if pin_layer == layer and not (pin.sized(reach) & contacts).is_empty():
                continue

            # merge every group it overlaps into the first
            shared = [node for node, (other_layer, region, _) in groups.items()
                      if other_layer == layer and not (region & contacts).is_empty()]
            if shared:
                node = shared[0]
                for other in shared[1:]:
                    _, region, members = groups.pop(other)
                    groups[node][1] += region
                    groups[node][2] += members
                groups[node][1] += contacts
                groups[node][2].append((device, term))
                continue
            node = _node(net, device)
            if node in groups:
                node += term
            if node in groups:
                raise ExtractionError(f"{device.name} has two terminals {term} on {net}")
            groups[node] = [layer, contacts.dup(), [(device, term)]]

    found = {}
    for node, (layer, region, members) in groups.items():
        found[node] = (layer, region.merged())
        for device, term in members:
            extraction.nodes[(device.name, term)] = node
    return found


def _resistance(extraction, grid):
    layout = extraction.nets
    reach = round(grid / layout.dbu)
    hbm = _hbm_nets(extraction)
    for net in hbm + _inner_nets(extraction, hbm):
        pin_layer, pin = layout.pin(net) if net in hbm else (None, None)
        terminals = {net: (pin_layer, pin)} if pin is not None else {}
        groups = _terminal_groups(extraction, net, pin_layer, pin, reach)
        clash = [node for node in groups if node in terminals]
        if clash:
            raise ExtractionError(f"device node {clash[0]} takes the name of the port {net}")
        terminals.update(groups)
        if len(terminals) < 2:
            if pin is None:
                _rename_node(extraction, net, next(iter(terminals), None), net)
            continue
        layers = {name: layout.region(net, name) for name in nets.METALS}
        layers = {name: region for name, region in layers.items() if not region.is_empty()}
        vias = {}
        for name, lower, upper in nets.VIAS:
            region = layout.region(net, name)
            if not region.is_empty():
                vias[name] = (lower, upper, region)
        extraction.resistors[net] = resistance.reduce(layers, vias, terminals, grid)

        # A net without a pin takes its own name at its most central device
        # node, which holds its capacitance and lets a deck reach it by name.
        if pin is None:
            _rename_node(extraction, net, _central(extraction.resistors[net]), net)


def _rename_node(extraction, net, node, name):
    if node is None or node == name:
        return
    extraction.resistors[net] = [(name if a == node else a, name if b == node else b, ohms)
                                 for a, b, ohms in extraction.resistors.get(net, [])]
    for key, value in extraction.nodes.items():
        if value == node:
            extraction.nodes[key] = name


def strap_resistance(extraction, net):
    """Power-equivalent resistance in ohms from every MOS finger's node on a net to the net's port.

    Each finger takes an equal current, so a diffusion column shared by two
    fingers takes two shares.
    """
    if net not in extraction.ports:
        raise ExtractionError(f"{extraction.cell} has no port {net}")
    fingers = []
    for device in extraction.devices:
        if device.kind != "mos":
            continue
        terms = [term for term in ("S", "D") if device.own[term] == net]
        if len(terms) != 1:
            continue
        fingers.append(extraction.nodes.get((device.name, terms[0]), net))
    if not fingers:
        raise ExtractionError(f"{extraction.cell}: no MOS finger has one channel end on {net}")
    return resistance.equal_share(extraction.resistors.get(net, []), fingers, net)


def extract(cell, gds, schematic, folder, with_resistance=True, grid=0.25):
    """Devices, capacitance and HBM-path resistance of a cell's layout, nets named as the schematic's."""
    layout = nets.extract(gds, cell)
    ports = schematic_ports(schematic, cell)
    missing = [port for port in ports if port not in layout.shapes]
    if missing:
        raise ExtractionError(f"{cell}: no labelled net for ports {missing}")
    found = devices.extract(gds, cell, layout, Path(folder) / "deck")
    if names.unnamed(layout, found):
        renames = names.match(layout, found, schematic_devices(schematic, cell), schematic)
        names.apply(layout, found, renames)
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
    if device.kind == "mos":
        return [f"w={device.params['w']}", f"l={device.params['l']}", "ng=1"]
    if device.kind == "cmim":
        return [f"w={device.params['w']}", f"l={device.params['l']}"]
    return []


def _farads(value):
    return f"{value * 1e15:.6g}f"


def _coefficient_words(coefficients):
    words = [f"tc1={coefficients.tc1:.6g}"]
    if coefficients.tc2:
        words.append(f"tc2={coefficients.tc2:.6g}")
    return " ".join(words)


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
    if any(extraction.resistors.values()):
        coefficients = kit.wiring_coefficients()
        tc = _coefficient_words(coefficients)
        text.append(f"* wiring resistors carry {tc} of the kit's {coefficients.source}, about tnom {kit.TNOM:g} C")
        for net in extraction.resistors:
            for a, b, ohms in extraction.resistors[net]:
                count += 1
                text.append(f"R{count} {a} {b} {ohms:.6g} {tc}")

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

    # the project's own device subcircuits, which the kit does not hold
    used = sorted({device.model for device in extraction.devices if device.model in OWN_DEVICES})
    for model in used:
        text.append(f"* {model} copied from {OWN_DEVICES[model].relative_to(ROOT)}")
        text += own_subcircuit(model)
    return text


def after_cell(words, own, where):
    """The own subcircuit a line after the cell's .ends lies in, or None once it ends.

    Only whole subcircuits of OWN_DEVICES may follow the cell; any other line fails.
    """
    keyword = words[0].lower()
    if own is None and keyword == ".subckt" and len(words) > 1 and words[1] in OWN_DEVICES:
        return words[1]
    if own is not None:
        return None if keyword == ".ends" else own
    raise ExtractionError(f"line after the cell's .ends: {where}")


def own_subcircuit(model):
    """The lines of one own device subcircuit, from its library file."""
    path = OWN_DEVICES[model]
    if not path.is_file():
        raise ExtractionError(f"library of {model} missing: {path}")
    found, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == model
        if inside:
            found.append(line)
            if words and words[0].lower() == ".ends":
                inside = False
    if not found or not found[-1].lower().startswith(".ends"):
        raise ExtractionError(f"{path} holds no whole subcircuit {model}")
    return found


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


@dataclass
class Elements:
    """The cell's statements of an own netlist: ports, instances, resistors and capacitors."""

    substrate:    str
    ports:        list
    instances:    list     # (name, [nodes], model, {parameter: value})
    resistors:    list     # (node_a, node_b, ohms) at the kit's TNOM
    coefficients: list     # (tc1, tc2) of each resistor, in the same order
    capacitors:   list     # (node_a, node_b, farads)


def _resistor(words, line, where):
    """A wiring resistor and its (tc1, tc2); tc1 must be given, tc2 may be."""
    if len(words) < 4 or any("=" in word for word in words[:4]):
        raise ExtractionError(f"unreadable resistor in {where}: {line}")
    params = {}
    for word in words[4:]:
        key, equals, value = word.lower().partition("=")
        if key not in COEFFICIENTS or not equals or key in params:
            raise ExtractionError(f"unreadable temperature coefficient {word!r} in {where}: {line}")
        params[key] = _value(value, line)
    if "tc1" not in params:
        raise ExtractionError(f"resistor without tc1 in {where}, written before the wiring carried the kit's "
                              f"temperature coefficient (run make extract): {line}")
    return (words[1], words[2], _value(words[3], line)), (params["tc1"], params.get("tc2", 0.0))


def read_elements(path):
    """Every statement of the cell in an own netlist; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"netlist missing: {path}")
    substrate, ports, instances, resistors, coefficients, capacitors = None, None, [], [], [], []
    own, ended = None, False
    for line in path.read_text().splitlines():
        text = line.strip()
        if text.startswith(SUBSTRATE):
            substrate = text[len(SUBSTRATE):].strip()
            continue
        if not text or text.startswith("*"):
            continue
        words = text.split()
        head = words[0][0].upper()

        # own device subcircuits after the cell are skipped whole
        if ended:
            own = after_cell(words, own, f"{path}: {line}")
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower() == ".ends":
            ended = True
        elif head == "X":
            positional = [word for word in words if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if len(positional) < 3:
                raise ExtractionError(f"unreadable instance in {path}: {line}")
            instances.append((words[0], positional[1:-1], positional[-1], params))
        elif head == "R":
            resistor, coefficient = _resistor(words, line, path)
            resistors.append(resistor)
            coefficients.append(coefficient)
        elif head == "C" and len(words) == 4:
            capacitors.append((words[1], words[2], _value(words[3], line)))
        else:
            raise ExtractionError(f"unreadable line in {path}: {line}")
    if ports is None or substrate is None:
        raise ExtractionError(f"{path} lacks its .subckt line or its substrate comment")
    return Elements(substrate, ports, instances, resistors, coefficients, capacitors)


def node_nets(elements, where):
    """{node: net} for every node of a wiring network, joined to its port or net name."""
    ports = elements.ports

    # nodes joined by wiring resistors take their port's name
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for a, b, _ in elements.resistors:
        ra, rb = root(a), root(b)
        if ra == rb:
            continue
        if ra in ports and rb in ports:
            raise ExtractionError(f"a wiring resistor joins ports {ra} and {rb} in {where}")
        if ra in ports:
            parent[rb] = ra
        else:
            parent[ra] = rb

    # a network without a port takes the net name of its NET_DEVICE nodes
    members = {}
    for node in parent:
        members.setdefault(root(node), set()).add(node)
    named = {}
    for top, group in members.items():
        group.add(top)
        if top in ports:
            named[top] = top
            continue
        found = {node.rsplit("_", 1)[0] for node in group}
        if len(found) != 1:
            found = {node for node in group if all(other.startswith(node + "_") for other in group - {node})}
        if len(found) != 1:
            raise ExtractionError(f"wiring resistors join nodes {sorted(group)} of no one net in {where}")
        named[top] = found.pop()
    return {node: named.get(root(node), root(node)) for node in list(parent) + list(members)}


def read_capacitance(path):
    """Capacitors of an own netlist by net, each resistor network joined to its port or net name."""
    elements = read_elements(path)
    nets_of = node_nets(elements, path)
    substrate = elements.substrate
    result = capacitance.Capacitance(substrate=None if substrate == GROUND else substrate)
    for a, b, farads in elements.capacitors:
        a, b = nets_of.get(a, a), nets_of.get(b, b)
        if a == b:
            raise ExtractionError(f"capacitor across one net {a} in {path}")
        if GROUND in (a, b):
            result.add_ground(b if a == GROUND else a, farads)
        else:
            result.add_coupling(a, b, farads)
    return result

# =============================================================================
# netlist.py : strict reader of the gallery subcircuit netlists
# =============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from agave_guard import spice

# kit subcircuits: terminal count and the size parameters each must carry
KIT_DEVICES = {
    "dantenna":     (2, ("w", "l")),
    "dpantenna":    (2, ("w", "l")),
    "rppd":         (3, ("w", "l")),
    "cap_cmim":     (2, ("w", "l")),
    "sg13_hv_nmos": (4, ("w", "l", "ng")),
    "sg13_hv_pmos": (4, ("w", "l", "ng")),
    "diodevdd_4kv": (3, ()),
    "diodevdd_2kv": (3, ()),
    "diodevss_4kv": (3, ()),
    "diodevss_2kv": (3, ()),
    # the kit's LVS deck extracts a diodevss over nBuLay as this; benches/lib/idiodevss.lib models it
    "idiodevss_4kv": (3, ()),
}

NAME   = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]<>.:$#]*")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name:   str
    nets:   tuple
    device: str
    w:      float    # metres, None for a device of fixed size
    l:      float    # metres, None for a device of fixed size
    ng:     int = 1  # gate fingers of a MOS


@dataclass(frozen=True)
class Subcircuit:
    name:      str
    ports:     tuple
    instances: tuple


# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------

def value(text, where="value"):
    """A SPICE number with an optional scale suffix, in base units."""
    try:
        return spice.number(text, where)
    except spice.NumberError as error:
        raise NetlistError(str(error)) from None


# -----------------------------------------------------------------------------
# Lines
# -----------------------------------------------------------------------------

def logical_lines(text, source):
    """Comment-free lines with continuations joined, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with nothing to continue")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def tokens(line):
    return re.sub(r"\s*=\s*", "=", line).split()


def check_name(token, where):
    if not NAME.fullmatch(token):
        raise NetlistError(f"{where}: {token!r} is not a net or device name")
    return token


# -----------------------------------------------------------------------------
# Statements
# -----------------------------------------------------------------------------

def header(line, where):
    words = tokens(line)
    if len(words) < 2:
        raise NetlistError(f"{where}: .subckt without a name")
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            raise NetlistError(f"{where}: subcircuit parameters are not expected ({word!r})")
        check_name(word, where)
    return words[1], tuple(words[2:])


def instance(line, where, known=None):
    devices = {**KIT_DEVICES, **(known or {})}
    words = tokens(line)
    positional = [word for word in words if "=" not in word]
    assignments = [word for word in words if "=" in word]
    if words[: len(positional)] != positional:
        raise NetlistError(f"{where}: parameter before a net or device name")
    if len(positional) < 3:
        raise NetlistError(f"{where}: instance needs a name, nets and a device")

    name, *nets, device = positional
    for token in [name, *nets, device]:
        check_name(token, where)

    if device not in devices:
        raise NetlistError(f"{where}: {device!r} is not a known kit device")
    terminals, parameters = devices[device]
    if len(nets) != terminals:
        raise NetlistError(f"{where}: {device} takes {terminals} nets, got {len(nets)}")

    # sizes
    sizes = {}
    for assignment in assignments:
        key, _, text = assignment.partition("=")
        key = key.lower()
        if key not in parameters:
            raise NetlistError(f"{where}: parameter {key!r} is not expected on {device}")
        if key in sizes:
            raise NetlistError(f"{where}: {key} given twice")
        if not text:
            raise NetlistError(f"{where}: {key} has no value")
        sizes[key] = value(text, f"{where}: {key}")
    missing = [key for key in parameters if key not in sizes]
    if missing:
        raise NetlistError(f"{where}: {device} without {', '.join(missing)}")

    # a finger count is a whole number with no scale
    fingers = sizes.get("ng", 1)
    if fingers != int(fingers) or fingers < 1:
        raise NetlistError(f"{where}: ng = {fingers} is not a whole number of fingers")

    return Instance(name, tuple(nets), device, sizes.get("w"), sizes.get("l"), int(fingers))


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def parse(text, source="<text>", known=None):
    """The one subcircuit held in a netlist text; known adds (terminals, parameters) of own cells."""
    name = None
    ports = ()
    instances = []
    state = "before"

    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        keyword = line.split()[0].lower()

        if keyword == ".subckt":
            if state != "before":
                raise NetlistError(f"{where}: a second .subckt")
            name, ports = header(line, where)
            state = "inside"
        elif keyword == ".ends":
            if state != "inside":
                raise NetlistError(f"{where}: .ends without .subckt")
            closing = line.split()[1:]
            if closing and closing != [name]:
                raise NetlistError(f"{where}: .ends {closing[0]} closes {name}")
            state = "after"
        elif state == "inside" and keyword[0] == "x":
            instances.append(instance(line, where, known))
        elif keyword == ".end" and state == "after":
            state = "end"
        else:
            raise NetlistError(f"{where}: unparsed line {line!r}")

    if state == "before":
        raise NetlistError(f"{source}: no .subckt")
    if state == "inside":
        raise NetlistError(f"{source}: .subckt {name} has no .ends")
    if not instances:
        raise NetlistError(f"{source}: .subckt {name} holds no instances")

    names = [item.name.lower() for item in instances]
    if len(set(names)) != len(names):
        raise NetlistError(f"{source}: repeated instance name in {name}")
    return Subcircuit(name, ports, tuple(instances))


def parse_all(text, source="<text>"):
    """Every subcircuit of a netlist text by name; each may use those before it."""
    blocks = re.findall(r"^\.subckt\b.*?^\.ends\b[^\n]*\n", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not blocks:
        raise NetlistError(f"{source}: no .subckt")
    known, circuits = {}, {}
    for block in blocks:
        circuit = parse(block, source=source, known=known)
        known[circuit.name] = (len(circuit.ports), ())
        circuits[circuit.name] = circuit
    return circuits


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read netlist ({error.strerror})") from error
    return parse(text, source=str(path))

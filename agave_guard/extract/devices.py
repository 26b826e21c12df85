# =============================================================================
# devices.py : devices of a layout by the kit's KLayout LVS deck
# =============================================================================

import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from agave_guard import kit
from agave_guard.extract import ExtractionError

TIMEOUT_S = 600

# Terminals of each element letter in the deck's netlist, in its written
# order (the klayout device class order), and the kit subcircuit's order.
KINDS = {
    "diodevdd":  ("D", ("C", "B", "E"), ("B", "E", "C")),
    "diodevss":  ("D", ("C", "B", "E"), ("C", "E", "B")),
    "idiodevss": ("D", ("C", "B", "E"), ("C", "B", "E")),
    "antenna":   ("D", ("A", "C"),      ("A", "C")),
    "res":       ("R", ("A", "B", "W"), ("A", "B", "W")),
}
MODELS = {
    "diodevdd_2kv":  "diodevdd",  "diodevdd_4kv":  "diodevdd",
    "diodevss_2kv":  "diodevss",  "diodevss_4kv":  "diodevss",
    "idiodevss_2kv": "idiodevss", "idiodevss_4kv": "idiodevss",
    "dantenna":      "antenna",   "dpantenna":     "antenna",
    "rppd":          "res",       "rsil":          "res",      "rhigh": "res",
}

# Diffusion under an ESD diode's contacts, by terminal (the deck's derivations)
ESD_DIFFUSION = {
    "diodevdd":  {"E": "pdiff_well",     "B": "ntap",          "C": "ptap"},
    "diodevss":  {"E": "ndiff_field",    "B": "ptap",          "C": "ntap"},
    "idiodevss": {"E": "ndiff_isolated", "B": "ptap_isolated", "C": "ntap"},
}
ISOLATED    = ("idiodevss",)    # families drawn over nBuLay
ESD_STRIPES = {1: "2kv", 2: "4kv"}


@dataclass
class Device:
    """One device as the deck extracted it, with the own nets and contacts."""

    name: str
    model: str
    nets: dict                                      # deck terminal -> deck net
    params: dict
    multiplier: int = 1
    own: dict = field(default_factory=dict)         # deck terminal -> own net
    contacts: dict = field(default_factory=dict)    # deck terminal -> its Cont shapes

    @property
    def kind(self):
        return MODELS[self.model]

    def kit_order(self):
        """Own nets in the kit subcircuit's terminal order."""
        return [self.own[term] for term in KINDS[self.kind][2]]


# -----------------------------------------------------------------------------
# Deck run
# -----------------------------------------------------------------------------

def deck_script():
    path = kit.klayout_tech() / "tech" / "lvs" / "run_lvs.py"
    if not path.is_file():
        raise ExtractionError(f"kit LVS deck missing: {path}")
    return path


def run_deck(gds, cell, folder, timeout=TIMEOUT_S):
    """Extraction-only run of the kit's LVS deck; returns the extracted netlist."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractionError(f"GDS missing: {gds}")
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not python or not Path(python).is_file():
        raise ExtractionError("no python for the kit's LVS deck (set PYTHON_EXE)")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}_extracted.cir"
    if netlist.exists():
        netlist.unlink()
    command = [python, str(deck_script()), f"--layout={gds}", f"--run_dir={folder}",
               f"--topcell={cell}", "--net_only", "--no_simplify"]
    log = folder / "deck.log"
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"the kit's LVS deck took over {timeout} s on {cell}") from None
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise ExtractionError(f"the kit's LVS deck failed on {cell} (exit {done.returncode}); see {log}")
    if not netlist.is_file():
        raise ExtractionError(f"the kit's LVS deck wrote no {netlist.name}; see {log}")
    return netlist


# -----------------------------------------------------------------------------
# Deck netlist
# -----------------------------------------------------------------------------

def _net(token):
    return token.replace("\\", "")


def multiplier(params, line, source="deck"):
    """The whole count of an instance's m, quoted or not; 1 when it has none."""
    text = params.get("m", "1").strip("'\"")
    try:
        value = float(text)
    except ValueError:
        raise ExtractionError(f"unreadable multiplier {text!r} in {source} line: {line}") from None
    if value < 1 or value != int(value):
        raise ExtractionError(f"multiplier {text} is no whole count in {source} line: {line}")
    return int(value)


def read_netlist(path, cell):
    """Devices of one cell in the deck's extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"deck netlist missing: {path}")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ExtractionError(f"continuation with nothing to continue in {path}: {raw}")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)

    devices = []
    for inside, words, line in statements_of(lines, cell, path):
        if words[0].lower() in (".end", ".global"):
            continue
        if not inside:
            raise ExtractionError(f"line outside subcircuit {cell} in {path}: {line}")
        devices.append(_device(words, line))
    return devices


def statements_of(lines, cell, path):
    """(inside the cell, words, line) of every statement but the subcircuit frames.

    Raises once the lines are read if no subcircuit of that name was among them.
    """
    inside, seen = False, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        yield inside, words, line
    if not seen:
        raise ExtractionError(f"{path} holds no subcircuit {cell}")


def _device(words, line):
    letter = words[0][0].upper()
    models = [i for i, word in enumerate(words) if word in MODELS]
    if len(models) != 1:
        raise ExtractionError(f"no known model in deck line: {line}")
    at = models[0]
    model = words[at]
    kind = MODELS[model]
    wanted, terminals, _ = KINDS[kind]
    if letter != wanted or at - 1 != len(terminals):
        raise ExtractionError(f"{model} wants {wanted} with {len(terminals)} nets in deck line: {line}")
    params = {}
    for word in words[at + 1:]:
        if "=" not in word:
            raise ExtractionError(f"unreadable parameter {word!r} in deck line: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    nets = {term: _net(word) for term, word in zip(terminals, words[1:at])}
    return Device(words[0], model, nets, params, multiplier(params, line))


# -----------------------------------------------------------------------------
# Own geometry of each device
# -----------------------------------------------------------------------------

@dataclass
class _Outline:
    kind: str
    model: str
    centre: tuple
    nets: dict            # terminal -> own net, or a set of nets for a resistor
    contacts: dict        # own net -> Cont Region


def _contact_nets(nets, region):
    """Own nets with Cont inside a region, and those contacts."""
    found = {}
    for name in nets.names():
        part = nets.region(name, "Cont") & region
        if not part.is_empty():
            found[name] = part
    return found


def _esd_outline(nets, polygon):
    region = db.Region(polygon)
    stripes = {kind: (diffusion & region).merged() for kind, diffusion in nets.diffusion.items()}
    families = [family for family, terms in ESD_DIFFUSION.items() if not stripes[terms["E"]].is_empty()]
    if len(families) != 1:
        raise ExtractionError(f"esd outline at {polygon.bbox()} holds no single diode emitter")
    family = families[0]
    buried = not (nets.buried & region).is_empty()
    if buried != (family in ISOLATED):
        where = "over" if buried else "off"
        raise ExtractionError(f"esd outline at {polygon.bbox()} holds a {family} emitter {where} nBuLay")
    count = stripes[ESD_DIFFUSION[family]["E"]].count()
    if count not in ESD_STRIPES:
        raise ExtractionError(f"esd outline at {polygon.bbox()} holds {count} emitter stripes")
    own, contacts = {}, {}
    for term, kind in ESD_DIFFUSION[family].items():
        found = _contact_nets(nets, stripes[kind])
        if len(found) != 1:
            raise ExtractionError(f"{family} terminal {term} at {polygon.bbox()} reaches nets {sorted(found)}")
        (net, region), = found.items()
        if net in contacts:
            raise ExtractionError(f"{family} at {polygon.bbox()} has two terminals on net {net}")
        own[term], contacts[net] = net, region
    box = polygon.bbox()
    return _Outline(family, f"{family}_{ESD_STRIPES[count]}", (box.center().x, box.center().y), own, contacts)


def _res_outline(nets, polygon):
    region = db.Region(polygon)
    found = _contact_nets(nets, region)
    if len(found) != 2:
        raise ExtractionError(f"resistor poly at {polygon.bbox()} has contacts on nets {sorted(found)}")
    box = polygon.bbox()
    return _Outline("res", None, (box.center().x, box.center().y), set(found), found)


def _outlines(nets):
    found = [_esd_outline(nets, polygon) for polygon in nets.outlines.get("esd", [])]
    found += [_res_outline(nets, polygon) for polygon in nets.outlines.get("res", [])]
    return sorted(found, key=lambda outline: (outline.centre[1], outline.centre[0]))


def _fits(device, outline, mapping, owners):
    """Own nets of the device's terminals if the outline fits, else None."""
    if device.kind in ESD_DIFFUSION:
        if outline.model != device.model:
            return None
        candidates = [dict(outline.nets)]
    elif device.kind == "res" and outline.kind == "res":
        first, second = sorted(outline.nets)
        candidates = [{"A": first, "B": second}, {"A": second, "B": first}]
    else:
        return None
    for own in candidates:
        trial = dict(mapping)
        taken = dict(owners)
        fitting = True
        for term, own_net in own.items():
            deck_net = device.nets[term]
            if trial.get(deck_net, own_net) != own_net or taken.get(own_net, deck_net) != deck_net:
                fitting = False
                break
            trial[deck_net] = own_net
            taken[own_net] = deck_net
        if fitting:
            return own
    return None


def attach(devices, nets):
    """Give each deck device its own nets and contacts, by outline and net names."""
    outlines = _outlines(nets)
    supported = [device for device in devices if device.kind in ESD_DIFFUSION or device.kind == "res"]
    if len(outlines) != len(supported):
        raise ExtractionError(f"{nets.cell}: the deck found {len(supported)} diodes and resistors, "
                              f"the layout holds {len(outlines)} outlines")

    # labelled nets keep their names on both sides
    mapping = {name: name for name in nets.labelled()}
    owners = dict(mapping)
    free = list(outlines)
    for device in supported:
        for outline in free:
            own = _fits(device, outline, mapping, owners)
            if own is None:
                continue
            for term, own_net in own.items():
                mapping[device.nets[term]] = own_net
                owners[own_net] = device.nets[term]
            device.own = dict(own)
            device.contacts = {term: outline.contacts[own_net] for term, own_net in own.items()}
            free.remove(outline)
            break
        else:
            raise ExtractionError(f"{nets.cell}: no outline in the layout fits {device.name} {device.model} "
                                  f"on {device.nets}")

    # a resistor's bulk is the substrate's net
    for device in supported:
        if device.kind == "res":
            bulk = mapping.get(device.nets["W"], nets.substrate)
            if bulk is None:
                raise ExtractionError(f"{device.name}: no net for the resistor bulk {device.nets['W']}")
            device.own["W"] = bulk
    return supported


def extract(gds, cell, nets, folder):
    """Devices of the layout, each with its own nets in the kit's terminal order."""
    devices = read_netlist(run_deck(gds, cell, folder), cell)
    unknown = [device for device in devices if device.kind not in ESD_DIFFUSION and device.kind != "res"]
    if unknown:
        raise ExtractionError(f"{cell}: no own terminals for {', '.join(d.model for d in unknown)}")
    return attach(devices, nets)

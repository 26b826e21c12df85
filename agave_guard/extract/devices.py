# =============================================================================
# devices.py : devices of a layout by the kit's KLayout LVS deck
# =============================================================================

import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from agave_guard import kit, spice
from agave_guard.extract import ExtractionError
from agave_guard.extract.nets import MIM

TIMEOUT_S = 600

# Terminals of each element letter in the deck's netlist, in its written
# order (the klayout device class order), and the kit subcircuit's order.
KINDS = {
    "diodevdd":  ("D", ("C", "B", "E"), ("B", "E", "C")),
    "diodevss":  ("D", ("C", "B", "E"), ("C", "E", "B")),
    "idiodevss": ("D", ("C", "B", "E"), ("C", "B", "E")),
    "antenna":   ("D", ("A", "C"),      ("A", "C")),
    "res":       ("R", ("A", "B", "W"), ("A", "B", "W")),
    "mos":       ("M", ("S", "G", "D", "B"), ("D", "G", "S", "B")),
    "cmim":      ("C", ("A", "B"),      ("A", "B")),
}
MODELS = {
    "diodevdd_2kv":  "diodevdd",  "diodevdd_4kv":  "diodevdd",
    "diodevss_2kv":  "diodevss",  "diodevss_4kv":  "diodevss",
    "idiodevss_2kv": "idiodevss", "idiodevss_4kv": "idiodevss",
    "dantenna":      "antenna",   "dpantenna":     "antenna",
    "rppd":          "res",       "rsil":          "res",      "rhigh": "res",
    "sg13_hv_nmos":  "mos",       "sg13_hv_pmos":  "mos",
    "cap_cmim":      "cmim",
}

# Diffusion under an ESD diode's contacts, by terminal (the deck's derivations)
ESD_DIFFUSION = {
    "diodevdd":  {"E": "pdiff_well",     "B": "ntap",          "C": "ptap"},
    "diodevss":  {"E": "ndiff_field",    "B": "ptap",          "C": "ntap"},
    "idiodevss": {"E": "ndiff_isolated", "B": "ptap_isolated", "C": "ntap"},
}
ISOLATED    = ("idiodevss",)    # families drawn over nBuLay
ESD_STRIPES = {1: "2kv", 2: "4kv"}

# MOS model by the diffusion beside its gate, under ThickGateOx
MOS_DIFFUSION = {"ndiff_field": "sg13_hv_nmos", "ndiff_isolated": "sg13_hv_nmos", "pdiff_well": "sg13_hv_pmos"}
SIZE_TOLERANCE_UM = 0.001       # drawn W, L or plate edge against the deck's


@dataclass
class Device:
    """One device as the deck extracted it, with the own nets and contacts."""

    name: str
    model: str
    nets: dict                                      # deck terminal -> deck net
    params: dict
    multiplier: int = 1
    own: dict = field(default_factory=dict)         # deck terminal -> own net
    contacts: dict = field(default_factory=dict)    # deck terminal -> its Cont shapes, or plate metal
    metals: dict = field(default_factory=dict)      # deck terminal -> layer of its contacts, if not Metal1

    @property
    def kind(self):
        return MODELS[self.model]

    def metal(self, term):
        return self.metals.get(term, "Metal1")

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


def multiplier(params, line, source="deck", key="m"):
    """The whole count of an instance's m, or of another count such as ng; 1 when it has none."""
    text = params.get(key, "1").strip("'\"")
    what = "multiplier" if key == "m" else f"count {key}"
    try:
        value = float(text)
    except ValueError:
        raise ExtractionError(f"unreadable {what} {text!r} in {source} line: {line}") from None
    if value < 1 or value != int(value):
        raise ExtractionError(f"{what} {text} is no whole count in {source} line: {line}")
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
    nets: dict            # terminal -> own net
    contacts: dict        # terminal -> Cont Region, or the plate's metal
    metals: dict = field(default_factory=dict)      # terminal -> layer of its contacts, if not Metal1
    size: tuple = None    # (w, l) in um of a MOS finger or a MIM plate


def _contact_nets(nets, region):
    """Own nets with Cont inside a region, and those contacts."""
    found = {}
    for name in nets.names():
        part = nets.region(name, "Cont") & region
        if not part.is_empty():
            found[name] = part
    return found


def _nets_over(nets, layer, region):
    """Own nets with shapes of a layer overlapping a region."""
    return [name for name in nets.names() if not (nets.region(name, layer) & region).is_empty()]


def _centre(polygon):
    box = polygon.bbox()
    return (box.center().x, box.center().y)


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
        own[term], contacts[term] = net, region
    return _Outline(family, f"{family}_{ESD_STRIPES[count]}", _centre(polygon), own, contacts)


def _res_outline(nets, polygon):
    region = db.Region(polygon)
    found = _contact_nets(nets, region)
    if len(found) != 2:
        raise ExtractionError(f"resistor poly at {polygon.bbox()} has contacts on nets {sorted(found)}")
    (first, first_contacts), (second, second_contacts) = sorted(found.items())
    return _Outline("res", None, _centre(polygon), {"A": first, "B": second},
                    {"A": first_contacts, "B": second_contacts})


def _mos_sides(nets, polygon):
    """The diffusion kind beside a gate, its two sides, and the gate's length and width in dbu."""
    region = db.Region(polygon)
    box = polygon.bbox()
    sides, kinds = [], set()
    for kind, diffusion in nets.diffusion.items():
        for side in diffusion.interacting(region).each():
            sides.append(side)
            kinds.add(kind)
    if len(sides) != 2 or len(kinds) != 1:
        raise ExtractionError(f"MOS gate at {box} lies between {len(sides)} diffusion regions of {sorted(kinds)}")
    kind = kinds.pop()
    if kind not in MOS_DIFFUSION:
        raise ExtractionError(f"MOS gate at {box} lies on {kind}")
    left, right = sorted(sides, key=lambda side: (side.bbox().center().x, side.bbox().center().y))
    if left.bbox().right <= box.left and right.bbox().left >= box.right:
        return kind, left, right, box.width(), box.height()
    low, high = sorted(sides, key=lambda side: side.bbox().center().y)
    if low.bbox().top <= box.bottom and high.bbox().bottom >= box.top:
        return kind, low, high, box.height(), box.width()
    raise ExtractionError(f"MOS gate at {box} has no diffusion on two opposite sides")


def _mos_outline(nets, polygon):
    """A finger: source and drain on the diffusion beside the gate, the gate on its contacted poly."""
    region = db.Region(polygon)
    box = polygon.bbox()
    if not polygon.is_box():
        raise ExtractionError(f"MOS gate at {box} is not a rectangle")
    if not (region - nets.thick).is_empty():
        raise ExtractionError(f"MOS gate at {box} lies outside ThickGateOx; only sg13_hv MOS are extracted")
    kind, first, second, length, width = _mos_sides(nets, polygon)
    model = MOS_DIFFUSION[kind]

    # source and drain, each with the contacts on its own diffusion
    own, contacts = {}, {}
    for term, side in (("S", first), ("D", second)):
        side = db.Region(side)
        found = _nets_over(nets, "Activ", side)
        if len(found) != 1:
            raise ExtractionError(f"{model} {term} beside the gate at {box} lies on nets {found}")
        own[term] = found[0]
        part = nets.region(found[0], "Cont") & side
        if not part.is_empty():
            contacts[term] = part

    # gate, with the contacts on the poly that joins it
    found = _nets_over(nets, "GatPoly", region)
    if len(found) != 1:
        raise ExtractionError(f"{model} gate at {box} lies on nets {found}")
    own["G"] = found[0]
    poly = nets.region(found[0], "GatPoly").interacting(region)
    part = nets.region(found[0], "Cont") & poly
    if not part.is_empty():
        contacts["G"] = part

    # bulk: the substrate, the isolated p-well or the n-well
    if kind == "ndiff_field":
        if nets.substrate is None:
            raise ExtractionError(f"{model} at {box}: the layout has no substrate tap")
        own["B"] = nets.substrate
    else:
        well = "NWell" if kind == "pdiff_well" else "PWell"
        found = [name for name in nets.names()
                 if not nets.region(name, well).is_empty() and (region - nets.region(name, well)).is_empty()]
        if len(found) != 1:
            raise ExtractionError(f"{model} at {box} lies in {well} of nets {found}")
        own["B"] = found[0]
    size = (width * nets.dbu, length * nets.dbu)
    return _Outline("mos", model, _centre(polygon), own, contacts, size=size)


def _cmim_outline(nets, polygon):
    """A MIM plate: plus on TopMetal1 over its Vmim, minus on the Metal5 under it."""
    region = db.Region(polygon)
    box = polygon.bbox()
    if not polygon.is_box():
        raise ExtractionError(f"MIM at {box} is not a rectangle")
    plus = _nets_over(nets, MIM, region)
    minus = _nets_over(nets, "Metal5", region)
    top = nets.region(plus[0], "TopMetal1") & nets.region(plus[0], "Vmim") & region if plus else db.Region()
    if top.is_empty():
        raise ExtractionError(f"cap_cmim at {box} has no Vmim to TopMetal1")
    if len(plus) != 1 or len(minus) != 1 or plus == minus:
        raise ExtractionError(f"cap_cmim at {box} has its top plate on nets {plus} and its bottom on {minus}")
    bottom = nets.region(minus[0], "Metal5") & region
    size = (box.width() * nets.dbu, box.height() * nets.dbu)
    return _Outline("cmim", "cap_cmim", _centre(polygon), {"A": plus[0], "B": minus[0]},
                    {"A": top, "B": bottom}, {"A": "TopMetal1", "B": "Metal5"}, size)


def _outlines(nets):
    found = [_esd_outline(nets, polygon) for polygon in nets.outlines.get("esd", [])]
    found += [_res_outline(nets, polygon) for polygon in nets.outlines.get("res", [])]
    found += [_mos_outline(nets, polygon) for polygon in nets.outlines.get("mos", [])]
    found += [_cmim_outline(nets, polygon) for polygon in nets.outlines.get("cmim", [])]
    return sorted(found, key=lambda outline: (outline.centre[1], outline.centre[0]))


# -----------------------------------------------------------------------------
# Deck devices onto outlines
# -----------------------------------------------------------------------------

def _um(device, key):
    try:
        return spice.number(device.params[key], f"{device.name} {key}") * 1e6
    except (KeyError, spice.NumberError) as error:
        raise ExtractionError(f"{device.name} {device.model}: no readable {key} ({error})") from None


def _same_size(device, outline):
    """W and L of a finger, or the plate's two edges either way round."""
    drawn = outline.size
    deck = (_um(device, "w"), _um(device, "l"))
    if device.kind == "cmim":
        drawn, deck = sorted(drawn), sorted(deck)
    return all(abs(a - b) <= SIZE_TOLERANCE_UM for a, b in zip(drawn, deck))


def _swapped(terms, a, b):
    return {(b if term == a else a if term == b else term): value for term, value in terms.items()}


def _candidates(device, outline):
    """(own nets, contacts) by terminal for each way round the outline can take the device."""
    if device.kind in ESD_DIFFUSION:
        return [(outline.nets, outline.contacts)] if outline.model == device.model else []
    if device.kind != outline.kind:
        return []
    if device.kind == "res":
        return [(outline.nets, outline.contacts), (_swapped(outline.nets, "A", "B"),
                                                   _swapped(outline.contacts, "A", "B"))]
    if outline.model != device.model or not _same_size(device, outline):
        return []
    if device.kind == "mos":
        return [(outline.nets, outline.contacts), (_swapped(outline.nets, "S", "D"),
                                                   _swapped(outline.contacts, "S", "D"))]
    return [(outline.nets, outline.contacts)]


def _fits(device, outline, mapping, owners):
    """Own nets and contacts of the device's terminals if the outline fits, else None."""
    for own, contacts in _candidates(device, outline):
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
            return own, contacts
    return None


def attach(devices, nets):
    """Give each deck device its own nets and contacts, by outline and net names."""
    outlines = _outlines(nets)
    supported = [device for device in devices if device.kind in KINDS]
    if len(outlines) != len(supported):
        raise ExtractionError(f"{nets.cell}: the deck found {len(supported)} devices, "
                              f"the layout holds {len(outlines)} outlines")

    # labelled nets keep their names on both sides
    mapping = {name: name for name in nets.labelled()}
    owners = dict(mapping)
    free = list(outlines)
    for device in supported:
        for outline in free:
            fit = _fits(device, outline, mapping, owners)
            if fit is None:
                continue
            own, contacts = fit
            for term, own_net in own.items():
                mapping[device.nets[term]] = own_net
                owners[own_net] = device.nets[term]
            device.own = dict(own)
            device.contacts = dict(contacts)
            device.metals = dict(outline.metals)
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
    return attach(devices, nets)

# =============================================================================
# magic.py : Magic's capacitance of a GDS cell, for comparison
# =============================================================================

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from agave_guard import kit
from agave_guard.extract import ExtractionError
from agave_guard.extract.capacitance import BODY, Capacitance

TIMEOUT_S = 600
DONE      = "AGAVE-MAGIC-DONE"
UNIT      = "AGAVE-MAGIC-UNIT"

SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Magic tile types of the ihp-sg13g2 tech and the kit layers they come from
MAGIC_TYPES = {
    "m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
    "m6": "TopMetal1", "m7": "TopMetal2",
    "p": "GatPoly", "poly": "GatPoly", "pres": BODY, "nres": BODY, "xres": BODY,
    "nw": "NWell", "nwell": "NWell", "pw": "PWell", "pwell": "PWell",
    "pdif": "Activ", "ndif": "Activ", "pdiff": "Activ", "ndiff": "Activ",
    "psd": "Activ", "nsd": "Activ", "ppd": "Activ", "nnd": "Activ",
    "ptap": "Activ", "ntap": "Activ",
    "hvndif": "Activ", "hvpdif": "Activ", "hvnsd": "Activ", "hvpsd": "Activ",
    "hvnnd": "Activ", "hvppd": "Activ", "hvntap": "Activ", "hvptap": "Activ",
    "nfet": "GatPoly", "pfet": "GatPoly", "nmos": "GatPoly", "pmos": "GatPoly",
    "hvnfet": "GatPoly", "hvpfet": "GatPoly", "hvnmos": "GatPoly", "hvpmos": "GatPoly",
    "mim": "MIM", "capm": "MIM", "mimcap": "MIM", "capmc": "TopMetal1", "mimcc": "TopMetal1",
}

SCRIPT = """\
drc off
crashbackups stop
gds readonly true
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error "cell {cell} was not read" }}
load "{cell}"
flatten "{flat}"
load "{flat}"
select top cell
puts "{unit} [cif scale out]"
extract no resistance
extract all
ext2spice hierarchy off
ext2spice extresist off
ext2spice cthresh 0
ext2spice -o "{flat}.spice"
puts "{done}"
quit -noprompt
"""


@dataclass
class MagicNode:
    name: str
    layer: str            # kit layer of the node's first tile, or None
    x: float              # a corner of that tile, um
    y: float


@dataclass
class MagicResult:
    capacitance: Capacitance
    nodes: dict = field(default_factory=dict)     # name -> MagicNode
    ground: str = None                            # Magic's substrate node
    folder: Path = None


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

def magicrc():
    path = kit.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise ExtractionError(f"kit magicrc missing: {path}")
    return path


def run(gds, cell, folder, timeout=TIMEOUT_S):
    """Extract a cell with capacitance only and read every net's figures."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractionError(f"GDS missing: {gds}")
    tool = shutil.which("magic")
    if tool is None:
        raise ExtractionError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flat = f"{cell}_flat"
    for stale in list(folder.glob("*.ext")) + list(folder.glob("*.spice")):
        stale.unlink()
    script = folder / "extract.tcl"
    script.write_text(SCRIPT.format(gds=gds, cell=cell, flat=flat, unit=UNIT, done=DONE))
    log = folder / "magic.log"
    try:
        done = subprocess.run([tool, "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name],
                              cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"Magic took over {timeout} s on {cell}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or DONE not in done.stdout:
        raise ExtractionError(f"Magic did not finish {cell} (exit {done.returncode}); see {log}")
    unit = re.search(rf"^{UNIT}\s+({NUMBER})\s*$", done.stdout, re.MULTILINE)
    if not unit:
        raise ExtractionError(f"Magic printed no database unit; see {log}")
    result = read(folder / f"{flat}.ext", folder / f"{flat}.spice", float(unit.group(1)))
    result.folder = folder
    return result


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def _value(text, line):
    match = re.fullmatch(rf"({NUMBER})([afpnu]?)", text)
    if not match:
        raise ExtractionError(f"unreadable capacitance {text!r} in Magic netlist line: {line}")
    return float(match.group(1)) * SCALES[match.group(2)]


def read_ext(path, unit):
    """Substrate node and node positions of a flat .ext file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"Magic wrote no {path}")
    ground, nodes = None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0] not in ("node", "substrate"):
            continue
        match = re.match(rf'^(node|substrate)\s+"([^"]+)"\s+{NUMBER}\s+{NUMBER}\s+(-?\d+)\s+(-?\d+)\s+(\S+)', line)
        if not match:
            raise ExtractionError(f"unreadable line in {path}: {line}")
        kind, name, x, y, tile = match.groups()
        if kind == "substrate":
            if ground is not None:
                raise ExtractionError(f"{path} names two substrate nodes")
            ground = name
            continue
        nodes[name] = MagicNode(name, MAGIC_TYPES.get(tile), int(x) * unit, int(y) * unit)
    if ground is None:
        raise ExtractionError(f"{path} names no substrate node")
    return ground, nodes


def read_spice(path, ground):
    """Capacitors of a flat ext2spice netlist: to the substrate and between nodes."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"Magic wrote no {path}")
    grounds = {ground, ground.rstrip("!"), "0", "GND"}
    result = Capacitance()
    for line in path.read_text().splitlines():
        text = line.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        head = text[0].upper()
        if head in "XRMDQ+" or text.lower().startswith((".subckt", ".ends", ".end", ".option")):
            continue
        words = text.split()
        if words[-1] == "**FLOATING":
            words = words[:-1]
        if head != "C" or len(words) != 4:
            raise ExtractionError(f"unreadable line in {path}: {line}")
        _, a, b, value = words
        farads = _value(value, line)
        if a in grounds and b in grounds:
            continue
        if a in grounds or b in grounds:
            result.add_ground(b if a in grounds else a, farads)
        else:
            result.add_coupling(a, b, farads)
    return result


def read(ext, spice, unit):
    ground, nodes = read_ext(ext, unit)
    capacitance = read_spice(spice, ground)
    if not capacitance.ground and not capacitance.coupling:
        raise ExtractionError(f"Magic found no capacitance in {spice}")
    return MagicResult(capacitance, nodes, ground)


# -----------------------------------------------------------------------------
# Naming
# -----------------------------------------------------------------------------

def named(result, nets):
    """Magic's figures keyed by the own extraction's net names.

    A labelled node keeps its label. An unlabelled one takes the name of the
    own net under its first tile, or BODY on a resistor body; a node found on
    no own net keeps Magic's name.
    """
    rename = {}
    for name, node in result.nodes.items():
        if name in nets.shapes or node.layer is None:
            continue
        x, y = round(node.x / nets.dbu), round(node.y / nets.dbu)
        probe = db.Region(db.Box(x, y, x + 2, y + 2))
        if node.layer == BODY:
            if any(region.interacting(probe).count() for region in nets.bodies.values()):
                rename[name] = BODY
            continue
        owners = [net for net in nets.shapes if not nets.region(net, node.layer).interacting(probe).is_empty()]
        if len(owners) == 1:
            rename[name] = owners[0]

    source = result.capacitance
    renamed = Capacitance()
    for net, value in source.ground.items():
        renamed.add_ground(rename.get(net, net), value)
    for (a, b), value in source.coupling.items():
        if rename.get(a, a) == rename.get(b, b) == BODY:
            continue
        if rename.get(a, a) == rename.get(b, b):
            raise ExtractionError(f"Magic nodes {a} and {b} both lie on own net {rename.get(a, a)}")
        renamed.add_coupling(rename.get(a, a), rename.get(b, b), value)
    return renamed

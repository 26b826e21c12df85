# =============================================================================
# pad_runs.py : pad cell sizing decks and their ngspice runs
# =============================================================================

import math
from pathlib import Path

from agave_guard import spice
from agave_guard.sizing import clamp
from agave_guard.sizing.pad import ISOLATED, ISOLATED_PORTS, METAL_CELL, PAD_SWEEP

ROOT      = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extract"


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
        lines += [f"let v_{label.lower()}_{temp_tag(t)}_v = v({node})\nprint v_{label.lower()}_{temp_tag(t)}_v"
                  for label, node in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def temp_tag(temp):
    return f"m{abs(temp):g}" if temp < 0 else f"p{temp:g}"


def drops(cell, temps, folder, current=None):
    """{temp: {group: forward volts}} of each group alone at the HBM current."""
    current = clamp.peak_current() if current is None else current
    text = spice.run(drops_deck(cell, temps, current), Path(folder) / f"drops_{cell.name}")
    names = [f"v_{label.lower()}_{temp_tag(t)}_v" for t in temps for label in ("D_P1", "D_N1", "D_N2", "D_P2")]
    values = spice.read_figures(text, names)
    return {t: {label: values[f"v_{label.lower()}_{temp_tag(t)}_v"] for label in ("D_P1", "D_N1", "D_N2", "D_P2")}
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


# -----------------------------------------------------------------------------
# MESD leakage
# -----------------------------------------------------------------------------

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

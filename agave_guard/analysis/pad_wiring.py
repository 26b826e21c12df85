# =============================================================================
# pad_wiring.py : extracted pad wiring against the pad peak rise
# =============================================================================

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agave_guard import kit, spice
from agave_guard.analysis import clamp_bound, pad_benches
from agave_guard.extract import ExtractionError
from agave_guard.extract.netlist import SUBSTRATE, after_cell, schematic_ports
from agave_guard.sizing import clamp, hand, pad
from agave_guard.spice import FigureError, read_figures

ROOT       = Path(__file__).resolve().parents[2]
CHOSEN     = ROOT / "cells" / "io_guard_esd.spice"
TRIGGER    = "rc_hold"
TRIGGERED  = ROOT / "cells" / f"io_guard_esd_{TRIGGER}.spice"
PAD_CELL   = ROOT / "cells" / "pad_guard_esd.spice"
EXTRACTED  = ROOT / "build" / "extract" / "pad_guard.spice"
CELL       = "pad_guard"
CLAMPS     = ("rail_clamp", "io_guard")     # subcircuits that may hold MESD

MODES      = ("hbm_ps", "hbm_pd", "hbm_ns", "hbm_nd")
PATHS      = {"ps": "hbm_ps", "nd": "hbm_nd"}
CORNER     = "ss_hot"
AGREEMENT  = 0.15
SEED       = 1
JOBS       = 2

# The runs stop at 20 ns, where the benches run 50 ns. The zap's current and
# the pad peak at 2.5 ns, and past 20 ns the transient on a floating rail can
# crawl for the run's whole time limit.
TRAN       = re.compile(r"^tran 20p \S+(?: 0 \S+)?( uic)?$", re.MULTILINE)
STOP       = "20n"

# Every run of both copies holds a rail capacitor, which stands for the
# decoupling of a real rail, as the NS bench's own does. On junction
# capacitance alone the floating VDD of NS stopped ngspice at 2.33 ns at tt
# with the extracted cell (timestep too small); 1 pF to ground and 10 pF to
# VSS both read 7.23 V there.
RAIL_CAP   = "10p"
DUT        = "Xdut "

# terminal roles of the kit's ESD devices, in their pin order
ROLES = {
    "diodevdd_4kv":  ("cathode", "anode", "substrate"),
    "diodevdd_2kv":  ("cathode", "anode", "substrate"),
    "diodevss_4kv":  ("ring", "cathode", "anode"),
    "diodevss_2kv":  ("ring", "cathode", "anode"),
    "idiodevss_4kv": ("isolation", "anode", "cathode"),
    "rppd":          ("plus", "minus", "body"),
}
PARAMETERS   = {"w", "l", "b", "m"}
COEFFICIENTS = ("tc1", "tc2")


class WiringError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Extracted netlist
# -----------------------------------------------------------------------------

@dataclass
class Device:
    name:  str
    model: str
    nodes: tuple

    def node(self, role):
        return self.nodes[ROLES[self.model].index(role)]


@dataclass
class Extracted:
    path:         Path
    ports:        list
    substrate:    str
    devices:      list
    resistors:    list     # (node_a, node_b, ohms) at the kit's TNOM
    coefficients: list     # (tc1, tc2) of each resistor, (0, 0) where its line gives none
    text:         str


def _ohms(word, line, where):
    try:
        value = spice.number(word, where)
    except spice.NumberError as error:
        raise WiringError(f"{where}: {error}") from None
    if not math.isfinite(value) or value <= 0:
        raise WiringError(f"{where}: value {word!r} is not positive: {line}")
    return value


def _coefficients(words, line, where):
    """(tc1, tc2) of a wiring resistor's keys; a hand-written resistor may have none."""
    found = {}
    for word in words:
        key, equals, value = word.lower().partition("=")
        if key not in COEFFICIENTS or not equals or key in found:
            raise WiringError(f"{where}: unreadable temperature coefficient {word!r}: {line}")
        try:
            found[key] = spice.number(value, where)
        except spice.NumberError as error:
            raise WiringError(f"{where}: {error}") from None
        if not math.isfinite(found[key]):
            raise WiringError(f"{where}: {key} is not finite: {line}")
    return found.get("tc1", 0.0), found.get("tc2", 0.0)


def read_extracted(path, cell=CELL, schematic=PAD_CELL):
    """Devices and wiring resistors of an own extracted netlist, checked line by line."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"extracted netlist missing: {path}")
    text = path.read_text(errors="replace")
    expected = schematic_ports(schematic, cell)
    ports, substrate, ended, own = None, None, False, None
    devices, resistors, coefficients, kept = [], [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path.name}:{number}"
        words = line.split()
        if not ended:
            kept.append(line)
        if line.strip().startswith(SUBSTRATE):
            substrate = line.strip()[len(SUBSTRATE):].strip() or None
            continue
        if not words or words[0].startswith("*"):
            continue

        # own device subcircuits after the cell, which the benches include from their library
        if ended:
            try:
                own = after_cell(words, own, f"{where}: {line}")
            except ExtractionError as error:
                raise WiringError(str(error)) from None
            continue
        keyword = words[0].lower()

        # subcircuit frame
        if keyword == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != cell:
                raise WiringError(f"{where}: expected one .subckt {cell}: {line}")
            ports = words[2:]
            if ports != expected:
                raise WiringError(f"{where}: ports {ports} differ from {schematic.name}'s {expected}")
            continue
        if ports is None:
            raise WiringError(f"{where}: line before .subckt {cell}: {line}")
        if keyword == ".ends":
            ended = True
            continue

        # devices, resistors and capacitors
        head = words[0][0].upper()
        if head == "X":
            names = [word for word in words[1:] if "=" not in word]
            params = [word.split("=", 1)[0].lower() for word in words[1:] if "=" in word]
            if not names or names[-1] not in ROLES or len(names) - 1 != len(ROLES[names[-1]]):
                raise WiringError(f"{where}: not a device of the kit's ESD set with its pins: {line}")
            if not set(params) <= PARAMETERS or words.index(names[-1]) != len(names):
                raise WiringError(f"{where}: unreadable device parameters: {line}")
            devices.append(Device(words[0], names[-1], tuple(names[:-1])))
        elif head == "R" and len(words) >= 4 and "=" not in "".join(words[:4]):
            resistors.append((words[1], words[2], _ohms(words[3], line, where)))
            coefficients.append(_coefficients(words[4:], line, where))
        elif head == "C" and len(words) == 4:
            spice.number(words[3], where)
        else:
            raise WiringError(f"{where}: unreadable line: {line}")
    if ports is None or not ended:
        raise WiringError(f"{path} lacks its .subckt {cell} line or its .ends")
    if substrate is None or substrate not in ports + ["0"]:
        raise WiringError(f"{path} lacks a '{SUBSTRATE} NET' line naming a port or 0")
    if own is not None:
        raise WiringError(f"{path}: subcircuit {own} has no .ends")
    return Extracted(path, ports, substrate, devices, resistors, coefficients, "\n".join(kept) + "\n")


# -----------------------------------------------------------------------------
# Path resistance
# -----------------------------------------------------------------------------

def _neighbours(resistors):
    table = {}
    for a, b, _ in resistors:
        table.setdefault(a, set()).add(b)
        table.setdefault(b, set()).add(a)
    return table


def _reach(neighbours, start):
    seen, stack = set(start), list(start)
    while stack:
        for other in neighbours.get(stack.pop(), ()):
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return seen


def group_resistance(resistors, first, second):
    """Resistance in ohms between two groups of nodes, each group shorted together."""
    first, second = set(first), set(second)
    if not first or not second:
        raise WiringError("a group of terminal nodes is empty")
    if first & second:
        return 0.0
    neighbours = _neighbours(resistors)
    reached = _reach(neighbours, first)
    if not reached & second:
        raise WiringError(f"no wiring joins {sorted(first)} to {sorted(second)}")
    reached |= _reach(neighbours, second)

    # first group is node 0, second node 1 at ground
    index = {node: 0 if node in first else 1 for node in first | second}
    for k, node in enumerate(sorted(reached - first - second)):
        index[node] = k + 2
    size = len(reached - first - second) + 2
    matrix = np.zeros((size, size))
    for a, b, ohms in resistors:
        if a not in reached:
            continue
        i, j = index[a], index[b]
        if i == j:
            continue
        g = 1.0 / ohms
        matrix[i, i] += g
        matrix[j, j] += g
        matrix[i, j] -= g
        matrix[j, i] -= g
    keep = [0] + list(range(2, size))
    current = np.zeros(len(keep))
    current[0] = 1.0
    try:
        volts = np.linalg.solve(matrix[np.ix_(keep, keep)], current)
    except np.linalg.LinAlgError as error:
        raise WiringError(f"the wiring between {sorted(first)} and {sorted(second)} is singular") from error
    return float(volts[0])


def nets_of(extracted):
    """Net of every node: the port its wiring reaches, else the node's wiring island."""
    neighbours = _neighbours(extracted.resistors)
    nodes = set(neighbours) | set(extracted.ports)
    nodes |= {node for device in extracted.devices for node in device.nodes}
    net = {}
    for node in sorted(nodes):
        if node in net:
            continue
        island = _reach(neighbours, [node])
        ports = [port for port in extracted.ports if port in island]
        if len(ports) > 1:
            raise WiringError(f"wiring joins ports {ports} in {extracted.path}")
        name = ports[0] if ports else f"island {min(island)}"
        net.update({member: name for member in island})
    return net


def _diodes(extracted, net, anode, cathode):
    """Diodes whose anode and cathode nets pass the two tests."""
    return [device for device in extracted.devices if "anode" in ROLES[device.model]
            and anode(net[device.node("anode")]) and cathode(net[device.node("cathode")])]


def _inner(groups, role, net, what):
    found = {net[device.node(role)] for device in groups}
    if len(found) != 1:
        raise WiringError(f"the {what} lie on {len(found)} nets: {sorted(found)}")
    return found.pop()


def path_groups(extracted):
    """{path: [(net, first nodes, second nodes)]} of PS and ND, the groups found by model and net."""
    net = nets_of(extracted)
    ports = set(extracted.ports)
    front_p = _diodes(extracted, net, lambda n: n == "PAD", lambda n: n not in ports)
    front_n = _diodes(extracted, net, lambda n: n not in ports, lambda n: n == "PAD")
    if not front_p or not front_n:
        raise WiringError(f"{extracted.path}: no pad diode from PAD to an inner net on the P or N side")
    x = _inner(front_p, "cathode", net, "P-side pad diode cathodes")
    y = _inner(front_n, "anode", net, "N-side pad diode anodes")
    back_p = _diodes(extracted, net, lambda n: n == x, lambda n: n == "VDD")
    back_n = _diodes(extracted, net, lambda n: n == "VSS", lambda n: n == y)
    if not back_p or not back_n:
        raise WiringError(f"{extracted.path}: no backing diode from X to VDD or from VSS to Y")

    def nodes(group, role):
        return [device.node(role) for device in group]

    return {
        "ps": [("PAD", ["PAD"], nodes(front_p, "anode")),
               ("X",   nodes(front_p, "cathode"), nodes(back_p, "anode")),
               ("VDD", nodes(back_p, "cathode"), ["VDD"])],
        "nd": [("VSS", ["VSS"], nodes(back_n, "anode")),
               ("Y",   nodes(back_n, "cathode"), nodes(front_n, "anode")),
               ("PAD", nodes(front_n, "cathode"), ["PAD"])],
    }


def path_resistance(extracted):
    """{path: {net: ohms}} of the wiring on the PS and ND paths."""
    return {path: {name: group_resistance(extracted.resistors, first, second)
                   for name, first, second in legs}
            for path, legs in path_groups(extracted).items()}


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def ratio(rise, resistance, current):
    if not all(math.isfinite(value) for value in (rise, resistance, current)):
        raise ValueError(f"rise, resistance and current must be finite: {rise}, {resistance}, {current}")
    if resistance <= 0 or current <= 0:
        raise ValueError(f"resistance {resistance} Ohm and current {current} A must be positive")
    return rise / (resistance * current)


def agrees(rise, resistance, current, tolerance=AGREEMENT):
    """True when the peak rise is R times the peak current within the tolerance."""
    try:
        return abs(ratio(rise, resistance, current) - 1.0) <= tolerance
    except ValueError:
        return False


# -----------------------------------------------------------------------------
# Netlist copies
# -----------------------------------------------------------------------------

def strap_ohms():
    """Source plus drain strap resistance of MESD by hand."""
    return hand.strap_resistance(clamp.array(pad.MESD_FINGERS))


def _statements(text):
    """Raw lines grouped into statements, continuation lines with their first line."""
    statements = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and statements and not statements[-1][0].lstrip().startswith("*"):
            statements[-1].append(line)
        else:
            statements.append([line])
    return statements


def _words(statement):
    return " ".join([statement[0]] + [line.lstrip()[1:] for line in statement[1:]]).split()


def _is_mesd(words):
    if len(words) < 6 or words[0][0].upper() != "X" or words[5] != clamp.DEVICE:
        return False
    params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    try:
        width = spice.number(params.get("w", "0"), words[0]) * 1e6
        fingers = spice.number(params.get("ng", "0"), words[0])
    except spice.NumberError:
        return False
    return math.isclose(width, pad.MESD_FINGERS * clamp.FINGER_W) and fingers == pad.MESD_FINGERS


def copy(schematic, out, extracted=None):
    """The chosen io_guard with MESD's straps, and pad_guard from the extracted text if given."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise FileNotFoundError(f"schematic missing: {schematic}")
    half = strap_ohms() / 2
    lines = [f"* {schematic.name} with MESD's strap resistance "
             f"({2 * half:.6g} Ohm, half in the drain and half in the source)"
             + (f" and pad_guard from {extracted.path.name}" if extracted else "")
             + ", written by python -m agave_guard.analysis.pad_wiring"]
    subckt, found_cell, mesd = None, False, 0
    for statement in _statements(schematic.read_text()):
        words = _words(statement)
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            subckt = words[1]
            found_cell |= subckt == CELL
        if subckt == CELL and extracted:
            if keyword == ".ends":
                lines += extracted.text.splitlines()
                subckt = None
            continue
        if keyword == ".ends":
            subckt = None
        if subckt in CLAMPS and _is_mesd(words):
            drain, gate, source, body = words[1:5]
            mesd += 1
            lines += [f"* {words[0]} with its strap resistance split half in the drain and half in the source",
                      " ".join([words[0], "MESD_drain", gate, "MESD_source", body, *words[5:]]),
                      f"RMESD_drain  {drain} MESD_drain  {half:.6g}",
                      f"RMESD_source MESD_source {source} {half:.6g}"]
            continue
        lines += statement
    if not found_cell or mesd != 1:
        raise ValueError(f"{schematic}: expected subcircuit {CELL} and one {clamp.DEVICE} of "
                         f"{pad.MESD_FINGERS * clamp.FINGER_W:g} um in {' or '.join(CLAMPS)}; found {mesd}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def scaled(path, factor, out):
    """A copy of an extracted netlist with every wiring resistor scaled by factor."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() == "R":
            value = spice.number(words[3], words[0]) * factor
            line = " ".join([*words[:3], f"{value:.6g}", *words[4:]])
        lines.append(line)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def cut_window(text, bench):
    """The deck with its one transient line cut to STOP, its uic kept."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise ValueError(f"{bench}: no single transient line to cut at {STOP}")
    return TRAN.sub(lambda match: f"tran 20p {STOP}{match.group(1) or ''}", text)


def run(netlist, bench, corner, folder):
    """Figures of one pad bench on a netlist copy at one corner, in its own folder."""
    title, _, rest = clamp_bound.deck(bench, corner, netlist, False).partition("\n")
    rest = cut_window(rest, bench)
    if DUT not in rest:
        raise ValueError(f"{bench}: no line {DUT.strip()!r} to put the rail capacitor before")
    if "Crail " not in rest:
        rest = rest.replace(DUT, f"Crail       vdd      vss    {RAIL_CAP}\n{DUT}", 1)
    text = f"{title}\n.option seed={SEED}\n{rest}"
    folder = Path(folder) / bench / corner.name
    output = spice.run(text, folder, f"{bench}.sp")
    (folder / f"{bench}.log").write_text(output)
    return read_figures(output, pad_benches.FIGURES[bench])


def run_all(jobs, runs):
    """Figures and failures by key of (key, netlist, bench, corner, folder) runs, jobs at a time."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run, *args) for key, *args in runs}
    results, failures = {}, {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except (ValueError, FileNotFoundError, kit.KitError, spice.SpiceError, FigureError) as error:
            failures[key] = " ".join(str(error).split())[:300]
    return results, failures


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def worst_peaks(figures, corners):
    """One line a mode: its worst pad peak over the corners that ran, and the ones that did not."""
    lines = []
    for bench in MODES:
        ran = [(figures[("extracted", bench, name)]["v_pad_peak_v"], name) for name in corners
               if ("extracted", bench, name) in figures]
        failed = [name for name in corners if ("extracted", bench, name) not in figures]
        note = f"; {', '.join(failed)} failed" if failed else ""
        tag = bench.split("_")[1]
        if ran:
            volts, where = max(ran)
            lines.append(f"v_pad_peak_{tag}_v = {volts:.6g}   # {where}{note}")
        else:
            lines.append(f"v_pad_peak_{tag}_v = none   # every corner failed")
    return lines


def budget(path, bench, legs, strap, figures):
    """Rows and the verdict of one path at the check corner."""
    wiring = sum(legs.values())
    rows = [(f"r_{net.lower()}_{path}_ohm", ohms) for net, ohms in legs.items()]
    rows += [(f"r_wiring_{path}_ohm", wiring), (f"r_path_{path}_ohm", wiring + strap)]
    keys = [(version, bench, CORNER) for version in ("schematic", "extracted")]
    if not all(key in figures for key in keys):
        return rows, False
    schematic, extracted = (figures[key]["v_pad_peak_v"] for key in keys)
    current = figures[keys[1]]["i_pad_peak_a"]
    rise = extracted - schematic
    rows = [(f"v_pad_peak_{path}_schematic_v", schematic),
            (f"v_pad_peak_{path}_extracted_v", extracted),
            (f"v_rise_{path}_v", rise)] + rows
    rows += [(f"i_pad_peak_{path}_a", current), (f"v_rise_hand_{path}_v", wiring * current)]
    if wiring > 0 and current > 0:
        rows.append((f"rise_ratio_{path}", ratio(rise, wiring, current)))
    return rows, agrees(rise, wiring, current)


def study(folder, extracted_path, jobs=JOBS):
    """Peak lines, rows, words, the PS verdict and the failed runs of the wiring budget."""
    folder = Path(folder)
    extracted = read_extracted(extracted_path)
    corners = pad_benches.corners(clamp_bound.LIMITS)
    if CORNER not in corners:
        raise ValueError(f"{clamp_bound.LIMITS} holds no corner {CORNER}")

    # the wiring carries the kit's coefficient, so the rise is held against its value at the corner
    hot = kit.wiring_coefficients().factor(corners[CORNER].temp)
    legs = {path: {net: ohms * hot for net, ohms in found.items()}
            for path, found in path_resistance(extracted).items()}
    with_wiring = copy(CHOSEN, folder / "io_guard_extracted.spice", extracted)
    schematic = copy(CHOSEN, folder / "io_guard_schematic.spice")

    # every mode and corner on the extracted copy, PS and ND on the schematic copy
    runs = [(("extracted", bench, name), with_wiring, bench, corner, folder / "extracted")
            for bench in MODES for name, corner in corners.items()]
    runs += [(("schematic", bench, CORNER), schematic, bench, corners[CORNER], folder / "schematic")
             for bench in PATHS.values()]

    # PS and ND with the chosen trigger in place of the gate at the drain, for the record
    triggered = {"schematic": copy(TRIGGERED, folder / "io_guard_trigger_schematic.spice"),
                 "extracted": copy(TRIGGERED, folder / "io_guard_trigger_extracted.spice", extracted)}
    runs += [((f"trigger_{name}", bench, CORNER), netlist, bench, corners[CORNER], folder / f"trigger_{name}")
             for name, netlist in triggered.items() for bench in PATHS.values()]
    figures, failures = run_all(jobs, runs)

    # rise against the wiring at the check corner
    strap = strap_ohms()
    rows, words, passed = [("r_strap_mesd_ohm", strap)], [], True
    for path, bench in PATHS.items():
        found, good = budget(path, bench, legs[path], strap, figures)
        rows += found
        reason = "no run" if not any(name.startswith("v_rise") for name, _ in found) else (
            f"rise within {AGREEMENT:.0%} of r_wiring times i_pad_peak at {CORNER}")
        words.append(f"check_{path} = {'pass' if good else 'fail'}   # {reason}"
                     + ("" if path == "ps" else ", printed only"))
        passed &= good or path != "ps"

    for name in triggered:
        for path, bench in PATHS.items():
            key = (f"trigger_{name}", bench, CORNER)
            if key in figures:
                rows.append((f"v_pad_peak_{path}_{TRIGGER}_{name}_v", figures[key]["v_pad_peak_v"]))
    words.append(f"the {TRIGGER} rows are io_guard with the chosen trigger in place of MESD's gate at its "
                 f"drain, at {CORNER}, for the record; no check is made on them")

    # the strap is in both copies, so it drops out of the rise
    words.append(f"MESD's strap resistance is split half in the drain and half in the source "
                 f"({strap / 2:.6g} Ohm each) in both copies, and r_path adds it to r_wiring")
    failed = [f"{'/'.join(key)}: {message}" for key, message in failures.items()]
    return worst_peaks(figures, corners), rows, words, passed, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted pad_guard wiring against the pad peak rise")
    parser.add_argument("--folder", default="build/study/wiring")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    try:
        peaks, rows, words, passed, failed = study(args.folder, args.extracted, args.jobs)
    except (ValueError, FileNotFoundError, kit.KitError, spice.SpiceError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_table([], peaks)
    spice.print_table(rows, words)
    for line in failed:
        print(f"error: run failed: {line}", file=sys.stderr)
    return 0 if passed and not failed else 1


if __name__ == "__main__":
    sys.exit(main())

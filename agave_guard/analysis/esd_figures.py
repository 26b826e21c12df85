# =============================================================================
# esd_figures.py : ESD array bench figures against the kit's cards
# =============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agave_guard import kit, spice
from agave_guard.circuits import netlist
from agave_guard.sizing import primitives
from agave_guard.sizing.esd_cards import forward_voltage, junction_capacitance
from agave_guard.spice import FigureError, error_pct, read_figures, read_log, run_log

# terminal order of the kit's ESD subcircuits, and the two that carry the forward current
TERMINALS  = ("VDD", "PAD", "VSS")
HBM_ROLES  = {"diodevdd": ("PAD", "VDD"), "diodevss": ("VSS", "PAD")}


# -----------------------------------------------------------------------------
# Simulated netlist
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parasitics:
    """What a simulated cell netlist adds to its devices."""

    ports:     tuple
    devices:   tuple    # (model, nets in VDD PAD VSS order)
    resistors: tuple    # (node, node, ohms)
    capacitors: tuple   # (node, node, farads)


def cell_parasitics(text, cell, source="cells.spice"):
    """Devices, resistors and capacitors of one subcircuit in a netlist text."""
    ports = None
    devices, resistors, capacitors = [], [], []
    inside = False
    for number, line in netlist.logical_lines(text, source):
        where = f"{source}:{number}"
        words = netlist.tokens(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] == cell:
                ports = tuple(words[2:])
                inside = True
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        positional = [word for word in words if "=" not in word]
        kind = keyword[0]
        if kind == "x":
            model = positional[-1]
            if model.lower().startswith(("diodevdd", "diodevss")):
                if len(positional) != 5:
                    raise FigureError(f"{where}: {model} takes three nets")
                devices.append((model.lower(), tuple(positional[1:4])))
            else:
                raise FigureError(f"{where}: unexpected subcircuit {model!r} in {cell}")
        elif kind in "rc":
            if len(positional) < 4:
                raise FigureError(f"{where}: element without two nodes and a value")
            try:
                amount = netlist.value(positional[3], where)
            except netlist.NetlistError as error:
                raise FigureError(str(error)) from None
            if amount < 0:
                raise FigureError(f"{where}: negative {kind.upper()} value")
            (resistors if kind == "r" else capacitors).append((positional[1], positional[2], amount))
        else:
            raise FigureError(f"{where}: unparsed line {line!r} in {cell}")
    if ports is None:
        raise FigureError(f"{source}: no .subckt {cell}")
    if not inside:
        raise FigureError(f"{source}: .subckt {cell} not closed")
    if not devices:
        raise FigureError(f"{source}: {cell} holds no ESD device")
    return Parasitics(ports, tuple(devices), tuple(resistors), tuple(capacitors))


def _resistive_groups(parasitics):
    """Each node's group of nodes joined by resistors."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in parasitics.resistors:
        parent[find(a)] = find(b)
    return find


def metal_capacitance(parasitics, port):
    """Capacitance from a port's resistively joined nodes to every other node, in farads."""
    find = _resistive_groups(parasitics)
    if port not in parasitics.ports:
        raise FigureError(f"{port} is not a port of the cell")
    group = find(port)
    total = 0.0
    for a, b, farads in parasitics.capacitors:
        if (find(a) == group) != (find(b) == group):
            total += farads
    return total


def path_resistance(parasitics, port, terminals):
    """Resistance from a port to a set of device terminals joined together, in ohms."""
    if port in terminals:
        return 0.0
    find = _resistive_groups(parasitics)
    group = find(port)
    stray = sorted(node for node in terminals if find(node) != group)
    if stray:
        raise FigureError(f"{port} does not reach device terminals {', '.join(stray)} through resistors")
    resistors = [item for item in parasitics.resistors if find(item[0]) == group]
    nodes = sorted({port, *terminals, *(n for a, b, _ in resistors for n in (a, b))})
    index = {node: i for i, node in enumerate(nodes)}
    size = len(nodes)
    conductance = np.zeros((size, size))
    for a, b, ohms in resistors:
        if ohms <= 0:
            raise FigureError(f"resistor {a}-{b} of {ohms} ohm")
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms

    # terminals held at 0 V, 1 A into the port
    free = [index[n] for n in nodes if n not in terminals]
    reduced = conductance[np.ix_(free, free)]
    current = np.zeros(len(free))
    current[free.index(index[port])] = 1.0
    try:
        voltage = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise FigureError(f"{port} does not reach its device terminals through resistors") from None
    ohms = voltage[free.index(index[port])]
    if not math.isfinite(ohms) or ohms < 0:
        raise FigureError(f"{port}: path resistance {ohms} is not a resistance")
    return float(ohms)


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def hand_figures(cell, parasitics):
    """(capacitance in F, forward voltage in V, strap resistance in ohm) of one array by hand."""
    array = primitives.ESD_ARRAYS[cell]
    kind = "diodevdd" if array.device.startswith("diodevdd") else "diodevss"
    if len(parasitics.devices) != array.count or any(model != array.device for model, _ in parasitics.devices):
        raise FigureError(f"{cell}: netlist holds {len(parasitics.devices)} devices, not {array.count} {array.device}")

    pad = array.net("PAD")
    capacitance = junction_capacitance(array.device, array.count) + metal_capacitance(parasitics, pad)

    strap = 0.0
    for role in HBM_ROLES[kind]:
        position = TERMINALS.index(role)
        terminals = {nets[position] for _, nets in parasitics.devices}
        strap += path_resistance(parasitics, array.net(role), terminals)
    voltage = forward_voltage(array.device, array.current_a, array.count) + array.current_a * strap
    return capacitance, voltage, strap


def esd_rows(text, cells_text):
    names = []
    for cell in primitives.ESD_ARRAYS:
        names += [f"c_{cell}_ff", f"v_fwd_{cell}_v"]
    measured = read_figures(text, names)
    rows = []
    for cell in primitives.ESD_ARRAYS:
        parasitics = cell_parasitics(cells_text, cell)
        capacitance, voltage, strap = hand_figures(cell, parasitics)
        rows.append((f"c_hand_{cell}_ff", 1e15 * capacitance))
        rows.append((f"cap_err_pct_{cell}", error_pct(measured[f"c_{cell}_ff"], 1e15 * capacitance)))
        rows.append((f"r_strap_{cell}_ohm", strap))
        rows.append((f"v_hand_{cell}_v", voltage))
        rows.append((f"vf_err_pct_{cell}", error_pct(measured[f"v_fwd_{cell}_v"], voltage)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="print ESD array figures against hand values")
    parser.add_argument("--log", help="run log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--cells", help="simulated cells (default: cells.spice beside the run log)")
    args = parser.parse_args(argv)

    log = run_log(parser, args.log)
    cells = Path(args.cells) if args.cells else log.parent / "cells.spice"
    try:
        rows = esd_rows(read_log(log), read_log(cells))
    except (FigureError, ValueError, KeyError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())

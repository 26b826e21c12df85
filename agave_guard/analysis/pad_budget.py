# =============================================================================
# pad_budget.py : pad cell budget report, trade and area
# =============================================================================

import argparse
import math
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from agave_guard import kit, spice
from agave_guard.analysis import esd_figures
from agave_guard.sizing import clamp, hand, io_levers, primitives
from agave_guard.sizing.pad import (
    BACK_COUNTS, CHOSEN, CHOSEN_BACK, FRONTS, LEAK_SHARE, MESD_FINGERS, METAL_CELL, R_TARGET, STRIP_L, STRIP_W,
    VERSIONS, WIRING_V, Choice, choose, clamp_bound, esd_version, limits, mesd_fingers, route_ff, strip_version,
    with_back,
)
from agave_guard.sizing.pad_runs import (
    FREQUENCIES, capacitance, drops, mesd_leakage, mode_drops, temp_tag, worst_point,
)

ROOT      = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extract"
GDS       = ROOT / "build" / "gds"


# -----------------------------------------------------------------------------
# Front metal from the gallery cells
# -----------------------------------------------------------------------------

def cell_metal_ff(cell_name, folder=EXTRACTED):
    """Metal on PAD of one gallery ESD cell, read from its own extraction."""
    path = Path(folder) / f"{cell_name}.spice"
    if not path.is_file():
        raise ValueError(f"{path} is missing; run make extract")
    parasitics = esd_figures.cell_parasitics(path.read_text(), cell_name, source=path.name)
    return esd_figures.metal_capacitance(parasitics, "PAD") * 1e15


def front_metal_ff(cell, folder=EXTRACTED):
    """{device: fF} of the PAD metal of each front device of an ESD-diode cell."""
    metal = {}
    for group in cell.front():
        if group.device not in METAL_CELL:
            raise ValueError(f"{group.device} has no gallery cell to read its PAD metal from")
        metal[group.device] = metal.get(group.device, 0.0) + group.count * cell_metal_ff(
            METAL_CELL[group.device], folder)
    return metal


# -----------------------------------------------------------------------------
# Area estimate
# -----------------------------------------------------------------------------

def _bbox_um2(cell, folder=GDS):
    path = Path(folder) / f"{cell}.gds"
    if not path.is_file():
        raise ValueError(f"{path} is missing; run make gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout.top_cell().dbbox().area()


def area_rates(folder=GDS):
    """um2 per backing diode (a row of eight), per front cell, and per um of MESD."""
    array = primitives.ESD_ARRAYS["esd_vss4_x8"]
    mesd = primitives.MOS_ARRAYS["hvn_f40w50"]
    return {
        "back":  _bbox_um2("esd_vss4_x8", folder) / array.count,
        "front": {device: _bbox_um2(cell, folder) for device, cell in METAL_CELL.items()},
        "mesd":  _bbox_um2("hvn_f40w50", folder) / mesd.total_w,
    }


# -----------------------------------------------------------------------------
# Trade over the backing count
# -----------------------------------------------------------------------------

def trade(cell, lim, folder, back_counts=BACK_COUNTS):
    """Clamp bound, MESD width, its leakage and the area at each backing count."""
    rail_corners, _ = clamp.locked()
    slow = [c for c in rail_corners if c.process == "ss"]
    leak_corner = max(((c[0], c[1], c[2]) for c in lim.corners if c[1] == "ff"), key=lambda c: c[2])
    temps_of = {c.name: c.temp for c in slow}
    table = clamp.simulate(Path(folder) / "mesd", slow)
    leakage = mesd_leakage(sorted(next(iter(table.values()))), leak_corner, max(c[3] for c in lim.corners),
                           folder)
    rates = area_rates()
    fronts = sum(rates["front"][group.device] * group.count for group in cell.front())

    choices, details = [], {}
    for count in back_counts:
        candidate = with_back(cell, count)
        by_temp = drops(candidate, sorted(set(temps_of.values())), folder)
        bounds = {t: clamp_bound(mode_drops(d), lim.pad_peak_v) for t, d in by_temp.items()}
        try:
            fingers = mesd_fingers(table, bounds, temps_of)
        except ValueError:
            continue
        area = fronts + 2 * count * rates["back"] + fingers * clamp.FINGER_W * rates["mesd"]
        choices.append(Choice(count, bounds, fingers, leakage[fingers], area))
        details[count] = by_temp
    return choices, details, table, leak_corner


def capacitance_budget(cell, lim, folder):
    """Worst junction point over the corners, plus the front cells' metal and the route."""
    sweeps = {corner[0]: capacitance(cell, corner, folder) for corner in lim.corners}
    worst = {tag: worst_point({name: s[tag] for name, s in sweeps.items()}) for tag in FREQUENCIES}
    metal = front_metal_ff(cell)
    route = route_ff()
    total = worst["1mhz"][2] + sum(metal.values()) + route
    return worst, metal, route, total, sweeps


def metal_capacitance(cell, lim, folder):
    """Worst 1 MHz point over the corners with the gallery cells' extracted netlists in front."""
    sweeps = {corner[0]: capacitance(cell, corner, folder, metal=True)["1mhz"] for corner in lim.corners}
    return worst_point(sweeps)


def fronts(lim, folder, back=CHOSEN_BACK):
    """Capacitance budget and clamp bound of each front at one backing count."""
    temps = sorted({c[2] for c in lim.corners if c[1] == "ss"})
    rows = []
    for name, (p_front, n_front) in FRONTS.items():
        cell = esd_version(name, p_front, n_front, back, name)
        worst, metal, route, total, _ = capacitance_budget(cell, lim, folder)
        bounds = {t: clamp_bound(mode_drops(d), lim.pad_peak_v) for t, d in drops(cell, temps, folder).items()}
        rows.append((name, worst["1mhz"][2], sum(metal.values()) + route, total, min(bounds.values())))
    return rows


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(cell, lim, folder):
    choices, details, table, leak_corner = trade(cell, lim, folder)
    chosen = choose(choices, LEAK_SHARE * lim.clamp_leak_ua)
    worst, metal, route, total, _ = capacitance_budget(cell, lim, folder)
    drops_at = details[chosen.back]

    rows = [("i_hbm_a", clamp.peak_current()), ("wiring_v", WIRING_V)]
    for t, group in sorted(drops_at.items()):
        for label, volts in group.items():
            rows.append((f"v_{label.lower()}_{temp_tag(t)}_v", volts))
        for mode, volts in mode_drops(group).items():
            rows.append((f"v_{mode}_diodes_{temp_tag(t)}_v", volts))
        rows.append((f"clamp_bound_{temp_tag(t)}_v", chosen.bounds[t]))
    rows += [
        ("back_count", chosen.back),
        ("mesd_fingers", chosen.fingers),
        ("mesd_width_um", chosen.fingers * clamp.FINGER_W),
        ("mesd_leak_ua", chosen.leak_ua),
        ("area_estimate_um2", chosen.area_um2),
        ("r_p_ohm", cell.r_p.ohms),
        ("r_n_ohm", cell.r_n.ohms),
    ]
    for corner, volts in table.items():
        n = chosen.fingers
        rows.append((f"v_mesd_{corner}_v", clamp.with_straps(n, volts[n])))
    rows += [
        ("c_junction_1mhz_ff", worst["1mhz"][2]),
        ("c_junction_1mhz_bias_v", worst["1mhz"][1]),
        ("c_junction_1g_ff", worst["1g"][2]),
        ("c_metal_ff", sum(metal.values())),
        ("c_route_ff", route),
        ("c_budget_ff", total),
        ("c_margin_ff", lim.cap_ff - total),
        ("c_with_cells_ff", metal_capacitance(cell, lim, folder)[2]),
    ]

    words = [f"version {cell.name}: {cell.about}",
             f"capacitance worst at {worst['1mhz'][0]}, pad {worst['1mhz'][1]:g} V (1 MHz); "
             f"{worst['1g'][0]}, pad {worst['1g'][1]:g} V (1 GHz)",
             "front metal from the gallery cells' own extraction: "
             + ", ".join(f"{device} {ff:.2f} fF" for device, ff in metal.items()),
             f"MESD leakage at {leak_corner[0]}, kept under {LEAK_SHARE * lim.clamp_leak_ua:g} uA",
             "trade over the backing count (count, bound at each temperature, MESD um, leakage uA, area um2):"]
    for c in choices:
        bounds = " ".join(f"{b:.3f}@{t:g}C" for t, b in sorted(c.bounds.items()))
        words.append(f"  {c.back:2d}  {bounds}  {c.fingers * clamp.FINGER_W:6.0f}  {c.leak_ua:.3f}  "
                     f"{c.area_um2:8.0f}")
    words.append(f"fronts with {chosen.back} behind (name, junction 1 MHz fF, metal and route fF, budget fF, "
                 "lowest clamp bound V):")
    for name, junction, metal_ff, budget, bound in fronts(lim, folder, chosen.back):
        words.append(f"  {name:13s} {junction:7.1f} {metal_ff:7.1f} {budget:7.1f}  {bound:6.3f}")
    return rows, words, chosen


# -----------------------------------------------------------------------------
# Antenna strips inside the capacitance row
# -----------------------------------------------------------------------------

def strip_budget(lim, folder, length):
    """Worst 1 MHz junction over the corners plus the front strips' Metal1 by hand, in fF."""
    cell = strip_version("strips_trial", STRIP_W, length, 1, R_TARGET, "trial")
    sweeps = {corner[0]: capacitance(cell, corner, folder)["1mhz"] for corner in lim.corners}
    junction = worst_point(sweeps)[2]
    metal = sum(hand.strip_capacitance(g.device, g.w, g.l, g.count) - hand.junction_capacitance(
        g.device, g.w, g.l, g.count) for g in cell.front()) * 1e15
    return junction + metal


def strip_length(lim, folder, trial=100.0):
    """Longest minimum-width strip (whole um) whose front holds the capacitance row."""
    scale = strip_budget(lim, folder, trial) / trial
    length = math.floor(lim.cap_ff / scale)
    while strip_budget(lim, folder, length) > lim.cap_ff:
        length -= 1
    return length, strip_budget(lim, folder, length)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def _run(args, folder):
    lim = limits()
    if args.version == "strips_300f":
        length, budget = strip_length(lim, folder)
        rows = [("strip_length_um", length), ("strip_budget_ff", budget)]
        if length != STRIP_L:
            raise ValueError(f"the longest strip inside the row is {length:g} um, the version holds {STRIP_L:g}")
        return rows, []
    cell = VERSIONS[args.version]
    if any(group.strip for group in cell.front()):
        raise ValueError(f"{args.version} has no clamp bound: its strips take the pad peak alone")
    rows, words, chosen = report(cell, lim, folder)
    if args.version == CHOSEN:
        # the schematic trade started the design; the laid-out attempts set the sizes
        laid = io_levers.choose(io_levers.read_table(), lim)
        if (laid.back, laid.fingers) != (cell.d_n1.count, MESD_FINGERS):
            raise ValueError(f"the laid-out attempts choose {laid.back} backing diodes and {laid.fingers} MESD "
                             f"fingers, the version holds {cell.d_n1.count} and {MESD_FINGERS}")
        rows += [("schematic_trade_back", chosen.back), ("schematic_trade_fingers", chosen.fingers)]
        words.append(f"the schematic trade chose {chosen.back} backing diodes and {chosen.fingers} fingers; "
                     f"the extracted attempts chose {laid.name} (agave_guard/sizing/io_levers.py)")
    return rows, words


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the pad cell and the clamp bound")
    parser.add_argument("--version", default=CHOSEN, choices=sorted(VERSIONS))
    parser.add_argument("--folder", help="run folder (default: a temporary one)")
    args = parser.parse_args(argv)

    try:
        if args.folder:
            rows, words = _run(args, args.folder)
        else:
            with tempfile.TemporaryDirectory() as folder:
                rows, words = _run(args, folder)
    except (ValueError, kit.KitError, spice.SpiceError, spice.FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_table(rows, words)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# clamp_bound.py : PS and ND with MESD's gate held under its drain
# =============================================================================

import argparse
import sys
from collections import Counter
from pathlib import Path

from agave_guard import kit, spice
from agave_guard.analysis import pad_benches
from agave_guard.sizing import esd_cards
from agave_guard.spice import FigureError, read_figures

ROOT     = Path(__file__).resolve().parents[2]
LIMITS   = ROOT / "signoff" / "io_guard.limits.toml"
INCLUDES = ("benches/lib/idiodevss.lib",)
OPTIONS  = ".option gmin=1e-13"      # as signoff/io_guard.toml, for the isolbox junctions
DRIVES   = {"gate0": "io_guard_esd", "gate1": "io_guard_esd_gate1", "gate2": "io_guard_esd_gate2"}
MODES    = ("hbm_ps", "hbm_nd")

# gate drop at the pad's peak; the drain is VDD and the gate net GATE
GATE_LINES = """let pad_magnitude = abs(v(pad) - v({rail}))
let at_peak = pad_magnitude ge v_pad_peak_v
let t_pad_peak = vecmax(time * at_peak)
let gate_drop = v(vdd) - v(xdut.gate)
meas tran v_gate_drop_v find gate_drop at = t_pad_peak
print v_gate_drop_v"""
RAILS = {"hbm_ps": "vss", "hbm_nd": "vdd"}


# -----------------------------------------------------------------------------
# Hand figure
# -----------------------------------------------------------------------------

def group_voltage(devices, current, tolerance=1e-9):
    """Forward voltage of parallel ESD devices sharing a current, by the card of each.

    Devices of one model share their part equally, so the search runs over
    the models, not over the devices, and seven backing diodes cost one.
    """
    if not devices or current <= 0:
        raise ValueError("a group needs devices and a positive current")
    counts = Counter(devices)
    models = sorted(counts)
    first = models[0]
    if len(models) == 1:
        return esd_cards.forward_voltage(first, current / counts[first])
    rest = [model for model in devices if model != first]
    low, high = 0.0, 1.0
    while high - low > tolerance:
        share = (low + high) / 2
        left = esd_cards.forward_voltage(first, share * current / counts[first])
        right = group_voltage(rest, (1 - share) * current, tolerance)
        low, high = (share, high) if left < right else (low, share)
    return esd_cards.forward_voltage(first, low * current / counts[first])


def pd_hand(cell, current):
    """PD pad voltage by hand: the P-side front and backing groups at one current."""
    front = [group.model for group in cell.d_p1 for _ in range(group.count)]
    back = [cell.d_n1.model] * cell.d_n1.count
    return group_voltage(front, current) + group_voltage(back, current)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def deck(bench, corner, netlist, probe_gate):
    text = pad_benches.deck_text(bench, corner, netlist, INCLUDES)
    head, _, tail = text.partition("\n")
    text = f"{head}\n{OPTIONS}\n{tail}"
    if probe_gate:
        text = text.replace(".endc", GATE_LINES.format(rail=RAILS[bench]) + "\n.endc", 1)
    return text


def run(drive, bench, corner, folder):
    netlist = ROOT / "cells" / f"{DRIVES[drive]}.spice"
    probe_gate = drive != "gate0"
    output = spice.run(deck(bench, corner, netlist, probe_gate), Path(folder) / drive / bench, f"{bench}.sp")
    names = ["v_pad_peak_v", "v_rail_peak_v"] + (["v_gate_drop_v"] if probe_gate else [])
    figures = read_figures(output, names)
    figures.setdefault("v_gate_drop_v", 0.0)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="PS and ND of the chosen cell with MESD's gate under its drain")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--folder", default="build/clamp_bound")
    args = parser.parse_args(argv)
    try:
        corner = pad_benches.corners(LIMITS)[args.corner]
        for drive in DRIVES:
            for bench in MODES:
                figures = run(drive, bench, corner, args.folder)
                tag = f"{bench.split('_')[1]}_{drive}"
                for name in ("v_pad_peak_v", "v_rail_peak_v", "v_gate_drop_v"):
                    print(f"{name.replace('_v', '', 1)}_{tag}_v = {figures[name]:.6g}")
    except (ValueError, KeyError, FileNotFoundError, kit.KitError, spice.SpiceError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

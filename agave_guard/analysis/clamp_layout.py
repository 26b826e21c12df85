# =============================================================================
# clamp_layout.py : rail clamp straps from its own extraction
# =============================================================================

import argparse
import sys
from pathlib import Path

from agave_guard.extract import ExtractionError, netlist as own_netlist, resistance
from agave_guard.sizing import clamp, hand, primitives, rc_triggers

ROOT      = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extract" / "rail_clamp.spice"
TOLERANCE = 0.20        # own strap figure against the hand figure
RAILS     = ("VDD", "VSS")
GATE      = "gate"


def mesd_fingers(elements, nets_of):
    """Channel-end nodes of MESD's fingers: nMOS gated by the clamp's gate net, drain and source on the rails."""
    fingers = {net: [] for net in RAILS}
    for name, nodes, model, params in elements.instances:
        if model != clamp.DEVICE:
            continue
        if len(nodes) != 4:
            raise ExtractionError(f"{name} has {len(nodes)} nodes, not d g s b")
        drain, gate, source, _ = nodes
        ends = {nets_of.get(drain, drain): drain, nets_of.get(source, source): source}
        if nets_of.get(gate, gate) != GATE or set(ends) != set(RAILS):
            continue
        for net in RAILS:
            fingers[net].append(ends[net])
    return fingers


def strap_figures(path=EXTRACTED):
    """Power-equivalent resistance of MESD's drain and source straps to the ports, and its finger count."""
    elements = own_netlist.read_elements(path)
    nets_of = own_netlist.node_nets(elements, path)
    fingers = mesd_fingers(elements, nets_of)
    count = len(fingers["VDD"])
    if count == 0:
        raise ExtractionError(f"{path} holds no MESD finger between the rails gated by {GATE}")
    figures = {}
    for net in RAILS:
        network = [(a, b, ohms) for a, b, ohms in elements.resistors if nets_of.get(a, a) == net]
        figures[net] = resistance.equal_share(network, fingers[net], net)
    return figures, count


def hand_figure():
    size = rc_triggers.mesd()
    array = primitives.MosArray(clamp.DEVICE, size.ng, size.w / size.ng, size.l, clamp.peak_current())
    return hand.strap_resistance(array), size.ng


def check(own_ohms, hand_ohms, tolerance=TOLERANCE):
    """The own figure's error against the hand figure; outside the tolerance raises."""
    if not hand_ohms > 0 or not own_ohms >= 0:
        raise ValueError(f"strap figures {own_ohms} and {hand_ohms} ohm cannot be compared")
    error = own_ohms / hand_ohms - 1
    if abs(error) > tolerance:
        raise ValueError(f"MESD straps read {own_ohms * 1e3:.1f} mOhm, {error:+.1%} off the hand "
                         f"{hand_ohms * 1e3:.1f} mOhm (tolerance {tolerance:.0%})")
    return error


def main(argv=None):
    parser = argparse.ArgumentParser(description="MESD strap resistance of the extracted rail clamp")
    parser.add_argument("--netlist", default=str(EXTRACTED))
    args = parser.parse_args(argv)
    figures, count = strap_figures(args.netlist)
    hand_ohms, hand_count = hand_figure()
    if count != hand_count:
        raise ExtractionError(f"the netlist holds {count} MESD fingers, sizing {hand_count}")
    own = sum(figures.values())
    error = check(own, hand_ohms)
    rows = [("mesd_fingers", count),
            ("mesd_drain_strap_mohm", figures["VDD"] * 1e3),
            ("mesd_source_strap_mohm", figures["VSS"] * 1e3),
            ("mesd_strap_mohm", own * 1e3),
            ("mesd_strap_hand_mohm", hand_ohms * 1e3),
            ("mesd_strap_error_pct", error * 100),
            ("mesd_strap_drop_v", own * clamp.peak_current())]
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

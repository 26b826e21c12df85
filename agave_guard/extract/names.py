# =============================================================================
# names.py : schematic names for the unlabelled nets of a layout
# =============================================================================

from collections import Counter
from dataclasses import dataclass

from agave_guard.extract import ExtractionError, devices

UNLABELLED = ""       # stands for an unlabelled net in a signature
END        = 0        # position of either resistor end in a signature
CHANNEL    = 0        # position of a MOS drain or source in a signature

MOS_DRAIN, MOS_GATE, MOS_SOURCE, MOS_BULK = range(4)    # kit order d g s b


@dataclass
class Instance:
    """One device of a schematic: its model and nets in the kit's terminal order."""

    name: str
    model: str
    nets: list
    count: int = 1


# -----------------------------------------------------------------------------
# Signatures
# -----------------------------------------------------------------------------

def _signatures(instances, labelled):
    """Net -> Counter of (model, terminal position, labelled nets on the other terminals).

    Both resistor ends take one position, so a resistor drawn either way
    round gives the same signature, and so do a MOS's drain and source,
    whose other channel end comes last.
    """
    found = {}
    for instance in instances:
        kind = devices.MODELS[instance.model]
        shown = [net if net in labelled else UNLABELLED for net in instance.nets]
        for position, net in enumerate(instance.nets):
            others = [other for k, other in enumerate(shown) if k != position]
            if kind == "res" and position < 2:
                position = END
            elif kind == "res":
                others.sort()
            elif kind == "mos" and position in (MOS_DRAIN, MOS_SOURCE):
                other_end = MOS_SOURCE if position == MOS_DRAIN else MOS_DRAIN
                others = [shown[MOS_GATE], shown[MOS_BULK], shown[other_end]]
                position = CHANNEL
            elif kind == "mos":
                ends = sorted((shown[MOS_DRAIN], shown[MOS_SOURCE]))
                others = ends + [shown[MOS_BULK if position == MOS_GATE else MOS_GATE]]
            key = (instance.model, position, tuple(others))
            found.setdefault(net, Counter())[key] += instance.count
    return found


def _own_instances(found):
    return [Instance(device.name, device.model, device.kit_order(), device.multiplier) for device in found]


# -----------------------------------------------------------------------------
# Matching
# -----------------------------------------------------------------------------

def unnamed(layout, found):
    """Unlabelled nets that carry a device terminal, in the layout's net order."""
    labelled = set(layout.labelled())
    used = {net for device in found for net in device.own.values()}
    return [net for net in layout.names() if net in used and net not in labelled]


def match(layout, found, instances, schematic="the schematic"):
    """{own net: schematic net} for every unlabelled own net that carries a device terminal.

    Each such net takes the one schematic net with its signature. Nets named in
    one pass count as labelled in the next, so the inner nodes of a resistor
    string are named from its ends inwards. No match, or two matches left when
    a pass names nothing, is an error, never a guess.
    """
    known = set(layout.labelled())
    renames = {}
    pending = unnamed(layout, found)
    while pending:
        own_instances = [Instance(item.name, item.model, [renames.get(net, net) for net in item.nets], item.count)
                         for item in _own_instances(found)]
        own = _signatures(own_instances, known)
        wanted = _signatures(instances, known)
        ambiguous = {}
        for net in pending:
            names = [name for name, signature in wanted.items() if signature == own[net] and name not in known]
            if not names:
                shown = ", ".join(f"{count} x {model} terminal {position} by {list(others)}"
                                  for (model, position, others), count in sorted(own[net].items()))
                raise ExtractionError(f"{layout.cell}: net {net} matches no net of {schematic} ({shown})")
            if len(names) > 1:
                ambiguous[net] = names
            else:
                renames[net] = names[0]
        named = [net for net in pending if net in renames]
        if not named:
            net, names = next(iter(ambiguous.items()))
            raise ExtractionError(f"{layout.cell}: net {net} matches nets {sorted(names)} of {schematic} alike")
        known |= {renames[net] for net in named}
        pending = [net for net in pending if net not in renames]

    # every final name once
    final = {}
    for net in layout.names():
        name = renames.get(net, net)
        if name in final:
            raise ExtractionError(f"{layout.cell}: nets {final[name]} and {net} would both be named {name} "
                                  f"after {schematic}")
        final[name] = net
    return renames


def apply(layout, found, renames):
    """Rename nets in the layout's shapes, its substrate and the devices' own nets."""
    layout.shapes = {renames.get(net, net): shapes for net, shapes in layout.shapes.items()}
    if layout.substrate is not None:
        layout.substrate = renames.get(layout.substrate, layout.substrate)
    for device in found:
        device.own = {term: renames.get(net, net) for term, net in device.own.items()}

# =============================================================================
# names.py : schematic names for the unlabelled nets of a layout
# =============================================================================

from collections import Counter
from dataclasses import dataclass

from agave_guard.extract import ExtractionError, devices

UNLABELLED = ""       # stands for an unlabelled net in a signature
END        = 0        # position of either resistor end in a signature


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
    round gives the same signature.
    """
    found = {}
    for instance in instances:
        resistor = devices.MODELS[instance.model] == "res"
        for position, net in enumerate(instance.nets):
            others = [other if other in labelled else UNLABELLED
                      for k, other in enumerate(instance.nets) if k != position]
            if resistor and position < 2:
                position = END
            elif resistor:
                others.sort()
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

    Each such net takes the one schematic net with its signature. No match,
    two matches, or one name for two nets is an error, never a guess.
    """
    labelled = set(layout.labelled())
    own = _signatures(_own_instances(found), labelled)
    wanted = _signatures(instances, labelled)
    renames = {}
    for net in unnamed(layout, found):
        names = [name for name, signature in wanted.items() if signature == own[net]]
        if not names:
            shown = ", ".join(f"{count} x {model} terminal {position} by {list(others)}"
                              for (model, position, others), count in sorted(own[net].items()))
            raise ExtractionError(f"{layout.cell}: net {net} matches no net of {schematic} ({shown})")
        if len(names) > 1:
            raise ExtractionError(f"{layout.cell}: net {net} matches nets {sorted(names)} of {schematic} alike")
        renames[net] = names[0]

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

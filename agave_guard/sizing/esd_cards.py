# =============================================================================
# esd_cards.py : hand figures from the kit's ESD diode cards
# =============================================================================

import math
import re
from dataclasses import dataclass
from functools import lru_cache

from agave_guard import kit, spice

BOLTZMANN  = 1.380649e-23
CHARGE     = 1.602176634e-19
KELVIN     = 273.15
CARD_TEMP  = 27.0

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# -----------------------------------------------------------------------------
# Kit cards
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class EsdCard:
    """The junction diode of one kit ESD subcircuit, with its drawn area."""

    device:  str
    anode:   str      # terminal role
    cathode: str
    area:    float    # DEV_A, the card's area factor
    card:    dict     # .MODEL parameters, lower-case keys


@lru_cache(maxsize=None)
def esd_card(device):
    path = kit.ngspice_models() / "sg13g2_esd.lib"
    if not path.is_file():
        raise kit.KitError(f"kit model file missing: {path}")
    text = path.read_text()

    body = re.search(rf"^\.subckt\s+{device}\s+VDD\s+PAD\s+VSS\s*\n(.*?)^\.ends", text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise kit.KitError(f"subcircuit {device} (VDD PAD VSS) not found in {path.name}")
    area = re.search(rf"DEV_A\s*=\s*({_NUMBER})", body.group(1))
    element = re.search(rf"^{device}\s+(\w+)\s+(\w+)\s+(\w+)\s+area\s*=\s*DEV_A", body.group(1),
                        re.MULTILINE | re.IGNORECASE)
    if not area or not element:
        raise kit.KitError(f"{device}: junction element or DEV_A not found in {path.name}")
    anode, cathode, model = element.groups()

    line = re.search(rf"^\.MODEL\s+{model}\s+D\s*\((.*?)\)", text, re.MULTILINE | re.IGNORECASE)
    if not line:
        raise kit.KitError(f"model {model} not found in {path.name}")
    card = {}
    for key, text in re.findall(rf"(\w+)\s*=\s*({_NUMBER}[a-zA-Z]*)", line.group(1)):
        try:
            card[key.lower()] = spice.number(text, f"{model} {key}")
        except spice.NumberError as error:
            raise kit.KitError(str(error)) from None
    for key in ("is", "n", "rs", "ikf", "cj0"):
        if key not in card:
            raise kit.KitError(f"model {model} holds no {key}")
    return EsdCard(device, anode.upper(), cathode.upper(), float(area.group(1)), card)


def junction_capacitance(device, count=1):
    """Zero-bias junction capacitance of count devices, in farads."""
    card = esd_card(device)
    return count * card.card["cj0"] * card.area


def forward_voltage(device, current, count=1):
    """Junction plus series voltage of count devices sharing a forward current, at the card's 27 C.

    ngspice divides the ideal diode current by 1 + sqrt(I / (ikf A)) above the knee,
    so the ideal current is recovered from the quadratic in that square root.
    """
    if current <= 0 or count < 1:
        raise ValueError(f"forward voltage needs a positive current and count ({current}, {count})")
    card = esd_card(device)
    each = current / count
    knee = card.card["ikf"] * card.area
    ratio = each / knee
    root = (ratio + math.sqrt(ratio * ratio + 4 * ratio)) / 2
    ideal = knee * root * root
    thermal = BOLTZMANN * (CARD_TEMP + KELVIN) / CHARGE
    junction = card.card["n"] * thermal * math.log(ideal / (card.card["is"] * card.area) + 1)
    return junction + each * card.card["rs"] / card.area

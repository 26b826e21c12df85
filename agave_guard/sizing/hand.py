# =============================================================================
# hand.py : hand figures from the kit's model cards
# =============================================================================

import re
from functools import lru_cache

from agave_guard import kit

# Metal1 over a diode's own diffusion is on the diode's net and adds only its
# edge fringe; Metal1 joining strips across field adds area capacitance.
# Coefficients from the kit's ihp-sg13g2-extract.tech
METAL1_EDGE_AF_UM            = 44.749   # sideoverlap allm1 over alldifflvnonfet
METAL1_OVER_FIELD_AF_UM2     = 35.015   # defaultareacap allm1
METAL1_INSET_UM              = 0.125    # strip edge to its contact Metal1
METAL1_MIN_AREA_UM2          = 0.09     # layout grows a lone small strip's Metal1 for M1.d

MIN_DIODE_UM = 0.48
MAX_DIODE_UM = 1000.0
MIN_RPPD_UM  = 0.50
MAX_RPPD_UM  = 1000.0

DIODE_MODELS = {
    "dantenna":  ("darea", "dperim"),
    "dpantenna": ("dparea", "dpperim"),
}
CORNER_MODELS = {"dantenna": "dcorner", "dpantenna": "dpcorner"}
DIODE_CORNERS = 4

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# -----------------------------------------------------------------------------
# Model cards
# -----------------------------------------------------------------------------

def _read(path):
    if not path.is_file():
        raise kit.KitError(f"kit model file missing: {path}")
    return path.read_text()


@lru_cache(maxsize=None)
def diode_card(model):
    """Parameters of one .MODEL line in diodes.lib, lower-case keys."""
    text = _read(kit.ngspice_models() / "diodes.lib")
    match = re.search(rf"^\.MODEL\s+{model}\s+D\s*\((.*?)\)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise kit.KitError(f"model {model} not found in diodes.lib")
    card = {}
    for key, value in re.findall(rf"(\w+)\s*=\s*({_NUMBER})", match.group(1)):
        card[key.lower()] = float(value)
    return card


def _junction_per_unit(card):
    for key in ("cj0", "cj", "cjo"):
        if key in card:
            return card[key]
    raise kit.KitError("diode card holds no zero-bias junction capacitance")


@lru_cache(maxsize=None)
def rppd_constants():
    """Sheet resistance (typ), end resistance per width and width bias of rppd."""
    corner = _read(kit.ngspice_models() / "cornerRES.lib")
    typical = re.search(r"\.LIB\s+res_typ\s*\n(.*?)\.ENDL", corner, re.DOTALL)
    if not typical:
        raise kit.KitError("res_typ section not found in cornerRES.lib")
    sheet = re.search(rf"rsh_rppd\s*=\s*({_NUMBER})", typical.group(1))
    model = _read(kit.ngspice_models() / "resistors_mod.lib")
    body = re.search(r"\.subckt\s+rppd\b(.*?)\.ends", model, re.DOTALL | re.IGNORECASE)
    if not sheet or not body:
        raise kit.KitError("rppd sheet or subcircuit not found in the kit's models")
    end = re.search(rf"rzspec\s*=\s*({_NUMBER})", body.group(1))
    bias = re.search(rf"weff\s*=\s*w\s*\+\s*({_NUMBER})", body.group(1))
    if not end or not bias:
        raise kit.KitError("rppd rzspec or width bias not found in resistors_mod.lib")
    return float(sheet.group(1)), float(end.group(1)), float(bias.group(1))


# -----------------------------------------------------------------------------
# Hand figures
# -----------------------------------------------------------------------------

def _check_size(w, l, low, high, what):
    for name, value in (("w", w), ("l", l)):
        if not low <= value <= high:
            raise ValueError(f"{what} {name} = {value} um lies outside {low} to {high} um")


def _diode_models(device, w, l, count):
    if device not in DIODE_MODELS:
        raise ValueError(f"no antenna diode named {device!r}")
    if count < 1:
        raise ValueError("a strip needs at least one diode")
    _check_size(w, l, MIN_DIODE_UM, MAX_DIODE_UM, device)
    return DIODE_MODELS[device]


def junction_capacitance(device, w, l, count=1):
    """Zero-bias junction capacitance cj0 A + cjsw P in farads; sizes in um."""
    area_model, perimeter_model = _diode_models(device, w, l, count)
    per_area = _junction_per_unit(diode_card(area_model))          # F per um2
    per_length = _junction_per_unit(diode_card(perimeter_model))   # F per um
    return count * (per_area * w * l + per_length * 2 * (w + l))


def series_resistance(device, w, l, count=1):
    """Area, perimeter and corner diodes' series resistances in parallel, in ohms."""
    area_model, perimeter_model = _diode_models(device, w, l, count)
    scales = (
        (area_model, w * l),
        (perimeter_model, 2 * (w + l)),
        (CORNER_MODELS[device], DIODE_CORNERS),
    )
    conductance = 0.0
    for model, scale in scales:
        rs = diode_card(model).get("rs")
        if not rs or rs <= 0:
            raise kit.KitError(f"model {model} holds no series resistance")
        conductance += scale / rs
    return 1.0 / (count * conductance)


def metal1_capacitance(w, l, count=1, gap=0.5):
    """Capacitance of a strip set's joined Metal1 plate, in farads.

    The plate covers the strips less the inset, joined across the gaps. Its
    edge fringes at the kit's coefficient and the part over the gaps adds area
    capacitance; the part over the strips adds none.
    """
    if count < 1 or gap < 0:
        raise ValueError("a strip needs at least one diode and a gap of zero or more")
    _check_size(w, l, MIN_DIODE_UM, MAX_DIODE_UM, "strip")
    plate_w = w - 2 * METAL1_INSET_UM
    plate_l = count * l + (count - 1) * gap - 2 * METAL1_INSET_UM
    if plate_w * plate_l < METAL1_MIN_AREA_UM2:
        plate_w = plate_l = METAL1_MIN_AREA_UM2 ** 0.5
    edge = 2 * (plate_w + plate_l)
    over_field = (count - 1) * (gap + 2 * METAL1_INSET_UM) * plate_w
    return 1e-18 * (METAL1_EDGE_AF_UM * edge + METAL1_OVER_FIELD_AF_UM2 * over_field)


def strip_capacitance(device, w, l, count=1, gap=0.5):
    """Zero-bias capacitance of a drawn strip: junction plus its Metal1."""
    return junction_capacitance(device, w, l, count) + metal1_capacitance(w, l, count, gap)


def rppd_resistance(w, l, count=1):
    """Series resistance of rppd segments at typ, sheet plus two ends each; sizes in um."""
    if count < 1:
        raise ValueError("a string needs at least one segment")
    _check_size(w, l, MIN_RPPD_UM, MAX_RPPD_UM, "rppd")
    sheet, end_per_width, width_bias = rppd_constants()
    body = sheet * l / (w + width_bias * 1e6)
    ends = 2 * end_per_width / (w * 1e-6)
    return count * (body + ends)

# =============================================================================
# hand.py : hand figures from the kit's model cards
# =============================================================================

import re
from functools import lru_cache

from agave_guard import kit, tech
from agave_guard.sizing import primitives

# Metal1 over a diode's own diffusion is on the diode's net and adds only its
# edge fringe; Metal1 joining strips across field adds area capacitance. Both
# coefficients are read from the kit's ihp-sg13g2-extract.tech.
METAL1_INSET_UM              = 0.125    # strip edge to its contact Metal1
METAL1_MIN_AREA_UM2          = 0.09     # layout grows a lone small strip's Metal1 for M1.d

MIN_DIODE_UM = 0.48
MAX_DIODE_UM = 1000.0
MIN_RPPD_UM  = 0.50
MAX_RPPD_UM  = 1000.0

# hv MOS sizes the PCells and the model cards take (finger width, length, fingers)
MOS_LIMITS = {
    "sg13_hv_nmos": {"w": (0.30, 100.0), "l": (0.45, 10.0), "fingers": (1, 200)},
    "sg13_hv_pmos": {"w": (0.30, 100.0), "l": (0.40, 10.0), "fingers": (1, 200)},
}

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
    rules = tech.read()
    edge_af_um = rules.side_overlap("Metal1", "Activ")
    field_af_um2 = rules.area("Metal1")
    return 1e-18 * (edge_af_um * edge + field_af_um2 * over_field)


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


# -----------------------------------------------------------------------------
# MOS straps
# -----------------------------------------------------------------------------

def check_mos(array):
    """Refuse a size the PCell or the model cannot take, or straps too thin for the current."""
    if array.device not in MOS_LIMITS:
        raise ValueError(f"no hv MOS named {array.device!r}")
    limits = MOS_LIMITS[array.device]
    for name, value in (("w", array.w), ("l", array.l), ("fingers", array.fingers)):
        low, high = limits[name]
        if not low <= value <= high:
            raise ValueError(f"{array.device} {name} = {value} lies outside {low} to {high}")
    if array.current < 0:
        raise ValueError(f"current {array.current} A is negative")
    drop = array.current * strap_resistance(array)
    if drop > primitives.STRAP_DROP_V:
        raise ValueError(f"straps drop {drop:.3f} V at {array.current} A, more than {primitives.STRAP_DROP_V} V")


def stripe_resistance(w):
    """Effective resistance of one source or drain stripe of finger width w (um).

    Current enters the stripe evenly along its length and leaves into the
    stripe's own bands, one every two band pitches p, so the run adds
    r p^2 / (3 w), as for a line fed evenly and tapped at the middle of every
    length 2 p.
    """
    sheets, vias = tech.interconnect()
    conductance_per_um = primitives.STRAP_M1_W / sheets["Metal1"] + primitives.STRAP_M2_W / sheets["Metal2"]
    pitch = primitives.band_height(w) + primitives.BAND_GAP
    run = pitch ** 2 / (3 * w) / conductance_per_um
    via1 = primitives.via_count(w)
    via2 = primitives.band_count(w) // 2 * primitives.via_count(primitives.band_height(w))
    if via1 < 1 or via2 < 1:
        raise ValueError(f"a finger of {w} um holds no via column")
    return run + vias["Via1"] / via1 + vias["Via2"] / via2


def contact_pitch(device, l):
    """Source-drain column pitch of the kit's hv MOS PCell, in um."""
    path = kit.klayout_tech() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    rules = re.findall(rf'"(Cnt_a|Cnt_f)":\s*({_NUMBER})', _read(path))
    values = dict((name, float(value)) for name, value in rules)
    if set(values) != {"Cnt_a", "Cnt_f"}:
        raise kit.KitError(f"Cnt_a or Cnt_f not found in {path}")
    return l + 2 * values["Cnt_f"] + values["Cnt_a"]


def band_resistance(array):
    """Metal3 bands and Via3 of one net, in ohms.

    A band collects current evenly over the array's length and hands it to its
    Metal4 half over the half of that length, so it adds r L / 12. The Metal4
    halves are taken as joined over their area by the level above.
    """
    sheets, vias = tech.interconnect()
    length = array.fingers * contact_pitch(array.device, array.l) + primitives.STRAP_M2_W
    height = primitives.band_height(array.w)
    per_net = primitives.band_count(array.w) // 2
    half = (length - primitives.HALF_GAP) / 2
    columns, rows, _ = primitives.via_grid(half, height)
    via3 = columns * rows
    if via3 < 1:
        raise ValueError(f"no Via3 fits in a {half:.2f} x {height:.2f} um band half")
    band = sheets["Metal3"] / height * length / 12 + vias["Via3"] / via3
    return band / per_net


def strap_resistance(array):
    """Source plus drain resistance from the channel to the Metal4 halves, in ohms."""
    stripe = stripe_resistance(array.w)
    columns = array.fingers + 1
    total = 0.0
    for k in range(columns):
        fingers = 1 if k in (0, columns - 1) else 2
        total += (fingers / array.fingers) ** 2
    return stripe * total + 2 * band_resistance(array)


# -----------------------------------------------------------------------------
# ESD array straps
# -----------------------------------------------------------------------------

ESD_LEVELS = ("Via2", "Via3", "Via4", "TopVia1")
ESD_SHEETS = ("Metal3", "Metal4", "Metal5")


def esd_strap_resistance(array, plan):
    """Resistance in ohms from the PAD and comb ports' TopMetal1 pins down to their Metal2 combs.

    The plan is the layout's: its via counts and sheet runs for the array.

    The PCell's comb is the device terminal and the pin is taken as joined over
    its area by the route above. Each via level is a bank in parallel between
    sheets taken as equipotential. In a row of several, half of each instance's
    sheet lies outside its net's band: current enters the Metal3 to Metal5
    stack evenly along the height h and leaves into the band over its part, so
    a run of length a outside the band adds r a^2 / (3 w h).
    """
    sheets, vias = tech.interconnect()
    for name in ESD_SHEETS:
        if name not in sheets:
            raise kit.KitError(f"no sheet resistance of {name} in the kit's ITF")
    for name in ESD_LEVELS:
        if name not in vias:
            raise kit.KitError(f"no resistance of {name} in the kit's ITF")
    stack = 1.0 / sum(1.0 / sheets[name] for name in ESD_SHEETS)

    resistance = {}
    for role, counts in plan.via_counts.items():
        total = 0.0
        for level in ESD_LEVELS:
            if counts.get(level, 0) < 1:
                raise ValueError(f"{array.device} {role}: no {level} drawn")
            total += vias[level] / counts[level]
        if plan.run[role]:
            length, width, height = plan.run[role]
            total += stack * length ** 2 / (3 * width * height) / array.count
        resistance[role] = total
    return resistance


def check_esd(array, plan):
    """Refuse an ESD array whose straps would drop more than the limit at its current."""
    if array.device not in primitives.ESD_DEVICES:
        raise ValueError(f"no kit ESD diode named {array.device!r}")
    if array.current_a < 0:
        raise ValueError(f"current {array.current_a} A is negative")
    for role, ohms in esd_strap_resistance(array, plan).items():
        drop = array.current_a * ohms
        if drop > primitives.ESD_STRAP_DROP_V:
            raise ValueError(f"{role} straps drop {drop:.4f} V at {array.current_a} A, "
                             f"more than {primitives.ESD_STRAP_DROP_V} V")

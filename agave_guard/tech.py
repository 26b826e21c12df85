# =============================================================================
# tech.py : the kit's extract tech and interconnect values, read
# =============================================================================

import math
import re
from functools import lru_cache
from pathlib import Path

from agave_guard import kit

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TechError(kit.KitError):
    pass


# Magic type aliases of the extract tech and the kit layers they stand for.
# The high-voltage diffusion rules differ from the low-voltage ones by under
# 1 %, so Activ takes the low-voltage ones; pwell is the substrate itself.
MAGIC_LAYERS = {
    "nwell":           "NWell",
    "alldifflvnonfet": "Activ",
    "allpoly":         "GatPoly",
    "allm1":           "Metal1",
    "allm2":           "Metal2",
    "allm3":           "Metal3",
    "allm4":           "Metal4",
    "allm5":           "Metal5",
    "allm6":           "TopMetal1",
    "allm7":           "TopMetal2",
}
SUBSTRATE_TYPES = ("pwell",)
LEFT_OUT_TYPES  = ("alldiffhvnonfet", "*mimcap", "mimcc/m6")
MIM_TYPE        = "*mimcap"     # a fringe rule onto it is kept apart, for the MIM top plate
NOMINAL         = ""        # the variant "()" of the tech file

# Magic spreads an edge's fringe over a halo as (2/pi) atan(k d), with k the
# area or overlap coefficient times this factor (FRINGE_MULT of Magic's ExtTech.c).
FRINGE_PER_AREA_CAP = 0.02


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def tech_path():
    return kit.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def _layer_of(types, line):
    """Kit layer named by a comma list of Magic types, None for substrate or left-out types."""
    found = set()
    for token in types.split(","):
        if token in MAGIC_LAYERS:
            found.add(MAGIC_LAYERS[token])
        elif token in SUBSTRATE_TYPES:
            found.add(None)
        elif token not in LEFT_OUT_TYPES:
            raise TechError(f"unknown Magic type {token!r} in extract tech line: {line}")
    if len(found) > 1:
        raise TechError(f"Magic types {types} name more than one layer: {line}")
    return found.pop() if found else None


def _variants(argument):
    names = set()
    for part in argument.split(","):
        part = part.strip()
        if part == "*":
            return None
        if not (part.startswith("(") and part.endswith(")")):
            raise TechError(f"unreadable variants entry {argument!r}")
        names.add(part[1:-1])
    return names


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise TechError(f"not a number {text!r} in extract tech line: {line}") from None
    if not math.isfinite(value):
        raise TechError(f"not a finite number {text!r} in extract tech line: {line}")
    return value


class Coefficients:
    """Nominal capacitance rules in aF/um2 and aF/um, keyed by kit layer."""

    def __init__(self, path):
        self.path = Path(path)
        self.areas = {}
        self.perimeters = {}
        self.sidewalls = {}
        self.overlaps = {}
        self.side_overlaps = {}
        self.mim_side_overlaps = {}
        self.planes = {}
        self.plane_order = {}
        self.halo = None
        self._read()

    def _read(self):
        if not self.path.is_file():
            raise TechError(f"Magic extract tech missing: {self.path}")
        inside = False
        active = True
        units = None
        for raw in self.path.read_text().splitlines():
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            words = line.split()
            if not inside:
                inside = words == ["extract"]
                continue
            if words == ["end"]:
                break

            # style-wide keys
            key = words[0]
            if key == "variants":
                if len(words) != 2:
                    raise TechError(f"unreadable variants line: {line}")
                names = _variants(words[1])
                active = names is None or NOMINAL in names
                continue
            if key == "units":
                units = words[1]
            elif key == "sidehalo":
                self.halo = _number(words[1], line)
            elif key == "planeorder":
                self.plane_order[words[1]] = int(_number(words[2], line))
            if not active or not key.startswith("default"):
                continue

            # nominal capacitance rules
            self._rule(key, words, line)

        if not inside:
            raise TechError(f"no extract section in {self.path}")
        if units != "microns":
            raise TechError(f"{self.path} gives its values in {units}, not microns")
        if self.halo is None or self.halo <= 0:
            raise TechError(f"no sidehalo in {self.path}")
        for layer in ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
            for table, what in ((self.areas, "defaultareacap"), (self.perimeters, "defaultperimeter"),
                                (self.sidewalls, "defaultsidewall")):
                if layer not in table:
                    raise TechError(f"no nominal {what} of {layer} in {self.path}")
        for layer, plane in self.planes.items():
            if plane not in self.plane_order:
                raise TechError(f"plane {plane} of {layer} has no planeorder in {self.path}")

    def _plane(self, layer, plane, line):
        if layer is None:
            return
        if self.planes.setdefault(layer, plane) != plane:
            raise TechError(f"{layer} lies on planes {self.planes[layer]} and {plane}: {line}")

    def _rule(self, key, words, line):
        counts = {"defaultareacap": 4, "defaultperimeter": 4, "defaultsidewall": (4, 5),
                  "defaultoverlap": 6, "defaultsideoverlap": 6}
        if key not in counts:
            raise TechError(f"unknown rule {key} in extract tech line: {line}")
        wanted = counts[key] if isinstance(counts[key], tuple) else (counts[key],)
        if len(words) not in wanted:
            raise TechError(f"{key} takes {' or '.join(map(str, wanted))} words: {line}")
        layer = _layer_of(words[1], line)
        self._plane(layer, words[2], line)
        if key in ("defaultareacap", "defaultperimeter", "defaultsidewall"):
            if layer is None:
                return
            value = _number(words[3], line)
            if key == "defaultareacap":
                self.areas[layer] = value
            elif key == "defaultperimeter":
                self.perimeters[layer] = value
            else:
                offset = _number(words[4], line) if len(words) == 5 else 0.0
                self.sidewalls[layer] = (value, offset)
            return
        other = _layer_of(words[3], line)
        self._plane(other, words[4], line)
        if key == "defaultsideoverlap" and layer is not None and MIM_TYPE in words[3].split(","):
            self.mim_side_overlaps[layer] = _number(words[5], line)
        if layer is None or other is None:
            return
        table = self.overlaps if key == "defaultoverlap" else self.side_overlaps
        table[(layer, other)] = _number(words[5], line)

    # -------------------------------------------------------------------------
    # Queries
    # -------------------------------------------------------------------------

    def _known(self, layer):
        if layer not in self.planes:
            raise TechError(f"no capacitance rule names layer {layer!r}; known: {sorted(self.planes)}")
        return layer

    def sources(self):
        """Layers with their own capacitance to the substrate, bottom first."""
        return sorted(self.areas, key=self.level)

    def conductors(self):
        """Every layer a rule names, bottom first."""
        return sorted(self.planes, key=self.level)

    def level(self, layer):
        return self.plane_order[self.planes[self._known(layer)]]

    def area(self, layer):
        self._known(layer)
        if layer not in self.areas:
            raise TechError(f"{layer} has no area capacitance to the substrate in {self.path}")
        return self.areas[layer]

    def perimeter(self, layer):
        self._known(layer)
        if layer not in self.perimeters:
            raise TechError(f"{layer} has no perimeter capacitance in {self.path}")
        return self.perimeters[layer]

    def sidewall(self, layer):
        """(aF/um at 1 um, offset um) of the coupling value / (separation + offset)."""
        self._known(layer)
        if layer not in self.sidewalls:
            raise TechError(f"{layer} has no sidewall capacitance in {self.path}")
        return self.sidewalls[layer]

    def overlap(self, upper, lower):
        """Area coupling of upper over lower in aF/um2, or 0 where the tech has no rule."""
        return self.overlaps.get((self._known(upper), self._known(lower)), 0.0)

    def side_overlap(self, edge, other):
        """Fringe from an edge of one layer to another layer in aF/um, or 0 without a rule."""
        return self.side_overlaps.get((self._known(edge), self._known(other)), 0.0)

    def mim_side_overlap(self, edge):
        """Fringe from an edge onto a MIM top plate in aF/um, or 0 without a rule."""
        return self.mim_side_overlaps.get(self._known(edge), 0.0)

    def fringe_rate(self, layer, other=None):
        """Halo rate k in 1/um: to the substrate, or to another layer by their overlap rule."""
        if other is None:
            return self.area(layer) * FRINGE_PER_AREA_CAP
        upper, lower = (layer, other) if self.level(layer) > self.level(other) else (other, layer)
        return self.overlap(upper, lower) * FRINGE_PER_AREA_CAP


@lru_cache(maxsize=None)
def read(path=None):
    return Coefficients(path or tech_path())


# -----------------------------------------------------------------------------
# Interconnect
# -----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def interconnect():
    """Sheet resistance of each conductor and resistance of each via, typical, from the kit's ITF."""
    path = kit.kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    if not path.is_file():
        raise TechError(f"kit interconnect file missing: {path}")
    text = path.read_text()
    sheets = {name: float(value) for name, value in
              re.findall(rf"^CONDUCTOR\s+(\w+)\s*{{[^}}]*RPSQ=({_NUMBER})", text, re.MULTILINE)}
    vias = {name: float(value) for name, value in
            re.findall(rf"^VIA\s+(\w+)\s*{{[^}}]*RPV=({_NUMBER})", text, re.MULTILINE)}
    for name in ("Metal1", "Metal2", "Metal3"):
        if name not in sheets:
            raise TechError(f"no sheet resistance of {name} in {path}")
    for name in ("Via1", "Via2", "Via3"):
        if name not in vias:
            raise TechError(f"no resistance of {name} in {path}")
    return sheets, vias

# =============================================================================
# kit.py : SG13G2 paths, layers, wiring coefficients and PCell loader
# =============================================================================

import math
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT_NAME       = "ihp-sg13g2"
WIRING_MODEL   = "Rparasitic"
WIRING_LIBRARY = "resistors_mod.lib"
TNOM           = 27.0       # ngspice's default, which the kit's .spiceinit leaves alone


class KitError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Paths
# -----------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    return Path(root)


def kit_root(name=KIT_NAME):
    if name != KIT_NAME:
        raise KitError(f"unknown kit '{name}': agave-guard is drawn for {KIT_NAME} only")
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit '{name}' not found under PDK_ROOT ({path})")
    return path


def klayout_tech(name=KIT_NAME):
    return kit_root(name) / "libs.tech" / "klayout"


def ngspice_models(name=KIT_NAME):
    return kit_root(name) / "libs.tech" / "ngspice" / "models"


# -----------------------------------------------------------------------------
# Wiring resistor
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Coefficients:
    """Temperature coefficients of a resistor about TNOM."""

    tc1:    float     # 1/K
    tc2:    float     # 1/K^2
    source: str

    def factor(self, temp):
        rise = temp - TNOM
        return 1.0 + self.tc1 * rise + self.tc2 * rise * rise


def read_coefficients(path, model=WIRING_MODEL):
    """TC1 and TC2 from the .param lines of one subcircuit in a kit model file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit model file missing: {path}")
    statements, inside, found = [], False, False
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.strip()
        words = text.split()
        if not words or text.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == model.lower()
            found |= inside
        elif keyword == ".ends":
            inside = False
        elif inside and text.startswith("+") and statements:
            statements[-1] += " " + text[1:]
        elif inside:
            statements.append(text)
    if not found:
        raise KitError(f"{path} holds no subcircuit {model}")

    params = {}
    for statement in statements:
        if statement.split()[0].lower() == ".param":
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", statement):
                params[key.lower()] = value
    values = {}
    for key in ("tc1", "tc2"):
        if key not in params:
            raise KitError(f"{model} in {path} sets no {key.upper()}")
        try:
            values[key] = float(params[key])
        except ValueError:
            raise KitError(f"{model} in {path}: {key.upper()}={params[key]} is not a number") from None
        if not math.isfinite(values[key]):
            raise KitError(f"{model} in {path}: {key.upper()}={params[key]} is not finite")
    return Coefficients(values["tc1"], values["tc2"], f"{model} in {path.name}")


def wiring_coefficients(name=KIT_NAME):
    """TC1 and TC2 of the kit's parasitic aluminium resistor."""
    return read_coefficients(ngspice_models(name) / WIRING_LIBRARY)


# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def layer_table(name=KIT_NAME):
    lyp = klayout_tech(name) / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise KitError(f"layer properties file missing: {lyp}")
    table = {}
    for props in ElementTree.parse(lyp).getroot().iter("properties"):
        layer_name = props.findtext("name")
        source = props.findtext("source")
        if not layer_name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[layer_name.strip()] = (int(layer), int(datatype))
    if not table:
        raise KitError(f"no layers read from {lyp}")
    return table


def layer(layer_name, name=KIT_NAME):
    """(layer, datatype) of a kit layer such as 'Metal1.drawing'."""
    table = layer_table(name)
    if "." not in layer_name:
        layer_name += ".drawing"
    if layer_name not in table:
        raise KitError(f"unknown layer '{layer_name}' in {KIT_NAME}'s sg13g2.lyp")
    return table[layer_name]


# -----------------------------------------------------------------------------
# PCell loader
# -----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def load_pcells(name=KIT_NAME):
    """Register the SG13_dev PCell library with klayout.db and return it."""
    tech = klayout_tech(name)
    for folder in (tech / "python", tech / "python" / "pycell4klayout-api" / "source" / "python"):
        if not folder.is_dir():
            raise KitError(f"kit PCell folder missing: {folder}")
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import klayout.db as db

    # The kit writes each preprocessed PCell module to one fixed name in the
    # temporary folder and deletes it after loading, so two processes loading
    # at once read each other's half-written files. Each load gets its own.
    previous = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13_pycells_") as scratch:
        tempfile.tempdir = scratch
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = previous

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("SG13_dev did not register with klayout.db")
    return library

# =============================================================================
# pad_benches.py : pad bench decks on a cell netlist at a corner
# =============================================================================

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf

from agave_guard import kit, spice
from agave_guard.spice import FigureError, read_figures

ROOT         = Path(__file__).resolve().parents[2]
BENCHES      = ROOT / "benches"
BUILD        = ROOT / "build" / "pad_benches"
ESD_LIB      = "sg13g2_esd.lib"

HBM_FIGURES  = ("v_pad_peak_v", "v_rail_peak_v", "i_pad_peak_a", "i_short_a", "t_rise_ns")
FIGURES = {
    "leak_pad": ("i_pad_na",),
    "pad_y":    ("c_pad_ff", "c_pad_1mhz_ff", "c_pad_10g_ff", "c_pad_14g_ff", "c_pad_20g_ff",
                 "v_worst_1g_v", "v_worst_1mhz_v", "loss_10g_db", "g11_10g_ms", "b11_10g_ms"),
    "hbm_ps":   HBM_FIGURES,
    "hbm_pd":   HBM_FIGURES,
    "hbm_ns":   HBM_FIGURES,
    "hbm_nd":   HBM_FIGURES,
}

# the rail clamp's decks, run the same way on a rail_clamp netlist
RAIL_FIGURES = {
    "hbm_rail":      ("v_peak_v", "v_reverse_v", "i_peak_a", "i_short_a", "t_rise_ns"),
    "hbm_rail_fast": ("v_peak_v", "i_peak_a", "i_short_a", "t_rise_ns"),
    "power_on_fast": ("droop_pct", "i_peak_ma"),
    "power_on_slow": ("i_peak_ua",),
    "release":       ("i_after_ua", "v_low_v", "v_peak_v"),
    "leak_clamp":    ("i_low_ua", "i_high_ua", "i_vdd_ua"),
}

# the kit's diode corners are tt, ss and ff; the skewed MOS corners take typical diodes
DIODE_CORNER = {"sf": "tt", "fs": "tt"}

_INCLUDE = re.compile(r"^(\s*(?:\.include|\.inc|source)\s+)(\S+)(.*)$", re.IGNORECASE)


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    temp:    float
    vdd:     float
    res:     str = "typ"
    cap:     str = "typ"


def corners(limits):
    """The [[corner]] rows of a limits file, by name."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read corners from {limits}: {error}") from error
    found = {}
    for row in table.get("corner", []):
        try:
            corner = Corner(row["name"], row["process"], float(row["temp"]), float(row["vdd"]),
                            row.get("res", "typ"), row.get("cap", "typ"))
        except KeyError as error:
            raise ValueError(f"{limits}: corner {row.get('name', '?')} has no {error}") from None
        found[corner.name] = corner
    if not found:
        raise ValueError(f"{limits} holds no corners")
    return found


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def _library(name):
    path = kit.ngspice_models() / name
    if not path.is_file():
        raise kit.KitError(f"kit model file missing: {path}")
    return path, path.read_text()


def kit_section(name, section):
    """Path and text of one .LIB section of a kit corner file."""
    path, text = _library(name)
    match = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise kit.KitError(f"section {section} not found in {path}")
    return path, match.group(1)


def header(corner, netlist, includes=()):
    """Model, temperature, supply and cell lines for one corner, with own model files."""
    netlist = Path(netlist).resolve()
    extra = [(ROOT / path).resolve() for path in includes]
    for path in (netlist, *extra):
        if not path.is_file():
            raise FileNotFoundError(f"netlist or model file missing: {path}")
    lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"res {corner.res}, cap {corner.cap}"]
    sections = [("cornerMOShv.lib", f"mos_{corner.process}"),
                ("cornerRES.lib",   f"res_{corner.res}"),
                ("cornerCAP.lib",   f"cap_{corner.cap}"),
                ("cornerDIO.lib",   f"dio_{DIODE_CORNER.get(corner.process, corner.process)}")]
    diodes = ""
    for name, section in sections:
        path, text = kit_section(name, section)
        lines.append(f".lib {path} {section}")
        if name == "cornerDIO.lib":
            diodes = text

    # the kit's diode sections carry the ESD cards; an own include would load them twice
    if ESD_LIB not in diodes:
        path, _ = _library(ESD_LIB)
        lines.append(f".include {path}")

    lines += [f".include {path}" for path in extra]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".include {netlist}"]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def _from_root(line):
    """An include or source path from the project's root, made absolute."""
    match = _INCLUDE.match(line)
    if not match:
        return line
    lead, name, rest = match.groups()
    quote = name[0] if name[0] in "\"'" else ""
    bare = name.strip("\"'")
    if Path(bare).is_absolute() or not (ROOT / bare).is_file():
        return line
    return f"{lead}{quote}{ROOT / bare}{quote}{rest}"


def deck_text(bench, corner, netlist, includes=()):
    """The bench deck with the corner's header after its title line."""
    path = BENCHES / f"{bench}.sp"
    if bench not in FIGURES and bench not in RAIL_FIGURES:
        raise ValueError(f"unknown bench {bench!r}; known: {', '.join([*FIGURES, *RAIL_FIGURES])}")
    if not path.is_file():
        raise FileNotFoundError(f"bench deck missing: {path}")
    title, _, body = path.read_text().partition("\n")
    body = body.replace("{vdd}", f"{corner.vdd:g}")
    body = "\n".join(_from_root(line) for line in body.splitlines())
    return f"{title}\n{header(corner, netlist, includes)}\n{body}\n"


def run_bench(bench, netlist, corner, folder=None, includes=()):
    """Figures of one pad bench on a cell netlist at one corner."""
    folder = Path(folder) if folder else BUILD / bench / corner.name
    output = spice.run(deck_text(bench, corner, netlist, includes), folder, name=f"{bench}.sp")
    (Path(folder) / f"{bench}.log").write_text(output)
    return read_figures(output, {**FIGURES, **RAIL_FIGURES}[bench])


# -----------------------------------------------------------------------------
# Through loss
# -----------------------------------------------------------------------------

def shunt_s(g_s, b_s, z0=50.0):
    """2 x 2 S matrix of a shunt admittance g + jb between two z0 ports."""
    for name, value in (("g_s", g_s), ("b_s", b_s), ("z0", z0)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value!r}")
    if z0 <= 0:
        raise ValueError(f"z0 must be positive: {z0}")
    if g_s < 0:
        raise ValueError(f"a passive shunt has no negative conductance: {g_s}")

    # frequency is a label only: the shunt's admittance is given at it
    frequency = skrf.Frequency(10, 10, 1, unit="GHz")
    abcd = np.array([[[1, 0], [complex(g_s, b_s), 1]]], dtype=complex)
    network = skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, z0), z0=z0)
    return network.s[0]


def loss_from_y11_db(g_s, b_s, z0=50.0):
    """-20 log10 |S21| of a shunt admittance g + jb between two z0 ports."""
    return float(-20 * np.log10(abs(shunt_s(g_s, b_s, z0)[1, 0])))


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="run one pad bench on a cell netlist at a corner")
    parser.add_argument("bench", choices=sorted([*FIGURES, *RAIL_FIGURES]))
    parser.add_argument("netlist", help="cell netlist holding the bench's cell")
    parser.add_argument("--limits", default="signoff/pad_guard.limits.toml", help="file with the corners")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's")
    parser.add_argument("--include", action="append", default=[], help="own model file, as [spice] include")
    parser.add_argument("--folder", help="run folder (default: build/pad_benches/BENCH/CORNER)")
    args = parser.parse_args(argv)

    try:
        table = corners(args.limits)
        if args.corner not in table:
            raise ValueError(f"corner {args.corner} is not in {args.limits}")
        corner = table[args.corner]
        if args.vdd is not None:
            corner = Corner(corner.name, corner.process, corner.temp, args.vdd, corner.res, corner.cap)
        figures = run_bench(args.bench, args.netlist, corner, args.folder, args.include)
    except (FigureError, ValueError, OSError, kit.KitError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

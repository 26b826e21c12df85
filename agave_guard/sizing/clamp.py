# =============================================================================
# clamp.py : MESD width against the HBM peak current
# =============================================================================

import argparse
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from agave_guard import spice
from agave_guard.sizing import hand, primitives

ROOT        = Path(__file__).resolve().parents[2]
LIMITS      = ROOT / "signoff" / "rail_clamp.limits.toml"

DEVICE      = "sg13_hv_nmos"
FINGER_W    = 50.0      # um, wide fingers keep the HBM transient short
LENGTH      = 0.45      # um, the hv nMOS minimum
V_ZAP       = 2000.0
R_HBM       = 1500.0
SWEEP       = range(8, 201)   # finger counts simulated at every corner, up to the MOS limit


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    temp:    float


@dataclass(frozen=True)
class Width:
    fingers:  int
    volts:    float    # worst-corner drain voltage at the HBM peak, straps included
    corner:   str

    @property
    def width_um(self):
        return self.fingers * FINGER_W


def peak_current():
    return V_ZAP / R_HBM


# -----------------------------------------------------------------------------
# Specification
# -----------------------------------------------------------------------------

def locked(path=LIMITS):
    """The locked corners and the rail peak limit."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the rail clamp limits {path}: {error}") from error
    corners = [Corner(row["name"], row["process"], float(row["temp"])) for row in table.get("corner", [])]
    rows = [row for row in table.get("spec", []) if row.get("name") == "rail_peak_hbm"]
    if not corners or len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{path} holds no corners or no single rail_peak_hbm row with a max")
    return corners, float(rows[0]["max"])


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def array(fingers, current=None):
    return primitives.MosArray(DEVICE, fingers, FINGER_W, LENGTH, peak_current() if current is None else current)


def sweep_deck(corner, counts, gate="drain"):
    """Every finger count forced to the HBM peak current, gate on the drain."""
    if gate != "drain":
        raise ValueError(f"gate drive {gate!r} is not built; only 'drain' (gate at the rail) is")
    lines = [f"MESD drain voltage at {peak_current():.4f} A, {corner.name}",
             f".lib cornerMOShv.lib mos_{corner.process}"]
    for n in counts:
        lines.append(f"I{n} 0 d{n} dc {peak_current():.6f}")
        lines.append(f"X{n} d{n} d{n} 0 0 {DEVICE} w={n * FINGER_W:g}u l={LENGTH:g}u ng={n}")
    lines += [".control", "set num_threads=1", f"option temp={corner.temp:g}", "op"]
    lines += [f"let v_f{n}_v = v(d{n})\nprint v_f{n}_v" for n in counts]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def drain_voltages(corner, counts, folder):
    """Model drain voltage of each finger count at one corner, without straps."""
    text = spice.run(sweep_deck(corner, counts), Path(folder) / corner.name)
    names = [f"v_f{n}_v" for n in counts]
    values = spice.read_figures(text, names)
    return {n: values[f"v_f{n}_v"] for n in counts}


def with_straps(fingers, volts):
    return volts + peak_current() * hand.strap_resistance(array(fingers))


def worst(table, fingers):
    """The highest voltage over the corners for one finger count, straps included."""
    name, volts = max(((name, column[fingers]) for name, column in table.items()), key=lambda item: item[1])
    return Width(fingers, with_straps(fingers, volts), name)


def smallest(table, bound):
    """The fewest fingers whose worst-corner voltage holds the bound."""
    counts = sorted(next(iter(table.values())))
    for n in counts:
        if worst(table, n).volts <= bound:
            return worst(table, n)
    raise ValueError(f"no swept width up to {counts[-1] * FINGER_W:g} um holds {bound} V")


def simulate(folder, corners):
    return {corner.name: drain_voltages(corner, SWEEP, folder) for corner in corners}


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(table, bound, chosen_fingers):
    minimum = smallest(table, bound)
    chosen = worst(table, chosen_fingers)
    half_fingers = chosen_fingers // 2
    if half_fingers not in next(iter(table.values())):
        raise ValueError(f"half width ({half_fingers} fingers) was not simulated")
    half = worst(table, half_fingers)
    caught = half.volts > bound
    rows = [
        ("i_hbm_a", peak_current()),
        ("min_width_um", minimum.width_um),
        ("min_width_v", minimum.volts),
        ("chosen_width_um", chosen.width_um),
        ("chosen_v", chosen.volts),
        ("chosen_margin_v", bound - chosen.volts),
        ("chosen_strap_v", peak_current() * hand.strap_resistance(array(chosen_fingers))),
        ("half_width_um", half.width_um),
        ("half_width_v", half.volts),
        ("half_width_fault_caught", 1.0 if caught else 0.0),
    ]
    words = [
        f"worst corner of the chosen width: {chosen.corner}; of its half width: {half.corner}",
        f"the half-width fault {'fails' if caught else 'does not fail'} the {bound} V rail peak: "
        f"{half.volts:.3f} V at {half.width_um:g} um",
        f"the fault is caught only while the width stays under about twice the minimum "
        f"({2 * minimum.width_um:g} um); the chosen width is {chosen.width_um:g} um",
    ]
    return rows, words


def main(argv=None):
    parser = argparse.ArgumentParser(description="size MESD against the HBM peak current")
    parser.add_argument("--fingers", type=int, default=primitives.MOS_ARRAYS["hvn_f40w50"].fingers,
                        help="the chosen finger count (default: the gallery's clamp-sized nMOS)")
    parser.add_argument("--folder", help="run folder (default: a temporary one)")
    args = parser.parse_args(argv)

    corners, bound = locked()
    try:
        if args.folder:
            table = simulate(args.folder, corners)
        else:
            with tempfile.TemporaryDirectory() as folder:
                table = simulate(folder, corners)
        rows, words = report(table, bound, args.fingers)
    except (ValueError, spice.SpiceError, spice.FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_table(rows, words)
    for name, column in table.items():
        print(f"v_{name}_{args.fingers}f_v = {column[args.fingers]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

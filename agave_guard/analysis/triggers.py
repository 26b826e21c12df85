# =============================================================================
# triggers.py : trigger candidates compared on the specification rows
# =============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from agave_guard import kit, spice
from agave_guard.analysis import clamp_bound, pad_benches, pad_budget, pad_planted
from agave_guard.circuits import netlist
from agave_guard.sizing import pad, rc_triggers
from agave_guard.spice import FigureError, read_figures

ROOT        = Path(__file__).resolve().parents[2]
RAIL_LIMITS = ROOT / "signoff" / "rail_clamp.limits.toml"
IO_LIMITS   = ROOT / "signoff" / "io_guard.limits.toml"
SIGNOFF     = ROOT / "build" / "signoff"
CELLS       = ROOT / "cells"
FAULTS      = ROOT / "tests" / "cases" / "faults"
IO_ROWS     = {"pad_peak_ps": "hbm_ps", "pad_peak_nd": "hbm_nd"}
HOT_C       = 125.0

# planted cases of the chosen trigger: the bench each one runs and the row it must flip
PLANTED = {
    "trigger_cap_x10": ("power_on_fast", "droop_pct", "droop_fast_power_on"),
    "clamp_half":      ("hbm_rail", "v_peak_v", "rail_peak_hbm"),
}

# skewed crossings run once outside CI: sf and fs, passives at both ends, both temperatures
SKEWED_BENCHES = {"power_on_fast": "droop_pct", "power_on_slow": "i_peak_ua", "leak_clamp": "i_vdd_ua"}
SKEWED_VDD     = 3.6


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:     str
    figure:   str
    low:      float = -math.inf
    high:     float = math.inf
    stretch:  bool = False
    points:   int = 0       # values expected from a full run; 0 where unknown

    def excess(self, value):
        """How far a value lies past the limit, as a fraction of it; negative inside."""
        if not math.isfinite(value):
            raise ValueError(f"{self.name}: value {value!r} is not a finite number")
        past = []
        if math.isfinite(self.high):
            past.append((value - self.high) / abs(self.high))
        if math.isfinite(self.low):
            past.append((self.low - value) / abs(self.low))
        if not past:
            raise ValueError(f"{self.name} has no limit")
        return max(past)


def rows(path):
    """The [[spec]] rows of a limits file, by name."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read rows from {path}: {error}") from error
    corners = len(table.get("corner", []))
    found = {}
    for spec in table.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"{path}: row {spec.get('name', '?')} has no limit")
        points = spec.get("samples", len(spec.get("corners", [])) or corners)
        found[spec["name"]] = Row(spec["name"], spec["figure"], float(spec.get("min", -math.inf)),
                                  float(spec.get("max", math.inf)), bool(spec.get("stretch", False)), points)
    if not found:
        raise ValueError(f"{path} holds no rows")
    return found


def binding(table, names=None):
    return {name: row for name, row in table.items() if not row.stretch and (names is None or name in names)}


# -----------------------------------------------------------------------------
# Signoff values
# -----------------------------------------------------------------------------

def values(path):
    """{row: [(where, value)]} from a signoff values.csv, every line read."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"signoff values missing: {path}; run signoff on the candidate first")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value {line['value']!r} is not finite")
            found.setdefault(line["row"], []).append((line["where"], value))
    if not found:
        raise ValueError(f"{path} holds no values")
    return found


@dataclass(frozen=True)
class Worst:
    value:  float
    where:  str
    excess: float


def worst(row, points):
    """The point furthest past (or least inside) the row's limit."""
    if not points:
        raise ValueError(f"{row.name}: no value was measured")
    where, value = max(points, key=lambda point: row.excess(point[1]))
    return Worst(value, where, row.excess(value))


def judged(row, points):
    """The worst point, or a miss past any limit where runs gave no value."""
    if row.points and len(points) > row.points:
        raise ValueError(f"{row.name}: {len(points)} values where a run gives {row.points}")
    if not points:
        return Worst(math.nan, "no value, since signoff lists none once a run fails", math.inf)
    found = worst(row, points)
    if row.points and len(points) < row.points:
        missing = row.points - len(points)
        return Worst(found.value, f"{found.where}; no value in {missing} of {row.points} runs", math.inf)
    return found


# -----------------------------------------------------------------------------
# Choice
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    name:      str
    worst:     dict                 # row: Worst, every binding row
    leak_ua:   float                # clamp leakage at 125 C, the larger corner
    area_um2:  float

    @property
    def misses(self):
        return {name: w for name, w in self.worst.items() if w.excess > 0}

    def miss_total(self):
        return sum(w.excess for w in self.misses.values())


def choose(candidates):
    """Every binding row met, then least hot leakage, then least area; else fewest misses, least excess."""
    if not candidates:
        raise ValueError("no candidate to choose from")
    rows_seen = {frozenset(c.worst) for c in candidates}
    if len(rows_seen) != 1:
        raise ValueError("the candidates were judged on different rows")
    meeting = [c for c in candidates if not c.misses]
    if meeting:
        best = min(meeting, key=lambda c: (c.leak_ua, c.area_um2))
        return best, "meets every binding row; least leakage at 125 C, then least area"
    best = min(candidates, key=lambda c: (len(c.misses), c.miss_total()))
    return best, "meets no full set; fewest missed rows, then the smallest excess"


# -----------------------------------------------------------------------------
# Area
# -----------------------------------------------------------------------------

MOS_DIFFUSION_UM = 0.9      # source and drain beside each gate, both sides
CMIM_EDGE_UM     = 1.2      # MIM enclosure around the plate
RPPD_EDGE_UM     = 0.8      # contact heads and spacing of a segment


def area_estimate(path, rates):
    """Drawn device area by hand, no routing; MESD and the ESD diodes at their gallery rates."""
    circuit = netlist.parse_all(Path(path).read_text(), str(path))["rail_clamp"]
    total = 0.0
    for item in circuit.instances:
        w = item.w * 1e6 if item.w is not None else None
        l = item.l * 1e6 if item.l is not None else None
        if item.device in ("sg13_hv_nmos", "sg13_hv_pmos"):
            total += rates["mesd"] * w if w >= rc_triggers.mesd().w else w * (l + MOS_DIFFUSION_UM)
        elif item.device == "cap_cmim":
            total += (w + CMIM_EDGE_UM) * (l + CMIM_EDGE_UM)
        elif item.device == "rppd":
            total += (w + RPPD_EDGE_UM) * (l + RPPD_EDGE_UM)
        elif item.device in rates["front"]:
            total += rates["front"][item.device]
        else:
            raise ValueError(f"{path}: no area rate for {item.device}")
    return total


# -----------------------------------------------------------------------------
# io_guard PS and ND
# -----------------------------------------------------------------------------

GATE_LINES = """let gate_drop = v(vdd) - v(xdut.xclamp.gate)
let pad_magnitude = abs(v(pad) - v({rail}))
let at_peak = pad_magnitude ge v_pad_peak_v
let t_pad_peak = vecmax(time * at_peak)
meas tran v_gate_drop_v find gate_drop at = t_pad_peak
print v_gate_drop_v"""


# With MESD at 150 fingers, rc_inverter's late rise of the rail stops ngspice
# 644 ns into PS at tt under the trapezoidal rule (timestep too small in D_P1's
# diodevdd_4kv), and both rules stop it at ff_cold on Y's isolbox junction. A
# run that stops is run once more with gear; one that stops again gives no value,
# and the table names both kinds.
GEAR   = ".option method=gear"
STALL  = "Timestep too small"
geared, stopped = [], []


def with_gear(text, bench):
    """The deck with gear integration set before its control section."""
    if text.count("\n.control") != 1:
        raise ValueError(f"{bench}: no single control section to set gear before")
    return text.replace("\n.control", f"\n{GEAR}\n.control", 1)


def io_peak(variant, bench, corner, folder):
    netlist = CELLS / f"io_guard_{pad.CHOSEN}_{variant}.spice"
    text = clamp_bound.deck(bench, corner, netlist, False)
    text = text.replace(".endc", GATE_LINES.format(rail=clamp_bound.RAILS[bench]) + "\n.endc", 1)
    run_folder = Path(folder) / "io" / variant / bench / corner.name
    try:
        output = spice.run(text, run_folder, f"{bench}.sp")
    except spice.SpiceError as error:
        if STALL not in str(error):
            raise
        try:
            output = spice.run(with_gear(text, bench), run_folder / "gear", f"{bench}.sp")
        except spice.SpiceError as again:
            if STALL not in str(again):
                raise
            stopped.append(f"{variant} {bench} {corner.name}: {STALL.lower()} "
                           f"{str(again).split('time = ')[-1].split(',')[0]} s into the zap with either rule")
            return None
        geared.append(f"{variant} {bench} {corner.name}")
    return read_figures(output, ["v_pad_peak_v", "v_rail_peak_v", "v_gate_drop_v"])


def io_worst(variant, corners, folder):
    """{row: (Worst, gate drop there)} of PS and ND over the corners."""
    table = rows(IO_LIMITS)
    found = {}
    for name, bench in IO_ROWS.items():
        points, drops = [], {}
        for corner in corners.values():
            figures = io_peak(variant, bench, corner, folder)
            if figures is None:
                continue
            points.append((corner.name, figures["v_pad_peak_v"]))
            drops[corner.name] = figures["v_gate_drop_v"]
        peak = worst(table[name], points)
        found[name] = (peak, drops[peak.where])
    return found


# -----------------------------------------------------------------------------
# Own rail runs
# -----------------------------------------------------------------------------

def rail_run(bench, netlist, corner, folder):
    return pad_benches.run_bench(bench, netlist, corner, folder)


def patched(case, folder, chosen):
    """A copy of the chosen rail clamp with one planted case applied."""
    patch = FAULTS / f"{case}.patch"
    if not patch.is_file():
        raise FileNotFoundError(f"planted case missing: {patch}")
    if f"--- a/cells/rail_clamp_{chosen}.spice" not in patch.read_text().splitlines():
        raise RuntimeError(f"{patch.name} is not a patch of rail_clamp_{chosen}")
    return pad_planted.apply_patch(patch, Path(folder) / f"rail_clamp_{chosen}_{case}.spice")


def planted(chosen, corners, folder):
    """{case: (Worst, row)} of each planted case on the chosen trigger at the locked corners."""
    table = rows(RAIL_LIMITS)
    found = {}
    for case, (bench, figure, row) in PLANTED.items():
        netlist = patched(case, Path(folder) / "planted", chosen)
        points = []
        for corner in corners.values():
            figures = rail_run(bench, netlist, corner, Path(folder) / "planted" / case / bench / corner.name)
            points.append((corner.name, figures[figure]))
        found[case] = (worst(table[row], points), row)
    return found


CROSSCHECK = {"hbm_rail": ("v_peak_v", "rail_peak_hbm"), "power_on_fast": ("droop_pct", "droop_fast_power_on")}
CROSSCHECK_TOLERANCE = 0.01


def crosscheck(chosen, corners, folder, signoff=SIGNOFF):
    """Largest relative gap between the own bench runs and signoff's values, on the chosen cell."""
    table = values(Path(signoff) / f"clamp_triggers-{chosen}" / "spec" / "values.csv")
    netlist = CELLS / f"rail_clamp_{chosen}.spice"
    gap = 0.0
    for bench, (figure, row) in CROSSCHECK.items():
        theirs = dict(table[row])
        for corner in corners.values():
            if corner.name not in theirs:
                raise ValueError(f"signoff has no {row} at {corner.name}")
            ours = rail_run(bench, netlist, corner, Path(folder) / "crosscheck" / bench / corner.name)[figure]
            gap = max(gap, abs(ours - theirs[corner.name]) / abs(theirs[corner.name]))
    if gap > CROSSCHECK_TOLERANCE:
        raise ValueError(f"own runs differ from signoff's by {100 * gap:.2f} %")
    return gap


def skewed_corners():
    found = []
    for process in ("sf", "fs"):
        for passive in ("bcs", "wcs"):
            for temp in (-40.0, 125.0):
                name = f"{process}_{passive}_{'hot' if temp > 0 else 'cold'}"
                found.append(pad_benches.Corner(name, process, temp, SKEWED_VDD, passive, passive))
    return found


def skewed(variant, folder):
    """{bench: [(corner, figure)]} of the power-on and leakage benches at the skewed crossings."""
    netlist = CELLS / f"rail_clamp_{variant}.spice"
    found = {}
    for bench, figure in SKEWED_BENCHES.items():
        for corner in skewed_corners():
            figures = rail_run(bench, netlist, corner, Path(folder) / "skewed" / variant / bench / corner.name)
            found.setdefault(bench, []).append((corner.name, figures[figure]))
    return found


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

def candidate(variant, rail_rows, corners, folder, rates, signoff=SIGNOFF):
    table = values(Path(signoff) / f"clamp_triggers-{variant}" / "spec" / "values.csv")
    found = {name: judged(row, table.get(name, [])) for name, row in rail_rows.items()}
    drops = {}
    for name, (peak, drop) in io_worst(variant, corners, folder).items():
        found[name] = peak
        drops[name] = drop
    hot = [value for where, value in table["clamp_leakage"] if where.split()[0] in
           {c.name for c in corners.values() if c.temp >= HOT_C}]
    if not hot:
        raise ValueError(f"clamp_triggers-{variant}: no clamp leakage at {HOT_C:g} C")
    area = area_estimate(CELLS / f"rail_clamp_{variant}.spice", rates)
    return Candidate(variant, found, max(hot), area), drops


def report(candidates, drops, chosen, why):
    lines = []
    for c in candidates:
        for name, w in c.worst.items():
            excess = "no value" if math.isinf(w.excess) else f"excess {100 * w.excess:+.1f} %"
            lines.append(f"{c.name}_{name} = {w.value:.6g}   # {w.where}, {excess}")
        for name, drop in drops[c.name].items():
            lines.append(f"{c.name}_{name}_gate_drop_v = {drop:.6g}")
        lines.append(f"{c.name}_leak_hot_ua = {c.leak_ua:.6g}")
        lines.append(f"{c.name}_area_um2 = {c.area_um2:.6g}")
        lines.append(f"{c.name}_misses = {len(c.misses)}   # {', '.join(sorted(c.misses)) or 'none'}")
    lines.append(f"chosen: {chosen.name} ({why})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the clamp triggers on the specification rows")
    parser.add_argument("--folder", default="build/triggers")
    parser.add_argument("--skewed", action="store_true", help="also run the sf and fs crossings (outside CI)")
    args = parser.parse_args(argv)
    try:
        corners = pad_benches.corners(RAIL_LIMITS)
        rail_rows = binding(rows(RAIL_LIMITS))
        rates = pad_budget.area_rates()
        judged, drops = [], {}
        for variant in rc_triggers.CANDIDATES:
            c, drop = candidate(variant, rail_rows, corners, args.folder, rates)
            judged.append(c)
            drops[variant] = drop
        chosen, why = choose(judged)
        for line in report(judged, drops, chosen, why):
            print(line)
        for run in geared:
            print(f"# {run}: stopped under the trapezoidal rule, run with gear")
        for run in stopped:
            print(f"# no value: {run}")
        gap = crosscheck(chosen.name, corners, args.folder)
        print(f"crosscheck_gap_pct = {100 * gap:.4g}   # own bench runs against signoff's, {chosen.name}")
        for case, (w, row) in planted(chosen.name, corners, args.folder).items():
            verdict = "flips" if w.excess > 0 else "does not flip"
            print(f"planted_{case} = {w.value:.6g}   # {w.where}; {verdict} {row}")
        if args.skewed:
            for variant in rc_triggers.CANDIDATES:
                for bench, points in skewed(variant, args.folder).items():
                    for where, value in points:
                        print(f"skewed_{variant}_{bench}_{where} = {value:.6g}")
    except (ValueError, KeyError, FileNotFoundError, RuntimeError, kit.KitError, spice.SpiceError,
            FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

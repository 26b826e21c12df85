# =============================================================================
# triggers.py : diode-string window of the level triggers
# =============================================================================

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from agave_guard import kit, spice
from agave_guard.sizing import clamp, pad, pad_runs

ROOT        = Path(__file__).resolve().parents[2]
FOLDER      = ROOT / "build" / "triggers"

HOT_CORNER  = "ff_hot"      # leakage corner of the rail clamp table
COLD_CORNER = "ss_cold"     # onset corner
HBT_CORNERS = ("typ", "bcs", "wcs")
COUNTS      = range(1, 11)

# The onset is the rail voltage at which the string passes I_ON into R1 with the
# first inverter at its trip point. A 10/1 um hv inverter trips near 1.0 V at ss
# and -40 C, so the string's foot is held at V_TH and its current read there.
R1_OHM      = 100e3         # the thesis's R1
V_TH        = 1.0           # V, trip point of the first inverter
I_ON        = V_TH / R1_OHM

SWEEP_STEP  = 0.005         # V, the onset's resolution
SWEEP_EXTRA = 1.0           # V above the per-stage headroom
CEILING     = 20.0          # V, no onset is sought above it
NOT_REACHED = 1e3           # V, what the deck prints when the sweep never passes I_ON

# pnpMPA collector area (um2) and perimeter (um) of each emitter size: the PCell's
# rules for 10 x 10 um and the card's defaults for its own 1 x 2 um device
PNP_COLLECTOR = {(10.0, 10.0): (255.0, 66.6), (1.0, 2.0): (13.33, 14.64)}


# -----------------------------------------------------------------------------
# String stages
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    """One string stage: a substrate PNP or a diode-connected hv MOS; sizes in um."""

    device:   str
    w:        float
    l:        float
    units:    int = 1       # repeated pnpMPA instances a stage
    headroom: float = 3.0   # V a stage may take in the onset sweep

    @property
    def pnp(self):
        return self.device == "pnpMPA"

    def lines(self, tag, anode, cathode):
        """Instances of one stage from anode to cathode; collectors and nMOS bulks on node 0."""
        if self.pnp:
            ac, pc = PNP_COLLECTOR[(self.w, self.l)]
            size = f"a={self.w * self.l:g}p p={2 * (self.w + self.l):g}u ac={ac:g}p pc={pc:g}u"
            return [f"X{tag}_u{k} 0 {cathode} {anode} pnpMPA {size}" for k in range(self.units)]
        size = f"w={self.w:g}u l={self.l:g}u ng=1"
        if self.device == "sg13_hv_nmos":
            return [f"X{tag} {anode} {anode} {cathode} 0 sg13_hv_nmos {size}"]
        if self.device == "sg13_hv_pmos":
            return [f"X{tag} {cathode} {cathode} {anode} {anode} sg13_hv_pmos {size}"]
        raise ValueError(f"no string stage of {self.device!r}")


# ngspice scales pnpMPA's base-collector current with the square of a, so the
# 10 x 10 um emitter is also run as fifty of the card's 1 x 2 um devices
KINDS = {
    "pnp_10x10":  Stage("pnpMPA", 10.0, 10.0, headroom=1.1),
    "pnp_50x2":   Stage("pnpMPA", 1.0, 2.0, units=50, headroom=1.1),
    "nmos_w1l1":  Stage("sg13_hv_nmos", 1.0, 1.0),
    "nmos_w1l2":  Stage("sg13_hv_nmos", 1.0, 2.0),
    "nmos_w1l5":  Stage("sg13_hv_nmos", 1.0, 5.0),
    "nmos_w5l1":  Stage("sg13_hv_nmos", 5.0, 1.0),
    "pmos_w1l2":  Stage("sg13_hv_pmos", 1.0, 2.0),
    "pmos_w5l1":  Stage("sg13_hv_pmos", 5.0, 1.0),
}


@dataclass(frozen=True)
class String:
    """The level triggers' string: count equal stages of one kind, w and l in um."""

    kind:   str
    count:  int
    w:      float
    l:      float

    @property
    def stage(self):
        return KINDS[self.kind]

    @property
    def device(self):
        return self.stage.device


# The window's pick: the fewest stages of its kind inside the leakage share (main() checks).
# The trigger study chose among the candidates with MESD at 89 fingers, and the
# window keeps that width; io_guard's attempts widened MESD after rc_hold was chosen.
STRING        = String("nmos_w5l1", 5, 5.0, 1.0)
STUDY_FINGERS = 89


def string_lines(tag, stage, count, top, foot):
    """count stages from top to foot, inner nodes named after the tag."""
    nodes = [top] + [f"{tag}_{k}" for k in range(1, count)] + [foot]
    lines = []
    for k in range(count):
        lines += stage.lines(f"{tag}_s{k}", nodes[k], nodes[k + 1])
    return lines


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def _tag(kind, count):
    return f"{kind}_n{count}"


def _libraries(kind, process, hbt):
    if KINDS[kind].pnp:
        return [f".lib cornerHBT.lib hbt_{hbt}"]
    return [f".lib cornerMOShv.lib mos_{process}"]


def leakage_deck(kind, counts, vdd, temp, process, hbt="typ"):
    """Every count of one kind across vdd, foot on VSS, current drawn from the top."""
    lines = [f"string leakage of {kind} at {vdd:g} V and {temp:g} C", *_libraries(kind, process, hbt),
             f"Vtop top 0 dc {vdd:g}"]
    for n in counts:
        tag = _tag(kind, n)
        lines.append(f"V{tag} top {tag}_top dc 0")
        lines += string_lines(tag, KINDS[kind], n, f"{tag}_top", "0")
    lines += [".control", "set num_threads=1", f"option temp={temp:g}", "op"]
    lines += [f"let i_{_tag(kind, n)}_ua = i(v{_tag(kind, n)}) * 1e6\nprint i_{_tag(kind, n)}_ua" for n in counts]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_top(stage, count):
    return min(CEILING, V_TH + stage.headroom * count + SWEEP_EXTRA)


def onset_deck(kind, counts, temp, process, hbt="typ"):
    """Each count swept on its own top with its foot at V_TH; onset where the foot first passes I_ON.

    A count that never passes I_ON in its sweep prints NOT_REACHED.
    """
    stage = KINDS[kind]
    lines = [f"string onset of {kind} at {I_ON * 1e6:g} uA and {temp:g} C", *_libraries(kind, process, hbt)]
    for n in counts:
        tag = _tag(kind, n)
        lines.append(f"V{tag} {tag}_top 0 dc 0")
        lines.append(f"V{tag}_foot {tag}_foot 0 dc {V_TH:g}")
        lines += string_lines(tag, stage, n, f"{tag}_top", f"{tag}_foot")
    lines += [".control", "set num_threads=1", f"option temp={temp:g}"]
    for n in counts:
        tag = _tag(kind, n)
        lines += [f"dc v{tag} {V_TH:g} {sweep_top(stage, n):g} {SWEEP_STEP:g}",
                  f"let hit = i(v{tag}_foot) ge {I_ON:.6g}",
                  f"let onset_{tag}_v = vecmin(v({tag}_top) * hit + {NOT_REACHED:g} * (1 - hit))",
                  f"print onset_{tag}_v"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def _corners(kind):
    return HBT_CORNERS if KINDS[kind].pnp else ("typ",)


def read_leakage(text, kind, counts):
    """{count: uA} of one leakage run log."""
    values = spice.read_figures(text, [f"i_{_tag(kind, n)}_ua" for n in counts])
    return {n: values[f"i_{_tag(kind, n)}_ua"] for n in counts}


def read_onset(text, kind, count):
    """Onset in volts of one onset run log; inf when the sweep never passed I_ON."""
    name = f"onset_{_tag(kind, count)}_v"
    volts = spice.read_figures(text, [name])[name]
    return math.inf if volts >= NOT_REACHED else volts


def leakage(kind, counts, vdd, corner, folder):
    """{count: {hbt corner: uA}} at the hot corner's process and temperature."""
    table = {n: {} for n in counts}
    for hbt in _corners(kind):
        deck = leakage_deck(kind, counts, vdd, corner.temp, corner.process, hbt)
        values = read_leakage(spice.run(deck, Path(folder) / f"leak_{kind}_{hbt}"), kind, counts)
        for n in counts:
            table[n][hbt] = values[n]
    return table


def onsets(kind, counts, corner, folder):
    """{count: {hbt corner: V}} at the cold corner's process and temperature.

    Each count runs in its own deck, because a sweep solves every string the deck holds.
    """
    table = {n: {} for n in counts}
    for hbt in _corners(kind):
        for n in counts:
            deck = onset_deck(kind, [n], corner.temp, corner.process, hbt)
            table[n][hbt] = read_onset(spice.run(deck, Path(folder) / f"onset_{_tag(kind, n)}_{hbt}"), kind, n)
    return table


# -----------------------------------------------------------------------------
# Window
# -----------------------------------------------------------------------------

def greatest(by_corner):
    """(corner, value) of the largest value over the corners."""
    if not by_corner:
        raise ValueError("no corner was simulated")
    return max(by_corner.items(), key=lambda item: item[1])


@dataclass(frozen=True)
class Row:
    kind:     str
    count:    int
    leak_ua:  float     # leakiest corner, hot
    onset_v:  float     # latest corner, cold


def rows(leaks, ons):
    """One row for each kind and count, the worst corner of each figure."""
    table = []
    for kind in leaks:
        for n in sorted(leaks[kind]):
            table.append(Row(kind, n, greatest(leaks[kind][n])[1], greatest(ons[kind][n])[1]))
    return table


def fewest(table, kind, budget_ua):
    """The row of the fewest stages of one kind whose leakage holds the budget, or None."""
    for row in sorted((r for r in table if r.kind == kind), key=lambda r: r.count):
        if row.leak_ua <= budget_ua:
            return row
    return None


def pick(table, budget_ua):
    """Of each kind's fewest stages inside the budget, the one with the least onset, or None."""
    candidates = [fewest(table, kind, budget_ua) for kind in dict.fromkeys(r.kind for r in table)]
    candidates = [row for row in candidates if row is not None]
    if not candidates:
        return None
    return min(candidates, key=lambda row: (row.onset_v, row.count))


def window(chosen, budget_ua, bound_v):
    """True when the chosen string holds both the leakage budget and the clamp bound."""
    return chosen is not None and chosen.leak_ua <= budget_ua and chosen.onset_v <= bound_v


def as_string(row):
    stage = KINDS[row.kind]
    return String(row.kind, row.count, stage.w, stage.l)


# -----------------------------------------------------------------------------
# Limits from the project
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Budget:
    vdd:        float       # V, the leakage row's supply
    row_ua:     float       # clamp leakage row
    mesd_ua:    float       # MESD alone at the hot corner
    bound_cold: float       # clamp bound at the cold corner's temperature
    bound_hot:  float
    rail_peak:  float       # rail peak row at the HBM current

    @property
    def string_ua(self):
        return self.row_ua - self.mesd_ua


def leakage_row(path=clamp.LIMITS):
    """(max uA, vdd) of the rail clamp's leakage row."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    rows_found = [row for row in table.get("spec", []) if row.get("name") == "clamp_leakage"]
    if len(rows_found) != 1 or "max" not in rows_found[0] or "vdd" not in rows_found[0].get("at", {}):
        raise ValueError(f"{path} holds no single clamp_leakage row with a max and a vdd")
    return float(rows_found[0]["max"]), float(rows_found[0]["at"]["vdd"])


def corner(name, corners):
    found = [c for c in corners if c.name == name]
    if len(found) != 1:
        raise ValueError(f"the rail clamp limits hold no single corner {name}")
    return found[0]


def budget(hot, cold, folder):
    """The string's leakage share and the clamp bound at both temperatures, from pad.py."""
    row_ua, vdd = leakage_row()
    mesd = pad_runs.mesd_leakage([STUDY_FINGERS], (hot.name, hot.process, hot.temp), vdd, folder)
    cell = pad.VERSIONS[pad.CHOSEN]
    drops = pad_runs.drops(cell, (cold.temp, hot.temp), folder)
    peak = pad.limits().pad_peak_v
    bounds = {t: pad.clamp_bound(pad_runs.mode_drops(group), peak) for t, group in drops.items()}
    _, rail_peak = clamp.locked()
    return Budget(vdd, row_ua, mesd[STUDY_FINGERS], bounds[cold.temp], bounds[hot.temp], rail_peak)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def simulate(folder, kinds=tuple(KINDS), counts=COUNTS):
    corners, _ = clamp.locked()
    hot, cold = corner(HOT_CORNER, corners), corner(COLD_CORNER, corners)
    limits = budget(hot, cold, folder)
    leaks = {kind: leakage(kind, counts, limits.vdd, hot, folder) for kind in kinds}
    ons = {kind: onsets(kind, counts, cold, folder) for kind in kinds}
    return limits, leaks, ons


def report(limits, leaks, ons):
    table = rows(leaks, ons)
    chosen = pick(table, limits.string_ua)
    is_open = window(chosen, limits.string_ua, limits.bound_cold)
    figures = [
        ("r1_ohm", R1_OHM),
        ("v_th_v", V_TH),
        ("i_on_ua", I_ON * 1e6),
        ("vdd_leak_v", limits.vdd),
        ("clamp_leak_row_ua", limits.row_ua),
        ("mesd_leak_ua", limits.mesd_ua),
        ("string_budget_ua", limits.string_ua),
        ("clamp_bound_m40_v", limits.bound_cold),
        ("clamp_bound_p125_v", limits.bound_hot),
        ("rail_peak_row_v", limits.rail_peak),
    ]
    words = [f"onset read where the string passes {I_ON * 1e6:g} uA into R1 = {R1_OHM / 1e3:g} kOhm "
             f"with its foot at the inverter trip point, {V_TH:g} V"]
    for row in table:
        figures.append((f"leak_{_tag(row.kind, row.count)}_ua", row.leak_ua))
        if math.isfinite(row.onset_v):
            figures.append((f"onset_{_tag(row.kind, row.count)}_v", row.onset_v))
        else:
            words.append(f"{row.count} x {row.kind}: no onset up to {sweep_top(KINDS[row.kind], row.count):g} V")
    for kind in leaks:
        best = fewest(table, kind, limits.string_ua)
        if best is None:
            words.append(f"{kind}: no count up to {max(leaks[kind])} holds {limits.string_ua:.3f} uA")
        else:
            words.append(f"{kind}: fewest inside the budget {best.count}, {best.leak_ua:.3g} uA, "
                         f"onset {best.onset_v:.3f} V")
    if chosen is None:
        figures.append(("window_open", 0.0))
        words.append("window empty: no string holds the leakage budget")
        return figures, words, None
    figures += [
        ("string_count", chosen.count),
        ("string_leak_ua", chosen.leak_ua),
        ("clamp_leak_ua", chosen.leak_ua + limits.mesd_ua),
    ]
    if math.isfinite(chosen.onset_v):
        figures += [("string_onset_v", chosen.onset_v), ("onset_margin_v", limits.bound_cold - chosen.onset_v)]
    figures.append(("window_open", 1.0 if is_open else 0.0))
    words.append(f"string: {chosen.count} x {chosen.kind}, clamp {chosen.leak_ua + limits.mesd_ua:.3f} uA "
                 f"at {limits.vdd:g} V and 125 C, onset {chosen.onset_v:.3f} V at -40 C")
    if is_open:
        words.append(f"window open: the onset is {limits.bound_cold - chosen.onset_v:.3f} V under the bound")
    else:
        words.append(f"window empty: the onset lies {chosen.onset_v - limits.bound_cold:.3f} V over the "
                     f"{limits.bound_cold:.3f} V clamp bound at -40 C, so a level trigger cannot hold PS "
                     f"and ND while it keeps the leakage row")
    if chosen.onset_v > limits.rail_peak:
        words.append(f"the onset also lies over the {limits.rail_peak:g} V rail peak row")
    return figures, words, chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="diode-string window of the level triggers")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder (default: build/triggers)")
    args = parser.parse_args(argv)

    try:
        figures, words, chosen = report(*simulate(args.folder))
        if chosen is None or as_string(chosen) != STRING:
            raise ValueError(f"the window picks {chosen and as_string(chosen)}, STRING holds {STRING}")
    except (ValueError, kit.KitError, spice.SpiceError, spice.FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_table(figures, words)
    return 0


if __name__ == "__main__":
    sys.exit(main())

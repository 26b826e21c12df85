# =============================================================================
# io_levers.py : PS and ND lever attempts and the choice among them
# =============================================================================

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from agave_guard.sizing import pad

TABLE   = Path(__file__).resolve().parent / "io_attempts.csv"
AIM_V   = 9.5       # the project's aim for PS and ND at the worst corner; the rows' limits bind first

# Price of a width in CI time on two cores. The base is the CI run of commit
# 17338fd (everything but io_guard on its extraction, MESD at 89 fingers).
# io_guard adds its four modes and its two faults' PS rows at five corners, and
# rail_clamp's zaps (hbm_rail twice, hbm_rail_fast, release and its fault's row,
# at five corners) grow with MESD as the PS run does.
CI_LIMIT_S     = 3600
CI_MARGIN_S    = 600       # extraction, fault builds and the tests' own runs
CI_CORES       = 2
CI_BASE_S      = 1812
BASE_FINGERS   = 89
IO_RUNS        = 30
RAIL_RUNS      = 25

COLUMNS = ("ps_v", "nd_v", "pd_v", "ns_v", "c_1ghz_ff", "c_1mhz_ff", "pad_leak_na", "clamp_leak_ua", "area_um2",
           "half_ps_v", "half_nd_v", "ps_cpu_s")
PEAKS   = ("ps_v", "nd_v", "pd_v", "ns_v")


@dataclass(frozen=True)
class Attempt:
    name:    str
    back:    int        # backing diodes a side, D_N1 and D_P2
    fingers: int        # MESD fingers


# The backing diodes first, then MESD wider at two widths, then both together
ATTEMPTS = (
    Attempt("today",          5,  89),
    Attempt("back6",          6,  89),
    Attempt("back7",          7,  89),
    Attempt("mesd120",        5, 120),
    Attempt("mesd150",        5, 150),
    Attempt("back7_mesd120",  7, 120),
    Attempt("back7_mesd150",  7, 150),
)


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def read_table(path=TABLE):
    """{name: (Attempt, {column: value})} of the recorded attempts; any gap or garbled value fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"attempt table missing: {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path} holds no attempt")
    found = {}
    for row in rows:
        if None in row or not row.get("name"):
            raise ValueError(f"{path}: unreadable row without a name or with values past the header: {row}")
        try:
            item = Attempt(row["name"], int(row["back"]), int(row["fingers"]))
            values = {column: float(row[column]) for column in COLUMNS}
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: unreadable row {row}: {error}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise ValueError(f"{path}: a figure of {item.name} is not finite")
        if item.name in found:
            raise ValueError(f"{path}: attempt {item.name} twice")
        found[item.name] = (item, values)
    return found


# -----------------------------------------------------------------------------
# Choice
# -----------------------------------------------------------------------------

def binding_misses(values, limits):
    """Binding rows an attempt misses, by the specification's limits."""
    misses = [column for column in PEAKS if abs(values[column]) > limits.pad_peak_v]
    misses += [column for column in ("c_1ghz_ff", "c_1mhz_ff") if values[column] > limits.cap_ff]
    if values["pad_leak_na"] > limits.leak_na:
        misses.append("pad_leak_na")
    if values["clamp_leak_ua"] > limits.clamp_leak_ua:
        misses.append("clamp_leak_ua")
    return misses


def ci_price_s(values, base):
    """CI seconds on two cores with this attempt's PS run time, against the base attempt's."""
    grown = max(values["ps_cpu_s"] - base["ps_cpu_s"], 0.0)
    return CI_BASE_S + (IO_RUNS * values["ps_cpu_s"] + RAIL_RUNS * grown) / CI_CORES


def _base(table):
    found = [values for item, values in table.values() if item.fingers == BASE_FINGERS]
    if not found:
        raise ValueError(f"no attempt at {BASE_FINGERS} fingers to price the others against")
    return min(found, key=lambda values: values["ps_cpu_s"])


def choose(table, limits, aim=AIM_V):
    """The attempt that keeps every binding row and CI's time: the smallest that reaches the aim, else the lowest peak.

    Among those that reach the aim the least area wins; where none does, the
    lowest worst of PS and ND, then the least area.
    """
    base = _base(table)
    kept = [(item, values) for item, values in table.values() if not binding_misses(values, limits)
            and ci_price_s(values, base) <= CI_LIMIT_S - CI_MARGIN_S]
    if not kept:
        raise ValueError("no attempt keeps every binding row inside CI's time")
    worst = lambda values: max(abs(values["ps_v"]), abs(values["nd_v"]))
    reaching = [(item, values) for item, values in kept if worst(values) <= aim]
    if reaching:
        return min(reaching, key=lambda pair: (pair[1]["area_um2"], worst(pair[1])))[0]
    return min(kept, key=lambda pair: (worst(pair[1]), pair[1]["area_um2"]))[0]


def main():
    table = read_table()
    limits = pad.limits()
    base = _base(table)
    for item, values in table.values():
        misses = binding_misses(values, limits)
        print(f"{item.name}: PS {values['ps_v']:.3f} V, ND {values['nd_v']:.3f} V, "
              f"half {values['half_ps_v']:.3f} / {values['half_nd_v']:.3f} V, "
              f"CI {ci_price_s(values, base) / 60:.0f} min, "
              f"{'misses ' + ', '.join(misses) if misses else 'keeps every binding row'}")
    chosen = choose(table, limits)
    print(f"chosen: {chosen.name} (back {chosen.back}, {chosen.fingers} fingers)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

# =============================================================================
# gallery_figures.py : gallery bench figures against the hand values
# =============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

from agave_guard.sizing import hand, primitives

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Reading a run log
# -----------------------------------------------------------------------------

def read_figures(text, names):
    """The named 'name = number' figures of a run log; every one must be there once."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{name} has no number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise FigureError(f"{name} is not finite: {value}")
        if name in found and found[name] != number:
            raise FigureError(f"{name} printed twice with different values")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"figures missing from the run log: {', '.join(missing)}")
    return found


def error_pct(measured, expected):
    if expected <= 0:
        raise FigureError(f"hand value {expected} is not positive")
    return 100.0 * (measured - expected) / expected


# -----------------------------------------------------------------------------
# Gallery comparisons
# -----------------------------------------------------------------------------

def capacitance_rows(text):
    names = [f"c_{cell}_ff" for cell in primitives.DIODE_STRIPS]
    measured = read_figures(text, names)
    rows = []
    for cell, strip in primitives.DIODE_STRIPS.items():
        expected = 1e15 * hand.strip_capacitance(strip.device, strip.w, strip.l, strip.count, strip.gap)
        rows.append((f"c_hand_{cell}_ff", expected))
        rows.append((f"cap_err_pct_{cell}", error_pct(measured[f"c_{cell}_ff"], expected)))
    return rows


def resistance_rows(text):
    names = [f"r_{cell}_ohm" for cell in primitives.RPPD_STRINGS]
    measured = read_figures(text, names)
    rows = []
    for cell, string in primitives.RPPD_STRINGS.items():
        expected = hand.rppd_resistance(string.w, string.l, string.count)
        rows.append((f"r_hand_{cell}_ohm", expected))
        rows.append((f"res_err_pct_{cell}", error_pct(measured[f"r_{cell}_ohm"], expected)))
    return rows


def run_log(parser, given):
    """The run log named on the command line, or the one signoff's post step reads."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    parser.error("no run log: give --log or set SIGNOFF_DIR")


def read_log(log):
    if not log.is_file():
        raise FigureError(f"run log missing: {log}")
    return log.read_text(errors="replace")


def print_rows(compute, log):
    """Print the rows that compute reads from a run log; exit status 1 when it cannot."""
    try:
        rows = compute(read_log(log))
    except (FigureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


COMPARISONS = {"cap": capacitance_rows, "res": resistance_rows}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print gallery figures against hand values")
    parser.add_argument("kind", choices=sorted(COMPARISONS))
    parser.add_argument("--log", help="run log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    return print_rows(COMPARISONS[args.kind], run_log(parser, args.log))


if __name__ == "__main__":
    sys.exit(main())

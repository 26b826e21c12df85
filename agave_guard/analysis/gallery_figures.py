# =============================================================================
# gallery_figures.py : gallery bench figures against the hand values
# =============================================================================

import argparse
import sys

from agave_guard.sizing import hand, primitives
from agave_guard.spice import error_pct, print_rows, read_figures, run_log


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


COMPARISONS = {"cap": capacitance_rows, "res": resistance_rows}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print gallery figures against hand values")
    parser.add_argument("kind", choices=sorted(COMPARISONS))
    parser.add_argument("--log", help="run log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    return print_rows(COMPARISONS[args.kind], run_log(parser, args.log))


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# cmim_figures.py : cap_cmim array group ratios against drawn unit counts
# =============================================================================

import argparse
import math
import re
import sys

from agave_guard import kit
from agave_guard.sizing import primitives
from agave_guard.spice import FigureError, print_rows, read_figures, run_log

MISMATCH_LIBRARY = "capacitors_mod_mismatch.lib"


# -----------------------------------------------------------------------------
# Mismatch by hand
# -----------------------------------------------------------------------------

def unit_spread():
    """The relative sigma that the kit's cap_cmim draws before it divides by sqrt(area in um2)."""
    path = kit.ngspice_models() / MISMATCH_LIBRARY
    text = path.read_text(errors="replace")
    body = re.search(r"(?ims)^\.subckt\s+cap_cmim\b(.*?)^\.ends", text)
    if not body:
        raise FigureError(f"no cap_cmim subcircuit in {path}")
    draw = re.search(r"agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", body.group(1))
    if not draw or "sqrt(l*w*1e12)" not in body.group(1).replace(" ", ""):
        raise FigureError(f"cap_cmim in {path} no longer draws agauss(1, s)/sqrt(area)")
    return float(draw.group(1))


def ratio_sigma_pct(array):
    """Sigma of the ratio error in percent: sigma_unit sqrt(1/n_first + 1/n_other), the largest over groups."""
    unit = 100 * unit_spread() / math.sqrt(array.w * array.l)
    counts = array.unit_counts()
    first, *others = array.groups
    return max(unit * math.sqrt(1 / counts[first] + 1 / counts[group]) for group in others)


# -----------------------------------------------------------------------------
# Ratios from a run log
# -----------------------------------------------------------------------------


def ratio_rows(text):
    """Each array's group ratio error in percent: every group against the first, the largest kept."""
    names = [f"c_{cell}_{group.lower()}_ff" for cell, array in primitives.CMIM_ARRAYS.items() for group in array.groups]
    measured = read_figures(text, names)
    for name in names:
        if measured[name] <= 0:
            raise FigureError(f"{name} = {measured[name]} is not a positive capacitance")

    rows = []
    for cell, array in primitives.CMIM_ARRAYS.items():
        counts = array.unit_counts()
        first, *others = array.groups
        errors = []
        for group in others:
            ratio = measured[f"c_{cell}_{group.lower()}_ff"] / measured[f"c_{cell}_{first.lower()}_ff"]
            errors.append(100.0 * (ratio / (counts[group] / counts[first]) - 1))
        rows.append((f"ratio_err_pct_{cell}", max(errors, key=abs)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="print cap_cmim array ratio errors")
    parser.add_argument("--log", help="run log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    return print_rows(ratio_rows, run_log(parser, args.log))


if __name__ == "__main__":
    sys.exit(main())

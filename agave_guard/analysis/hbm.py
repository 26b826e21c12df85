# =============================================================================
# hbm.py : HBM source hand figures and short-circuit figures
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

from agave_guard.spice import FigureError, read_figures, read_log, run_log

C_HBM_F       = 100e-12
R_HBM_OHM     = 1.5e3
VZAP_V        = 2000.0
TRISE_S       = 2.5e-9
TRISE_FAST_S  = 0.25e-9
TAU_S         = R_HBM_OHM * C_HBM_F

SHORT_FIGURES = ("i_short_a", "t_rise_ns")


# -----------------------------------------------------------------------------
# Hand figures
# -----------------------------------------------------------------------------

# Into a short the current is vzap / R (t / trise) exp(-t^2 / (2 trise tau))
# during the ramp, so it peaks at the ramp's end while trise < tau.

def short_peak_a(vzap=VZAP_V, trise=TRISE_S):
    """Peak short-circuit current in the zap's direction."""
    return abs(vzap) / R_HBM_OHM * math.exp(-trise / 2 / TAU_S)


# The decay moves the 10 % point earlier by 0.099 and the 90 % point by 0.171
# of trise^2 / (2 tau), to first order, so the rise is 0.036 trise^2 / tau
# short of 0.8 trise (1.5 ps at 2.5 ns).

def short_rise_ns(trise=TRISE_S):
    """10-90 % rise of the short-circuit current."""
    return 1e9 * (0.8 * trise - 0.036 * trise**2 / TAU_S)


# -----------------------------------------------------------------------------
# Run logs
# -----------------------------------------------------------------------------

def read_short(text):
    """i_short_a and t_rise_ns of a run log; both positive, the rise in ns."""
    figures = read_figures(text, SHORT_FIGURES)
    for name, value in figures.items():
        if value <= 0:
            raise FigureError(f"{name} is not positive: {value}")
    if figures["t_rise_ns"] < 1e-3:
        raise FigureError(f"t_rise_ns = {figures['t_rise_ns']} reads as seconds, not ns")
    return figures


def read_short_log(path):
    return read_short(read_log(Path(path)))


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="print short-circuit figures against hand values")
    parser.add_argument("--fast", action="store_true", help="the 0.25 ns ramp")
    parser.add_argument("--vzap", type=float, default=VZAP_V)
    parser.add_argument("--log", help="run log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    log = run_log(parser, args.log)
    trise = TRISE_FAST_S if args.fast else TRISE_S
    try:
        figures = read_short_log(log)
    except (FigureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    peak = short_peak_a(args.vzap, trise)
    rise = short_rise_ns(trise)
    print(f"i_short_hand_a = {peak:.6g}")
    print(f"i_short_err_pct = {100.0 * (figures['i_short_a'] - peak) / peak:.6g}")
    print(f"t_rise_hand_ns = {rise:.6g}")
    print(f"t_rise_err_pct = {100.0 * (figures['t_rise_ns'] - rise) / rise:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

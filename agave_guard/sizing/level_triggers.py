# =============================================================================
# level_triggers.py : sizes of the three level-triggered clamp triggers
# =============================================================================

import argparse
import sys
from dataclasses import dataclass

from agave_guard import kit, spice
from agave_guard.sizing import pad, rc_triggers, triggers
from agave_guard.sizing.rc_triggers import Cap, Mos

PMOS_L = 0.40       # um, the hv pMOS minimum

# The thesis's 100 kOhm and 2 kOhm, as rppd strings (about 260 Ohm a square)
R_100K = pad.Resistor(0.5, 97.0, 2)
R_2K   = pad.Resistor(4.0, 30.6)

# The thesis's 1 pF C1
C_1P   = Cap(25.8, 25.8)


# -----------------------------------------------------------------------------
# Diode trigger
# -----------------------------------------------------------------------------

# The first inverter is skewed ten to one so that it trips near triggers.V_TH
# at ss and -40 C; its pMOS is still strong enough for N1 to follow a 25 ns
# power-on. The second drives MESD's 9 pF gate in about 1 ns.
@dataclass(frozen=True)
class DiodeTrigger:
    string: triggers.String = triggers.STRING
    r1:     pad.Resistor = R_100K
    mp1:    Mos = Mos(4.0, PMOS_L)
    mn1:    Mos = Mos(40.0, 0.45, 2)
    mp2:    Mos = Mos(200.0, PMOS_L, 4)
    mn2:    Mos = Mos(50.0, 0.45, 1)


# -----------------------------------------------------------------------------
# Positive feedback
# -----------------------------------------------------------------------------

# MP1 scaled from the thesis's 80 um at 400 um of MESD to drive 9 pF; MN1 stays
# at the thesis's 2 um, since it only lets the string conduct once the gate moves.
@dataclass(frozen=True)
class PositiveFeedback:
    string: triggers.String = triggers.STRING
    r1:     pad.Resistor = R_100K
    mn1:    Mos = Mos(2.0, 0.45)
    mp1:    Mos = Mos(200.0, PMOS_L, 4)
    rg:     pad.Resistor = R_2K


# -----------------------------------------------------------------------------
# Double detector
# -----------------------------------------------------------------------------

# MP1 and MP2 in series take twice the width of one driver. MN1 is widened from
# the thesis's 2 um so that it pulls N3 a volt under VDD through R3 with its gate
# at 0.83 V instead of 1.19 V (ss, -40 C).
@dataclass(frozen=True)
class DoubleDetector:
    string: triggers.String = triggers.STRING
    r1:     pad.Resistor = R_100K
    c1:     Cap = C_1P
    r2:     pad.Resistor = R_100K
    r3:     pad.Resistor = R_2K
    mn1:    Mos = Mos(20.0, 0.45)
    mp1:    Mos = Mos(400.0, PMOS_L, 8)
    mp2:    Mos = Mos(400.0, PMOS_L, 8)
    rg:     pad.Resistor = R_2K

    def tau_s(self):
        return self.r1.ohms * self.c1.farads


DIODE_TRIGGER     = DiodeTrigger()
POSITIVE_FEEDBACK = PositiveFeedback()
DOUBLE_DETECTOR   = DoubleDetector()

TRIGGERS = {
    "diode_trigger":     DIODE_TRIGGER,
    "positive_feedback": POSITIVE_FEEDBACK,
    "double_detector":   DOUBLE_DETECTOR,
}


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def figures():
    """Hand values of the three level triggers at typ."""
    string = triggers.STRING
    return [
        ("string_count",               string.count),
        ("string_w_um",                string.w),
        ("string_l_um",                string.l),
        ("diode_trigger_r1_kohm",      DIODE_TRIGGER.r1.ohms / 1e3),
        ("diode_trigger_mp2_um",       DIODE_TRIGGER.mp2.w),
        ("positive_feedback_r1_kohm",  POSITIVE_FEEDBACK.r1.ohms / 1e3),
        ("positive_feedback_rg_kohm",  POSITIVE_FEEDBACK.rg.ohms / 1e3),
        ("positive_feedback_mp1_um",   POSITIVE_FEEDBACK.mp1.w),
        ("double_detector_r1_kohm",    DOUBLE_DETECTOR.r1.ohms / 1e3),
        ("double_detector_c1_pf",      DOUBLE_DETECTOR.c1.farads * 1e12),
        ("double_detector_tau_ns",     DOUBLE_DETECTOR.tau_s() * 1e9),
        ("double_detector_r2_kohm",    DOUBLE_DETECTOR.r2.ohms / 1e3),
        ("double_detector_r3_kohm",    DOUBLE_DETECTOR.r3.ohms / 1e3),
        ("double_detector_rg_kohm",    DOUBLE_DETECTOR.rg.ohms / 1e3),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand values of the five clamp triggers")
    parser.parse_args(argv)
    try:
        rows = rc_triggers.figures() + figures()
    except (ValueError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_table(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# rc_triggers.py : sizes of the RC-timed clamp triggers
# =============================================================================

from dataclasses import dataclass

from agave_guard.sizing import clamp, pad

CMIM_FF_PER_UM2 = 1.5       # cap_cmim area capacitance, typ, for the hand time constants
MESD_FINGERS    = pad.MESD_FINGERS
CANDIDATES      = ("rc_inverter", "rc_hold", "diode_trigger", "positive_feedback", "double_detector")
REFERENCE       = "rc_inverter"
REVERSE_DIODE   = "diodevss_4kv"


@dataclass(frozen=True)
class Mos:
    """A kit hv MOS: total drawn width, length and fingers (um)."""

    w:  float
    l:  float = clamp.LENGTH
    ng: int = 1


@dataclass(frozen=True)
class Cap:
    """A square or oblong cap_cmim (um)."""

    w: float
    l: float

    @property
    def farads(self):
        return self.w * self.l * CMIM_FF_PER_UM2 * 1e-15


def mesd():
    return Mos(MESD_FINGERS * clamp.FINGER_W, clamp.LENGTH, MESD_FINGERS)


# -----------------------------------------------------------------------------
# RC inverter, the thesis's reference
# -----------------------------------------------------------------------------

# R1 and C1 as the thesis's table 3.1; the inverter scaled to MESD's gate
@dataclass(frozen=True)
class RcInverter:
    r1:  pad.Resistor = pad.Resistor(0.5, 97.0, 2)
    c1:  Cap = Cap(25.8, 25.8)
    mp1: Mos = Mos(400.0, clamp.LENGTH, 8)
    mn1: Mos = Mos(100.0, clamp.LENGTH, 2)

    def tau_s(self):
        return self.r1.ohms * self.c1.farads


# -----------------------------------------------------------------------------
# RC detector with a timed hold
# -----------------------------------------------------------------------------

# A 1 ns detector fires on the HBM edge and not on the 25 ns power-on. A
# one-shot whose capacitor hangs from VDD holds MESD's gate at the rail for
# 1.5 us or more, until the source's 100 pF is spent, and follows any ramp of
# the rail. A hold of 0.9 us let the rail climb to 4.9 V at ff_cold after it.
@dataclass(frozen=True)
class RcHold:
    # detector
    r_detect:  pad.Resistor = pad.Resistor(1.0, 20.0)
    c_detect:  Cap = Cap(12.0, 12.0)

    # set inverter, skewed to trip before the direct path
    mp_set:    Mos = Mos(32.0, clamp.LENGTH, 2)
    mn_set:    Mos = Mos(0.5, 4.0)
    r_set:     pad.Resistor = pad.Resistor(0.5, 96.0, 2)
    mn_fire:   Mos = Mos(100.0, clamp.LENGTH, 4)

    # one-shot
    c_hold:    Cap = Cap(36.5, 36.5)
    r_hold:    pad.Resistor = pad.Resistor(0.5, 173.0, 10)
    mp_hold:   Mos = Mos(16.0)

    # driver chain
    mp1:       Mos = Mos(4.0)
    mn1:       Mos = Mos(2.0)
    mn1_hold:  Mos = Mos(2.0)
    mp2:       Mos = Mos(20.0, clamp.LENGTH, 2)
    mn2:       Mos = Mos(10.0)
    mp3:       Mos = Mos(400.0, clamp.LENGTH, 8)
    mn3:       Mos = Mos(6.0)

    # gate network
    r_gate:    pad.Resistor = pad.Resistor(0.5, 96.0, 2)
    c_couple:  Cap = Cap(36.0, 36.0)

    def tau_detect_s(self):
        return self.r_detect.ohms * self.c_detect.farads

    def tau_hold_s(self):
        return self.r_hold.ohms * self.c_hold.farads


RC_INVERTER = RcInverter()
RC_HOLD     = RcHold()


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def figures():
    """Hand values of the two RC triggers at typ."""
    return [
        ("mesd_width_um",            mesd().w),
        ("rc_inverter_r1_kohm",      RC_INVERTER.r1.ohms / 1e3),
        ("rc_inverter_c1_pf",        RC_INVERTER.c1.farads * 1e12),
        ("rc_inverter_tau_ns",       RC_INVERTER.tau_s() * 1e9),
        ("rc_hold_r_detect_kohm",    RC_HOLD.r_detect.ohms / 1e3),
        ("rc_hold_c_detect_pf",      RC_HOLD.c_detect.farads * 1e12),
        ("rc_hold_tau_detect_ns",    RC_HOLD.tau_detect_s() * 1e9),
        ("rc_hold_r_hold_kohm",      RC_HOLD.r_hold.ohms / 1e3),
        ("rc_hold_c_hold_pf",        RC_HOLD.c_hold.farads * 1e12),
        ("rc_hold_tau_hold_ns",      RC_HOLD.tau_hold_s() * 1e9),
        ("rc_hold_r_gate_kohm",      RC_HOLD.r_gate.ohms / 1e3),
        ("rc_hold_c_couple_pf",      RC_HOLD.c_couple.farads * 1e12),
    ]

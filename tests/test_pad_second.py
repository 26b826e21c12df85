# =============================================================================
# test_pad_second.py : pad peak and gate drive against second figures
# =============================================================================

from pathlib import Path

import pytest

from agave_guard import spice
from agave_guard.analysis import clamp_bound, pad_benches
from agave_guard.sizing import pad
from agave_guard.spice import read_figures

ROOT     = Path(__file__).resolve().parents[1]
IO_CELL  = ROOT / "cells" / "io_guard_esd.spice"
LIMITS   = ROOT / "signoff" / "io_guard.limits.toml"


# -----------------------------------------------------------------------------
# Parallel group by hand
# -----------------------------------------------------------------------------

def _group_deck():
    return "\n".join([
        "mixed front at the HBM current", ".lib cornerDIO.lib dio_tt",
        "I1 0 a dc 1.333", "X1 0 a 0 diodevdd_4kv", "X2 0 a 0 diodevdd_2kv",
        ".control", "op", "let v_group_v = v(a)", "print v_group_v", ".endc", ".end", ""])


def test_group_voltage_against_ngspice(tmp_path):
    simulated = read_figures(spice.run(_group_deck(), tmp_path), ["v_group_v"])["v_group_v"]
    assert clamp_bound.group_voltage(["diodevdd_4kv", "diodevdd_2kv"], 1.333) == pytest.approx(simulated, rel=1e-4)


def test_group_voltage_in_both_orders():
    first = clamp_bound.group_voltage(["diodevdd_4kv", "diodevdd_2kv"], 1.333)
    second = clamp_bound.group_voltage(["diodevdd_2kv", "diodevdd_4kv"], 1.333)
    assert first == pytest.approx(second, rel=1e-6)


@pytest.mark.parametrize("devices, current", [([], 1.0), (["diodevdd_4kv"], 0.0), (["diodevdd_4kv"], -1.0)])
def test_group_voltage_refuses_garbled_input(devices, current):
    with pytest.raises(ValueError):
        clamp_bound.group_voltage(devices, current)


# -----------------------------------------------------------------------------
# PD peak against the hand sum
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_pd_peak_against_hand(tmp_path, corner_name):
    """The PD peak is the two P-side groups at the pad's peak current, within 10 %."""
    corner = pad_benches.corners(LIMITS)[corner_name]
    figures = pad_benches.run_bench("hbm_pd", IO_CELL, corner, tmp_path, clamp_bound.INCLUDES)
    hand = clamp_bound.pd_hand(pad.VERSIONS[pad.CHOSEN], figures["i_pad_peak_a"])
    assert figures["v_pad_peak_v"] == pytest.approx(hand, rel=0.10)


def test_pd_hand_sees_a_quarter_front():
    cell = pad.VERSIONS[pad.CHOSEN]
    quarter = pad.PadCell(cell.name, (pad.Diodes("diodevdd_2kv"),), pad.Diodes("diodevdd_4kv", 1),
                          cell.d_n2, cell.d_p2, cell.r_p, cell.r_n)
    assert clamp_bound.pd_hand(quarter, 1.322) > 10.0 > clamp_bound.pd_hand(cell, 1.322)


# -----------------------------------------------------------------------------
# Gate drive of the clamp-bound runs
# -----------------------------------------------------------------------------

def test_gate_held_under_its_drain(tmp_path):
    """One pMOS diode holds the gate about 1 V under the drain at the PS peak."""
    corner = pad_benches.corners(LIMITS)["ss_hot"]
    one = clamp_bound.run("gate1", "hbm_ps", corner, tmp_path)
    two = clamp_bound.run("gate2", "hbm_ps", corner, tmp_path)
    assert 0.5 < one["v_gate_drop_v"] < 1.5
    assert 1.5 < two["v_gate_drop_v"] < 2.5
    assert two["v_pad_peak_v"] > one["v_pad_peak_v"]


def test_unknown_drive_fails(tmp_path):
    corner = pad_benches.corners(LIMITS)["tt"]
    with pytest.raises(KeyError):
        clamp_bound.run("gate9", "hbm_ps", corner, tmp_path)

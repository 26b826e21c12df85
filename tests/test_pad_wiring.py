# =============================================================================
# test_pad_wiring.py : wiring budget check, path resistance and halved wiring
# =============================================================================

from pathlib import Path

import pytest

from agave_guard.analysis import pad_benches, pad_wiring
from agave_guard.sizing import pad

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
STANDIN  = CASES / "pad_wiring_standin.spice"
R_OHM    = 0.1
I_AMP    = 1.3


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("factor, expected", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_check_at_the_edges_in_both_senses(factor, expected):
    assert pad_wiring.agrees(factor * R_OHM * I_AMP, R_OHM, I_AMP) is expected


@pytest.mark.parametrize("resistance, current", [(0.0, I_AMP), (-R_OHM, I_AMP), (R_OHM, 0.0), (R_OHM, -I_AMP)])
def test_check_fails_without_positive_resistance_and_current(resistance, current):
    assert not pad_wiring.agrees(R_OHM * I_AMP, resistance, current)


# -----------------------------------------------------------------------------
# Path resistance
# -----------------------------------------------------------------------------

def test_path_resistance_of_the_small_netlist_is_the_hand_value():
    legs = pad_wiring.path_resistance(pad_wiring.read_extracted(CASES / "pad_wiring_small.spice"))
    assert legs["ps"] == pytest.approx({"PAD": 0.1, "X": 0.35, "VDD": 0.2})
    assert legs["nd"] == pytest.approx({"VSS": 0.5, "Y": 0.25, "PAD": 0.1})


def test_path_resistance_of_the_standin_is_the_hand_value():
    legs = pad_wiring.path_resistance(pad_wiring.read_extracted(STANDIN))
    back = 0.05 / pad.CHOSEN_BACK
    assert sum(legs["ps"].values()) == pytest.approx(0.05 + (0.025 + back) + back)
    assert sum(legs["nd"].values()) == pytest.approx(back + (back + 0.05) + 0.1)


@pytest.mark.parametrize("case", ["pad_wiring_garbled.spice", "pad_wiring_missing.spice"])
def test_garbled_or_missing_netlist_fails(case, tmp_path):
    with pytest.raises(ValueError):
        pad_wiring.read_extracted(CASES / case)
    assert pad_wiring.main(["--folder", str(tmp_path), "--extracted", str(CASES / case)]) == 1


# -----------------------------------------------------------------------------
# Halved wiring, simulated
# -----------------------------------------------------------------------------

def _rise(extracted, folder):
    corner = pad_benches.corners(pad_wiring.clamp_bound.LIMITS)[pad_wiring.CORNER]
    with_wiring = pad_wiring.copy(pad_wiring.CHOSEN, folder / "extracted.spice",
                                  pad_wiring.read_extracted(extracted))
    schematic = pad_wiring.copy(pad_wiring.CHOSEN, folder / "schematic.spice")
    figures, failures = pad_wiring.run_all(2, [
        ("extracted", with_wiring, "hbm_ps", corner, folder / "extracted"),
        ("schematic", schematic, "hbm_ps", corner, folder / "schematic")])
    assert not failures
    peak = figures["extracted"]
    return peak["v_pad_peak_v"] - figures["schematic"]["v_pad_peak_v"], peak["i_pad_peak_a"]


def test_halved_wiring_fails_against_the_original_resistance(tmp_path):
    resistance = sum(pad_wiring.path_resistance(pad_wiring.read_extracted(STANDIN))["ps"].values())
    rise, current = _rise(STANDIN, tmp_path / "full")
    assert pad_wiring.agrees(rise, resistance, current)
    halved = pad_wiring.scaled(STANDIN, 0.5, tmp_path / "halved.spice")
    rise, current = _rise(halved, tmp_path / "halved")
    assert not pad_wiring.agrees(rise, resistance, current)

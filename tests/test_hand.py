# =============================================================================
# test_hand.py : hand capacitance and resistance figures
# =============================================================================

import pytest

from agave_guard.sizing import hand


def test_dantenna_junction_by_card():
    # cj0 0.9371 fF/um2 and cjsw 0.01821 fF/um from diodes.lib
    expected = 0.9371e-15 * 60 * 1.9 + 0.01821e-15 * 2 * (60 + 1.9)
    assert hand.junction_capacitance("dantenna", 60, 1.9) == pytest.approx(expected, rel=1e-9)


def test_dpantenna_junction_by_card():
    expected = 0.8252e-15 * 20 * 1.9 + 0.03657e-15 * 2 * (20 + 1.9)
    assert hand.junction_capacitance("dpantenna", 20, 1.9) == pytest.approx(expected, rel=1e-9)


def test_strips_add():
    one = hand.junction_capacitance("dantenna", 3.75, 1.9)
    assert hand.junction_capacitance("dantenna", 3.75, 1.9, 16) == pytest.approx(16 * one)


@pytest.mark.parametrize("w, l", [(0.47, 1.9), (1.9, 0.47), (1000.01, 1.9), (1.9, 1000.01)])
def test_diode_size_just_past_limits_fails(w, l):
    with pytest.raises(ValueError):
        hand.junction_capacitance("dantenna", w, l)


@pytest.mark.parametrize("w, l", [(0.48, 0.48), (1000.0, 1000.0)])
def test_diode_size_at_limits_passes(w, l):
    assert hand.junction_capacitance("dpantenna", w, l) > 0


def test_unknown_diode_and_empty_strip_fail():
    with pytest.raises(ValueError):
        hand.junction_capacitance("nodiode", 1, 1)
    with pytest.raises(ValueError):
        hand.junction_capacitance("dantenna", 1, 1, 0)


def test_metal1_edge_term_by_hand():
    # plate 59.75 x 1.65 um, edge only
    assert hand.metal1_capacitance(60, 1.9) == pytest.approx(44.749e-18 * 2 * (59.75 + 1.65), rel=1e-9)
    # two strips: the plate spans both and 0.75 um of field between them
    two = 44.749e-18 * 2 * (3.5 + 4.05) + 35.015e-18 * 0.75 * 3.5
    assert hand.metal1_capacitance(3.75, 1.9, 2) == pytest.approx(two, rel=1e-9)
    # the smallest strip's Metal1 is grown to 0.09 um2
    assert hand.metal1_capacitance(0.48, 0.48) == pytest.approx(44.749e-18 * 4 * 0.3, rel=1e-9)


def test_metal1_term_rejects_bad_counts():
    with pytest.raises(ValueError):
        hand.metal1_capacitance(1, 1, 0)
    with pytest.raises(ValueError):
        hand.metal1_capacitance(1, 1, 2, -0.01)


def test_metal1_term_is_small_beside_junction():
    metal = hand.metal1_capacitance(60, 1.9)
    junction = hand.junction_capacitance("dantenna", 60, 1.9)
    assert 0.03 < metal / junction < 0.08


def test_rppd_by_sheet_and_ends():
    # 260 Ohm/sq over w + 6 nm, and 35 Ohm um at each end
    expected = 260.0 * 20 / 0.506 + 2 * 35.0 / 0.5
    assert hand.rppd_resistance(0.5, 20) == pytest.approx(expected, rel=1e-9)
    assert hand.rppd_resistance(0.5, 20, 32) == pytest.approx(32 * expected, rel=1e-9)


@pytest.mark.parametrize("w, l", [(0.49, 2), (2, 0.49), (1000.01, 2), (2, 1000.01)])
def test_rppd_size_just_past_limits_fails(w, l):
    with pytest.raises(ValueError):
        hand.rppd_resistance(w, l)


def test_rppd_empty_string_fails():
    with pytest.raises(ValueError):
        hand.rppd_resistance(1, 1, 0)


def test_missing_model_file_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    hand.diode_card.cache_clear()
    hand.rppd_constants.cache_clear()
    try:
        with pytest.raises(hand.kit.KitError, match="missing"):
            hand.diode_card("darea")
        with pytest.raises(hand.kit.KitError, match="missing"):
            hand.rppd_constants()
    finally:
        hand.diode_card.cache_clear()
        hand.rppd_constants.cache_clear()


def test_garbled_model_card_fails(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "diodes.lib").write_text(".MODEL darea D (is=1e-19 n=1.0)\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    hand.diode_card.cache_clear()
    try:
        with pytest.raises(hand.kit.KitError, match="no zero-bias"):
            hand.junction_capacitance("dantenna", 1, 1)
        with pytest.raises(hand.kit.KitError, match="not found"):
            hand.diode_card("dparea")
    finally:
        hand.diode_card.cache_clear()

# =============================================================================
# test_triggers.py : diode-string window and the level triggers' sizes
# =============================================================================

import math
from pathlib import Path

import pytest

from agave_guard import spice
from agave_guard.sizing import clamp, level_triggers, triggers

CASES = Path(__file__).resolve().parent / "cases"

# ngspice scales pnpMPA's base-collector current with the square of a, so one
# 100 um2 device reads far more than fifty of the card's 2 um2 devices
PNP_AREA = ("the 10 x 10 um pnpMPA reads about ten times the leakage of the same emitter as fifty 2 um2 "
            "devices at 3.6 V and 125 C, from ngspice's area scaling of the base-collector current")


def _row(kind, count, leak, onset):
    return triggers.Row(kind, count, leak, onset)


def _corners(name):
    corners, _ = clamp.locked()
    return triggers.corner(name, corners)


# -----------------------------------------------------------------------------
# Worst corner
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, corner", [({"typ": 1.0, "bcs": 2.0}, "bcs"), ({"bcs": 2.0, "typ": 1.0}, "bcs"),
                                            ({"typ": 3.0, "wcs": 2.0}, "typ")])
def test_greatest_picks_the_larger_corner_in_both_orders(values, corner):
    assert triggers.greatest(values)[0] == corner


def test_greatest_needs_a_corner():
    with pytest.raises(ValueError, match="no corner"):
        triggers.greatest({})


def test_rows_take_the_leakiest_and_the_latest_corner():
    leaks = {"pnp_10x10": {3: {"typ": 2.0, "bcs": 5.0, "wcs": 1.0}}}
    ons = {"pnp_10x10": {3: {"typ": 3.5, "bcs": 3.4, "wcs": 3.6}}}
    assert triggers.rows(leaks, ons) == [_row("pnp_10x10", 3, 5.0, 3.6)]


# -----------------------------------------------------------------------------
# Fewest stages and the pick
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_fewest_takes_the_least_count_inside_the_budget_in_both_orders(order):
    table = [_row("nmos_w1l1", 4, 1.5, 7.0), _row("nmos_w1l1", 5, 0.2, 9.0), _row("nmos_w1l1", 6, 0.01, 11.0)]
    assert triggers.fewest(table[::order], "nmos_w1l1", 0.5).count == 5


def test_fewest_at_and_just_past_the_budget():
    table = [_row("nmos_w1l1", 4, 0.536, 7.0), _row("nmos_w1l1", 5, 0.1, 9.0)]
    assert triggers.fewest(table, "nmos_w1l1", 0.536).count == 4
    assert triggers.fewest(table, "nmos_w1l1", 0.536 - 1e-9).count == 5
    assert triggers.fewest(table, "nmos_w1l1", 0.05) is None


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_least_onset_over_kinds_in_both_orders(order):
    table = [_row("nmos_w1l1", 5, 0.12, 9.4), _row("nmos_w5l1", 5, 0.44, 8.7), _row("pmos_w1l2", 5, 0.38, 10.1)]
    assert triggers.pick(table[::order], 0.536).kind == "nmos_w5l1"


def test_pick_drops_a_kind_just_past_the_budget():
    table = [_row("nmos_w1l1", 5, 0.12, 9.4), _row("nmos_w5l1", 5, 0.536 + 1e-9, 8.7)]
    assert triggers.pick(table, 0.536).kind == "nmos_w1l1"


def test_pick_of_no_string_inside_the_budget_is_none():
    assert triggers.pick([_row("pnp_10x10", 10, 104.0, 9.7)], 0.536) is None


def test_window_at_and_just_past_the_bound():
    chosen = _row("nmos_w5l1", 5, 0.44, 2.594)
    assert triggers.window(chosen, 0.536, 2.594)
    assert not triggers.window(chosen, 0.536, 2.594 - 1e-6)
    assert not triggers.window(chosen, 0.44 - 1e-9, 2.594)
    assert not triggers.window(None, 0.536, 2.594)


# -----------------------------------------------------------------------------
# Decks and run logs
# -----------------------------------------------------------------------------

def test_pnp_stage_has_its_collector_on_vss_and_repeats_instances():
    lines = triggers.KINDS["pnp_50x2"].lines("s", "a", "k")
    assert len(lines) == 50 and all(line.split()[1:4] == ["0", "k", "a"] for line in lines)
    assert not any(" m=" in line for line in lines)
    assert triggers.KINDS["pnp_10x10"].lines("s", "a", "k") == [
        "Xs_u0 0 k a pnpMPA a=100p p=40u ac=255p pc=66.6u"]


def test_mos_stages_are_diode_connected():
    assert triggers.KINDS["nmos_w5l1"].lines("s", "a", "k") == ["Xs a a k 0 sg13_hv_nmos w=5u l=1u ng=1"]
    assert triggers.KINDS["pmos_w1l2"].lines("s", "a", "k") == ["Xs k k a a sg13_hv_pmos w=1u l=2u ng=1"]


def test_onset_deck_holds_the_foot_at_the_trip_point():
    deck = triggers.onset_deck("nmos_w5l1", [2], -40.0, "ss")
    assert f"Vnmos_w5l1_n2_foot nmos_w5l1_n2_foot 0 dc {triggers.V_TH:g}" in deck
    assert "Xnmos_w5l1_n2_s1 nmos_w5l1_n2_1 nmos_w5l1_n2_1 nmos_w5l1_n2_foot 0 sg13_hv_nmos" in deck


@pytest.mark.parametrize("case", ["triggers_missing.txt", "triggers_garbled.txt"])
def test_bad_leakage_log_fails(case):
    with pytest.raises(spice.FigureError):
        triggers.read_leakage((CASES / case).read_text(), "nmos_w5l1", [4, 5])


def test_non_finite_onset_fails():
    with pytest.raises(spice.FigureError, match="not finite"):
        triggers.read_onset((CASES / "triggers_nan.txt").read_text(), "nmos_w5l1", 5)


def test_onset_never_reached_reads_infinite():
    assert triggers.read_onset((CASES / "triggers_not_reached.txt").read_text(), "nmos_w5l1", 10) == math.inf


# -----------------------------------------------------------------------------
# String and triggers
# -----------------------------------------------------------------------------

def test_string_is_a_known_mos_kind():
    stage = triggers.KINDS[triggers.STRING.kind]
    assert (triggers.STRING.w, triggers.STRING.l) == (stage.w, stage.l)
    assert not stage.pnp


def test_every_level_trigger_uses_the_string():
    for size in level_triggers.TRIGGERS.values():
        assert size.string == triggers.STRING


def test_level_trigger_values_near_the_thesis():
    detector = level_triggers.DOUBLE_DETECTOR
    assert detector.r1.ohms == pytest.approx(100e3, rel=0.02)
    assert detector.rg.ohms == pytest.approx(2e3, rel=0.02)
    assert detector.c1.farads == pytest.approx(1e-12, rel=0.01)


# -----------------------------------------------------------------------------
# Kit models
# -----------------------------------------------------------------------------

def test_string_window_is_empty_on_the_kit_models(tmp_path):
    """STRING holds the leakage share at ff_hot, and its onset at ss_cold lies over the clamp bound."""
    hot, cold = _corners(triggers.HOT_CORNER), _corners(triggers.COLD_CORNER)
    limits = triggers.budget(hot, cold, tmp_path)
    string = triggers.STRING
    leak = triggers.leakage(string.kind, [string.count - 1, string.count], limits.vdd, hot, tmp_path)
    onset = triggers.onsets(string.kind, [string.count], cold, tmp_path)[string.count]["typ"]
    assert leak[string.count]["typ"] <= limits.string_ua < leak[string.count - 1]["typ"]
    assert limits.bound_cold < limits.vdd < onset
    assert not triggers.window(_row(string.kind, string.count, leak[string.count]["typ"], onset),
                               limits.string_ua, limits.bound_cold)


@pytest.mark.xfail(strict=True, reason=PNP_AREA)
def test_pnp_forms_of_one_emitter_agree(tmp_path):
    hot = _corners(triggers.HOT_CORNER)
    one = triggers.leakage("pnp_10x10", [8], 3.6, hot, tmp_path)[8]["typ"]
    fifty = triggers.leakage("pnp_50x2", [8], 3.6, hot, tmp_path)[8]["typ"]
    assert one == pytest.approx(fifty, rel=0.5)

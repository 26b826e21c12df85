# =============================================================================
# test_pad_sizing.py : pad cell budgets, choices and their second figures
# =============================================================================

import math

import pytest

from agave_guard import spice
from agave_guard.analysis import pad_budget
from agave_guard.sizing import clamp, esd_cards, pad, pad_runs


def _choice(back, area, leak):
    return pad.Choice(back, {125.0: 3.0}, 80, leak, area)


# -----------------------------------------------------------------------------
# Cell description
# -----------------------------------------------------------------------------

def test_unknown_diode_fails():
    with pytest.raises(ValueError, match="no diode"):
        pad.Diodes("nokit_diode")


@pytest.mark.parametrize("kwargs", [{"count": 0}, {"count": 1.5}])
def test_count_must_be_whole_and_positive(kwargs):
    with pytest.raises(ValueError, match="count"):
        pad.Diodes("diodevdd_4kv", **kwargs)


def test_sizes_only_on_strips():
    with pytest.raises(ValueError, match="antenna strips"):
        pad.Diodes("diodevdd_4kv", 1, 10.0, 1.9)
    with pytest.raises(ValueError, match="antenna strips"):
        pad.Diodes("dpantenna", 1)


def test_resistor_meets_its_target():
    assert pad.rppd_for(pad.R_TARGET).ohms == pytest.approx(pad.R_TARGET, rel=0.01)


def test_chosen_version_holds_the_thesis_names():
    labels = [label for label, _, _, _ in pad.VERSIONS[pad.CHOSEN].groups()]
    assert set(labels) == {"D_P1", "D_N1", "D_N2", "D_P2"}


# -----------------------------------------------------------------------------
# Worst point, bound, width and choice
# -----------------------------------------------------------------------------

def _sweep(peak, at):
    values = [100.0] * len(pad.PAD_SWEEP)
    values[at] = peak
    return values


@pytest.mark.parametrize("first, second, corner", [(250.0, 260.0, "b"), (260.0, 250.0, "a")])
def test_worst_point_in_both_orders(first, second, corner):
    worst = pad_runs.worst_point({"a": _sweep(first, 5), "b": _sweep(second, 33)})
    assert worst[0] == corner and worst[2] == 260.0
    assert worst[1] == (0.5 if corner == "a" else 3.3)


def test_worst_point_refuses_garbled_sweeps():
    with pytest.raises(ValueError, match="points"):
        pad_runs.worst_point({"a": [1.0, 2.0]})
    with pytest.raises(ValueError, match="not a number"):
        pad_runs.worst_point({"a": _sweep(math.nan, 3)})
    with pytest.raises(ValueError, match="no capacitance"):
        pad_runs.worst_point({})


@pytest.mark.parametrize("ps, nd", [(6.0, 6.5), (6.5, 6.0)])
def test_clamp_bound_takes_the_larger_mode(ps, nd):
    assert pad.clamp_bound({"ps": ps, "nd": nd, "pd": 9.0, "ns": 9.0}, 10.0) == pytest.approx(3.0)


def test_mesd_fingers_at_and_just_past_the_bound():
    table = {"hot": {10: 4.0, 20: 3.0}, "cold": {10: 3.5, 20: 2.5}}
    temps = {"hot": 125.0, "cold": -40.0}
    at = clamp.with_straps(20, 3.0)
    assert pad.mesd_fingers(table, {125.0: at, -40.0: 9.0}, temps) == 20
    with pytest.raises(ValueError, match="no swept width"):
        pad.mesd_fingers(table, {125.0: at - 1e-6, -40.0: 9.0}, temps)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_is_the_least_area_in_both_orders(order):
    choices = [_choice(4, 15000.0, 0.45), _choice(6, 16000.0, 0.40)][::order]
    assert pad.choose(choices, 0.5).back == 4


def test_choice_leakage_just_past_the_share():
    choices = [_choice(4, 15000.0, 0.5000001), _choice(6, 16000.0, 0.40)]
    assert pad.choose(choices, 0.5).back == 6
    with pytest.raises(ValueError, match="no backing count"):
        pad.choose(choices, 0.3)


# -----------------------------------------------------------------------------
# Specification and extraction inputs
# -----------------------------------------------------------------------------

def test_limits_read_the_locked_rows():
    lim = pad.limits()
    assert (lim.pad_peak_v, lim.cap_ff, lim.leak_na, lim.clamp_leak_ua) == (10.0, 300.0, 50.0, 1.0)
    assert len(lim.corners) == 5


def test_missing_or_garbled_limits_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(ValueError, match="cannot read"):
        pad.limits(pad_path=tmp_path / "missing.toml")
    with pytest.raises(ValueError, match="cannot read"):
        pad.limits(io_path=garbled)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ValueError, match="make extract"):
        pad_budget.cell_metal_ff("esd_vdd4_x1", folder=tmp_path)


# -----------------------------------------------------------------------------
# Second figures
# -----------------------------------------------------------------------------

def _junction_deck():
    """Front ESD devices alone at tt and 27 C, PAD driven, the other nets grounded."""
    return "\n".join([
        "front junctions at 1 MHz", ".lib cornerDIO.lib dio_tt",
        "Vbias vb 0 dc 3.3",
        "Vp1 p1 0 dc 0 ac 1", "X1 vb p1 0 diodevdd_4kv",
        "Vp2 p2 0 dc 0 ac 1", "X2 vb p2 0 diodevdd_2kv",
        "Vn2 n2 0 dc 0 ac 1", "X3 0 n2 0 diodevss_4kv",
        ".control", "ac lin 1 1meg 1meg",
        *[f"let c{k} = -imag(i(v{k})) / (2 * pi * 1e6) * 1e15\nprint c{k}" for k in ("p1", "p2", "n2")],
        ".endc", ".end", ""])


def test_hand_junction_against_ngspice(tmp_path):
    values = spice.read_figures(spice.run(_junction_deck(), tmp_path), ["cp1", "cp2", "cn2"])
    assert pad.junction_ff("diodevdd_4kv", -3.3) == pytest.approx(values["cp1"], rel=1e-3)
    assert pad.junction_ff("diodevdd_2kv", -3.3) == pytest.approx(values["cp2"], rel=1e-3)
    assert pad.junction_ff("idiodevss_4kv", 0.0) == pytest.approx(values["cn2"], rel=1e-3)


def test_hand_junction_refuses_forward_past_half_vj():
    with pytest.raises(ValueError, match="depletion"):
        pad.junction_ff("diodevdd_4kv", 0.5)


def test_cell_capacitance_at_zero_bias_against_hand(tmp_path):
    """The chosen cell at tt, pad at 0 V, 1 MHz: front junctions by hand within 10 %."""
    lim = pad.limits()
    tt = next(c for c in lim.corners if c[0] == "tt")
    simulated = pad_runs.capacitance(pad.VERSIONS[pad.CHOSEN], tt, tmp_path)["1mhz"][0]
    cell = pad.VERSIONS[pad.CHOSEN]
    hand = sum(pad.junction_ff(g.device, -tt[3], g.count) for g in cell.d_p1)
    hand += sum(pad.junction_ff(g.device, 0.0, g.count) for g in cell.d_n2)
    assert simulated == pytest.approx(hand, rel=0.10)


def test_forward_drop_against_hand(tmp_path):
    """The backing group's drop at 27 C against the card's junction and series voltage."""
    cell = pad.VERSIONS[pad.CHOSEN]
    simulated = pad_runs.drops(cell, [27.0], tmp_path)[27.0]
    hand = esd_cards.forward_voltage(cell.d_n1.device, clamp.peak_current(), cell.d_n1.count)
    assert simulated["D_N1"] == pytest.approx(hand, rel=1e-3)


def test_budget_sum_against_the_extracted_front(tmp_path):
    """The junction sweep plus the cells' PAD metal against a run with the extracted cells in front."""
    lim = pad.limits()
    cell = pad.VERSIONS[pad.CHOSEN]
    worst, metal, _, _, _ = pad_budget.capacitance_budget(cell, lim, tmp_path)
    simulated = pad_budget.metal_capacitance(cell, lim, tmp_path)
    assert simulated[:2] == worst["1mhz"][:2]
    assert simulated[2] == pytest.approx(worst["1mhz"][2] + sum(metal.values()), rel=0.02)

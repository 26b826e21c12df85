# =============================================================================
# test_admittance.py : the admittance study's equations and thesis cells
# =============================================================================

import math
from dataclasses import replace
from pathlib import Path

import pytest

from agave_guard import spice
from agave_guard.analysis import admittance
from agave_guard.spice import FigureError

CASES = Path(__file__).resolve().parent / "cases"
FF    = 1e-15
GHZ   = 1e9

# design review, finding 9: 100 fF in front, 300 fF behind, 150 Ohm, 14 GHz
REVIEW_FRONT_FIRST = 75.9
REVIEW_BACK_FIRST  = 82.8


# -----------------------------------------------------------------------------
# Closed form
# -----------------------------------------------------------------------------

def test_review_hand_point_in_both_orders():
    forward = admittance.equation_2_2(100 * FF, 300 * FF, 150.0, 14 * GHZ) / FF
    reverse = admittance.equation_2_2(300 * FF, 100 * FF, 150.0, 14 * GHZ) / FF
    assert forward == pytest.approx(REVIEW_FRONT_FIRST, abs=0.05)
    assert reverse == pytest.approx(REVIEW_BACK_FIRST, abs=0.05)


def test_equation_2_3_takes_the_n_side_names_in_order():
    assert admittance.equation_2_3(100 * FF, 300 * FF, 150.0, 14 * GHZ) / FF == pytest.approx(
        REVIEW_FRONT_FIRST, abs=0.05)


@pytest.mark.parametrize("front, back", [(100.0, 300.0), (300.0, 100.0)])
@pytest.mark.parametrize("ghz", admittance.FREQUENCIES_GHZ)
def test_zero_resistance_leaves_the_front(front, back, ghz):
    assert admittance.equation_2_2(front * FF, back * FF, 0.0, ghz * GHZ) == pytest.approx(front * FF, rel=1e-12)


@pytest.mark.parametrize("front, back", [(100.0, 300.0), (300.0, 100.0)])
@pytest.mark.parametrize("ghz", admittance.FREQUENCIES_GHZ)
def test_large_resistance_leaves_the_series_pair(front, back, ghz):
    series = front * back / (front + back) * FF
    assert admittance.equation_2_2(front * FF, back * FF, 1e9, ghz * GHZ) == pytest.approx(series, rel=1e-9)


@pytest.mark.parametrize("r", [25.0, 150.0, 1000.0])
@pytest.mark.parametrize("ghz", admittance.FREQUENCIES_GHZ)
def test_closed_form_is_the_complex_admittance(r, ghz):
    omega = 2 * math.pi * ghz * GHZ
    for front, back in ((100 * FF, 300 * FF), (300 * FF, 100 * FF)):
        y = 1 / (1 / (1j * omega * front) + 1 / (1j * omega * back + 1 / r))
        assert admittance.rd_capacitance(front, back, r, ghz * GHZ) == pytest.approx(y.imag / omega, rel=1e-12)
        assert admittance.rd_conductance(front, back, r, ghz * GHZ) == pytest.approx(y.real, rel=1e-12)


def test_conductance_peaks_where_the_hand_rule_puts_it():
    front, back, hertz = 100 * FF, 300 * FF, 14 * GHZ
    peak = 1 / (2 * math.pi * hertz * (front + back))
    at_peak = admittance.rd_conductance(front, back, peak, hertz)
    assert at_peak > admittance.rd_conductance(front, back, 0.9 * peak, hertz)
    assert at_peak > admittance.rd_conductance(front, back, 1.1 * peak, hertz)


@pytest.mark.parametrize("c_front, c_back, r, hertz", [
    (-100 * FF, 100 * FF, 150.0, 1e10),
    (100 * FF, 0.0, 150.0, 1e10),
    (float("nan"), 100 * FF, 150.0, 1e10),
    (100 * FF, 100 * FF, float("inf"), 1e10),
    (100 * FF, 100 * FF, -1.0, 1e10),
    (100 * FF, 100 * FF, 150.0, 0.0),
    ("100f", 100 * FF, 150.0, 1e10),
])
def test_bad_values_fail(c_front, c_back, r, hertz):
    with pytest.raises(ValueError):
        admittance.rd_capacitance(c_front, c_back, r, hertz)


def test_unknown_equation_fails():
    with pytest.raises(ValueError, match="no equation"):
        admittance.Network("2.4", 100 * FF, 100 * FF, 150.0)


def test_zero_resistance_is_a_wire():
    elements = admittance.Network("2.2", 100 * FF, 100 * FF, 0.0).elements()
    assert elements[-1] == ("R_P", "mid", "0", None)
    assert [name for name, _, _, _ in elements] == ["C_DP1", "C_DN1", "R_P"]


# -----------------------------------------------------------------------------
# lcapy
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("equation", sorted(admittance.SIDES))
def test_lcapy_identity_is_exact(equation):
    assert admittance.lcapy_identity(equation) == 0


def test_lcapy_identity_sees_a_swapped_closed_form(monkeypatch):
    formula = admittance.rd_formula
    monkeypatch.setattr(admittance, "rd_formula", lambda front, back, r, omega: formula(back, front, r, omega))
    assert admittance.lcapy_identity("2.2") != 0


@pytest.mark.parametrize("front, back", [(100.0, 300.0), (300.0, 100.0), (100.0, 100.0)])
@pytest.mark.parametrize("r", [0.0, 150.0, 1000.0])
def test_lcapy_matches_the_closed_form(front, back, r):
    network = admittance.Network("2.3", front * FF, back * FF, r)
    for ghz in admittance.FREQUENCIES_GHZ:
        assert admittance.lcapy_capacitance(network, ghz * GHZ) == pytest.approx(
            network.closed_form(ghz * GHZ), rel=1e-12)


def test_lcapy_sees_a_swapped_diode():
    network = admittance.Network("2.2", 100 * FF, 300 * FF, 150.0)
    swapped = admittance.Network("2.2", 300 * FF, 100 * FF, 150.0)
    ratio = admittance.lcapy_capacitance(swapped, 14 * GHZ) / network.closed_form(14 * GHZ)
    assert ratio - 1 > 10 * admittance.AGREEMENT


# -----------------------------------------------------------------------------
# Three-way agreement
# -----------------------------------------------------------------------------

def _point(closed, lcapy, ngspice, r=150.0):
    return admittance.Point(admittance.Network("2.2", 100 * FF, 300 * FF, r), 14 * GHZ, closed, lcapy, ngspice)


@pytest.mark.parametrize("off", [admittance.AGREEMENT * 1.01, -admittance.AGREEMENT * 1.01])
def test_just_past_the_agreement_fails(off):
    closed = 75.9 * FF
    with pytest.raises(ValueError, match="disagree"):
        admittance.check_agreement([_point(closed, closed, closed * (1 + off))])


def test_just_inside_the_agreement_passes():
    closed = 75.9 * FF
    point = _point(closed, closed * (1 + 0.99 * admittance.AGREEMENT), closed)
    assert admittance.check_agreement([point]) is point


def test_worst_point_in_both_orders():
    small = _point(75.9 * FF, 75.9 * FF, 75.9 * FF * 1.0002, r=100.0)
    large = _point(75.9 * FF, 75.9 * FF * 0.9995, 75.9 * FF, r=200.0)
    assert admittance.worst_point([small, large]) is large
    assert admittance.worst_point([large, small]) is large


@pytest.mark.parametrize("bad", [0.0, -75.9 * FF, float("nan")])
def test_point_without_a_positive_figure_fails(bad):
    with pytest.raises(ValueError, match="not a positive number"):
        _point(75.9 * FF, 75.9 * FF, bad).disagreement()


def test_no_points_fail():
    with pytest.raises(ValueError, match="no points"):
        admittance.worst_point([])


# -----------------------------------------------------------------------------
# ngspice on ideal elements
# -----------------------------------------------------------------------------

UNEQUAL = [admittance.Network(equation, front * FF, back * FF, r)
           for equation in admittance.SIDES for front, back in ((100.0, 300.0), (300.0, 100.0))
           for r in (0.0, 150.0)]


def test_ngspice_agrees_in_both_orders(tmp_path):
    frequencies = [ghz * GHZ for ghz in admittance.FREQUENCIES_GHZ]
    points = admittance.three_ways(UNEQUAL, frequencies, tmp_path)
    assert len(points) == len(UNEQUAL) * len(frequencies)
    assert admittance.check_agreement(points).disagreement() < 1e-6


def test_a_deck_with_swapped_diodes_is_caught(tmp_path):
    # the deck is built from the swapped networks and read under the right names
    networks = [n for n in UNEQUAL if n.r > 0]
    swapped = [replace(n, c_front=n.c_back, c_back=n.c_front) for n in networks]
    text = spice.run(admittance.ideal_deck(swapped, [14 * GHZ]), tmp_path, name="swapped.sp")
    spiced = admittance.read_ideal(text, networks, [14 * GHZ])
    points = [admittance.Point(n, 14 * GHZ, n.closed_form(14 * GHZ), admittance.lcapy_capacitance(n, 14 * GHZ),
                               spiced[(n.name, 14 * GHZ)]) for n in networks]
    with pytest.raises(ValueError, match="disagree"):
        admittance.check_agreement(points)


@pytest.mark.parametrize("case", ["admittance_truncated.txt", "admittance_garbled.txt", "admittance_nan.txt"])
def test_garbled_ngspice_output_fails(case):
    networks = [admittance.Network("2.2", 100 * FF, 300 * FF, 150.0)]
    with pytest.raises(FigureError):
        admittance.read_ideal((CASES / case).read_text(), networks, [10 * GHZ, 14 * GHZ])


def test_the_good_case_reads():
    networks = [admittance.Network("2.2", 100 * FF, 300 * FF, 150.0)]
    figures = admittance.read_ideal((CASES / "admittance_good.txt").read_text(), networks, [10 * GHZ, 14 * GHZ])
    assert figures[(networks[0].name, 14 * GHZ)] == pytest.approx(75.8664 * FF, rel=1e-6)


# -----------------------------------------------------------------------------
# Thesis cells
# -----------------------------------------------------------------------------

def _cell(kind, width=20.0):
    return next(c for c in admittance.thesis_cells() if c.kind == kind and c.width == width)


def test_thesis_cells_cover_every_measured_row():
    names = {(cell.kind, cell.width) for cell in admittance.thesis_cells()}
    assert set(admittance.THESIS_MEASURED) <= names


def test_ideal_dual_diode_is_the_sum_of_its_junctions():
    cell = _cell("dual", 40.0)
    omega = 2 * math.pi * cell.hertz
    expected = admittance.junction("dpantenna", 40.0) + admittance.junction("dantenna", 40.0)
    y = admittance.hand_admittance(cell, cell.hertz, kit_model=False)
    assert y.imag / omega == pytest.approx(expected, rel=1e-12)
    assert y.real == pytest.approx(0.0, abs=1e-15)


def test_ideal_resistor_diode_is_the_two_equations():
    cell = _cell("rc200", 60.0)
    omega = 2 * math.pi * cell.hertz
    p, n = admittance.junction("dpantenna", 60.0), admittance.junction("dantenna", 60.0)
    expected = (admittance.equation_2_2(p, p, 200.0, cell.hertz)
                + admittance.equation_2_3(n, n, 200.0, cell.hertz))
    assert admittance.hand_admittance(cell, cell.hertz, kit_model=False).imag / omega == pytest.approx(
        expected, rel=1e-12)


def test_kit_strip_reads_its_junction_at_1mhz():
    hertz = 1e6
    y = admittance.diode_admittance("dpantenna", 60.0, hertz, kit_model=True)
    assert y.imag / (2 * math.pi * hertz) == pytest.approx(admittance.junction("dpantenna", 60.0), rel=1e-4)


def test_kit_strip_is_its_series_resistance_at_10ghz():
    y = admittance.diode_admittance("dpantenna", 60.0, 10 * GHZ, kit_model=True)
    rs = admittance.hand.series_resistance("dpantenna", 60.0, admittance.THESIS_L_UM)
    assert 1 / y.real == pytest.approx(rs, rel=0.05)


@pytest.mark.parametrize("kit_model", [False, True])
def test_ngspice_thesis_cells_match_the_hand_admittance(tmp_path, kit_model):
    cells = [_cell("dual", 60.0), _cell("rc100", 20.0)]
    frequencies = sorted({cell.hertz for cell in cells})
    figures = admittance.thesis_admittance(cells, kit_model, frequencies, tmp_path)
    for cell in cells:
        hand = admittance.hand_admittance(cell, cell.hertz, kit_model)
        assert admittance.relative(figures[(cell.name, cell.hertz)], hand) < admittance.AGREEMENT


def test_a_strip_of_twice_the_width_misses_the_hand_admittance(tmp_path):
    cell = _cell("dual", 40.0)
    text = spice.run(admittance.thesis_deck([cell], True, [cell.hertz]).replace("w=40u", "w=80u"), tmp_path)
    figures = admittance.read_thesis(text, [cell], [cell.hertz])
    assert admittance.relative(figures[(cell.name, cell.hertz)],
                               admittance.hand_admittance(cell, cell.hertz, True)) > 0.5


@pytest.mark.parametrize("ideal_off, kit_off", [(0.002, 0.005), (0.005, 0.002)])
def test_worst_hand_error_in_both_orders(ideal_off, kit_off):
    cell = _cell("rc100", 40.0)
    row = admittance.ThesisRow(cell,
                               admittance.hand_admittance(cell, cell.hertz, False) * (1 + ideal_off),
                               admittance.hand_admittance(cell, cell.hertz, True) * (1 + kit_off),
                               admittance.hand_admittance(cell, 1e6, True))
    assert row.worst_hand_error() == pytest.approx(0.005, rel=1e-9)


# -----------------------------------------------------------------------------
# S-parameters
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("y", [complex(0.4e-3, 8.7e-3), complex(1.3e-3, 0.16e-3), complex(0.0, 20e-3)])
def test_scikit_rf_against_the_shunt_formula(y):
    s11, s21 = admittance.s_db(y)
    z = y * admittance.Z0
    assert s21 == pytest.approx(20 * math.log10(abs(2 / (2 + z))), abs=1e-9)
    assert s11 == pytest.approx(20 * math.log10(abs(-z / (2 + z))), abs=1e-9)


def test_negative_conductance_fails():
    with pytest.raises(ValueError, match="negative conductance"):
        admittance.s_db(complex(-1e-3, 1e-3))


# -----------------------------------------------------------------------------
# Whole study
# -----------------------------------------------------------------------------

def test_study_prints_the_review_point_and_the_figure(tmp_path, capsys):
    picture = tmp_path / "admittance_r.png"
    assert admittance.main(["--folder", str(tmp_path / "runs"), "--plot", str(picture)]) == 0
    out = capsys.readouterr().out
    rows = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(rows["c_eq22_f100_b300_r150_14g_ff"]) == pytest.approx(REVIEW_FRONT_FIRST, abs=0.05)
    assert float(rows["c_eq22_f300_b100_r150_14g_ff"]) == pytest.approx(REVIEW_BACK_FIRST, abs=0.05)
    assert float(rows["disagree_worst_pct"]) < 100 * admittance.AGREEMENT
    assert picture.stat().st_size > 10_000

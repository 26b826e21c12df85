# =============================================================================
# test_cmim_array.py : cap_cmim arrays, drawn centroids and ratio figures
# =============================================================================

import math
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest
from scipy.stats import chi2

from agave_guard import kit
from agave_guard.analysis import cmim_figures as figures
from agave_guard.layout import cmim_array, gallery
from agave_guard.sizing import primitives
from agave_guard.spice import FigureError

ROOT          = Path(__file__).resolve().parents[1]
ARRAYS        = list(primitives.CMIM_ARRAYS)
CENTRED       = [cell for cell in ARRAYS if not cell.startswith("cmim_side")]
SIDE_BY_SIDE  = [cell for cell in ARRAYS if cell.startswith("cmim_side")]
CENTRE_NM     = 5.0
SAMPLES       = 20


def _built(cell):
    return gallery.build_cell(cell)


def _region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def _offsets(cell):
    """Each group's drawn centroid less the array's centre, in nm."""
    array = primitives.CMIM_ARRAYS[cell]
    layout, top = _built(cell)
    mim = _region(layout, top, "MIM.drawing")
    box = mim.bbox()
    cx, cy = box.center().x * layout.dbu, box.center().y * layout.dbu
    offsets = {}
    for group, centres in cmim_array.drawn_groups(layout, top).items():
        x, y = cmim_array.centroid(centres)
        offsets[group] = (1000 * (x - cx), 1000 * (y - cy))
    assert sorted(offsets) == array.groups
    return offsets


# -----------------------------------------------------------------------------
# Sizing
# -----------------------------------------------------------------------------

def test_instance_nets_follow_the_pattern():
    array = primitives.CMIM_ARRAYS["cmim_cc4"]
    nets = Counter(array.instance_nets())
    assert nets == {("T", "A"): 8, ("T", "B"): 8, ("T", "SUB"): 20}
    assert array.instance_count == 36
    assert array.ports() == ["T", "A", "B", "SUB"]


def test_array_without_dummies():
    array = primitives.CMIM_ARRAYS["cmim_cc2"]
    assert array.instance_count == 4
    assert ("T", "SUB") not in array.instance_nets()


@pytest.mark.parametrize("pattern", [("AB", "A"), ("AA", "AA"), ("AT", "TA"), ("Ab", "bA"), ()])
def test_bad_pattern_fails(pattern):
    with pytest.raises(ValueError):
        primitives.CmimArray(10.0, 10.0, pattern)


# -----------------------------------------------------------------------------
# Drawn layout
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ARRAYS)
def test_mim_count_per_group(cell):
    array = primitives.CMIM_ARRAYS[cell]
    layout, top = _built(cell)
    groups = cmim_array.drawn_groups(layout, top)
    assert {group: len(centres) for group, centres in groups.items()} == array.unit_counts()
    assert _region(layout, top, "MIM.drawing").count() == array.instance_count


@pytest.mark.parametrize("cell", ARRAYS)
def test_every_port_labelled_once_on_its_metal(cell):
    layout, top = _built(cell)
    found = []
    for metal in ("Metal1", "Metal3", "TopMetal1"):
        drawn = _region(layout, top, f"{metal}.drawing")
        for shape in top.shapes(layout.layer(*kit.layer(f"{metal}.text"))).each():
            point = shape.text.trans.disp
            assert not drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), \
                f"{cell}: {shape.text_string} is off its {metal}"
            found.append(shape.text_string)
    assert sorted(found) == sorted(primitives.ports(cell))


@pytest.mark.parametrize("cell", ARRAYS)
def test_units_sit_inside_the_closed_ring(cell):
    layout, top = _built(cell)
    activ = _region(layout, top, "Activ.drawing")
    rings = [polygon for polygon in activ.each() if polygon.holes() > 0]
    assert len(rings) == 1
    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    mim = _region(layout, top, "MIM.drawing")
    assert not mim.is_empty()
    assert (mim - hole).is_empty()


@pytest.mark.parametrize("cell", CENTRED)
def test_common_centroid(cell):
    for group, (dx, dy) in _offsets(cell).items():
        assert math.hypot(dx, dy) <= CENTRE_NM, f"{cell} {group}: centroid off by ({dx:.1f}, {dy:.1f}) nm"


@pytest.mark.parametrize("cell", SIDE_BY_SIDE)
def test_side_by_side_is_not_centred(cell):
    offsets = _offsets(cell)
    assert max(math.hypot(dx, dy) for dx, dy in offsets.values()) > 1000


def test_gradient_error_by_centroid():
    # 1 %/mm over the side-by-side groups' distance of two pitches
    pitch_x, _ = cmim_array.pitch(primitives.CMIM_ARRAYS["cmim_side4"])
    side = _offsets("cmim_side4")
    error = cmim_array.gradient_error_pct(*(tuple(v / 1000 for v in side[g]) for g in ("A", "B")))
    assert error == pytest.approx(100 * 2 * pitch_x * 1e-5, rel=1e-3)
    centred = _offsets("cmim_cc4")
    assert abs(cmim_array.gradient_error_pct(*(tuple(v / 1000 for v in centred[g]) for g in ("A", "B")))) < 1e-6


# -----------------------------------------------------------------------------
# Ratio figures
# -----------------------------------------------------------------------------

def _log(scale=1.0, skip=None, garble=None):
    lines = ["Circuit: * run at tt"]
    for cell, array in primitives.CMIM_ARRAYS.items():
        for group, count in array.unit_counts().items():
            name = f"c_{cell}_{group.lower()}_ff"
            if name == skip:
                continue
            value = count * 151.6 * (scale if group != array.groups[0] else 1.0)
            lines.append(f"{name} = {'nan' if name == garble else f'{value:.10e}'}")
    return "\n".join(lines)


def test_exact_counts_give_zero_error():
    rows = dict(figures.ratio_rows(_log()))
    assert all(abs(rows[f"ratio_err_pct_{cell}"]) < 1e-9 for cell in ARRAYS)


@pytest.mark.parametrize("scale, sign", [(1.00501, 1), (0.99499, -1)])
def test_ratio_just_past_half_a_percent(scale, sign):
    rows = dict(figures.ratio_rows(_log(scale)))
    assert all(sign * rows[f"ratio_err_pct_{cell}"] > 0.5 for cell in ARRAYS)


def test_missing_group_fails():
    with pytest.raises(FigureError, match="missing"):
        figures.ratio_rows(_log(skip="c_cmim_cc4_b_ff"))


def test_garbled_group_fails():
    with pytest.raises(FigureError):
        figures.ratio_rows(_log(garble="c_cmim_side4_a_ff"))
    with pytest.raises(FigureError, match="not a positive"):
        figures.ratio_rows(_log().replace("c_cmim_cc2_a_ff = ", "c_cmim_cc2_a_ff = -"))


def test_command_fails_on_missing_log(tmp_path, capsys):
    assert figures.main(["--log", str(tmp_path / "none.log")]) == 1
    assert "missing" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Mismatch rows against the hand figure
# -----------------------------------------------------------------------------

def test_hand_sigma_of_the_four_by_four():
    # 1 % / sqrt(100 um2) per unit, 8 and 8 units
    assert figures.ratio_sigma_pct(primitives.CMIM_ARRAYS["cmim_cc4"]) == pytest.approx(0.1 * math.sqrt(2 / 8))


@pytest.mark.parametrize("cell", ["cmim_cc4", "cmim_side4"])
def test_mismatch_row_follows_the_hand_figure(cell):
    rows = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["figure"] == f"prim_cmim.ratio_err_pct_{cell}" and row.get("samples")]
    assert row["samples"] == SAMPLES and row["statistic"] == "sigma"

    # 99.8 % interval of a sample sigma over 19 degrees of freedom
    hand = figures.ratio_sigma_pct(primitives.CMIM_ARRAYS[cell])
    low = hand * math.sqrt(chi2.ppf(0.001, SAMPLES - 1) / (SAMPLES - 1))
    high = hand * math.sqrt(chi2.ppf(0.999, SAMPLES - 1) / (SAMPLES - 1))
    assert row["min"] == pytest.approx(low, abs=0.001)
    assert row["max"] == pytest.approx(high, abs=0.001)


# -----------------------------------------------------------------------------
# Worst group of three, in both orders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("b_scale, c_scale, expected", [(1.002, 0.99, -1.0), (0.99, 1.002, -1.0)])
def test_largest_ratio_error_of_three_groups(monkeypatch, b_scale, c_scale, expected):
    monkeypatch.setattr(primitives, "CMIM_ARRAYS", {"tri": primitives.CmimArray(10.0, 10.0, ("ABC", "CBA"), False)})
    text = f"c_tri_a_ff = 300\nc_tri_b_ff = {300 * b_scale}\nc_tri_c_ff = {300 * c_scale}\n"
    assert dict(figures.ratio_rows(text))["ratio_err_pct_tri"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("pattern", [("AAB", "BCA"), ("AAC", "CBA")])
def test_largest_ratio_sigma_of_three_groups(pattern):
    array = primitives.CmimArray(10.0, 10.0, pattern, False)
    assert figures.ratio_sigma_pct(array) == pytest.approx(0.1 * math.sqrt(1 / 3 + 1 / 1))

# =============================================================================
# test_layout_rules.py : TM2.bR and LU.b on the built blocks
# =============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from agave_guard import kit
from agave_guard.blocks import rail_clamp
from agave_guard.layout import draw, mos_array
from agave_guard.sizing import pad, primitives, rc_triggers

ROOT   = Path(__file__).resolve().parents[1]
BLOCKS = ("pad_guard", "rail_clamp", "io_guard")

TM2_BR_SPACE = 5.0      # um, TM2.bR
TM2_BR_WIDTH = 5.0      # um, a line wider than this
TM2_BR_RUN   = 50.0     # um, over a parallel run of more than this
LU_B_SPACE   = 20.0     # um, LU.b


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def _layer(layout, cell, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# The sign-off's DRC here reports neither rule, so both are measured on the
# GDS in the reading of the rules' text. A space pair counts where the edge of
# a part wider than 5 um runs more than 50 um of it, and distance to a tie is
# round, with a 64-gon inside the circle, so a corner is never passed short.

def wide_space_misses(layout, cell):
    """TopMetal2 space pairs under TM2.bR's space where a part wider than its width runs more than its run."""
    metal = _layer(layout, cell, "TopMetal2.drawing").merged()
    half = draw.um(TM2_BR_WIDTH / 2)
    wide_edges = metal.sized(-half).sized(half).edges()
    run = draw.um(TM2_BR_RUN)
    pairs = metal.space_check(draw.um(TM2_BR_SPACE), False, db.Metrics.Projection, None, run + 1, None)
    misses = []
    for pair in pairs.each():
        along = [sum(edge.length() for edge in (db.Edges([side]) & wide_edges).each())
                 for side in (pair.first, pair.second)]
        if max(along) > run:
            misses.append(pair)
    return misses


def far_from_ties(layout, cell, space=LU_B_SPACE):
    """N+ Activ outside NWell and any pwell block that lies farther than space from every pSD substrate tie."""
    activ = _layer(layout, cell, "Activ.drawing")
    if activ.is_empty():
        raise ValueError(f"{cell.name} holds no Activ")
    psd = _layer(layout, cell, "pSD.drawing")
    pwell = db.Region(cell.bbox()) - _layer(layout, cell, "NWell.drawing") - _layer(layout, cell, "PWell.block")
    n_activ = (activ - psd - _layer(layout, cell, "nSD.block")) & pwell
    ties = (activ & psd & pwell).merged()
    radius = draw.um(space)
    reach = ties.minkowski_sum(db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64))
    return (n_activ - reach).merged()


def _read(gds):
    if not Path(gds).is_file():
        pytest.fail(f"{gds} missing: run make gds first")
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


# -----------------------------------------------------------------------------
# The blocks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("block", BLOCKS)
def test_topmetal2_keeps_the_wide_line_space(block):
    layout, top = _read(ROOT / "build" / "gds" / f"{block}.gds")
    misses = wide_space_misses(layout, top)
    assert not misses, [str(pair.to_dtype(layout.dbu)) for pair in misses]


@pytest.mark.parametrize("block", BLOCKS)
def test_every_n_activ_lies_near_a_substrate_tie(block):
    layout, top = _read(ROOT / "build" / "gds" / f"{block}.gds")
    far = far_from_ties(layout, top)
    assert far.is_empty(), [str(box.bbox().to_dtype(layout.dbu)) for box in far.each()]


def test_mesd_is_cut_into_groups_under_the_tie_count():
    array = rail_clamp.mesd_array()
    cut = mos_array.groups(array, rail_clamp.TIE_FINGERS)
    assert sum(cut) == array.fingers
    assert max(cut) <= rail_clamp.TIE_FINGERS
    assert all(count % 2 == 0 for count in cut)
    assert max(cut) - min(cut) <= 2


# -----------------------------------------------------------------------------
# The measurements on made-up layouts
# -----------------------------------------------------------------------------

def _canvas():
    layout, top = draw.new_layout("probe")
    return layout, top, draw.Canvas(layout, top)


@pytest.mark.parametrize("gap, run, width, missed", [
    (4.99, 60.0, 6.0, True),      # just under the space
    (5.00, 60.0, 6.0, False),     # at the space
    (2.00, 50.0, 6.0, False),     # a run of exactly 50 um
    (2.00, 50.5, 6.0, True),      # just past the run
    (2.00, 60.0, 5.0, False),     # both lines 5 um wide, not wider
    (2.00, 60.0, 5.1, True),      # both just wider
])
def test_wide_space_limits(gap, run, width, missed):
    layout, top, canvas = _canvas()
    canvas.rect("TopMetal2.drawing", 0.0, 0.0, width, run)
    canvas.rect("TopMetal2.drawing", width + gap, 0.0, 2 * width + gap, run)
    assert bool(wide_space_misses(layout, top)) is missed


@pytest.mark.parametrize("first, second", [(2.5, 6.0), (6.0, 2.5)])
def test_wide_space_needs_only_one_wide_line_in_both_orders(first, second):
    layout, top, canvas = _canvas()
    canvas.rect("TopMetal2.drawing", 0.0, 0.0, first, 60.0)
    canvas.rect("TopMetal2.drawing", first + 3.0, 0.0, first + 3.0 + second, 60.0)
    assert len(wide_space_misses(layout, top)) == 1


@pytest.mark.parametrize("wide_run, missed", [(52.0, True), (48.0, False)])
def test_wide_space_counts_the_wide_part_of_a_line(wide_run, missed):
    layout, top, canvas = _canvas()
    canvas.rect("TopMetal2.drawing", 0.0, 0.0, 3.0, 200.0)
    canvas.rect("TopMetal2.drawing", -3.0, 0.0, 0.0, wide_run)
    canvas.rect("TopMetal2.drawing", 6.0, 0.0, 8.0, 200.0)
    assert bool(wide_space_misses(layout, top)) is missed


def test_wide_space_catches_a_notch_of_one_line():
    layout, top, canvas = _canvas()
    canvas.rect("TopMetal2.drawing", 0.0, 0.0, 20.0, 60.0)
    canvas.rect("TopMetal2.drawing", 22.0, 0.0, 42.0, 60.0)
    canvas.rect("TopMetal2.drawing", 0.0, 60.0, 42.0, 70.0)
    assert len(wide_space_misses(layout, top)) == 1


def _tie_and_n_activ(canvas, distances):
    """A tie whose right edge is at x = 0, and an N+ Activ box whose far edge is at each distance."""
    canvas.rect("Activ.drawing", -1.0, 0.0, 0.0, 1.0)
    canvas.rect("pSD.drawing", -1.1, -0.1, 0.1, 1.1)
    for distance in distances:
        canvas.rect("Activ.drawing", distance - 1.0, 0.0, distance, 1.0)


@pytest.mark.parametrize("distance, far", [(19.9, False), (20.0, False), (20.1, True)])
def test_tie_space_limit(distance, far):
    layout, top, canvas = _canvas()
    _tie_and_n_activ(canvas, [distance])
    assert far_from_ties(layout, top).is_empty() is not far


@pytest.mark.parametrize("distances", [(6.0, 26.0), (26.0, 6.0)])
def test_tie_space_finds_the_far_part_in_both_orders(distances):
    layout, top, canvas = _canvas()
    _tie_and_n_activ(canvas, distances)
    far = far_from_ties(layout, top)
    assert [box.bbox().to_dtype(layout.dbu).left for box in far.each()] == [25.0]


def test_tie_space_counts_only_the_part_beyond():
    layout, top, canvas = _canvas()
    _tie_and_n_activ(canvas, [])
    canvas.rect("Activ.drawing", 1.0, 0.0, 30.0, 1.0)
    far = far_from_ties(layout, top)
    assert [round(box.bbox().to_dtype(layout.dbu).left, 3) for box in far.each()] == [20.0]


@pytest.mark.parametrize("corner, far", [(13.9, False), (14.3, True)])
def test_tie_space_is_round_at_a_corner(corner, far):
    layout, top, canvas = _canvas()
    canvas.rect("Activ.drawing", -1.0, -1.0, 0.0, 0.0)
    canvas.rect("pSD.drawing", -1.1, -1.1, 0.1, 0.1)
    canvas.rect("Activ.drawing", corner - 1.0, corner - 1.0, corner, corner)
    assert far_from_ties(layout, top).is_empty() is not far


def test_n_activ_in_nwell_is_not_judged():
    layout, top, canvas = _canvas()
    _tie_and_n_activ(canvas, [30.0])
    canvas.rect("NWell.drawing", 29.0, -1.0, 32.0, 2.0)
    assert far_from_ties(layout, top).is_empty()


def test_n_activ_without_any_tie_is_far():
    layout, top, canvas = _canvas()
    canvas.rect("Activ.drawing", 0.0, 0.0, 1.0, 1.0)
    assert not far_from_ties(layout, top).is_empty()


def test_cell_without_activ_fails():
    layout, top, canvas = _canvas()
    canvas.rect("TopMetal2.drawing", 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(ValueError, match="no Activ"):
        far_from_ties(layout, top)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        _read(tmp_path / "nokit.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        _read(path)


# -----------------------------------------------------------------------------
# Groups of fingers
# -----------------------------------------------------------------------------

def _nmos(fingers, device="sg13_hv_nmos"):
    return primitives.MosArray(device, fingers, 50.0, 0.45, 0.1)


@pytest.mark.parametrize("fingers, tie, expected", [
    (150, 38, [38, 38, 38, 36]),
    (38, 38, [38]),
    (40, 38, [20, 20]),
    (150, None, [150]),
    (75, 38, [38, 37]),
    (77, 38, [26, 26, 25]),
])
def test_groups(fingers, tie, expected):
    assert mos_array.groups(_nmos(fingers), tie) == expected


@pytest.mark.parametrize("array, tie, words", [
    (_nmos(150, "sg13_hv_pmos"), 38, "nMOS"),
    (_nmos(150), 37, "even count"),
    (_nmos(150), 0, "even count"),
])
def test_groups_refuse(array, tie, words):
    with pytest.raises(ValueError, match=words):
        mos_array.groups(array, tie)


@pytest.mark.parametrize("fingers, tie, expected", [(38 * k + odd, 38, k + (1 if odd else 0))
                                                    for k in (1, 2, 3) for odd in (1, 3)])
def test_groups_stay_under_the_tie_count(fingers, tie, expected):
    found = mos_array.groups(_nmos(fingers), tie)
    assert (sum(found), len(found)) == (fingers, expected)
    assert max(found) <= tie


def test_grouped_device_draws_every_finger_and_a_tie_between_groups():
    layout, top, canvas = _canvas()
    array = _nmos(8)
    terminals, outline = mos_array.draw_device(canvas, array, tie_fingers=4)
    gates = (_layer(layout, top, "GatPoly.drawing") & _layer(layout, top, "Activ.drawing")).merged()
    assert gates.count() == 8
    ties = (_layer(layout, top, "Activ.drawing") & _layer(layout, top, "pSD.drawing")).merged()
    assert ties.count() == 1
    tie = ties.bbox().to_dtype(layout.dbu)
    assert outline[0] < tie.left < tie.right < outline[2]
    gate = terminals["G"]
    assert gate[0] < tie.left and gate[2] > tie.right


# -----------------------------------------------------------------------------
# The half-width fault's layout
# -----------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss: at 75 fingers the VSS bus's strip lands 0.2 um off a "
                                       "tower piece and leaves a TopMetal2 notch of 1.8 um, under TM2.b's 2 um")
def test_half_width_fault_keeps_the_topmetal2_space(monkeypatch):
    monkeypatch.setattr(rc_triggers, "MESD_FINGERS", pad.MESD_FINGERS // 2)
    layout = draw.new_layout()
    top, _ = rail_clamp.draw_cell(layout)
    metal = _layer(layout, top, "TopMetal2.drawing").merged()
    assert metal.space_check(draw.um(2.0)).is_empty()

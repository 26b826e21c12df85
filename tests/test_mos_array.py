# =============================================================================
# test_mos_array.py : hv MOS arrays, straps and their hand resistance
# =============================================================================

import dataclasses

import klayout.db as db
import pytest

from agave_guard.layout import draw, gallery, mos_array
from agave_guard.sizing import hand, primitives

MOS_CELLS = list(primitives.MOS_ARRAYS)


def _region(layout, top, name):
    return db.Region(top.begin_shapes_rec(draw.Canvas(layout, top).index(name))).merged()


def _fresh(name="probe"):
    return draw.new_layout(name)


# -----------------------------------------------------------------------------
# Drawn device
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", MOS_CELLS)
def test_finger_count_drawn(cell):
    layout, top = gallery.build_cell(cell)
    channels = _region(layout, top, "GatPoly.drawing") & _region(layout, top, "Activ.drawing")
    assert channels.count() == primitives.MOS_ARRAYS[cell].fingers


@pytest.mark.parametrize("cell", MOS_CELLS)
def test_bands_alternate_and_join_on_metal4(cell):
    array = primitives.MOS_ARRAYS[cell]
    layout, top = gallery.build_cell(cell)
    bands = _region(layout, top, "Metal3.drawing")
    halves = _region(layout, top, "Metal4.drawing")
    assert bands.count() == primitives.band_count(array.w)
    assert halves.count() == 2
    # every band reaches its own half through Via3 and no other
    vias = _region(layout, top, "Via3.drawing")
    for band in bands.each():
        touched = [half for half in halves.each() if not (vias & db.Region(band) & db.Region(half)).is_empty()]
        assert len(touched) == 1


@pytest.mark.parametrize("cell", MOS_CELLS)
def test_thick_oxide_covers_every_gate(cell):
    layout, top = gallery.build_cell(cell)
    poly = _region(layout, top, "GatPoly.drawing")
    assert (poly - _region(layout, top, "ThickGateOx.drawing")).is_empty()


def test_ring_is_optional():
    array = dataclasses.replace(primitives.MOS_ARRAYS["hvn_f4w5"], ring=False)
    layout, _ = _fresh()
    cell = mos_array.build(layout, "bare", array)
    activ = _region(layout, cell, "Activ.drawing")
    assert all(polygon.holes() == 0 for polygon in activ.each())


# -----------------------------------------------------------------------------
# Straps against the current asked
# -----------------------------------------------------------------------------

def test_clamp_straps_hold_the_drop():
    array = primitives.MOS_ARRAYS["hvn_f40w50"]
    assert array.current * hand.strap_resistance(array) <= primitives.STRAP_DROP_V


def test_current_just_past_the_strap_limit_is_refused():
    array = primitives.MOS_ARRAYS["hvn_f40w50"]
    limit = primitives.STRAP_DROP_V / hand.strap_resistance(array)
    hand.check_mos(dataclasses.replace(array, current=0.999 * limit))
    with pytest.raises(ValueError, match="straps drop"):
        hand.check_mos(dataclasses.replace(array, current=1.001 * limit))


def test_strap_resistance_by_hand():
    # one 50 um finger pair: Metal1 0.29 and Metal2 0.45 um in parallel at 0.110
    # and 0.088 ohm/sq, ten bands of 4.46 um at a 5.06 um pitch, 122 Via1 and
    # 55 Via2 per stripe (11 in each of five bands) at 9 ohm
    per_um = 1 / (0.29 / 0.110 + 0.45 / 0.088)
    stripe = 5.06 ** 2 / (3 * 50) * per_um + 9 / 122 + 9 / 55
    assert hand.stripe_resistance(50.0) == pytest.approx(stripe, rel=1e-3)


def test_strap_resistance_halves_with_twice_the_fingers():
    narrow = primitives.MosArray("sg13_hv_nmos", 20, 50.0, 0.45, 0.5)
    wide = dataclasses.replace(narrow, fingers=40)
    stripes = lambda array: hand.strap_resistance(array) - 2 * hand.band_resistance(array)
    assert stripes(wide) == pytest.approx(stripes(narrow) * (4 * 39 + 2) / (4 * 19 + 2) / 4, rel=1e-9)


@pytest.mark.parametrize("field, value", [("w", 0.29), ("l", 0.44), ("fingers", 0), ("fingers", 201)])
def test_size_outside_the_pcell_is_refused(field, value):
    array = dataclasses.replace(primitives.MOS_ARRAYS["hvn_f4w5"], **{field: value})
    with pytest.raises(ValueError, match="lies outside"):
        hand.check_mos(array)


def test_unknown_device_is_refused():
    array = dataclasses.replace(primitives.MOS_ARRAYS["hvn_f4w5"], device="nokit_nmos")
    layout, _ = _fresh()
    with pytest.raises(ValueError, match="no hv MOS"):
        mos_array.build(layout, "bad", array)


@pytest.mark.parametrize("cell", MOS_CELLS)
def test_drawn_vias_match_the_hand_figure(cell):
    array = primitives.MOS_ARRAYS[cell]
    layout, top = gallery.build_cell(cell)
    columns = array.fingers + 1
    via1 = columns * primitives.via_count(array.w)
    via2 = columns * primitives.band_count(array.w) // 2 * primitives.via_count(primitives.band_height(array.w))
    assert _region(layout, top, "Via1.drawing").count() == via1
    assert _region(layout, top, "Via2.drawing").count() == via2

    # each band meets its own Metal4 half over half the band's length, less half the gap
    length = array.fingers * hand.contact_pitch(array.device, array.l) + primitives.STRAP_M2_W
    half = (length - primitives.HALF_GAP) / 2
    columns, rows, _ = primitives.via_grid(half, primitives.band_height(array.w))
    assert _region(layout, top, "Via3.drawing").count() == primitives.band_count(array.w) * columns * rows


@pytest.mark.parametrize("width, height, expected", [
    (0.29, 50.0, (1, 122, primitives.VIA_SPACE)),
    (1.385, 2.2, (3, 5, primitives.VIA_SPACE)),
    (1.7, 1.7, (3, 4, primitives.VIA_SPACE)),
    (2.1, 2.1, (4, 4, primitives.ARRAY_SPACE)),
    (0.28, 1.0, (0, 2, primitives.VIA_SPACE)),
])
def test_via_grid_keeps_the_array_space(width, height, expected):
    assert primitives.via_grid(width, height) == expected

# =============================================================================
# test_pad_strap_banks.py : TopVia2 pin banks and the input cell's limits
# =============================================================================

import math

import klayout.db as db
import pytest

from agave_guard import tech
from agave_guard.analysis import io_wiring
from agave_guard.layout import draw
from agave_guard.sizing import clamp, io_floor, pad_floor, pin_banks

R_SHEET = 0.088


@pytest.fixture(scope="module")
def pad_found():
    return io_wiring.plan().pad


def width(box):
    return round(box[2] - box[0], 3)


def height(box):
    return round(box[3] - box[1], 3)


# -----------------------------------------------------------------------------
# Bank figure and count
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("count", [1, 12, 18, 36, 368])
def test_a_bank_of_n_vias_is_1_1_ohm_over_n(count):
    _, vias = tech.interconnect()
    assert vias["TopVia2"] == pytest.approx(1.1)
    part = io_floor.via_bank(count, "bank", 1.0)
    assert part.ohms == pytest.approx(1.1 / count)
    assert part.drop() == pytest.approx(1.1 / count)


@pytest.mark.parametrize("pin, columns", [(3.785, 1), (1.899, 0), (1.9, 1), (3.859, 1), (3.86, 2), (4.755, 2),
                                          (37.05, 18)])
def test_via_columns_across_a_pin(pin, columns):
    assert pin_banks.via_columns(pin) == columns


@pytest.mark.parametrize("pin", [-1.0, float("nan"), float("inf")])
def test_via_columns_of_no_width_fail(pin):
    with pytest.raises(ValueError):
        pin_banks.via_columns(pin)


def test_a_pin_of_3_785_um_holds_one_via_column(pad_found):
    vias = io_wiring.top_vias(pad_found)
    pins = [group.pin(group.comb_role) for group in pad_found.front_p]
    assert width(pins[0]) == pytest.approx(3.785)
    for pin in pins:
        found = vias["X"].inside(db.Region(draw.box(*pin)))
        assert len({polygon.bbox().left for polygon in found.each()}) == pin_banks.via_columns(width(pin)) == 1
        assert found.count() == pin_banks.via_count(width(pin), height(pin)) == 18


def test_front_pins_hold_the_lattice_of_their_size(pad_found):
    vias = io_wiring.top_vias(pad_found)
    for group in pad_found.front_p + pad_found.front_n:
        for role in ("PAD", group.comb_role):
            pin = group.pin(role)
            assert io_wiring.pin_vias(vias, group, role) == pin_banks.via_count(width(pin), height(pin))


def test_bands_hold_the_lattice_of_their_straps(pad_found):
    vias = io_wiring.top_vias(pad_found)
    for row in (pad_found.d_n1, pad_found.d_p2):
        for role in ("PAD", row.comb_role):
            band = row.pin(role)
            over = max(min(box[3], band[3]) - max(box[1], band[1]) for box in pad_found.tm2[row.array.net(role)]
                       if box[0] <= band[0] + 1e-6 and box[2] >= band[2] - 1e-6)
            assert over < height(band)
            expected = pin_banks.via_count(width(band), round(over, 3))
            assert io_wiring.pin_vias(vias, row, role) == expected


def test_pin_banks_at_their_shares(pad_found):
    total = clamp.peak_current()
    parts = io_wiring.pin_bank_parts(pad_found)
    assert {part.current for part in parts["X"][:-1]} == {group.array.current_a for group in pad_found.front_p}
    assert [part.current for part in parts["VDD"] + parts["VSS"]] == [total, total]
    vias = io_wiring.top_vias(pad_found)
    band = {net: 1.1 / io_wiring.pin_vias(vias, row, role)
            for net, row, role in (("X", pad_found.d_n1, "PAD"), ("VDD", pad_found.d_n1, pad_found.d_n1.comb_role),
                                   ("VSS", pad_found.d_p2, pad_found.d_p2.comb_role))}
    assert [round(part.ohms * 1e3, 1) for part in parts["X"][:-1]] == [61.1, 61.1]
    assert parts["X"][-1].ohms == pytest.approx(band["X"])
    assert [part.ohms for part in parts["VDD"] + parts["VSS"]] == pytest.approx([band["VDD"], band["VSS"]])


# -----------------------------------------------------------------------------
# Sheet spread and spine landing
# -----------------------------------------------------------------------------

def test_profile_of_a_sheet_fed_where_it_is_drained_is_nil():
    assert pin_banks.profile(0.0, 10.0, (2.0, 8.0), (2.0, 8.0)) == pytest.approx(0.0)


def test_sheet_fed_on_one_half_and_drained_on_the_other_by_hand():
    sheet = (0.0, 0.0, 4.0, 30.0)
    spread = pin_banks.sheet_spread(sheet, (0.0, 0.0, 4.0, 15.0), (0.0, 15.0, 4.0, 30.0), R_SHEET)
    assert spread == pytest.approx(R_SHEET * 30.0 / (3 * 4.0))


@pytest.mark.parametrize("feed, drain", [((0.0, -1.0, 4.0, 15.0), (0.0, 15.0, 4.0, 30.0)),
                                         ((0.0, 5.0, 4.0, 5.0), (0.0, 15.0, 4.0, 30.0))])
def test_sheet_spans_outside_or_empty_fail(feed, drain):
    with pytest.raises(ValueError):
        pin_banks.sheet_spread((0.0, 0.0, 4.0, 30.0), feed, drain, R_SHEET)


def test_stack_sheet_is_the_three_metals_in_parallel():
    assert pin_banks.stack_sheet() == pytest.approx(R_SHEET / 3)


def test_spine_left_along_its_whole_edge_is_the_even_feed():
    assert pin_banks.spine_landing((0.0, 0.0, 3.6, 20.0), [(0.0, 20.0)], R_SHEET) == pytest.approx(
        R_SHEET * 3.6 / (3 * 20.0))


def test_narrower_roots_add_to_the_landing():
    spine = (0.0, 0.0, 3.6, 21.6)
    wide = pin_banks.spine_landing(spine, [(0.0, 7.2), (14.4, 21.6)], R_SHEET)
    narrow = pin_banks.spine_landing(spine, [(0.0, 3.6), (18.0, 21.6)], R_SHEET)
    assert narrow > wide > pin_banks.spine_landing(spine, [(0.0, 21.6)], R_SHEET)


def test_a_root_of_nil_width_costs_the_log_of_its_constriction():
    spine = (0.0, 0.0, 1.0, 10.0)
    found = [pin_banks.spine_landing(spine, [(5.0 - half, 5.0 + half)], R_SHEET) for half in (0.1, 0.01)]
    assert found[1] - found[0] == pytest.approx(R_SHEET / math.pi * math.log(10), rel=0.05)


@pytest.mark.parametrize("roots", [[], [(2.0, 6.0), (5.0, 8.0)], [(-1.0, 2.0)], [(18.0, 22.0)], [(4.0, 4.0)]])
def test_spine_roots_that_overlap_or_leave_it_fail(roots):
    with pytest.raises(ValueError):
        pin_banks.spine_landing((0.0, 0.0, 3.6, 20.0), roots, R_SHEET)


# -----------------------------------------------------------------------------
# Planning limits with the banks
# -----------------------------------------------------------------------------

def drops(straps):
    return {strap.name: io_wiring.strap_drop(strap) for strap in straps}


def test_planned_straps_keep_the_limits(pad_found):
    found = drops(pad_found.straps)
    assert max(found.values()) <= pad_floor.STRAP_DROP_V
    assert all(sum(found[name] for name in names) <= pad_floor.PATH_DROP_V for names in pad_found.paths.values())


def test_straps_carry_their_shares_of_the_peak_current(pad_found):
    total = clamp.peak_current()
    for strap in io_wiring.banked_straps(pad_found):
        if strap.name in io_wiring.pin_bank_parts(pad_found):
            assert strap.current == pytest.approx(total)
        else:
            assert 0 < strap.current <= total * (1 + 1e-9)


def test_the_worst_branch_bank_takes_its_side():
    run = pad_floor.Run(10.0, (("TopMetal2", 5.0),), 1.0, 0.0)
    strap = pad_floor.Strap("X", "X", 1.0, (run, pad_floor.Fixed("a", 0.06, 0.75), pad_floor.Fixed("b", 0.06, 0.25),
                                             pad_floor.Fixed("band", 0.003, 1.0)))
    assert io_wiring.strap_drop(strap) == pytest.approx(run.drop() + 0.045 + 0.003)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="with each pin's TopVia2 bank counted, the input cell misses its own planning limits at "
                          "its shares of 1.333 A: X drops 112.5 mV (54.3 mV in D_P1_0's 18-via bank alone), PAD_P "
                          "62.6 mV and Y 77.4 mV against STRAP_DROP_V 60 mV, and the PS path 355 mV against "
                          "PATH_DROP_V 300 mV; ND keeps 297 mV")
def test_banked_straps_keep_the_planning_limits(pad_found):
    found = drops(io_wiring.banked_straps(pad_found))
    over = {name: round(drop * 1e3, 1) for name, drop in found.items() if drop > pad_floor.STRAP_DROP_V}
    paths = {path: round(sum(found[name] for name in names) * 1e3, 1) for path, names in pad_found.paths.items()}
    assert over == {}
    assert max(paths.values()) <= pad_floor.PATH_DROP_V * 1e3

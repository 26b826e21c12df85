# =============================================================================
# test_pad_layout.py : pad_guard floorplan, straps and hand figures
# =============================================================================

from functools import lru_cache

import klayout.db as db
import pytest

from agave_guard import tech
from agave_guard.blocks import pad_guard
from agave_guard.layout import draw
from agave_guard.sizing import clamp, esd_cards, pad, pad_floor

CELL = pad.VERSIONS[pad.CHOSEN]


@lru_cache(maxsize=None)
def _drawn():
    layout = draw.new_layout()
    top, found = pad_guard.draw_cell(layout)
    return layout, top, found


def _region(layout, top, name):
    return db.Region(top.begin_shapes_rec(draw.Canvas(layout, top).index(name))).merged()


# -----------------------------------------------------------------------------
# Front currents
# -----------------------------------------------------------------------------

def test_front_share_follows_the_cards():
    four, two = pad_floor.front_currents(["diodevdd_4kv", "diodevdd_2kv"])
    assert four + two == pytest.approx(clamp.peak_current())
    assert esd_cards.forward_voltage("diodevdd_4kv", four) == pytest.approx(
        esd_cards.forward_voltage("diodevdd_2kv", two), abs=1e-3)
    assert four > two


def test_front_share_in_both_orders():
    first = pad_floor.front_currents(["diodevdd_4kv", "diodevdd_2kv"])
    second = pad_floor.front_currents(["diodevdd_2kv", "diodevdd_4kv"])
    assert first == pytest.approx(second[::-1])


def test_front_share_of_one_device_is_the_whole_current():
    assert pad_floor.front_currents(["diodevss_4kv"], 1.0) == [1.0]


@pytest.mark.parametrize("devices, total", [([], 1.0), (["diodevdd_4kv"], 0.0), (["diodevdd_4kv"], -1.0)])
def test_front_share_refuses_nothing_to_share(devices, total):
    with pytest.raises(ValueError):
        pad_floor.front_currents(devices, total)


def test_front_share_of_an_unknown_device_fails():
    with pytest.raises(Exception):
        pad_floor.front_currents(["nokit_diode", "diodevdd_4kv"])


# -----------------------------------------------------------------------------
# Strap hand figures
# -----------------------------------------------------------------------------

def test_run_resistance_is_the_hand_value():
    sheets, _ = tech.interconnect()
    run = pad_floor.Run(20.0, (("TopMetal2", 4.0),), 1.0, 0.0)
    assert run.resistance() == pytest.approx(sheets["TopMetal2"] * 5.0)
    both = pad_floor.Run(20.0, (("TopMetal1", 4.0), ("TopMetal2", 4.0)), 1.0, 0.0)
    assert both.resistance() == pytest.approx(20.0 / (4.0 / sheets["TopMetal1"] + 4.0 / sheets["TopMetal2"]))


def test_run_counts_half_the_devices_current():
    through = pad_floor.Run(10.0, (("TopMetal2", 2.0),), 1.0, 0.0)
    own = pad_floor.Run(10.0, (("TopMetal2", 2.0),), 0.0, 2.0)
    assert own.drop() == pytest.approx(through.drop())


@pytest.mark.parametrize("run", [pad_floor.Run(10.0, (("TopMetal2", 0.0),), 1.0, 0.0),
                                 pad_floor.Run(-1.0, (("TopMetal2", 2.0),), 1.0, 0.0),
                                 pad_floor.Run(10.0, (), 1.0, 0.0),
                                 pad_floor.Run(10.0, (("nokit_metal", 2.0),), 1.0, 0.0)])
def test_run_without_resistance_fails(run):
    with pytest.raises(ValueError):
        run.drop()


def test_fixed_part_refuses_negative_resistance():
    assert pad_floor.Fixed("strap", 0.1, 2.0).drop() == pytest.approx(0.2)
    with pytest.raises(ValueError):
        pad_floor.Fixed("negative", -0.1, 1.0).drop()


def _strap(name, volts):
    return pad_floor.Strap(name, "PAD", 1.0, (pad_floor.Fixed(name, volts, 1.0),))


def test_strap_limit_just_past():
    limit = pad_floor.STRAP_DROP_V
    pad_floor.check_straps([_strap("a", limit * 0.999)], {})
    with pytest.raises(ValueError, match="strap a"):
        pad_floor.check_straps([_strap("a", limit * 1.001)], {})


def test_path_limit_just_past_in_both_orders():
    count = int(pad_floor.PATH_DROP_V / pad_floor.STRAP_DROP_V) + 2
    inside = [_strap(f"s{i}", pad_floor.PATH_DROP_V * 0.999 / count) for i in range(count)]
    over = [_strap(f"s{i}", pad_floor.PATH_DROP_V * 1.001 / count) for i in range(count - 1)]
    over.append(_strap("big", pad_floor.STRAP_DROP_V))
    names = {"PS": [s.name for s in inside]}
    pad_floor.check_straps(inside, names)
    pad_floor.check_straps(inside[::-1], names)
    bigger = {"PS": [s.name for s in over]}
    with pytest.raises(ValueError, match="PS"):
        pad_floor.check_straps(over, bigger)
    with pytest.raises(ValueError, match="PS"):
        pad_floor.check_straps(over[::-1], bigger)


def test_route_capacitance_hand_value():
    rules = tech.read()
    found = pad_floor.route_capacitance([(0, 0, 10, 20)], 50.0, 60.0)
    assert found == pytest.approx((rules.area("TopMetal2") * 150 + rules.perimeter("TopMetal2") * 60) * 1e-3)


@pytest.mark.parametrize("covered, perimeter", [(201.0, 60.0), (-1.0, 60.0), (10.0, -1.0)])
def test_route_capacitance_refuses_impossible_inputs(covered, perimeter):
    with pytest.raises(ValueError):
        pad_floor.route_capacitance([(0, 0, 10, 20)], covered, perimeter)


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

def test_groups_hold_the_chosen_counts():
    _, _, found = _drawn()
    front = [group.array.device for group in found.front_p]
    assert sorted(front) == sorted(group.device for group in CELL.d_p1)
    assert [group.array.device for group in found.front_n] == [pad.ISOLATED[g.device] for g in CELL.d_n2]
    assert found.d_n1.array.count == CELL.d_n1.count
    assert found.d_p2.array.count == CELL.d_p2.count
    assert set(found.resistors) == {"R_P", "R_N"}


def test_front_larger_current_nearest_the_port():
    _, _, found = _drawn()
    currents = [group.array.current_a for group in found.front_p]
    assert currents == sorted(currents, reverse=True)
    assert found.front_p[0].ring[1] == pytest.approx(0.0)
    assert found.front_n[0].ring[3] == pytest.approx(0.0)


def test_every_group_ring_touches_a_neighbour():
    _, _, found = _drawn()
    boxes = [group.ring for group in found.groups]
    for index, box in enumerate(boxes):
        others = [db.Box(*(draw.um(v) for v in other)) for j, other in enumerate(boxes) if j != index]
        mine = db.Box(*(draw.um(v) for v in box))
        assert any(mine.touches(other) for other in others)


def test_ports_on_top_metal_in_the_top_cell():
    layout, top, _ = _drawn()
    canvas = draw.Canvas(layout, top)
    texts = {shape.text_string for shape in top.shapes(canvas.index("TopMetal2.text")).each() if shape.is_text()}
    assert texts == {"PAD", "VDD", "VSS"}


def test_tm2_nets_keep_their_spacing():
    _, _, found = _drawn()
    regions = {net: db.Region([draw.box(*box) for box in boxes]).merged() for net, boxes in found.tm2.items()}
    nets = sorted(regions)
    space = draw.um(pad_floor.TM2_SPACE)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            assert (regions[a].sized(space - 1) & regions[b]).is_empty(), f"{a} and {b}"


@pytest.mark.parametrize("net, row", [("X", "d_n1"), ("Y", "d_p2")])
def test_inner_straps_count_the_drawn_topmetal2(net, row):
    _, _, found = _drawn()
    band = getattr(found, row).pin("PAD")
    drawn = max(box[3] - box[1] for box in found.tm2[net] if box[0] <= band[0] + 1e-6 and box[2] >= band[2] - 1e-6)
    (strap,) = [strap for strap in found.straps if strap.name == net]
    along = dict(strap.parts[-1].widths)
    assert along["TopMetal2"] == pytest.approx(drawn)
    assert along["TopMetal2"] < band[3] - band[1]


def test_rows_straps_keep_the_wide_line_space():
    _, _, found = _drawn()
    bands = sorted((box for row in (found.d_n1, found.d_p2) for box in pad_guard._bands(row)), key=lambda b: b[1])
    straps = [max((box for net in found.tm2 for box in found.tm2[net]
                   if box[0] <= band[0] + 1e-6 and box[2] >= band[2] - 1e-6 and box[1] < band[3] and box[3] > band[1]),
                  key=lambda box: box[3] - box[1]) for band in bands]
    for low, high in zip(straps, straps[1:]):
        assert high[1] - low[3] >= pad_floor.TM2_WIDE_SPACE - 1e-6, (low, high)


def test_every_net_has_top_vias():
    _, _, found = _drawn()
    assert set(found.tv2) == {"PAD", "X", "Y", "VDD", "VSS"}
    assert all(count > 0 for count in found.tv2.values())


def test_straps_within_their_limits():
    _, _, found = _drawn()
    assert max(strap.drop() for strap in found.straps) <= pad_floor.STRAP_DROP_V
    for names in found.paths.values():
        assert sum(strap.drop() for strap in found.straps if strap.name in names) <= pad_floor.PATH_DROP_V

# =============================================================================
# test_io_wiring.py : io_guard legs against hand, rise check and bad inputs
# =============================================================================

import dataclasses

import pytest

from agave_guard import kit
from agave_guard.analysis import clamp_bound, io_wiring, pad_benches, pad_wiring
from agave_guard.analysis.pad_wiring import WiringError
from agave_guard.extract import resistance
from agave_guard.sizing import clamp, hand, pad, pad_floor

R_OHM      = 0.5
I_AMP      = 1.3
TC1        = 0.00353
FINGER_OHM = pad.MESD_FINGERS * 0.01      # 10 mOhm power-equivalent over the fingers
SMALL = {"ps": {"PAD": 0.1, "X": 0.3, "VDD": 0.06, "VSS": 0.01},
         "nd": {"VDD": 0.01, "VSS": 0.08, "Y": 0.25, "PAD": 0.2}}
MESD_LEGS = {("ps", "VDD"), ("ps", "VSS"), ("nd", "VDD"), ("nd", "VSS")}


# -----------------------------------------------------------------------------
# Small netlist, written by the tests
# -----------------------------------------------------------------------------

def small_lines(fingers=pad.MESD_FINGERS, width="50u"):
    """io_guard with one device a group, each leg one resistor but MESD's, one a finger."""
    lines = ["* small io_guard of test_io_wiring", "* substrate: VSS", ".subckt io_guard PAD VDD VSS",
             "XD1 X_D1 PAD_D1 VSS diodevdd_4kv",
             "XD2 VDD_D2 X_D2 VSS diodevdd_4kv",
             "XD3 VDD Y_D3 VSS_D3 diodevss_4kv",
             "XD4 VDD Y_D4 PAD_D4 idiodevss_4kv"]
    lines += [f"XM{k} VDD_M{k} gate VSS_M{k} VSS sg13_hv_nmos w={width} l=0.45u ng=1" for k in range(1, fingers + 1)]
    wiring = [("PAD", "PAD_D1", 0.1), ("PAD", "PAD_D4", 0.2), ("X_D1", "X_D2", 0.3), ("VDD_D2", "VDD", 0.05),
              ("VSS", "VSS_D3", 0.07), ("Y_D3", "Y_D4", 0.25)]
    wiring += [("VDD", f"VDD_M{k}", FINGER_OHM) for k in range(1, fingers + 1)]
    wiring += [(f"VSS_M{k}", "VSS", FINGER_OHM) for k in range(1, fingers + 1)]
    lines += [f"R{n} {a} {b} {ohms:g} tc1={TC1}" for n, (a, b, ohms) in enumerate(wiring, 1)]
    return lines + ["C1 PAD VSS 1f", ".ends io_guard"]


def written(folder, lines, name="small.spice"):
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def replaced(lines, old, new):
    assert old in lines
    return [new if line == old else line for line in lines]


@pytest.fixture
def small(tmp_path):
    return written(tmp_path, small_lines())


def test_small_netlist_legs_are_the_hand_values(small):
    assert io_wiring.leg_resistance(io_wiring.read(small)) == {
        path: pytest.approx(legs) for path, legs in SMALL.items()}


def test_legs_at_the_corner_take_each_resistor_coefficient(small):
    factor = 1 + TC1 * (125 - kit.TNOM)
    hot = io_wiring.leg_resistance(io_wiring.read(small), 125)
    assert hot == {path: pytest.approx({label: ohms * factor for label, ohms in legs.items()})
                   for path, legs in SMALL.items()}


def test_cell_text_stops_at_the_cell(tmp_path):
    path = written(tmp_path, small_lines() + [".subckt idiodevss_4kv VDD PWELL PAD", ".ends idiodevss_4kv"])
    text = io_wiring.cell_text(io_wiring.read(path))
    assert text.rstrip().endswith(".ends io_guard") and "PWELL" not in text


# -----------------------------------------------------------------------------
# Halved wiring against the hand figures
# -----------------------------------------------------------------------------

def test_halved_small_netlist_fails_every_leg(small, tmp_path):
    full = io_wiring.compare(io_wiring.leg_resistance(io_wiring.read(small)), SMALL)
    assert all(row[5] for row in full)
    halved = pad_wiring.scaled(small, 0.5, tmp_path / "halved.spice")
    assert "tc1=" in halved.read_text()
    rows = io_wiring.compare(io_wiring.leg_resistance(io_wiring.read(halved)), SMALL)
    assert not any(row[5] for row in rows)
    assert all(row[4] == pytest.approx(-0.5) for row in rows)


@pytest.fixture(scope="module")
def floorplan():
    return io_wiring.plan()


@pytest.fixture(scope="module")
def hand_figures(floorplan):
    return io_wiring.hand_legs(floorplan)


def test_halved_extracted_io_guard_fails_the_hand_comparison(hand_figures, tmp_path):
    """Needs build/extract/io_guard.spice and fails when it is missing."""
    full = io_wiring.compare(io_wiring.leg_resistance(io_wiring.read(io_wiring.EXTRACTED)), hand_figures)
    assert all(passed for path, label, *_, passed in full if (path, label) in MESD_LEGS)
    halved = pad_wiring.scaled(io_wiring.EXTRACTED, 0.5, tmp_path / "io_guard_halved.spice")
    rows = io_wiring.compare(io_wiring.leg_resistance(io_wiring.read(halved)), hand_figures)
    assert not any(row[5] for row in rows)


# -----------------------------------------------------------------------------
# Built io_guard against the hand figures
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built_legs():
    """Needs build/extract/io_guard.spice and fails when it is missing."""
    assert io_wiring.EXTRACTED.is_file(), f"{io_wiring.EXTRACTED} is missing; build the extraction first"
    return io_wiring.leg_resistance(io_wiring.read(io_wiring.EXTRACTED))


def misses(rows):
    return [f"{label.lower()}_{path} {found * 1e3:.1f} against {expected * 1e3:.1f} mOhm"
            for path, label, found, expected, _, passed in rows if not passed]


def test_every_built_leg_lies_within_its_hand_figure(built_legs, hand_figures):
    assert misses(io_wiring.compare(built_legs, hand_figures)) == []


def test_built_legs_halved_fail_every_leg(built_legs, hand_figures, tmp_path):
    halved = pad_wiring.scaled(io_wiring.EXTRACTED, 0.5, tmp_path / "io_guard_halved.spice")
    found = io_wiring.leg_resistance(io_wiring.read(halved))
    assert found == {path: pytest.approx({label: ohms / 2 for label, ohms in legs.items()})
                     for path, legs in built_legs.items()}
    rows = io_wiring.compare(found, hand_figures)
    assert len(misses(rows)) == len(rows) == sum(len(labels) for labels in io_wiring.ORDER.values())


def test_hand_legs_without_the_pin_banks_fail(built_legs, hand_figures, floorplan, monkeypatch):
    banks = io_wiring.pin_bank_parts
    monkeypatch.setattr(io_wiring, "pin_bank_parts", lambda found: {name: [] for name in banks(found)})
    without = io_wiring.hand_legs(floorplan)
    assert without["ps"]["X"] < hand_figures["ps"]["X"]
    assert "x_ps" in " ".join(misses(io_wiring.compare(built_legs, without)))


def test_pin_banks_add_their_power_to_the_legs(hand_figures, floorplan, monkeypatch):
    total = clamp.peak_current()
    parts = io_wiring.pin_bank_parts(floorplan.pad)
    banks = io_wiring.pin_bank_parts
    monkeypatch.setattr(io_wiring, "pin_bank_parts", lambda found: {name: [] for name in banks(found)})
    without = io_wiring.hand_legs(floorplan)
    for path, routes in io_wiring.ROUTES.items():
        for label, names in routes.items():
            added = sum(io_wiring.part_power(part) for name in names for part in parts.get(name, ())) / total ** 2
            assert hand_figures[path][label] - without[path][label] == pytest.approx(added, abs=1e-12)
    assert parts["X"] and parts["Y"] and parts["PAD_P"] and parts["PAD_N"]


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

def test_the_limits_are_the_briefs():
    assert (io_wiring.HAND_TOLERANCE, io_wiring.RISE_TOLERANCE) == (0.20, 0.15)


@pytest.mark.parametrize("factor, expected", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_hand_check_at_the_edges(factor, expected):
    assert io_wiring.agrees(factor * R_OHM, R_OHM, io_wiring.HAND_TOLERANCE) is expected
    found = {path: {label: R_OHM for label in labels} for path, labels in io_wiring.ORDER.items()}
    found["nd"]["Y"] = factor * R_OHM
    rows = io_wiring.compare(found, {path: {label: R_OHM for label in labels}
                                     for path, labels in io_wiring.ORDER.items()})
    assert [row[5] for row in rows if row[:2] == ("nd", "Y")] == [expected]
    assert all(row[5] for row in rows if row[:2] != ("nd", "Y"))


@pytest.mark.parametrize("factor, expected", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_rise_check_at_the_edges(factor, expected):
    assert io_wiring.rise_agrees(factor * R_OHM * I_AMP, R_OHM, I_AMP) is expected


@pytest.mark.parametrize("measured, expected", [(R_OHM, 0.0), (R_OHM, -R_OHM), (-R_OHM, R_OHM),
                                                (float("nan"), R_OHM), (R_OHM, float("inf"))])
def test_hand_check_fails_on_figures_it_cannot_compare(measured, expected):
    assert not io_wiring.agrees(measured, expected, io_wiring.HAND_TOLERANCE)


@pytest.mark.parametrize("resistance, current", [(0.0, I_AMP), (-R_OHM, I_AMP), (R_OHM, 0.0), (R_OHM, -I_AMP)])
def test_rise_check_fails_without_positive_resistance_and_current(resistance, current):
    assert not io_wiring.rise_agrees(R_OHM * I_AMP, resistance, current)


def test_rise_check_with_half_the_path_resistance_fails():
    rise = 0.93 * R_OHM * I_AMP
    assert io_wiring.rise_agrees(rise, R_OHM, I_AMP)
    assert not io_wiring.rise_agrees(rise, R_OHM / 2, I_AMP)


def test_rise_rows_without_a_run_fail():
    figures = {("extracted", "ps"): {"v_pad_peak_v": 10.0, "i_pad_peak_a": I_AMP, "window_s": 3e-6}}
    rows, passed = io_wiring.rise_rows("ps", R_OHM, figures)
    assert rows == [] and passed is False


def test_window_is_read_from_the_deck():
    assert io_wiring.window("title\n.control\ntran 20p 3u 0 0.5n uic\n.endc\n") == pytest.approx(3e-6)
    with pytest.raises(ValueError):
        io_wiring.window("title\n.control\nop\n.endc\n")


# -----------------------------------------------------------------------------
# Worst leg
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_leg_is_the_furthest_off_in_either_order(order):
    rows = [("ps", "PAD", 1.25, 1.0, 0.25, False), ("nd", "Y", 0.7, 1.0, -0.30, False)][::order]
    assert io_wiring.worst(rows)[1] == "Y"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_leg_is_one_that_cannot_be_compared_in_either_order(order):
    rows = [("ps", "PAD", 5.0, 1.0, 4.0, False), ("nd", "Y", 0.1, 0.0, None, False)][::order]
    assert io_wiring.worst(rows)[1] == "Y"


def test_worst_of_no_legs_fails():
    with pytest.raises(ValueError):
        io_wiring.worst([])


# -----------------------------------------------------------------------------
# Power-equivalent resistance and hand parts
# -----------------------------------------------------------------------------

LADDER = [("a", "b", 1.0), ("b", "c", 1.0), ("b", "P", 2.0), ("c", "P", 3.0)]


def test_power_resistance_to_a_port_is_equal_share():
    fingers = ["a", "b", "c", "c"]
    found = io_wiring.power_resistance(LADDER, tuple((node, 0.25) for node in fingers), (("P", 1.0),))
    assert found == pytest.approx(resistance.equal_share(LADDER, fingers, "P"))


def test_power_resistance_between_shares_by_hand():
    chain = [("a", "b", 1.0), ("b", "c", 1.0)]
    assert io_wiring.power_resistance(chain, (("a", 1.0),), (("b", 0.5), ("c", 0.5))) == pytest.approx(1.25)
    assert io_wiring.power_resistance(chain, (("b", 0.5), ("c", 0.5)), (("a", 1.0),)) == pytest.approx(1.25)


@pytest.mark.parametrize("sources, sinks", [((("a", 1.0),), (("z", 1.0),)),
                                            ((("a", 0.5),), (("c", 1.0),)),
                                            ((("a", 1.5), ("b", -0.5)), (("c", 1.0),)),
                                            ((), (("c", 1.0),))])
def test_power_resistance_refuses_cut_wiring_and_bad_shares(sources, sinks):
    with pytest.raises(WiringError):
        io_wiring.power_resistance([("a", "b", 1.0), ("b", "c", 1.0), ("z", "y", 1.0)], sources, sinks)


def test_part_power_by_hand():
    fed = pad_floor.Run(10.0, (("TopMetal2", 2.0),), 0.0, 3.0)
    through = pad_floor.Run(10.0, (("TopMetal2", 2.0),), 3.0, 0.0)
    ohms = fed.resistance()
    assert io_wiring.part_power(fed) == pytest.approx(ohms * 3.0)
    assert io_wiring.part_power(through) == pytest.approx(ohms * 9.0)
    assert io_wiring.part_power(pad_floor.Fixed("bank", 0.2, 2.0)) == pytest.approx(0.8)


def test_mesd_halves_add_up_to_the_hand_strap():
    array = clamp.array(pad.MESD_FINGERS)
    drain, source = io_wiring.mesd_halves(array)
    assert drain + source == pytest.approx(hand.strap_resistance(array))
    # an even finger count gives the drain one column more than the source
    assert drain == pytest.approx(source, rel=1e-3)


def test_banked_straps_hold_the_planned_runs_and_the_banks(floorplan):
    planned = {strap.name: strap for strap in floorplan.pad.straps}
    groups = {group.name: group for group in floorplan.pad.groups}
    banks = io_wiring.pin_bank_parts(floorplan.pad)
    for strap in io_wiring.banked_straps(floorplan.pad):
        assert strap.current == planned[strap.name].current
        if strap.name in banks:
            assert strap.parts == planned[strap.name].parts + tuple(banks[strap.name])
        else:
            name, role = strap.name.rsplit("_", 1)
            (part,) = strap.parts
            assert part.ohms == pytest.approx(io_wiring.array_ohms(groups[name], role))


def test_a_drawn_count_that_differs_fails(floorplan):
    tv2 = dict(floorplan.pad.tv2, X=floorplan.pad.tv2["X"] + 1)
    with pytest.raises(WiringError):
        io_wiring.top_vias(dataclasses.replace(floorplan.pad, tv2=tv2))


def test_a_route_without_topvia2_over_its_pin_fails(floorplan):
    found = dataclasses.replace(floorplan.pad, tm2=dict(floorplan.pad.tm2, X=[]), tv2=dict(floorplan.pad.tv2, X=0))
    with pytest.raises(ValueError):
        io_wiring.pin_bank_parts(found)


def test_spines_of_the_kit_diode(floorplan):
    (pad_spine, pad_roots), (comb_spine, comb_roots) = io_wiring.spines(floorplan.pad.front_p[0].array.device)
    assert pad_spine[2] < comb_spine[0]
    assert len(pad_roots) >= 2 and len(comb_roots) >= 2
    for (x1, y1, x2, y2), roots in ((pad_spine, pad_roots), (comb_spine, comb_roots)):
        assert all(y1 - 1e-6 <= low < high <= y2 + 1e-6 for low, high in roots)


def test_hand_legs_hold_every_leg(hand_figures):
    assert {path: set(legs) for path, legs in hand_figures.items()} == {
        path: set(labels) for path, labels in io_wiring.ORDER.items()}
    assert all(ohms > 0 for legs in hand_figures.values() for ohms in legs.values())


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WiringError):
        io_wiring.read(tmp_path / "none.spice")
    assert io_wiring.main(["--extracted", str(tmp_path / "none.spice"), "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("fingers, width", [(0, "50u"), (pad.MESD_FINGERS - 1, "50u"), (pad.MESD_FINGERS, "40u")])
def test_netlist_without_the_mesd_fingers_fails(tmp_path, fingers, width):
    extracted = io_wiring.read(written(tmp_path, small_lines(fingers, width)))
    with pytest.raises(WiringError):
        io_wiring.leg_resistance(extracted)


@pytest.mark.parametrize("old, new", [
    ("R1 PAD PAD_D1 0.1 tc1=0.00353", "R1 PAD PAD_D1"),
    ("R1 PAD PAD_D1 0.1 tc1=0.00353", "R1 PAD PAD_D1 0.1x tc1=0.00353"),
    ("R1 PAD PAD_D1 0.1 tc1=0.00353", "R1 PAD PAD_D1 0 tc1=0.00353"),
    ("R1 PAD PAD_D1 0.1 tc1=0.00353", "R1 PAD PAD_D1 0.1"),
    ("R1 PAD PAD_D1 0.1 tc1=0.00353", "R1 PAD PAD_D1 0.1 tc1=0.00353 tc3=1"),
    ("XD1 X_D1 PAD_D1 VSS diodevdd_4kv", "XD1 X_D1 PAD_D1 diodevdd_4kv"),
    ("XD1 X_D1 PAD_D1 VSS diodevdd_4kv", "XD1 X_D1 PAD_D1 VSS diodevdd_9kv"),
    ("C1 PAD VSS 1f", "C1 PAD VSS"),
    ("C1 PAD VSS 1f", "garbled line"),
    (".subckt io_guard PAD VDD VSS", ".subckt io_guard VDD PAD VSS"),
    (".subckt io_guard PAD VDD VSS", ".subckt pad_guard PAD VDD VSS"),
    (".ends io_guard", "* no end"),
    ("* substrate: VSS", "* no substrate"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    with pytest.raises(WiringError):
        io_wiring.read(written(tmp_path, replaced(small_lines(), old, new)))


def test_line_after_the_cell_fails(tmp_path):
    with pytest.raises(WiringError):
        io_wiring.read(written(tmp_path, small_lines() + ["R999 PAD VSS 1 tc1=0"]))


def test_diode_set_of_the_small_netlist(small):
    assert io_wiring.diode_set(io_wiring.read(small)) == (
        ["diodevdd_4kv"], ["idiodevss_4kv"], ["diodevdd_4kv"], ["diodevss_4kv"])


def test_netlist_whose_diodes_differ_from_the_floorplan_fails(small, tmp_path):
    assert io_wiring.main(["--extracted", str(small), "--folder", str(tmp_path)]) == 1
    assert not (tmp_path / "extracted").exists()


def test_extracted_io_guard_holds_the_floorplan_diodes(floorplan):
    """Needs build/extract/io_guard.spice and fails when it is missing."""
    assert io_wiring.diode_set(io_wiring.read(io_wiring.EXTRACTED)) == io_wiring.floor_diodes(floorplan)


def test_backing_diodes_off_the_front_net_fail(tmp_path):
    lines = replaced(small_lines(), "R3 X_D1 X_D2 0.3 tc1=0.00353", "R3 X_D1 W_D2 0.3 tc1=0.00353")
    with pytest.raises(WiringError):
        io_wiring.leg_resistance(io_wiring.read(written(tmp_path, lines)))


# -----------------------------------------------------------------------------
# Rise of the extracted cell, simulated
# -----------------------------------------------------------------------------

@pytest.mark.simulation
def test_rise_of_the_extracted_ps_run_fails_with_half_the_path_resistance(tmp_path):
    """Needs build/extract/io_guard.spice and fails when it is missing; two runs of about a minute."""
    extracted = io_wiring.read(io_wiring.EXTRACTED)
    corner = pad_benches.corners(clamp_bound.LIMITS)[io_wiring.CORNER]
    netlist = tmp_path / "io_guard_extracted.spice"
    netlist.write_text(io_wiring.cell_text(extracted))
    figures, failures = io_wiring.run_all([
        (("extracted", "ps"), netlist, "hbm_ps", corner, tmp_path / "extracted"),
        (("schematic", "ps"), io_wiring.SCHEMATIC, "hbm_ps", corner, tmp_path / "schematic")])
    assert not failures
    resistance = sum(io_wiring.leg_resistance(extracted, corner.temp)["ps"].values())
    _, passed = io_wiring.rise_rows("ps", resistance, figures)
    assert passed
    _, passed = io_wiring.rise_rows("ps", resistance / 2, figures)
    assert not passed

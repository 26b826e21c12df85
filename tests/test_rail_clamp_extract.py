# =============================================================================
# test_rail_clamp_extract.py : rail_clamp's own extraction and MESD straps
# =============================================================================

import re
from collections import Counter
from pathlib import Path

import pytest

from agave_guard.analysis import clamp_layout
from agave_guard.extract import ExtractionError, capacitance, compare, magic, netlist
from agave_guard.sizing import pad

ROOT      = Path(__file__).resolve().parents[1]
GDS       = ROOT / "build" / "gds" / "rail_clamp.gds"
EXTRACTED = ROOT / "build" / "extract" / "rail_clamp.spice"
SCHEMATIC = ROOT / "cells" / "rail_clamp_rc_hold.spice"
CELL      = "rail_clamp"


@pytest.fixture(scope="module")
def built():
    """The layout and the own netlist that make gds and make extract wrote; missing ones fail."""
    for path in (GDS, EXTRACTED):
        if not path.is_file():
            pytest.fail(f"{path} missing: run make gds extract first")
    return GDS, EXTRACTED


@pytest.fixture(scope="module")
def reference(built, tmp_path_factory):
    gds, _ = built
    folder = tmp_path_factory.mktemp("magic")
    named = netlist.extract(CELL, gds, SCHEMATIC, folder / "own", with_resistance=False).nets
    found = magic.named(magic.run(gds, CELL, folder / "magic"), named)

    # the own netlist lumps coupling to resistor bodies into ground, so Magic's is lumped alike
    ground = dict(found.ground)
    for net, value in found.body.items():
        ground[net] = ground.get(net, 0.0) + value
    return capacitance.Capacitance(ground, dict(found.coupling), found.substrate)


def _copy(path, folder, edit):
    """The netlist with every line passed through edit."""
    copy = folder / path.name
    copy.write_text("\n".join(edit(line) for line in path.read_text().splitlines()) + "\n")
    return copy


# -----------------------------------------------------------------------------
# Devices and nets
# -----------------------------------------------------------------------------

def test_devices_match_the_schematic(built):
    _, extracted = built
    elements = netlist.read_elements(extracted)
    found = Counter(model for _, _, model, _ in elements.instances)
    wanted = Counter()
    for instance in netlist.schematic_devices(SCHEMATIC, CELL):
        wanted[instance.model] += instance.count
    assert found == wanted
    assert found["sg13_hv_nmos"] >= pad.MESD_FINGERS


def test_trigger_gate_is_reachable_by_name(built):
    # leak_clamp.sp sets .ic v(xlow.gate)
    _, extracted = built
    elements = netlist.read_elements(extracted)
    nodes = {node for _, listed, _, _ in elements.instances for node in listed}
    assert "gate" in nodes


def test_inner_nets_take_the_schematic_names(built):
    _, extracted = built
    folded = netlist.read_capacitance(extracted).folded()
    assert {"VDD", "gate", "detect", "fire", "hold", "n1", "n1_foot", "n2"} <= set(folded.nets())


# -----------------------------------------------------------------------------
# Capacitance against Magic
# -----------------------------------------------------------------------------

def test_every_judged_row_within_ten_percent(built, reference):
    _, extracted = built
    result = compare.compare(netlist.read_capacitance(extracted).folded(), reference)
    assert not result.misses, result.table()


def test_gate_twenty_percent_low_fails(built, reference):
    _, extracted = built
    own = netlist.read_capacitance(extracted).folded()
    low = capacitance.Capacitance(substrate=own.substrate)
    for net, value in own.ground.items():
        low.add_ground(net, value * (0.8 if net == "gate" else 1.0))
    for (a, b), value in own.coupling.items():
        low.add_coupling(a, b, value * (0.8 if "gate" in (a, b) else 1.0))
    result = compare.compare(low, reference, nets=["gate"])
    assert result.misses


# -----------------------------------------------------------------------------
# MESD straps against the hand figure
# -----------------------------------------------------------------------------

def test_strap_within_twenty_percent_of_hand(built):
    _, extracted = built
    figures, count = clamp_layout.strap_figures(extracted)
    hand_ohms, hand_count = clamp_layout.hand_figure()
    assert count == hand_count
    assert all(value > 0 for value in figures.values())
    assert abs(clamp_layout.check(sum(figures.values()), hand_ohms)) <= clamp_layout.TOLERANCE


def test_halved_wiring_fails_the_strap_check(built, tmp_path):
    _, extracted = built

    def halve(line):
        words = line.split()
        if words and words[0].startswith("R") and len(words) >= 4:
            return " ".join(words[:3] + [f"{float(words[3]) / 2:.6g}"] + words[4:])
        return line

    figures, _ = clamp_layout.strap_figures(_copy(extracted, tmp_path, halve))
    hand_ohms, _ = clamp_layout.hand_figure()
    with pytest.raises(ValueError, match="off the hand"):
        clamp_layout.check(sum(figures.values()), hand_ohms)


@pytest.mark.parametrize("ratio, passes", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_check_bounds_in_both_senses(ratio, passes):
    if passes:
        assert clamp_layout.check(0.1 * ratio, 0.1) == pytest.approx(ratio - 1)
    else:
        with pytest.raises(ValueError):
            clamp_layout.check(0.1 * ratio, 0.1)


def test_netlist_without_mesd_fails(built, tmp_path):
    _, extracted = built
    rename = lambda line: re.sub(r" gate(_\w+)? ", r" lost\1 ", line) if line.startswith("X") else line
    with pytest.raises(ExtractionError, match="no MESD finger"):
        clamp_layout.strap_figures(_copy(extracted, tmp_path, rename))


def test_garbled_or_missing_netlist_fails(built, tmp_path):
    _, extracted = built
    garbled = _copy(extracted, tmp_path, lambda line: "R1 VDD" if line.startswith("R1 ") else line)
    with pytest.raises(ExtractionError):
        clamp_layout.strap_figures(garbled)
    with pytest.raises(ExtractionError, match="missing"):
        clamp_layout.strap_figures(tmp_path / "none.spice")

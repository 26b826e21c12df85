# =============================================================================
# test_extract_resistance.py : mesh resistance of nets against hand figures
# =============================================================================

import re
import time

import klayout.db as db
import numpy as np
import pytest

from agave_guard import kit, tech
from agave_guard.extract import resistance
from agave_guard.extract import ExtractionError
from agave_guard.sizing import hand

CORNER_SQUARES = 0.559     # a square corner of a bend, by conformal mapping
PERFORMANCE_S  = 60.0


def box(x0, y0, x1, y1):
    return db.Region(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))


def sheet(layer):
    return tech.interconnect()[0][layer]


def via_ohms(via):
    return tech.interconnect()[1][via]


def via_array(x0, y0, columns, rows, pitch=0.41, size=0.19):
    region = db.Region()
    for i in range(columns):
        for j in range(rows):
            region += box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return region


def strap(w, length=100.0, y0=0.0, tap=0.05):
    """Metal2 strap along x with end terminals A and B of length tap."""
    layers = {"Metal2": box(0, y0, length, y0 + w)}
    terminals = {
        "A": ("Metal2", box(0, y0, tap, y0 + w)),
        "B": ("Metal2", box(length - tap, y0, length, y0 + w)),
    }
    return layers, terminals


# -----------------------------------------------------------------------------
# Straps against squares
# -----------------------------------------------------------------------------

def test_metal2_strap_by_squares():
    layers, terminals = strap(10.0)
    ohms = resistance.two_point(layers, {}, terminals, "A", "B")
    assert ohms == pytest.approx(sheet("Metal2") * 99.9 / 10.0, rel=0.01)
    # ten squares at the ITF's typical sheet, not finding 21's high-corner 1.03 Ohm
    assert ohms == pytest.approx(10 * sheet("Metal2"), rel=0.01)
    assert ohms < 0.95


def test_strap_width_factor_follows():
    layers, terminals = strap(10.0)
    wide = resistance.two_point(layers, {}, terminals, "A", "B")
    layers, terminals = strap(2.0)
    narrow = resistance.two_point(layers, {}, terminals, "A", "B")
    assert narrow == pytest.approx(sheet("Metal2") * 99.9 / 2.0, rel=0.01)
    assert narrow / wide == pytest.approx(5.0, rel=0.01)


@pytest.mark.parametrize("w, y0", [(0.29, 0.0), (0.29, 0.13), (0.29, 0.23), (2.0, 0.07)])
def test_narrow_strap_off_grid_keeps_its_width(w, y0):
    layers, terminals = strap(w, length=20.0, y0=y0)
    ohms = resistance.two_point(layers, {}, terminals, "A", "B")
    assert ohms == pytest.approx(sheet("Metal2") * 19.9 / w, rel=0.01)


def test_negative_coordinates_change_nothing():
    layers, terminals = strap(2.0, length=20.0, y0=0.13)
    here = resistance.two_point(layers, {}, terminals, "A", "B")
    shift = db.Trans(db.Vector(-50250, -7000))
    moved = {name: region.transformed(shift) for name, region in layers.items()}
    moved_terminals = {name: (layer, region.transformed(shift)) for name, (layer, region) in terminals.items()}
    assert resistance.two_point(moved, {}, moved_terminals, "A", "B") == pytest.approx(here, rel=1e-9)


def test_coarser_grid_agrees():
    layers, terminals = strap(2.0, length=40.0, y0=0.13)
    fine = resistance.two_point(layers, {}, terminals, "A", "B", grid=0.1)
    coarse = resistance.two_point(layers, {}, terminals, "A", "B", grid=0.5)
    # a terminal's node sits at the centroid of the cells it touches, up to half a cell off its edge
    assert abs(coarse - fine) <= sheet("Metal2") / 2.0 * 2 * (0.5 / 2 + 0.1 / 2)
    assert coarse == pytest.approx(sheet("Metal2") * (40.0 - 2 * 0.25) / 2.0, rel=1e-6)


def test_l_shaped_strap():
    w = 10.0
    layers = {"Metal3": box(0, 0, 60, w) + box(50, 0, 60, 60)}
    terminals = {"A": ("Metal3", box(0, 0, 0.05, w)), "B": ("Metal3", box(50, 59.95, 60, 60))}
    squares = 2 * (60 - 0.05 - w) / w + CORNER_SQUARES
    ohms = resistance.two_point(layers, {}, terminals, "A", "B")
    assert ohms == pytest.approx(sheet("Metal3") * squares, rel=0.01)


# -----------------------------------------------------------------------------
# Vias
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("columns, rows, x0", [(1, 1, 1.0), (1, 1, 1.13), (2, 2, 1.07), (3, 3, 0.93)])
def test_via_array_on_stacked_pads(columns, rows, x0):
    pad = box(0, 0, 3, 3)
    layers = {"Metal2": pad, "Metal3": pad}
    vias = {"Via2": ("Metal2", "Metal3", via_array(x0, x0, columns, rows))}
    terminals = {"A": ("Metal2", pad), "B": ("Metal3", pad)}
    ohms = resistance.two_point(layers, vias, terminals, "A", "B")
    assert ohms == pytest.approx(via_ohms("Via2") / (columns * rows), rel=1e-6)


def test_top_via_on_stacked_pads():
    pad = box(0, 0, 4, 4)
    size = resistance.via_sizes()["TopVia2"]
    layers = {"TopMetal1": pad, "TopMetal2": pad}
    vias = {"TopVia2": ("TopMetal1", "TopMetal2", via_array(0.6, 0.6, 2, 2, pitch=2.0, size=size))}
    terminals = {"A": ("TopMetal1", pad), "B": ("TopMetal2", pad)}
    ohms = resistance.two_point(layers, vias, terminals, "A", "B")
    assert ohms == pytest.approx(via_ohms("TopVia2") / 4, rel=1e-6)


def test_via_sizes_match_itf_areas():
    text = (kit.kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf").read_text()
    areas = dict(re.findall(r"^VIA\s+(\w+)\s*{[^}]*AREA=([\d.]+)", text, re.MULTILINE))
    for name, size in resistance.via_sizes().items():
        assert size ** 2 == pytest.approx(float(areas[name]), rel=1e-6)


@pytest.mark.parametrize("count", [1, 4, 9])
def test_straps_in_series_through_via_row(count):
    w = 4.0
    layers = {"Metal2": box(0, 0, w, 40.5), "Metal3": box(0, 39.5, w, 80)}
    pitch = (w - 0.19) / count
    vias = {"Via2": ("Metal2", "Metal3", via_array(pitch / 2 - 0.095 + 0.0, 39.93, count, 1, pitch=pitch))}
    terminals = {"A": ("Metal2", box(0, 0, w, 0.05)), "B": ("Metal3", box(0, 79.95, w, 80))}
    ohms = resistance.two_point(layers, vias, terminals, "A", "B")
    straps = (sheet("Metal2") + sheet("Metal3")) * (40.025 - 0.05) / w
    assert ohms == pytest.approx(straps + via_ohms("Via2") / count, rel=0.01)


# -----------------------------------------------------------------------------
# Three terminals
# -----------------------------------------------------------------------------

def three_terminals(order):
    terminals = {
        "A": ("Metal2", box(0, 0, 10, 0.05)),
        "B": ("Metal2", box(0, 99.95, 10, 100)),
        "C": ("Metal2", box(0, 50, 1, 51)),
    }
    return {"Metal2": box(0, 0, 10, 100)}, {name: terminals[name] for name in order}


def network_two_point(resistors, a, b):
    """Two-point resistance of a three-terminal network, the third floating."""
    ohms = {frozenset((x, y)): r for x, y, r in resistors}
    direct = ohms[frozenset((a, b))]
    (third,) = {"A", "B", "C"} - {a, b}
    around = ohms[frozenset((a, third))] + ohms[frozenset((third, b))]
    return 1.0 / (1.0 / direct + 1.0 / around)


@pytest.mark.parametrize("order", ["ABC", "CBA"])
def test_three_terminals_reproduce_two_point(order):
    layers, terminals = three_terminals(order)
    resistors = resistance.reduce(layers, {}, terminals)
    assert len(resistors) == 3
    for x, y, _ in resistors:
        assert order.index(x) < order.index(y)
    for a, b in (("A", "B"), ("B", "C"), ("C", "A"), ("B", "A")):
        expected = resistance.two_point(layers, {}, terminals, a, b)
        assert network_two_point(resistors, a, b) == pytest.approx(expected, rel=1e-6)


def test_three_terminals_same_in_both_orders():
    found = {}
    for order in ("ABC", "CBA"):
        layers, terminals = three_terminals(order)
        found[order] = {frozenset((a, b)): r for a, b, r in resistance.reduce(layers, {}, terminals)}
    assert found["ABC"].keys() == found["CBA"].keys()
    for pair, ohms in found["ABC"].items():
        assert found["CBA"][pair] == pytest.approx(ohms, rel=1e-9)
    # C sits off the middle's centre line, so its two resistors differ
    assert found["ABC"][frozenset("AC")] != pytest.approx(found["ABC"][frozenset("BC")], rel=1e-3)


def test_shielded_pair_is_dropped():
    layers = {"Metal2": box(0, 0, 10, 100)}
    terminals = {
        "A": ("Metal2", box(0, 0, 10, 0.05)),
        "M": ("Metal2", box(0, 49.9, 10, 50.1)),
        "B": ("Metal2", box(0, 99.95, 10, 100)),
    }
    resistors = resistance.reduce(layers, {}, terminals)
    assert {(a, b) for a, b, _ in resistors} == {("A", "M"), ("M", "B")}
    through = sum(r for _, _, r in resistors)
    assert resistance.two_point(layers, {}, terminals, "A", "B") == pytest.approx(through, rel=1e-6)


# -----------------------------------------------------------------------------
# Gaps inside a cell
# -----------------------------------------------------------------------------

def hairpin(gap, y0):
    """Two 1 um legs 30 um long, a gap apart, joined at the far end."""
    top = y0 + 1 + gap
    layers = {"Metal1": box(0, y0, 30, y0 + 1) + box(0, top, 30, top + 1) + box(29, y0, 30, top + 1)}
    terminals = {"A": ("Metal1", box(0, y0, 0.05, y0 + 1)), "B": ("Metal1", box(0, top, 0.05, top + 1))}
    return layers, terminals


@pytest.mark.parametrize("gap, y0", [(0.21, 0.02), (0.21, 0.1), (0.10, 0.03), (0.10, 0.0)])
def test_gap_inside_a_cell_stays_open(gap, y0):
    layers, terminals = hairpin(gap, y0)
    ohms = resistance.two_point(layers, {}, terminals, "A", "B")
    reference = resistance.two_point(layers, {}, terminals, "A", "B", grid=0.05)
    assert ohms == pytest.approx(reference, rel=0.01)
    assert ohms > sheet("Metal1") * 2 * 28


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="a gap holding no whole 0.05 um pixel is bridged by the raster")
def test_gap_under_two_pixels_stays_open():
    layers, terminals = hairpin(0.06, 0.02)
    layers["Metal1"] += box(-3, 0.02, 0, 1.02)
    terminals["A"] = ("Metal1", box(-3, 0.02, -2.95, 1.02))
    ohms = resistance.two_point(layers, {}, terminals, "A", "B")
    assert ohms > sheet("Metal1") * 2 * 28


# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------

def test_terminal_on_layer_without_metal_fails():
    layers, terminals = strap(10.0)
    terminals["B"] = ("Metal3", box(99, 0, 100, 10))
    with pytest.raises(ExtractionError, match="no metal"):
        resistance.reduce(layers, {}, terminals)


def test_terminal_touching_no_metal_fails():
    layers, terminals = strap(10.0)
    terminals["B"] = ("Metal2", box(100, 0, 101, 10))
    with pytest.raises(ExtractionError, match="touches no"):
        resistance.reduce(layers, {}, terminals)


def test_unknown_layer_fails():
    layers, terminals = strap(10.0)
    layers["Metal9"] = box(0, 0, 1, 1)
    with pytest.raises(ExtractionError, match="unknown layer"):
        resistance.reduce(layers, {}, terminals)


def test_unknown_via_and_unknown_via_size_fail():
    pad = box(0, 0, 3, 3)
    layers = {"Metal2": pad, "Metal3": pad}
    terminals = {"A": ("Metal2", pad), "B": ("Metal3", pad)}
    with pytest.raises(ExtractionError, match="unknown via"):
        resistance.reduce(layers, {"Via9": ("Metal2", "Metal3", via_array(1, 1, 1, 1))}, terminals)
    layers = {"GatPoly": pad, "Metal1": pad}
    terminals = {"A": ("GatPoly", pad), "B": ("Metal1", pad)}
    with pytest.raises(ExtractionError, match="no known drawn size"):
        resistance.reduce(layers, {"Cont": ("GatPoly", "Metal1", via_array(1, 1, 1, 1, size=0.16))}, terminals)


def test_via_on_wrong_layers_fails():
    pad = box(0, 0, 3, 3)
    layers = {"Metal2": pad, "Metal3": pad}
    terminals = {"A": ("Metal2", pad), "B": ("Metal3", pad)}
    with pytest.raises(ExtractionError, match="joins"):
        resistance.reduce(layers, {"Via1": ("Metal2", "Metal3", via_array(1, 1, 1, 1))}, terminals)


@pytest.mark.parametrize("size", [0.18, 0.20])
def test_via_of_odd_size_fails(size):
    pad = box(0, 0, 3, 3)
    layers = {"Metal2": pad, "Metal3": pad}
    terminals = {"A": ("Metal2", pad), "B": ("Metal3", pad)}
    with pytest.raises(ExtractionError, match="square"):
        resistance.reduce(layers, {"Via2": ("Metal2", "Metal3", via_array(1, 1, 1, 1, size=size))}, terminals)


def test_via_outside_metal_fails():
    layers = {"Metal2": box(0, 0, 3.2, 3), "Metal3": box(0, 0, 3, 3)}
    terminals = {"A": ("Metal2", box(0, 0, 3, 3)), "B": ("Metal3", box(0, 0, 3, 3))}
    with pytest.raises(ExtractionError, match="outside Metal3"):
        resistance.reduce(layers, {"Via2": ("Metal2", "Metal3", via_array(2.9, 1, 1, 1))}, terminals)


def test_broken_strap_fails():
    layers = {"Metal2": box(0, 0, 10, 49) + box(0, 51, 10, 100)}
    terminals = {"A": ("Metal2", box(0, 0, 10, 0.05)), "B": ("Metal2", box(0, 99.95, 10, 100))}
    with pytest.raises(ExtractionError, match="2 islands"):
        resistance.reduce(layers, {}, terminals)
    with pytest.raises(ExtractionError, match="2 islands"):
        resistance.two_point(layers, {}, terminals, "A", "B")


def test_island_without_terminal_fails():
    layers, terminals = strap(10.0)
    layers["Metal3"] = box(0, 0, 5, 5)
    with pytest.raises(ExtractionError, match=r"terminals none"):
        resistance.reduce(layers, {}, terminals)


def test_terminals_sharing_a_node_fail():
    layers = {"Metal2": box(0, 0, 10, 100)}
    terminals = {"A": ("Metal2", box(0, 0, 10, 0.1)), "B": ("Metal2", box(0, 0.15, 10, 0.2))}
    with pytest.raises(ExtractionError, match="share a mesh node"):
        resistance.reduce(layers, {}, terminals)


@pytest.mark.parametrize("grid", [0.0, -0.25, 0.27, 0.2501])
def test_grid_off_the_pixel_fails(grid):
    layers, terminals = strap(10.0)
    with pytest.raises(ExtractionError, match="grid"):
        resistance.reduce(layers, {}, terminals, grid=grid)


def test_garbled_inputs_fail():
    layers, terminals = strap(10.0)
    with pytest.raises(ExtractionError, match="empty"):
        resistance.reduce({"Metal2": db.Region()}, {}, terminals)
    with pytest.raises(TypeError):
        resistance.reduce({"Metal2": db.Box(0, 0, 10, 10)}, {}, terminals)
    with pytest.raises(ExtractionError, match="no terminal"):
        resistance.reduce(layers, {}, {})
    with pytest.raises(ExtractionError, match="no terminal named"):
        resistance.two_point(layers, {}, terminals, "A", "Z")
    with pytest.raises(ExtractionError, match="twice"):
        resistance.two_point(layers, {}, terminals, "A", "A")


# -----------------------------------------------------------------------------
# Performance
# -----------------------------------------------------------------------------

def slotted_stack():
    """A 160 x 50 um net on Metal1 to Metal5 with slots and via arrays."""
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    layers = {}
    for level, name in enumerate(names):
        plate = box(0, 0, 160, 50)
        for x in range(2, 158, 6):
            plate -= box(x + 0.5 * level, 3, x + 0.5 * level + 1.0, 47)
        layers[name] = plate
    vias = {}
    for level in range(4):
        cuts = db.Region()
        for x in range(1, 158, 4):
            for y in range(1, 48, 4):
                cuts += via_array(x + 0.05, y + 0.05, 3, 3)
        whole = [shape for shape in (cuts & layers[names[level]] & layers[names[level + 1]]).each()
                 if shape.bbox().width() == 190 and shape.bbox().height() == 190]
        vias[f"Via{level + 1}"] = (names[level], names[level + 1], db.Region(whole))
    terminals = {f"D{k}": ("Metal1", box(5 + 18 * k, 20, 7 + 18 * k, 22)) for k in range(8)}
    terminals["PORT"] = ("Metal5", box(150, 20, 160, 30))
    return layers, vias, terminals


def test_net_of_160_by_50_um_on_five_layers_in_a_minute():
    layers, vias, terminals = slotted_stack()
    start = time.process_time()
    resistors = resistance.reduce(layers, vias, terminals)
    seconds = time.process_time() - start
    print(f"160 x 50 um, five layers: {seconds:.1f} s CPU, {len(resistors)} resistors")
    assert seconds < PERFORMANCE_S
    assert len(resistors) == 36


# -----------------------------------------------------------------------------
# Weak links
# -----------------------------------------------------------------------------

def _laplacian(links, size):
    matrix = np.zeros((size, size))
    for i, j, conductance in links:
        matrix[i, i] += conductance
        matrix[j, j] += conductance
        matrix[i, j] -= conductance
        matrix[j, i] -= conductance
    return matrix


@pytest.mark.parametrize("share, kept", [(0.99e-4, False), (1.01e-4, True)])
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_a_link_just_under_the_weak_share_is_left_out(share, kept, order):
    # node 1 holds 1 S to node 0; the link to node 2 is share of node 1's total
    weak = share / (1 - share)
    links = [(order[0], order[1], 1.0), (order[1], order[2], weak), (order[0], order[2], 1.0)]
    names = ["a", "b", "c"]
    found = resistance._resistors(names, _laplacian(links, 3))
    pair = {names[order[1]], names[order[2]]}
    assert any({a, b} == pair for a, b, _ in found) == kept
    assert len(found) == (3 if kept else 2)

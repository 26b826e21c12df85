# =============================================================================
# pad_layout.py : pad cell floorplan, straps and PAD metal report
# =============================================================================

import argparse
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from agave_guard import kit, spice
from agave_guard.analysis import pad_budget
from agave_guard.blocks import pad_guard
from agave_guard.extract import ExtractionError, nets, netlist as own_netlist
from agave_guard.layout import draw
from agave_guard.sizing import pad, pad_floor
from agave_guard.sizing.pad_runs import FREQUENCIES

ROOT      = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extract" / "pad_guard.spice"
RAILS     = ("VDD", "VSS")
BENEATH   = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


# -----------------------------------------------------------------------------
# PAD route
# -----------------------------------------------------------------------------

def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(draw.box(*box))
    return region.merged()


def _um2(region):
    return region.area() * draw.DBU ** 2


def route(found):
    """Hand capacitance of the PAD bus on TopMetal2 beyond the front pins' own metal, in fF."""
    bus = _region(found.tm2["PAD"])
    pins = _region([group.pin("PAD") for group in found.front_p + found.front_n])
    covered = _um2(bus & pins)
    perimeter = bus.perimeter() * draw.DBU
    boxes = [tuple(value * draw.DBU for value in (b.left, b.bottom, b.right, b.top))
             for b in (polygon.bbox() for polygon in bus.each())]
    return pad_floor.route_capacitance(boxes, covered, perimeter), _um2(bus), covered, perimeter


def rails_beneath(found, gds):
    """Area in um2 of VDD and VSS metal from Metal2 up under the PAD bus, from the drawn layout."""
    layout_nets = nets.extract(gds, pad_guard.CELL)
    bus = _region(found.tm2["PAD"])
    area = 0.0
    for net in RAILS:
        for layer in BENEATH:
            area += _um2(layout_nets.region(net, layer) & bus)
    return area


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(folder, extracted=EXTRACTED, gds=None):
    layout = draw.new_layout()
    _, found = pad_guard.draw_cell(layout)
    if gds is None:
        gds = Path(folder) / "pad_guard.gds"
        draw.write_gds(layout, gds)
    lim = pad.limits()
    cell = pad.VERSIONS[pad_guard.VERSION]

    rows, words = [], [f"version {cell.name}; straps at their share of {pad_guard.clamp.peak_current():.4g} A"]
    for strap in found.straps:
        rows.append((f"r_{strap.name.lower()}_mohm", strap.resistance() * 1e3))
        rows.append((f"v_{strap.name.lower()}_mv", strap.drop() * 1e3))
    for path, names in found.paths.items():
        rows.append((f"v_{path.lower()}_straps_mv", sum(s.drop() for s in found.straps if s.name in names) * 1e3))
    rows += [("v_path_limit_mv", pad_floor.PATH_DROP_V * 1e3), ("v_strap_limit_mv", pad_floor.STRAP_DROP_V * 1e3)]
    for net, count in sorted(found.tv2.items()):
        rows.append((f"topvia2_{net.lower()}", count))

    # PAD metal against the room the junctions leave
    route_ff, bus_um2, covered_um2, perimeter_um = route(found)
    worst, metal, estimate, total, _ = pad_budget.capacitance_budget(cell, lim, folder)
    junction = worst["1mhz"][2]
    own = own_netlist.read_capacitance(extracted)
    if "PAD" not in own.nets():
        raise ExtractionError(f"{extracted} holds no PAD capacitance")
    pad_metal = own.total("PAD") * 1e15
    allowed = lim.cap_ff - junction
    beneath = rails_beneath(found, gds)
    rows += [
        ("pad_bus_um2", bus_um2), ("pad_bus_over_pins_um2", covered_um2), ("pad_bus_perimeter_um", perimeter_um),
        ("c_pad_bus_hand_ff", route_ff),
        ("c_junction_1mhz_ff", junction),
        ("c_gallery_metal_and_route_ff", sum(metal.values()) + estimate),
        ("c_pad_metal_allowed_ff", allowed),
        ("c_pad_metal_extracted_ff", pad_metal),
        ("c_pad_metal_margin_ff", allowed - pad_metal),
        ("rail_metal_under_pad_bus_um2", beneath),
    ]
    words.append(f"junction worst at {worst['1mhz'][0]}, pad {worst['1mhz'][1]:g} V (1 MHz); PAD metal from "
                 f"{Path(extracted).name}")
    failures = []
    if pad_metal > allowed:
        failures.append(f"PAD metal {pad_metal:.2f} fF passes the {allowed:.2f} fF the junctions leave")
    if beneath > 0:
        failures.append(f"{beneath:.2f} um2 of VDD or VSS metal lies under the PAD bus")
    return rows, words, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the pad cell's straps and PAD metal against the budget")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--folder", help="run folder (default: a temporary one)")
    args = parser.parse_args(argv)
    try:
        if args.folder:
            rows, words, failures = report(args.folder, args.extracted)
        else:
            with tempfile.TemporaryDirectory() as folder:
                rows, words, failures = report(folder, args.extracted)
    except (ValueError, OSError, ExtractionError, kit.KitError, spice.SpiceError, spice.FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_table(rows, words)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

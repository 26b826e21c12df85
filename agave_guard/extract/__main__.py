# =============================================================================
# __main__.py : writes a cell's own extracted netlist
# =============================================================================

import argparse
import sys
import time
from pathlib import Path

from agave_guard.extract import compare, magic, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m agave_guard.extract",
                                     description="own extraction of a cell: devices, capacitance, HBM-path resistance")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--out", help="default build/extract/CELL.spice")
    parser.add_argument("--schematic", help="port order; default cells/CELL.spice")
    parser.add_argument("--no-resistance", action="store_true", help="keep every net whole")
    parser.add_argument("--grid", type=float, default=0.25, help="resistance mesh pitch in um")
    parser.add_argument("--compare", action="store_true", help="also run Magic and print the per-net table")
    parser.add_argument("--tolerance", type=float, default=compare.TOLERANCE)
    parser.add_argument("--at-least", action="append", default=[], metavar="NET",
                        help="with --compare: NET's total and ground may not fall below Magic's")
    args = parser.parse_args(argv)

    cell = args.cell
    gds = Path(args.gds or f"build/gds/{cell}.gds")
    out = Path(args.out or f"build/extract/{cell}.spice")
    schematic = Path(args.schematic or f"cells/{cell}.spice")
    folder = Path("build/extract") / cell

    # extraction and netlist
    start = time.monotonic()
    extraction = netlist.extract(cell, gds, schematic, folder, with_resistance=not args.no_resistance,
                                 grid=args.grid)
    command = " ".join(["python -m agave_guard.extract", cell, "--gds", str(gds), "--out", str(out)]
                       + (["--no-resistance"] if args.no_resistance else [])
                       + (["--grid", f"{args.grid:g}"] if args.grid != 0.25 else []))
    netlist.write(extraction, out, command)
    print(f"{out}: {len(extraction.devices)} devices, "
          f"{sum(len(r) for r in extraction.resistors.values())} resistors, "
          f"{extraction.capacitance.folded().wiring() * 1e15:.2f} fF, {time.monotonic() - start:.1f} s")

    # comparison with Magic
    if args.compare:
        start = time.monotonic()
        reference = magic.named(magic.run(gds, cell, folder / "magic"), extraction.nets)
        result = compare.compare(extraction.capacitance.folded(), reference, tolerance=args.tolerance,
                                 at_least=args.at_least)
        print(result.table())
        print(f"Magic {reference.wiring() * 1e15:.2f} fF, {time.monotonic() - start:.1f} s")
        if result.misses:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

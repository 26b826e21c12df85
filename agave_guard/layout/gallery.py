# =============================================================================
# gallery.py : writes the primitives gallery GDS files
# =============================================================================

import argparse
from pathlib import Path

from agave_guard.layout import cmim_array, diode_strips, draw, esd_diodes, mos_array, rppd_string
from agave_guard.sizing import primitives


def build_cell(name):
    """A fresh layout holding one gallery cell as its top cell."""
    layout = draw.new_layout()
    if name in primitives.DIODE_STRIPS:
        top = diode_strips.build(layout, name, primitives.DIODE_STRIPS[name])
    elif name in primitives.RPPD_STRINGS:
        top = rppd_string.build(layout, name, primitives.RPPD_STRINGS[name])
    elif name in primitives.MOS_ARRAYS:
        top = mos_array.build(layout, name, primitives.MOS_ARRAYS[name])
    elif name in primitives.CMIM_ARRAYS:
        top = cmim_array.build(layout, name, primitives.CMIM_ARRAYS[name])
    elif name in primitives.ESD_ARRAYS:
        top = esd_diodes.build(layout, name, primitives.ESD_ARRAYS[name])
    else:
        raise KeyError(f"no gallery cell named {name!r}")
    return layout, top


def write(name, folder):
    layout, _ = build_cell(name)
    return draw.write_gds(layout, Path(folder) / f"{name}.gds")


def main():
    parser = argparse.ArgumentParser(description="write the primitives gallery GDS")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args()
    for name in args.cells or primitives.gallery_cells():
        print(write(name, args.out))


if __name__ == "__main__":
    main()

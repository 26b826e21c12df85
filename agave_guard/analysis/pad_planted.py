# =============================================================================
# pad_planted.py : planted pad cases run as figures
# =============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

from agave_guard import kit, spice
from agave_guard.analysis import clamp_bound, pad_benches, pad_wiring
from agave_guard.sizing import clamp, pad
from agave_guard.spice import FigureError, read_figures

ROOT    = Path(__file__).resolve().parents[2]
CASES   = ROOT / "tests" / "cases" / "faults"
CHOSEN  = ROOT / "cells" / "io_guard_esd.spice"
MODES   = ("hbm_ps", "hbm_pd", "hbm_ns", "hbm_nd")

# MESD lies on the PS and ND paths alone. Its half-width copy runs only those,
# because its NS transient at tt stalls at 1.64 ns on the floating VDD under
# every gmin, method and tolerance tried.
PLANTED = {"pad_quarter": MODES, "mesd_half": ("hbm_ps", "hbm_nd")}

# The transient stops at 20 ns, where the bench runs 50 ns. The zap's current
# peaks at 2.5 ns and only decays after it, and with MESD's gate on its drain
# nothing in the cell switches, so the peak is in the first 20 ns. The tails of
# the planted cases stall in the kit's breakdown cards (timestep too small).
STOP    = "20n"


def apply_patch(patch, out):
    """Write the patched copy of the file a planted case names to out."""
    if not Path(patch).is_file():
        raise FileNotFoundError(f"planted case missing: {patch}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["patch", "-s", "-p1", "-o", str(out), "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{Path(patch).name} does not apply: {result.stdout}{result.stderr}")
    return Path(out)


def patched(case, folder):
    """A copy of the chosen io_guard with one planted case applied."""
    return apply_patch(CASES / f"{case}.patch", Path(folder) / f"io_guard_esd_{case}.spice")


def peak(netlist, bench, corner, folder):
    text = pad_wiring.cut_window(clamp_bound.deck(bench, corner, netlist, False), bench)
    output = spice.run(text, Path(folder) / bench / corner.name, f"{bench}.sp")
    return read_figures(output, ["v_pad_peak_v", "v_rail_peak_v"])


def worst(netlist, corners, folder, modes=MODES):
    """{mode: (volts, corner)} of the pad peak, and the largest rail peak in PS."""
    table, rail = {}, (0.0, "")
    for bench in modes:
        for corner in corners.values():
            figures = peak(netlist, bench, corner, folder)
            if bench not in table or figures["v_pad_peak_v"] > table[bench][0]:
                table[bench] = (figures["v_pad_peak_v"], corner.name)
            if bench == "hbm_ps" and figures["v_rail_peak_v"] > rail[0]:
                rail = (figures["v_rail_peak_v"], corner.name)
    return table, rail


def main(argv=None):
    parser = argparse.ArgumentParser(description="the chosen io_guard and its planted cases at every corner")
    parser.add_argument("--folder", default="build/planted")
    args = parser.parse_args(argv)
    try:
        corners = pad_benches.corners(clamp_bound.LIMITS)
        netlists = {"chosen": CHOSEN}
        netlists.update({case: patched(case, args.folder) for case in PLANTED})
        for case, netlist in netlists.items():
            table, rail = worst(netlist, corners, Path(args.folder) / case, PLANTED.get(case, MODES))
            for bench, (volts, where) in table.items():
                print(f"v_pad_peak_{bench.split('_')[1]}_{case}_v = {volts:.6g}   # {where}")
            print(f"v_rail_peak_ps_{case}_v = {rail[0]:.6g}   # {rail[1]}")
        slow = [c for c in clamp.locked()[0] if c.process == "ss"]
        table = clamp.simulate(Path(args.folder) / "mesd", slow)
        for fingers in (pad.MESD_FINGERS, pad.MESD_FINGERS // 2):
            width = clamp.worst(table, fingers)
            print(f"v_mesd_{fingers}f_v = {width.volts:.6g}   # {width.corner}, 1.333 A, gate on the drain")
    except (ValueError, FileNotFoundError, RuntimeError, kit.KitError, spice.SpiceError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

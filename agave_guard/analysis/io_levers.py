# =============================================================================
# io_levers.py : PS and ND lever attempts on the extracted io_guard
# =============================================================================

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from agave_guard import kit
from agave_guard.sizing import io_levers, pad

ROOT    = Path(__file__).resolve().parents[2]
FOLDER  = ROOT / "build" / "levers"
JOBS    = 3
RUN_LIMIT_S = 1800      # a safety net for one build or simulation step

# signoff sim exits 1 when the run misses a row; the figure line is read either way
SIM_EXITS   = (0, 1)

# the PS run at the worst corner is timed to price the width: its deck is run
# again by ngspice alone in a folder of its own, since signoff sim also matches
# the layout on every call
TIMED       = ("io_guard", "hbm_ps", "ss_hot")
TIMER       = ("/usr/bin/time", "-f", "cpu_s=%U")

SIZES   = ROOT / "agave_guard" / "sizing" / "pad.py"
BUILT   = ".built"
KNOBS   = {"back": r"^CHOSEN_BACK  = (\d+)$", "fingers": r"^MESD_FINGERS = (\d+)(?![\d.])"}

# (configuration, bench, corner, figure, column)
RUNS = (
    ("io_guard",   "hbm_ps",     "ss_hot", "v_pad_peak_v",   "ps_v"),
    ("io_guard",   "hbm_nd",     "ss_hot", "v_pad_peak_v",   "nd_v"),
    ("io_guard",   "hbm_pd",     "ss_hot", "v_pad_peak_v",   "pd_v"),
    ("io_guard",   "hbm_ns",     "ss_hot", "v_pad_peak_v",   "ns_v"),
    ("pad_guard",  "pad_y",      "ss_hot", "c_pad_ff",       "c_1ghz_ff"),
    ("pad_guard",  "pad_y",      "ss_hot", "c_pad_1mhz_ff",  "c_1mhz_ff"),
    ("pad_guard",  "leak_pad",   "ff_hot", "i_pad_na",       "pad_leak_na"),
    ("rail_clamp", "leak_clamp", "ff_hot", "i_vdd_ua",       "clamp_leak_ua"),
)
HALF_RUNS = (
    ("io_guard",   "hbm_ps",     "ss_hot", "v_pad_peak_v",   "half_ps_v"),
    ("io_guard",   "hbm_nd",     "ss_hot", "v_pad_peak_v",   "half_nd_v"),
)

FULL_BUILD = (
    (".venv/bin/python", "-m", "agave_guard.blocks.pad_guard", "--out", "build/gds"),
    (".venv/bin/python", "-m", "agave_guard.blocks.rail_clamp", "--out", "build/gds"),
    (".venv/bin/python", "-m", "agave_guard.blocks.io_guard", "--out", "build/gds"),
    (".venv-hdl21/bin/python", "-m", "agave_guard.circuits.pad_guard", "--out", "cells"),
    (".venv-hdl21/bin/python", "-m", "agave_guard.circuits.rail_clamp", "--out", "cells"),
    (".venv/bin/python", "-m", "agave_guard.extract", "pad_guard", "--schematic", "cells/pad_guard_esd.spice"),
    (".venv/bin/python", "-m", "agave_guard.extract", "rail_clamp", "--schematic", "cells/rail_clamp_rc_hold.spice",
     "--grid", "0.5"),
    (".venv/bin/python", "-m", "agave_guard.extract", "io_guard", "--schematic", "cells/io_guard_esd_rc_hold.spice",
     "--grid", "0.5"),
)
HALF_BUILD = (FULL_BUILD[2], FULL_BUILD[4], FULL_BUILD[7])


class LeverError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Copies of the tree
# -----------------------------------------------------------------------------

def sources():
    """Tracked and new files of the tree, build/ left out."""
    result = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True,
                            text=True, check=True)
    return [line for line in result.stdout.splitlines() if line and not line.startswith("build/")]


def patched(text, back, fingers):
    """The sizes file with the backing count and MESD's fingers set; each knob must match once."""
    for knob, value in (("back", back), ("fingers", fingers)):
        pattern = re.compile(KNOBS[knob], re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise LeverError(f"{SIZES.name}: the {knob} knob is not found exactly once")
        text = pattern.sub(lambda match: match.group(0).replace(match.group(1), str(value)), text)
    return text


def make_copy(folder, back, fingers):
    """A copy of the tree with the sizes patched; a finished build of the same sizes is kept."""
    folder = Path(folder)
    sizes = folder / SIZES.relative_to(ROOT)
    if (folder / BUILT).is_file() and sizes.is_file() and sizes.read_text() == patched(SIZES.read_text(), back, fingers):
        return folder
    if folder.exists():
        shutil.rmtree(folder)
    for kept in folder.parent.glob(f"{folder.name}.*.txt"):
        kept.unlink()
    for name in sources():
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / name).is_file():
            shutil.copy2(ROOT / name, target)
    for venv in (".venv", ".venv-hdl21"):
        (folder / venv).symlink_to(ROOT / venv)
    sizes.write_text(patched(sizes.read_text(), back, fingers))
    return folder


def build(folder, commands, log):
    """The copy's views, once; a marker file records a finished build."""
    if (folder / BUILT).is_file():
        return
    for command in commands:
        _run(command, folder, log)
    (folder / BUILT).write_text("")


def _run(command, folder, log, allowed=(0,)):
    env = {"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder), "PYTHONPATH": str(folder),
           "PDK_ROOT": str(kit.pdk_root()), "PDK": kit.KIT_NAME, "OMP_NUM_THREADS": "1"}
    with open(log, "a") as stream:
        stream.write(f"$ {' '.join(command)}\n")
        stream.flush()
        try:
            result = subprocess.run(command, cwd=folder, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                    text=True, timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise LeverError(f"{' '.join(command)} did not end in {RUN_LIMIT_S} s in {folder}") from None
        stream.write(result.stdout)
    if result.returncode not in allowed:
        raise LeverError(f"{' '.join(command)} failed in {folder} ({result.returncode}); see {log}")
    return result.stdout


def _figure(text, bench, corner, name, where):
    pattern = re.compile(rf"^{bench} {corner}(?: [^:]*)?: (.*)$", re.MULTILINE)
    lines = pattern.findall(text)
    if len(lines) != 1:
        raise LeverError(f"{where}: no single figure line of {bench} at {corner}")
    values = dict(item.strip().split("=", 1) for item in lines[0].split(", ") if "=" in item)
    if name not in values:
        raise LeverError(f"{where}: {bench} printed no {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise LeverError(f"{where}: {bench} printed {name}={values[name]!r}") from None
    if not math.isfinite(value):
        raise LeverError(f"{where}: {bench} printed {name}={values[name]!r}")
    return value


def simulate(folder, runs, log, timed=None):
    """Figures of each run; a run's output is kept beside the copy and read again on a second call.

    The run whose key is timed also gives its CPU time as ps_cpu_s.
    """
    figures, done = {}, {}
    for config, bench, corner, name, column in runs:
        key = (config, bench, corner)
        kept = folder.parent / f"{folder.name}.{config}.{bench}.{corner}.txt"
        if key not in done and kept.is_file():
            done[key] = kept.read_text()
        if key not in done:
            command = ("signoff", "sim", f"signoff/{config}.toml", bench, "--corner", corner)
            done[key] = _run(command, folder, log, allowed=SIM_EXITS)
            _figure(done[key], bench, corner, name, f"{folder} {config}")
            kept.write_text(done[key])
        figures[column] = _figure(done[key], bench, corner, name, f"{folder} {config}")
        if key == timed:
            figures["ps_cpu_s"] = ngspice_seconds(folder, config, bench, corner, log)
    return figures


def ngspice_seconds(folder, config, bench, corner, log):
    """User CPU seconds of ngspice alone on the deck signoff sim ran; kept beside the copy."""
    kept = folder.parent / f"{folder.name}.{config}.{bench}.{corner}.cpu.txt"
    if not kept.is_file():
        runs = list((folder / "build" / "signoff").glob(f"*.sim.{bench}/spec/{bench}/{corner}"))
        if len(runs) != 1 or not (runs[0] / "run.sp").is_file():
            raise LeverError(f"{folder}: no single run folder of {bench} at {corner} to time")
        timing = folder.parent / f"{folder.name}.timing"
        if timing.exists():
            shutil.rmtree(timing)
        shutil.copytree(runs[0], timing)
        shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", timing / ".spiceinit")
        (timing / "benches").symlink_to(folder.resolve() / "benches")
        output = _run(TIMER + ("ngspice", "-b", "run.sp"), timing, log)
        kept.write_text(output)
    return _cpu_seconds(kept.read_text(), folder)


def _cpu_seconds(text, where):
    found = re.findall(r"^cpu_s=(\d+(?:\.\d+)?)$", text, re.MULTILINE)
    if len(found) != 1:
        raise LeverError(f"{where}: no single CPU time of the timed run")
    return float(found[0])


def area_um2(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout.top_cell().dbbox().area()


# -----------------------------------------------------------------------------
# Attempts
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    attempt: io_levers.Attempt
    figures: dict


def attempt(item, folder=FOLDER):
    """Build the attempt and its half-width copy, and read every row at its worst corner."""
    full = make_copy(Path(folder) / item.name / "tree", item.back, item.fingers)
    half = make_copy(Path(folder) / item.name / "half", item.back, item.fingers // 2)
    log = Path(folder) / item.name / "run.log"
    build(full, FULL_BUILD, log)
    figures = simulate(full, RUNS, log, timed=TIMED)
    figures["area_um2"] = area_um2(full / "build" / "gds" / "io_guard.gds")
    build(half, HALF_BUILD, log)
    figures.update(simulate(half, HALF_RUNS, log))
    return Result(item, figures)


def write_table(results, path):
    """The attempts' rows, new results replacing the table's rows of the same name, in ATTEMPTS order."""
    rows = io_levers.read_table(path) if Path(path).is_file() else {}
    rows.update({result.attempt.name: (result.attempt, result.figures) for result in results})
    order = [item.name for item in io_levers.ATTEMPTS]
    lines = []
    for name in sorted(rows, key=lambda name: order.index(name) if name in order else len(order)):
        item, figures = rows[name]
        missing = [column for column in io_levers.COLUMNS if column not in figures]
        if missing or not all(math.isfinite(figures[column]) for column in io_levers.COLUMNS):
            raise LeverError(f"attempt {name} lacks a finite {missing or 'figure'}; the table is left as it was")
        lines.append([item.name, item.back, item.fingers] + [f"{figures[column]:.6g}" for column in io_levers.COLUMNS])
    with open(path, "w", newline="") as stream:
        stream.write("# generated by: python -m agave_guard.analysis.io_levers\n")
        writer = csv.writer(stream)
        writer.writerow(["name", "back", "fingers"] + list(io_levers.COLUMNS))
        writer.writerows(lines)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the PS and ND lever attempts on copies of the tree")
    parser.add_argument("--only", action="append", default=[], help="attempt names (default: all)")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", type=Path, default=io_levers.TABLE)
    args = parser.parse_args(argv)
    chosen = [item for item in io_levers.ATTEMPTS if not args.only or item.name in args.only]
    if args.only and len(chosen) != len(args.only):
        print(f"error: unknown attempt among {args.only}", file=sys.stderr)
        return 1
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(attempt, item) for item in chosen]
    results, failures = [], []
    for item, future in zip(chosen, futures):
        try:
            results.append(future.result())
        except (LeverError, OSError, subprocess.CalledProcessError) as error:
            failures.append(f"{item.name}: {error}")
    for result in results:
        shown = ", ".join(f"{key}={value:.4g}" for key, value in result.figures.items())
        print(f"{result.attempt.name} (back {result.attempt.back}, {result.attempt.fingers} fingers): {shown}")
    if results:
        print(write_table(results, args.out))
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

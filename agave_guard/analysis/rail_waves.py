# =============================================================================
# rail_waves.py : rail clamp waveforms at power-on and HBM
# =============================================================================

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from agave_guard import kit, spice
from agave_guard.analysis import pad_benches
from agave_guard.circuits import netlist as netlist_reader
from agave_guard.spice import FigureError, read_figures

ROOT        = Path(__file__).resolve().parents[2]
RAIL_LIMITS = ROOT / "signoff" / "rail_clamp.limits.toml"
SCHEMATIC   = ROOT / "cells" / "rail_clamp_rc_hold.spice"
BUILD       = ROOT / "build" / "rail_waves"
CELL        = "rail_clamp"
MESD_MODEL  = "sg13_hv_nmos"
WAVE_FILE   = "waves.txt"
CSV_FILE    = "waves.csv"

# droop window of power_on_fast.sp and the agreement asked of the two readings
DROOP_FROM_S     = 25e-9
DROOP_TO_S       = 200e-9
DROOP_AGREEMENT  = 0.2      # percentage points


class WaveError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Wave:
    bench:   str
    corner:  str
    figure:  str
    nodes:   tuple      # (CSV column, bench node); the gate is added per netlist
    end_s:   float
    title:   str


WAVES = {
    "power_on_fast": Wave("power_on_fast", "tt", "droop_pct",
                          (("vdd_v", "vdd"), ("source_v", "supply")), 200e-9, "fast power-on"),
    "hbm_rail":      Wave("hbm_rail", "ss_hot", "v_peak_v",
                          (("vdd_v", "vdd"),), 100e-9, "2 kV HBM into VDD"),
}

LABELS = {"vdd_v": "VDD", "source_v": "source", "gate_v": "MESD gate"}


def wave_columns(wave):
    return (*[column for column, _ in wave.nodes], "gate_v")


# -----------------------------------------------------------------------------
# Nodes
# -----------------------------------------------------------------------------

def _subcircuit_lines(text, source):
    """Logical lines inside .subckt rail_clamp."""
    inside, found, seen = False, [], False
    for number, line in netlist_reader.logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            found.append((number, line))
    if not seen:
        raise WaveError(f"{source}: no .subckt {CELL}")
    return found


def gate_node(text, source="<text>"):
    """The node on MESD's gate: the gate of the widest hv NMOS, named gate or gate_*."""
    widest, node = 0.0, None
    for number, line in _subcircuit_lines(text, source):
        if line[0].lower() != "x":
            continue
        words = netlist_reader.tokens(line)
        positional = [word for word in words if "=" not in word]
        if positional[-1].lower() != MESD_MODEL or len(positional) != 6:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            width = spice.number(sizes["w"], f"{source}:{number}: w") * spice.number(sizes.get("m", "1"))
        except (KeyError, spice.NumberError) as error:
            raise WaveError(f"{source}:{number}: no readable MOS width ({error})") from None
        if width > widest:
            widest, node = width, positional[2]
    if node is None:
        raise WaveError(f"{source}: {CELL} holds no {MESD_MODEL}")
    if node.lower() != "gate" and not node.lower().startswith("gate_"):
        raise WaveError(f"{source}: MESD's gate is on node {node}, not gate or gate_*")
    return node.lower()


def clamp_instance(deck_text):
    """Name of the bench's first rail_clamp instance, which takes the zap or the supply."""
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1].lower() == CELL:
            return words[0].lower()
    raise WaveError(f"the bench holds no {CELL} instance")


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def deck(wave, corner, netlist):
    """The bench deck at one corner writing its nodes to waves.txt, and the gate's vector."""
    text = pad_benches.deck_text(wave.bench, corner, netlist)
    gate = f"{clamp_instance(text)}.{gate_node(Path(netlist).read_text(), str(netlist))}"
    vectors = " ".join(f"v({node})" for _, node in wave.nodes) + f" v({gate})"
    lines = ["set wr_singlescale", "set wr_vecnames", "set numdgt=9", f"wrdata {WAVE_FILE} {vectors}"]
    if text.count("\n.endc") != 1:
        raise WaveError(f"{wave.bench}: no single .endc to write the waveforms before")
    return text.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc", 1), gate


def _written(path, columns):
    """Rows of an ngspice wrdata file with one time scale and vector names."""
    if not path.is_file():
        raise WaveError(f"ngspice wrote no waveforms: {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(columns):
        raise WaveError(f"{path}: {len(header)} columns where {len(columns)} were asked")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(columns):
            raise WaveError(f"{path}:{number}: {len(row)} values where {len(columns)} were asked")
        rows.append(row)
    return rows


def write_csv(path, columns, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows([[f"{value:.9g}" for value in row] for row in rows])


def run(wave, netlist, corner, folder):
    """Bench figures, the CSV of the wave's nodes up to its end and the gate's vector."""
    folder = Path(folder)
    text, gate = deck(wave, corner, netlist)
    (folder / WAVE_FILE).unlink(missing_ok=True)
    output = spice.run(text, folder, f"{wave.bench}.sp")
    (folder / f"{wave.bench}.log").write_text(output)
    figures = read_figures(output, pad_benches.RAIL_FIGURES[wave.bench])

    columns = ("time_s", *wave_columns(wave))
    rows = [row for row in _written(folder / WAVE_FILE, columns) if row[0] <= wave.end_s * (1 + 1e-9)]
    path = folder / CSV_FILE
    write_csv(path, columns, rows)
    return figures, path, gate


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_waves(path, columns):
    """Columns of a waveform CSV as arrays; time rising, every value finite."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            table = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if not table:
        raise WaveError(f"{path} is empty")
    header = table[0]
    missing = [column for column in ("time_s", *columns) if column not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    if len(table) < 3:
        raise WaveError(f"{path} holds {len(table) - 1} rows, fewer than two")

    values = []
    for number, row in enumerate(table[1:], start=2):
        if len(row) != len(header):
            raise WaveError(f"{path}:{number}: {len(row)} fields where the header has {len(header)}")
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers") from None
        if not all(math.isfinite(value) for value in numbers):
            raise WaveError(f"{path}:{number}: a value is not finite")
        values.append(numbers)
    array = np.array(values)
    waves = {column: array[:, header.index(column)] for column in ("time_s", *columns)}
    if np.any(np.diff(waves["time_s"]) <= 0):
        raise WaveError(f"{path}: time does not rise on every row")
    return waves


def droop_pct(waves, start=DROOP_FROM_S, end=DROOP_TO_S):
    """Largest fall of VDD below the source's level at the window end, in percent."""
    time, vdd = waves["time_s"], waves["vdd_v"]
    if time[0] > start or time[-1] < end * (1 - 1e-9):
        raise WaveError(f"the waveform runs {time[0]:.4g} to {time[-1]:.4g} s, "
                        f"short of the window {start:.4g} to {end:.4g} s")
    level = float(np.interp(end, time, waves["source_v"]))
    if level <= 0:
        raise WaveError(f"the source's level is {level:.4g} V, not positive")
    inside = (time > start) & (time < end)
    lowest = min(float(np.interp(start, time, vdd)), float(np.interp(end, time, vdd)),
                 float(vdd[inside].min()) if inside.any() else math.inf)
    return 100.0 * (level - lowest) / level


def check_droop(bench_pct, own_pct, agreement=DROOP_AGREEMENT):
    gap = abs(bench_pct - own_pct)
    if not gap <= agreement:
        raise WaveError(f"droop: the bench reads {bench_pct:.4g} %, the waveform {own_pct:.4g} %; "
                        f"{gap:.3g} points apart, more than {agreement:g}")
    return gap


# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------

def plot(waves, wave, netlist, corner, path):
    figure = Figure(figsize=(7.0, 4.0), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    time_ns = 1e9 * waves["time_s"]
    for column, label in LABELS.items():
        if column in waves:
            axes.plot(time_ns, waves[column], linewidth=1.0, label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"{Path(netlist).name}, {corner.name}: {wave.title}", fontsize=10)
    axes.set_xlim(0, 1e9 * wave.end_s)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="best")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": "agave_guard.analysis.rail_waves"})


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def report(wave, netlist, corner, folder, plot_path):
    """Printed rows and lines; raises when a run, a node or a reading fails."""
    figures, path, gate = run(wave, netlist, corner, folder)
    waves = read_waves(path, wave_columns(wave))
    rows = [(wave.figure, figures[wave.figure])]
    if wave.figure == "droop_pct":
        own = droop_pct(waves)
        check_droop(figures[wave.figure], own)
        rows.append(("droop_waveform_pct", own))

    words = [f"{Path(netlist).name} at {corner.name}, MESD gate v({gate})", f"waveforms written to {path}"]
    if plot_path:
        plot(waves, wave, netlist, corner, plot_path)
        words.append(f"figure written to {plot_path}")
    return rows, words


def main(argv=None):
    parser = argparse.ArgumentParser(description="rail clamp waveforms of one bench, saved and plotted")
    parser.add_argument("bench", choices=sorted(WAVES))
    parser.add_argument("netlist", nargs="?", default=str(SCHEMATIC), help="netlist holding rail_clamp")
    parser.add_argument("--corner", help="corner of rail_clamp.limits.toml (default: tt at power-on, "
                                         "ss_hot at HBM)")
    parser.add_argument("--plot", help="PNG of the waveforms")
    parser.add_argument("--folder", help="run folder (default: build/rail_waves/NETLIST/BENCH/CORNER)")
    args = parser.parse_args(argv)

    wave = WAVES[args.bench]
    try:
        table = pad_benches.corners(RAIL_LIMITS)
        name = args.corner or wave.corner
        if name not in table:
            raise WaveError(f"corner {name} is not in {RAIL_LIMITS.name}")
        folder = Path(args.folder) if args.folder else BUILD / Path(args.netlist).stem / wave.bench / name
        rows, words = report(wave, args.netlist, table[name], folder, args.plot)
    except (ValueError, OSError, FigureError, kit.KitError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_table(rows, words)
    return 0


if __name__ == "__main__":
    sys.exit(main())

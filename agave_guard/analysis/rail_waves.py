# =============================================================================
# rail_waves.py : rail clamp waveforms at power-on and HBM
# =============================================================================

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from agave_guard import kit, spice
from agave_guard.analysis import pad_benches
from agave_guard.circuits import netlist as netlist_reader
from agave_guard.spice import FigureError, read_figures

ROOT         = Path(__file__).resolve().parents[2]
RAIL_CONFIG  = ROOT / "signoff" / "rail_clamp.toml"
IO_CONFIG    = ROOT / "signoff" / "io_guard.toml"
SCHEMATIC    = ROOT / "cells" / "rail_clamp_rc_hold.spice"
IO_SCHEMATIC = ROOT / "cells" / "io_guard_esd_rc_hold.spice"
BUILD        = ROOT / "build" / "rail_waves"
CELL         = "rail_clamp"
MESD_MODEL   = "sg13_hv_nmos"
WAVE_FILE    = "waves.txt"
CSV_FILE     = "waves.csv"

# droop window of power_on_fast.sp and the agreement asked of the two readings
DROOP_FROM_S     = 25e-9
DROOP_TO_S       = 200e-9
DROOP_AGREEMENT  = 0.2      # percentage points

# a peak printed to seven digits against the same samples written to nine
PEAK_AGREEMENT   = 1e-3     # V


class WaveError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Wave:
    bench:     str
    corner:    str
    figure:    str
    nodes:     tuple                  # (CSV column, bench node); the gate is added per netlist
    end_s:     float
    title:     str
    cell:      str   = CELL
    schematic: Path  = SCHEMATIC
    gate:      str   = "gate"         # MESD's gate net, flattened as the own extraction names it
    config:    Path  = RAIL_CONFIG    # signoff configuration: limits, [spice] include and options
    peak:      tuple = ()             # (CSV column, reference column) whose largest gap is the figure
    whole:     bool  = False          # keep the whole run in the CSV and draw it in a second panel


WAVES = {
    "power_on_fast": Wave("power_on_fast", "tt", "droop_pct",
                          (("vdd_v", "vdd"), ("source_v", "supply")), 200e-9, "fast power-on"),
    "hbm_rail":      Wave("hbm_rail", "ss_hot", "v_peak_v",
                          (("vdd_v", "vdd"),), 100e-9, "2 kV HBM into VDD"),
    "hbm_ps":        Wave("hbm_ps", "ss_hot", "v_pad_peak_v",
                          (("pad_v", "pad"), ("vdd_v", "vdd"), ("vss_v", "vss")), 100e-9,
                          "2 kV HBM into PAD, VSS grounded (PS)", cell="io_guard", schematic=IO_SCHEMATIC,
                          gate="clamp_gate", config=IO_CONFIG, peak=("pad_v", "vss_v"), whole=True),
}

LABELS = {"vdd_v": "VDD", "source_v": "source", "gate_v": "MESD gate", "pad_v": "PAD"}


def wave_columns(wave):
    return (*[column for column, _ in wave.nodes], "gate_v")


def setup(wave):
    """Limits file, own model files and ngspice options of the wave's signoff configuration."""
    try:
        table = tomllib.loads(Path(wave.config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WaveError(f"cannot read {wave.config}: {error}") from None
    if not isinstance(table.get("include"), str):
        raise WaveError(f"{wave.config}: no include naming the limits file")
    spice_table = table.get("spice", {})
    if not isinstance(spice_table, dict):
        raise WaveError(f"{wave.config}: spice is not a table")
    includes, options = spice_table.get("include", []), spice_table.get("options", "")
    if not isinstance(includes, list) or not all(isinstance(path, str) for path in includes):
        raise WaveError(f"{wave.config}: [spice] include is not a list of paths")
    if not isinstance(options, str):
        raise WaveError(f"{wave.config}: [spice] options is not a string")
    return ROOT / table["include"], tuple(includes), options


# -----------------------------------------------------------------------------
# Nodes
# -----------------------------------------------------------------------------

def _subcircuits(text, source):
    """Logical lines of every .subckt, by lower-case name."""
    found, name = {}, None
    for number, line in netlist_reader.logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise WaveError(f"{source}:{number}: .subckt without a name")
            name = words[1].lower()
            found[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name].append((number, line))
    return found


def _widest(cell, subcircuits, source, depth=0):
    """Width and dotted node path of the widest hv NMOS gate in a cell and the cells it holds."""
    if depth > len(subcircuits):
        raise WaveError(f"{source}: {cell} holds itself")
    widest, node = 0.0, None
    for number, line in subcircuits[cell]:
        if line[0].lower() != "x":
            continue
        words = netlist_reader.tokens(line)
        positional = [word for word in words if "=" not in word]
        device = positional[-1].lower()
        if device in subcircuits:
            width, inner = _widest(device, subcircuits, source, depth + 1)
            if width > widest:
                widest, node = width, f"{positional[0]}.{inner}"
            continue
        if device != MESD_MODEL or len(positional) != 6:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            width = spice.number(sizes["w"], f"{source}:{number}: w") * spice.number(sizes.get("m", "1"))
        except (KeyError, spice.NumberError) as error:
            raise WaveError(f"{source}:{number}: no readable MOS width ({error})") from None
        if width > widest:
            widest, node = width, positional[2]
    return widest, node


def flat_name(node):
    """A dotted node path as the own extraction flattens it: xclamp.gate is clamp_gate."""
    *instances, net = node.lower().split(".")
    return "_".join([instance[1:] for instance in instances] + [net])


def gate_node(text, source="<text>", cell=CELL, gate="gate"):
    """The node on MESD's gate: the gate of the widest hv NMOS, under the cell or a cell it holds."""
    subcircuits = _subcircuits(text, source)
    if cell not in subcircuits:
        raise WaveError(f"{source}: no .subckt {cell}")
    _, node = _widest(cell, subcircuits, source)
    if node is None:
        raise WaveError(f"{source}: {cell} holds no {MESD_MODEL}")
    flat = flat_name(node)
    if flat != gate and not flat.startswith(f"{gate}_"):
        raise WaveError(f"{source}: MESD's gate is on node {node}, not {gate} or {gate}_*")
    return node.lower()


def clamp_instance(deck_text, cell=CELL):
    """Name of the bench's first instance of the cell, which takes the zap or the supply."""
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1].lower() == cell:
            return words[0].lower()
    raise WaveError(f"the bench holds no {cell} instance")


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def deck(wave, corner, netlist):
    """The bench deck at one corner writing its nodes to waves.txt, and the gate's vector."""
    _, includes, options = setup(wave)
    text = pad_benches.deck_text(wave.bench, corner, netlist, includes)
    if options:
        title, _, body = text.partition("\n")
        text = f"{title}\n.option {options}\n{body}"
    node = gate_node(Path(netlist).read_text(), str(netlist), wave.cell, wave.gate)
    gate = f"{clamp_instance(text, wave.cell)}.{node}"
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
    """Bench figures, the CSV of the wave's nodes (to its end or the whole run) and the gate's vector."""
    folder = Path(folder)
    text, gate = deck(wave, corner, netlist)
    (folder / WAVE_FILE).unlink(missing_ok=True)
    output = spice.run(text, folder, f"{wave.bench}.sp")
    (folder / f"{wave.bench}.log").write_text(output)
    figures = read_figures(output, {**pad_benches.FIGURES, **pad_benches.RAIL_FIGURES}[wave.bench])

    columns = ("time_s", *wave_columns(wave))
    rows = _written(folder / WAVE_FILE, columns)
    if not wave.whole:
        rows = [row for row in rows if row[0] <= wave.end_s * (1 + 1e-9)]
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


def peak_v(waves, column, reference):
    """Largest magnitude of one column less another over the whole waveform."""
    return float(np.max(np.abs(waves[column] - waves[reference])))


def check_peak(bench_v, own_v, agreement=PEAK_AGREEMENT):
    gap = abs(bench_v - own_v)
    if not gap <= agreement:
        raise WaveError(f"peak: the bench reads {bench_v:.7g} V, the waveform {own_v:.7g} V; "
                        f"{gap:.3g} V apart, more than {agreement:g}")
    return gap


# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------

def _panel(axes, waves, scale, unit, end):
    time = scale * waves["time_s"]
    for column, label in LABELS.items():
        if column in waves:
            axes.plot(time, waves[column], linewidth=1.0, label=label)
    axes.set_xlabel(f"time ({unit})")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(0, scale * end)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="best")


def plot(waves, wave, netlist, corner, path):
    """The first end_s in ns; below it the whole run in µs when the wave keeps it."""
    figure = Figure(figsize=(7.0, 6.0 if wave.whole else 4.0), dpi=100)
    FigureCanvasAgg(figure)
    panels = figure.subplots(2, 1) if wave.whole else [figure.subplots()]
    _panel(panels[0], waves, 1e9, "ns", wave.end_s)
    panels[0].set_title(f"{Path(netlist).name}, {corner.name}: {wave.title}", fontsize=10)
    if wave.whole:
        _panel(panels[1], waves, 1e6, "µs", float(waves["time_s"][-1]))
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
    if wave.peak:
        own = peak_v(waves, *wave.peak)
        check_peak(figures[wave.figure], own)
        rows.append((wave.figure.removesuffix("_v") + "_waveform_v", own))

    words = [f"{Path(netlist).name} at {corner.name}, MESD gate v({gate})", f"waveforms written to {path}"]
    if plot_path:
        plot(waves, wave, netlist, corner, plot_path)
        words.append(f"figure written to {plot_path}")
    return rows, words


def main(argv=None):
    parser = argparse.ArgumentParser(description="rail clamp waveforms of one bench, saved and plotted")
    parser.add_argument("bench", choices=sorted(WAVES))
    parser.add_argument("netlist", nargs="?", help="netlist holding the bench's cell (default: its "
                                                   "schematic, rail_clamp or io_guard)")
    parser.add_argument("--corner", help="corner of the cell's limits file (default: tt at power-on, "
                                         "ss_hot at HBM)")
    parser.add_argument("--plot", help="PNG of the waveforms")
    parser.add_argument("--folder", help="run folder (default: build/rail_waves/NETLIST/BENCH/CORNER)")
    args = parser.parse_args(argv)

    wave = WAVES[args.bench]
    netlist = args.netlist or str(wave.schematic)
    try:
        limits, _, _ = setup(wave)
        table = pad_benches.corners(limits)
        name = args.corner or wave.corner
        if name not in table:
            raise WaveError(f"corner {name} is not in {limits.name}")
        folder = Path(args.folder) if args.folder else BUILD / Path(netlist).stem / wave.bench / name
        rows, words = report(wave, netlist, table[name], folder, args.plot)
    except (ValueError, OSError, FigureError, kit.KitError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    spice.print_table(rows, words)
    return 0


if __name__ == "__main__":
    sys.exit(main())

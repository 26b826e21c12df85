# =============================================================================
# admittance.py : the thesis's pad admittance, and dual against resistor-diode
# =============================================================================

import argparse
import cmath
import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import lcapy
import sympy
from matplotlib.figure import Figure

from agave_guard import kit, spice
from agave_guard.analysis import pad_benches
from agave_guard.sizing import hand, pad
from agave_guard.spice import FigureError, read_figures

# three-way study grid
FREQUENCIES_GHZ = (10, 14, 20)
R_SWEEP         = (0.0, 25.0, 50.0, 100.0, 150.0, 200.0, 300.0, 500.0, 700.0, 1000.0)   # Ohm
PAIRS_FF        = ((100.0, 100.0), (100.0, 300.0), (300.0, 100.0))   # (front, back)
AGREEMENT       = 1e-3      # relative, between any two of the three ways
PLOT_POINTS     = 201

# front, back and resistor of each side
SIDES = {
    "2.2": ("C_DP1", "C_DN1", "R_P"),
    "2.3": ("C_DN2", "C_DP2", "R_N"),
}

# thesis cells and their table 2.4 frequencies
THESIS_L_UM      = 1.9
THESIS_WIDTHS    = {20.0: 20e9, 40.0: 14e9, 60.0: 10e9}
THESIS_RESISTORS = (100.0, 200.0)
PROJECT_RESISTOR = pad.R_TARGET     # the chosen cell's R_P and R_N, beside the thesis's
Z0               = 50.0
KIT_TEMP         = 27.0     # the antenna cards' tnom

# P-side strips are p+ in n-well and N-side strips n+ in p-substrate, as in the
# recorded strips versions of the pad cell
P_DIODE = "dpantenna"
N_DIODE = "dantenna"

# thesis table 2.4, S11 and S21 in dB
THESIS_MEASURED = {
    ("dual", 20.0):  (-14.1, -2.9), ("rc100", 20.0): (-17.4, -2.0), ("rc200", 20.0): (-18.6, -1.6),
    ("dual", 40.0):  (-11.0, -4.3), ("rc100", 40.0): (-13.8, -2.5), ("rc200", 40.0): (-15.2, -1.9),
    ("dual", 60.0):  (-8.1, -4.0),  ("rc100", 60.0): (-12.2, -2.5), ("rc200", 60.0): (-13.3, -1.9),
}


# -----------------------------------------------------------------------------
# Closed form
# -----------------------------------------------------------------------------

def _check_values(c_front, c_back, r, hertz):
    for name, value in (("c_front", c_front), ("c_back", c_back), ("r", r), ("hertz", hertz)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value!r}")
    if c_front <= 0 or c_back <= 0:
        raise ValueError(f"capacitances must be positive: {c_front}, {c_back}")
    if r < 0:
        raise ValueError(f"resistance must not be negative: {r}")
    if hertz <= 0:
        raise ValueError(f"frequency must be positive: {hertz}")


def rd_formula(c_front, c_back, r, omega):
    """The thesis's closed form, on numbers or on sympy symbols."""
    w2r2 = omega ** 2 * r ** 2
    total = c_front + c_back
    return (w2r2 * c_back * c_front * total + c_front) / (w2r2 * total ** 2 + 1)


def rd_capacitance(c_front, c_back, r, hertz):
    """Im(Y)/omega of a front capacitor backed by a capacitor and R to the rail, in farads."""
    _check_values(c_front, c_back, r, hertz)
    return rd_formula(c_front, c_back, r, 2 * math.pi * hertz)


def rd_conductance(c_front, c_back, r, hertz):
    """Re(Y) of the same network, in siemens; largest at r = 1 / (omega (c_front + c_back))."""
    _check_values(c_front, c_back, r, hertz)
    omega = 2 * math.pi * hertz
    return omega ** 2 * r * c_front ** 2 / (1 + (omega * r * (c_front + c_back)) ** 2)


def equation_2_2(c_dp1, c_dn1, r_p, hertz):
    """PAD to VDD: D_P1 in front, backed by D_N1 and R_P."""
    return rd_capacitance(c_dp1, c_dn1, r_p, hertz)


def equation_2_3(c_dn2, c_dp2, r_n, hertz):
    """PAD to VSS: D_N2 in front, backed by D_P2 and R_N."""
    return rd_capacitance(c_dn2, c_dp2, r_n, hertz)


CLOSED_FORMS = {"2.2": equation_2_2, "2.3": equation_2_3}


# -----------------------------------------------------------------------------
# Network
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Network:
    """One side of the cell: a front capacitor from PAD to a mid node, backed by a capacitor and R."""

    equation: str
    c_front:  float     # F
    c_back:   float     # F
    r:        float     # Ohm; zero is a wire

    def __post_init__(self):
        if self.equation not in SIDES:
            raise ValueError(f"no equation {self.equation!r}; known: {', '.join(SIDES)}")
        _check_values(self.c_front, self.c_back, self.r, 1.0)

    @property
    def name(self):
        return (f"eq{self.equation.replace('.', '')}_f{self.c_front * 1e15:g}_b{self.c_back * 1e15:g}"
                f"_r{self.r:g}")

    def elements(self):
        """(name, node, node, value) with the thesis's names; value None is a wire."""
        front, back, resistor = SIDES[self.equation]
        return [
            (front,    "pad", "mid", self.c_front),
            (back,     "mid", "0",   self.c_back),
            (resistor, "mid", "0",   self.r if self.r > 0 else None),
        ]

    def closed_form(self, hertz):
        return CLOSED_FORMS[self.equation](self.c_front, self.c_back, self.r, hertz)


def study_networks():
    return [Network(equation, front * 1e-15, back * 1e-15, r)
            for equation in SIDES for front, back in PAIRS_FF for r in R_SWEEP]


# -----------------------------------------------------------------------------
# lcapy
# -----------------------------------------------------------------------------

OMEGA = sympy.Symbol("omega", positive=True)


def _symbols(network):
    return {name: sympy.Symbol(name, positive=True) for name, _, _, value in network.elements()
            if value is not None}


@lru_cache(maxsize=None)
def _symbolic(topology):
    """Y(s) of one topology, derived by lcapy from its netlist of symbolic values."""
    lines = []
    for name, node_a, node_b, symbolic in topology:
        if symbolic:
            lines.append(f"{name} {node_a} {node_b} {name}")
        else:
            lines.append(f"W {node_a} {node_b}")
    circuit = lcapy.Circuit("\n".join(lines))
    return sympy.cancel(circuit.admittance("pad", 0).expr)


def lcapy_admittance(network):
    """lcapy's Y(s) of the network, as a sympy expression in s and the thesis's names."""
    topology = tuple((name, a, b, value is not None) for name, a, b, value in network.elements())
    return _symbolic(topology)


def _on_axis(expression, network):
    """Y(j omega) with positive real symbols in place of lcapy's own."""
    by_name = {symbol.name: symbol for symbol in expression.free_symbols}
    swap = {by_name[name]: symbol for name, symbol in _symbols(network).items() if name in by_name}
    swap[by_name["s"]] = sympy.I * OMEGA
    return expression.xreplace(swap)


def lcapy_identity(equation):
    """Im(Y(j omega))/omega from lcapy less the thesis's closed form, simplified; zero when they agree."""
    network = Network(equation, 1e-13, 1e-13, 1.0)
    symbols = _symbols(network)
    front, back, resistor = (symbols[name] for name in SIDES[equation])
    admittance = _on_axis(lcapy_admittance(network), network)
    closed = rd_formula(front, back, resistor, OMEGA)
    return sympy.simplify(sympy.im(sympy.expand_complex(admittance)) / OMEGA - closed)


def lcapy_capacitance(network, hertz):
    """Im(Y)/omega from lcapy's admittance at one frequency, in farads."""
    _check_values(network.c_front, network.c_back, network.r, hertz)
    expression = _on_axis(lcapy_admittance(network), network)
    symbols = _symbols(network)
    values = {symbols[name]: value for name, _, _, value in network.elements() if value is not None}
    values[OMEGA] = 2 * math.pi * hertz
    admittance = complex(sympy.N(expression.xreplace(values), 30))
    return admittance.imag / (2 * math.pi * hertz)


# -----------------------------------------------------------------------------
# ngspice on ideal elements
# -----------------------------------------------------------------------------

def _figure_tag(hertz):
    return f"{hertz / 1e9:g}g".replace(".", "p")


def _node(name, index):
    """A node of one network or cell in a deck that holds many; 0 is shared."""
    return "0" if name == "0" else f"{name}{index}"


def _element_lines(network, index):
    lines = [f"Vdrive{index} pad{index} 0 dc 0 ac 1"]
    for name, node_a, node_b, value in network.elements():
        nodes = f"{_node(node_a, index)} {_node(node_b, index)}"
        if value is None:
            lines.append(f"V{name}_wire{index} {nodes} dc 0")
        else:
            lines.append(f"{name}_{index} {nodes} {value:.12g}")
    return lines


def _ac_control(count, frequencies, measures):
    """Control lines: one .ac point a frequency, and every figure of every drive printed."""
    lines = [".control", "set num_threads=1", "set numdgt=12"]
    for hertz in frequencies:
        lines.append(f"ac lin 1 {hertz:g} {hertz:g}")
        for index in range(count):
            for figure, expression in measures(index, hertz):
                lines += [f"let {figure} = {expression}", f"print {figure}"]
        lines.append("destroy all")
    return lines + [".endc", ".end", ""]


def _capacitance_figures(index, hertz):
    return [(f"c_n{index}_{_figure_tag(hertz)}_ff", f"-imag(i(vdrive{index})) / (2 * pi * {hertz:g}) * 1e15")]


def _admittance_figures(index, hertz):
    tag = f"n{index}_{_figure_tag(hertz)}"
    return [(f"g_{tag}_ms", f"-real(i(vdrive{index})) * 1e3"), (f"b_{tag}_ms", f"-imag(i(vdrive{index})) * 1e3")]


def ideal_deck(networks, frequencies):
    """One .ac deck holding every network, each driven from its own source."""
    lines = ["admittance study: resistor-diode networks on ideal elements"]
    for index, network in enumerate(networks):
        lines.append(f"* {network.name}")
        lines += _element_lines(network, index)
    return "\n".join(lines + _ac_control(len(networks), frequencies, _capacitance_figures))


def read_ideal(text, networks, frequencies):
    """{(network name, hertz): farads} from an ideal deck's output; every figure must be there."""
    names = {_capacitance_figures(index, hertz)[0][0]: (network.name, hertz)
             for index, network in enumerate(networks) for hertz in frequencies}
    figures = read_figures(text, list(names))
    return {key: figures[figure] * 1e-15 for figure, key in names.items()}


def ngspice_capacitance(networks, frequencies, folder):
    text = spice.run(ideal_deck(networks, frequencies), Path(folder) / "ideal", name="ideal.sp")
    return read_ideal(text, networks, frequencies)


# -----------------------------------------------------------------------------
# Three-way comparison
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    network:  Network
    hertz:    float
    closed:   float     # F
    lcapy:    float     # F
    ngspice:  float     # F

    def disagreement(self):
        """Largest relative difference between any two of the three ways."""
        values = (self.closed, self.lcapy, self.ngspice)
        if not all(isinstance(v, float) and math.isfinite(v) and v > 0 for v in values):
            raise ValueError(f"{self.network.name} at {self.hertz:g} Hz: a figure is not a positive number")
        return (max(values) - min(values)) / min(values)


def worst_point(points):
    """The point whose three ways disagree most."""
    if not points:
        raise ValueError("no points to judge")
    return max(points, key=lambda point: point.disagreement())


def three_ways(networks, frequencies, folder):
    spiced = ngspice_capacitance(networks, frequencies, folder)
    points = []
    for network in networks:
        for hertz in frequencies:
            points.append(Point(network, hertz, network.closed_form(hertz),
                                lcapy_capacitance(network, hertz), spiced[(network.name, hertz)]))
    return points


def check_agreement(points, limit=AGREEMENT):
    """The worst point; a disagreement past the limit is an error."""
    worst = worst_point(points)
    if worst.disagreement() > limit:
        raise ValueError(f"{worst.network.name} at {worst.hertz / 1e9:g} GHz: closed form {worst.closed:.6e}, "
                         f"lcapy {worst.lcapy:.6e}, ngspice {worst.ngspice:.6e} F disagree by "
                         f"{100 * worst.disagreement():.4f} %, more than {100 * limit:g} %")
    return worst


# -----------------------------------------------------------------------------
# Thesis cells
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class ThesisCell:
    """A dual-diode cell (r = 0) or a resistor-diode cell of four equal-width strips."""

    width: float    # um
    r:     float    # Ohm

    @property
    def kind(self):
        return "dual" if self.r == 0 else f"rc{self.r:g}"

    @property
    def name(self):
        return f"{self.kind}_w{self.width:g}"

    @property
    def hertz(self):
        return THESIS_WIDTHS[self.width]

    def diodes(self):
        """(name, device, anode, cathode); VDD and VSS are both AC ground (node 0)."""
        if self.r == 0:
            return [("D_P", P_DIODE, "pad", "0"), ("D_N", N_DIODE, "0", "pad")]
        return [("D_P1", P_DIODE, "pad", "x"), ("D_N1", P_DIODE, "x", "0"),
                ("D_N2", N_DIODE, "y", "pad"), ("D_P2", N_DIODE, "0", "y")]

    def resistors(self):
        return [] if self.r == 0 else [("R_P", "x", "0"), ("R_N", "y", "0")]


def thesis_cells():
    return [ThesisCell(width, r) for width in THESIS_WIDTHS
            for r in (0.0, *THESIS_RESISTORS, PROJECT_RESISTOR)]


def junction(device, width):
    """Zero-bias junction capacitance of one thesis strip, in farads."""
    return hand.junction_capacitance(device, width, THESIS_L_UM)


def diode_admittance(device, width, hertz, kit_model):
    """Y of one strip at 0 V: its junction, or each kit diode of the subcircuit as its rs in series."""
    omega = 2 * math.pi * hertz
    if not kit_model:
        return 1j * omega * junction(device, width)
    area_model, perimeter_model = hand.DIODE_MODELS[device]
    scales = ((area_model, width * THESIS_L_UM), (perimeter_model, 2 * (width + THESIS_L_UM)),
              (hand.CORNER_MODELS[device], hand.DIODE_CORNERS))
    total = 0j
    for model, scale in scales:
        card = hand.diode_card(model)
        cj = next((card[key] for key in ("cj0", "cj", "cjo") if key in card), None)
        if cj is None or not card.get("rs"):
            raise kit.KitError(f"model {model} holds no junction capacitance or series resistance")
        c, r = cj * scale, card["rs"] / scale
        total += 1j * omega * c / (1 + 1j * omega * r * c)
    return total


def hand_admittance(cell, hertz, kit_model):
    """Y of PAD to both rails by complex arithmetic on the diodes' admittances."""
    y = {name: diode_admittance(device, cell.width, hertz, kit_model)
         for name, device, _, _ in cell.diodes()}
    if cell.r == 0:
        return y["D_P"] + y["D_N"]
    p_side = 1 / (1 / y["D_P1"] + 1 / (y["D_N1"] + 1 / cell.r))
    n_side = 1 / (1 / y["D_N2"] + 1 / (y["D_P2"] + 1 / cell.r))
    return p_side + n_side


def thesis_deck(cells, kit_model, frequencies):
    """Y of every thesis cell, on ideal capacitors or on the kit's antenna-diode subcircuits."""
    flavour = "kit antenna-diode models" if kit_model else "ideal capacitors at the kit's junction values"
    lines = [f"admittance study: dual diode against resistor-diode on {flavour}"]
    if kit_model:
        lines += [".lib cornerDIO.lib dio_tt", f".temp {KIT_TEMP:g}"]
    for index, cell in enumerate(cells):
        lines += [f"* {cell.name}", f"Vdrive{index} pad{index} 0 dc 0 ac 1"]
        for name, device, anode, cathode in cell.diodes():
            nodes = f"{_node(anode, index)} {_node(cathode, index)}"
            if kit_model:
                lines.append(f"X{name}_{index} {nodes} {device} w={cell.width:g}u l={THESIS_L_UM:g}u")
            else:
                lines.append(f"C{name}_{index} {nodes} {junction(device, cell.width):.12g}")
        for name, node_a, node_b in cell.resistors():
            lines.append(f"{name}_{index} {_node(node_a, index)} {_node(node_b, index)} {cell.r:g}")
    return "\n".join(lines + _ac_control(len(cells), frequencies, _admittance_figures))


def read_thesis(text, cells, frequencies):
    """{(cell name, hertz): Y in siemens} from a thesis deck's output."""
    names = {(cell.name, hertz): [figure for figure, _ in _admittance_figures(index, hertz)]
             for index, cell in enumerate(cells) for hertz in frequencies}
    figures = read_figures(text, [name for pair in names.values() for name in pair])
    return {key: complex(figures[g], figures[b]) * 1e-3 for key, (g, b) in names.items()}


def thesis_admittance(cells, kit_model, frequencies, folder):
    run = Path(folder) / ("thesis_kit" if kit_model else "thesis_ideal")
    text = spice.run(thesis_deck(cells, kit_model, frequencies), run, name="thesis.sp")
    return read_thesis(text, cells, frequencies)


def s_db(admittance, z0=Z0):
    """(S11, S21) in dB of a shunt admittance between two z0 ports, through scikit-rf."""
    if admittance.real < 0:
        raise ValueError(f"a passive shunt has no negative conductance: {admittance}")
    s = pad_benches.shunt_s(admittance.real, admittance.imag, z0)
    return 20 * math.log10(abs(s[0, 0])), 20 * math.log10(abs(s[1, 0]))


def relative(value, reference):
    """|value - reference| / |reference| of two admittances or figures."""
    if reference == 0 or not cmath.isfinite(complex(value)) or not cmath.isfinite(complex(reference)):
        raise ValueError(f"cannot compare {value!r} with {reference!r}")
    return abs(value - reference) / abs(reference)


@dataclass(frozen=True)
class ThesisRow:
    cell:     ThesisCell
    ideal:    complex   # ngspice, S
    kit:      complex   # ngspice, S
    kit_1mhz: complex   # ngspice, S

    def worst_hand_error(self):
        """Largest relative difference of the ngspice admittances from the hand ones."""
        pairs = ((self.ideal, hand_admittance(self.cell, self.cell.hertz, False)),
                 (self.kit, hand_admittance(self.cell, self.cell.hertz, True)),
                 (self.kit_1mhz, hand_admittance(self.cell, 1e6, True)))
        return max(relative(value, reference) for value, reference in pairs)


def thesis_rows(folder):
    cells = thesis_cells()
    frequencies = sorted(set(THESIS_WIDTHS.values()) | {1e6})
    ideal = thesis_admittance(cells, False, frequencies, folder)
    kit_y = thesis_admittance(cells, True, frequencies, folder)
    return [ThesisRow(cell, ideal[(cell.name, cell.hertz)], kit_y[(cell.name, cell.hertz)],
                      kit_y[(cell.name, 1e6)]) for cell in cells]


def series_rows():
    """Series resistance of each thesis strip and omega Rs Cj at its table frequency."""
    rows = []
    for width, hertz in THESIS_WIDTHS.items():
        for device in (P_DIODE, N_DIODE):
            rs = hand.series_resistance(device, width, THESIS_L_UM)
            cj = junction(device, width)
            rows.append((device, width, hertz, rs, cj, 2 * math.pi * hertz * rs * cj))
    return rows


# -----------------------------------------------------------------------------
# Figure 2.12
# -----------------------------------------------------------------------------

def plot(points, path):
    """C against R at each frequency with 100 fF a diode: closed form, lcapy and ngspice."""
    figure = Figure(figsize=(6.0, 3.8), dpi=100)
    axes = figure.subplots()
    chosen = [p for p in points if p.network.equation == "2.2"
              and (p.network.c_front, p.network.c_back) == (100e-15, 100e-15)]
    top = max(R_SWEEP)
    for ghz, colour in zip(FREQUENCIES_GHZ, ("tab:blue", "tab:orange", "tab:green")):
        hertz = ghz * 1e9
        grid = [top * k / (PLOT_POINTS - 1) for k in range(PLOT_POINTS)]
        axes.plot(grid, [1e15 * equation_2_2(100e-15, 100e-15, r, hertz) for r in grid],
                  color=colour, label=f"{ghz} GHz, closed form")
        at = [p for p in chosen if p.hertz == hertz]
        axes.plot([p.network.r for p in at], [1e15 * p.ngspice for p in at], "o", color=colour,
                  fillstyle="none", label=f"{ghz} GHz, ngspice .ac")
        axes.plot([p.network.r for p in at], [1e15 * p.lcapy for p in at], "x", color=colour,
                  label=f"{ghz} GHz, lcapy")
    axes.set_xlabel("R_P (Ohm)")
    axes.set_ylabel("C from PAD to VDD (fF)")
    axes.set_title("Equation (2.2), C_DP1 = C_DN1 = 100 fF", fontsize=10)
    axes.set_xlim(0, top)
    axes.set_ylim(45, 105)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "agave_guard.analysis.admittance"})


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def _study(folder, plot_path):
    rows, words = [], []

    for equation in SIDES:
        identity = lcapy_identity(equation)
        if identity != 0:
            raise ValueError(f"lcapy's Im(Y)/omega differs from equation ({equation}) by {identity}")
        words.append(f"equation ({equation}): lcapy's Im(Y(j omega))/omega less the closed form simplifies to 0")

    frequencies = [ghz * 1e9 for ghz in FREQUENCIES_GHZ]
    points = three_ways(study_networks(), frequencies, folder)
    worst = check_agreement(points)
    rows += [("points", len(points)), ("disagree_worst_pct", 100 * worst.disagreement())]
    words.append(f"worst of the three ways: {worst.network.name} at {worst.hertz / 1e9:g} GHz")

    by_key = {(p.network.name, p.hertz): p for p in points}
    for front, back in PAIRS_FF:
        for equation in SIDES:
            for r in (0.0, 150.0, 1000.0):
                network = Network(equation, front * 1e-15, back * 1e-15, r)
                for hertz in frequencies:
                    point = by_key[(network.name, hertz)]
                    rows.append((f"c_{network.name}_{_figure_tag(hertz)}_ff", 1e15 * point.ngspice))

    words.append("equation (2.2), 100 fF a diode, ngspice .ac in fF (R in Ohm; 10, 14, 20 GHz):")
    for r in R_SWEEP:
        network = Network("2.2", 100e-15, 100e-15, r)
        values = "  ".join(f"{1e15 * by_key[(network.name, hertz)].ngspice:7.3f}" for hertz in frequencies)
        words.append(f"  {r:6g}  {values}")

    table = thesis_rows(folder)
    worst_hand = max(row.worst_hand_error() for row in table)
    if worst_hand > AGREEMENT:
        raise ValueError(f"thesis cells: ngspice and the hand admittance disagree by {100 * worst_hand:.4f} %")
    rows.append(("thesis_hand_worst_pct", 100 * worst_hand))
    words.append("thesis cells (cell, GHz, thesis S11 and S21 dB; ideal C fF, S11, S21; "
                 "kit C fF at 1 MHz and at GHz, G mS, S11, S21):")
    for row in table:
        cell = row.cell
        omega = 2 * math.pi * cell.hertz
        ideal_s11, ideal_s21 = s_db(row.ideal)
        kit_s11, kit_s21 = s_db(row.kit)
        tag = cell.name
        rows += [
            (f"c_{tag}_ideal_ff", 1e15 * row.ideal.imag / omega),
            (f"s21_{tag}_ideal_db", ideal_s21),
            (f"s11_{tag}_ideal_db", ideal_s11),
            (f"c_{tag}_kit_1mhz_ff", 1e15 * row.kit_1mhz.imag / (2 * math.pi * 1e6)),
            (f"c_{tag}_kit_ff", 1e15 * row.kit.imag / omega),
            (f"g_{tag}_kit_ms", 1e3 * row.kit.real),
            (f"s21_{tag}_kit_db", kit_s21),
            (f"s11_{tag}_kit_db", kit_s11),
        ]
        measured = THESIS_MEASURED.get((cell.kind, cell.width))
        thesis = f"{measured[0]:6.1f} {measured[1]:5.1f}" if measured else f"{'-':>6s} {'-':>5s}"
        words.append(f"  {tag:11s} {cell.hertz / 1e9:4g}  {thesis}   "
                     f"{1e15 * row.ideal.imag / omega:6.1f} {ideal_s11:6.1f} {ideal_s21:6.2f}   "
                     f"{1e15 * row.kit_1mhz.imag / (2 * math.pi * 1e6):6.1f} {1e15 * row.kit.imag / omega:6.2f} "
                     f"{1e3 * row.kit.real:6.3f} {kit_s11:6.1f} {kit_s21:6.3f}")

    words.append("resistance of the largest P-side loss, 1 / (omega (C_DP1 + C_DN1)), and that conductance:")
    for width, hertz in THESIS_WIDTHS.items():
        front, back = junction(P_DIODE, width), junction(P_DIODE, width)
        peak = 1 / (2 * math.pi * hertz * (front + back))
        rows.append((f"r_peak_loss_w{width:g}_ohm", peak))
        words.append(f"  {width:4g} um  {hertz / 1e9:4g} GHz  {peak:6.1f} Ohm  "
                     f"{1e3 * rd_conductance(front, back, peak, hertz):6.3f} mS")

    words.append("series resistance of each strip (device, width um, GHz, Rs Ohm, Cj fF, omega Rs Cj):")
    for device, width, hertz, rs, cj, product in series_rows():
        rows.append((f"rs_{device}_w{width:g}_ohm", rs))
        words.append(f"  {device:9s} {width:4g} {hertz / 1e9:4g}  {rs:7.1f}  {1e15 * cj:6.2f}  {product:6.2f}")

    if plot_path:
        plot(points, plot_path)
        words.append(f"figure written to {plot_path}")
    return rows, words


def main(argv=None):
    parser = argparse.ArgumentParser(description="the thesis's pad admittance three ways, and the thesis cells")
    parser.add_argument("--plot", help="PNG of figure 2.12 redrawn")
    parser.add_argument("--folder", default="build/admittance", help="run folder")
    args = parser.parse_args(argv)

    try:
        rows, words = _study(args.folder, args.plot)
    except (ValueError, FigureError, kit.KitError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join([f"{name} = {value:.6g}" for name, value in rows] + words))
    return 0


if __name__ == "__main__":
    sys.exit(main())

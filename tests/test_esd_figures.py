# =============================================================================
# test_esd_figures.py : ESD hand figures, netlist reading and path resistance
# =============================================================================

import pytest

from agave_guard import spice
from agave_guard.analysis import esd_figures
from agave_guard.sizing import esd_cards
from agave_guard.spice import FigureError, read_figures

DEVICES = ["diodevdd_4kv", "diodevdd_2kv", "diodevss_4kv", "diodevss_2kv"]


# -----------------------------------------------------------------------------
# Hand figures against a second simulation
# -----------------------------------------------------------------------------

def _direct_deck():
    lines = ["ESD cards at the HBM peak current and at 0 V", ".lib cornerDIO.lib dio_tt"]
    prints = []
    for k, device in enumerate(DEVICES):
        forward = "diodevdd" in device
        for count in (1, 3):
            node = f"f{k}_{count}"
            source = f"I{node} 0 {node} dc 1.333" if forward else f"I{node} {node} 0 dc 1.333"
            lines.append(source)
            for j in range(count):
                lines.append(f"X{node}_{j} 0 {node} 0 {device}")
            sign = "" if forward else "-"
            prints.append(f"let v_{node} = {sign}v({node})")
            prints.append(f"print v_{node}")
        lines.append(f"Vc{k} c{k} 0 dc 0 ac 1")
        lines.append(f"Xc{k} 0 c{k} 0 {device}")
    lines += [".control", "op", *prints, "ac lin 1 1meg 1meg"]
    for k in range(len(DEVICES)):
        lines += [f"let c_{k} = -imag(i(vc{k})) / (2 * pi * 1e6)", f"print c_{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    output = spice.run(_direct_deck(), tmp_path_factory.mktemp("esd_cards"))
    names = [f"v_f{k}_{count}" for k in range(len(DEVICES)) for count in (1, 3)]
    names += [f"c_{k}" for k in range(len(DEVICES))]
    return read_figures(output, names)


@pytest.mark.parametrize("k", range(len(DEVICES)))
@pytest.mark.parametrize("count", [1, 3])
def test_forward_voltage_against_ngspice(direct, k, count):
    hand = esd_cards.forward_voltage(DEVICES[k], 1.333, count)
    assert hand == pytest.approx(direct[f"v_f{k}_{count}"], rel=1e-3)


@pytest.mark.parametrize("k", range(len(DEVICES)))
def test_junction_capacitance_against_ngspice(direct, k):
    hand = esd_cards.junction_capacitance(DEVICES[k])
    assert hand == pytest.approx(direct[f"c_{k}"], rel=1e-3)


def test_card_orientation():
    assert (esd_cards.esd_card("diodevdd_4kv").anode, esd_cards.esd_card("diodevdd_4kv").cathode) == ("PAD", "VDD")
    assert (esd_cards.esd_card("diodevss_4kv").anode, esd_cards.esd_card("diodevss_4kv").cathode) == ("VSS", "PAD")


def test_unknown_device_fails():
    with pytest.raises(Exception, match="nokit_diode"):
        esd_cards.esd_card("nokit_diode")


def test_forward_voltage_needs_current():
    with pytest.raises(ValueError):
        esd_cards.forward_voltage("diodevdd_4kv", 0.0)
    with pytest.raises(ValueError):
        esd_cards.forward_voltage("diodevdd_4kv", 1.333, 0)


# -----------------------------------------------------------------------------
# Simulated netlist
# -----------------------------------------------------------------------------

CELL = """* own extraction
.subckt arr VDD PAD VSS
X0 d0_vdd d0_pad VSS diodevdd_4kv
X1 d1_vdd d1_pad VSS diodevdd_4kv
R0 PAD d0_pad 0.2
R1 PAD d1_pad {second}
R2 VDD d0_vdd 0.1
R3 VDD d1_vdd 0.1
C0 PAD VSS 10f
C1 d1_pad VDD 5f
C2 VDD VSS 40f
.ends arr
"""


def _cell(second=0.6):
    return esd_figures.cell_parasitics(CELL.format(second=second), "arr")


def test_reads_devices_and_elements():
    parasitics = _cell()
    assert parasitics.ports == ("VDD", "PAD", "VSS")
    assert len(parasitics.devices) == 2
    assert len(parasitics.resistors) == 4 and len(parasitics.capacitors) == 3


def test_metal_capacitance_counts_the_port_group_only():
    parasitics = _cell()
    assert esd_figures.metal_capacitance(parasitics, "PAD") == pytest.approx(15e-15)
    assert esd_figures.metal_capacitance(parasitics, "VDD") == pytest.approx(45e-15)


@pytest.mark.parametrize("first, second", [(0.2, 0.6), (0.6, 0.2)])
def test_path_resistance_parallel_in_both_orders(first, second):
    text = CELL.replace("R0 PAD d0_pad 0.2", f"R0 PAD d0_pad {first}").format(second=second)
    parasitics = esd_figures.cell_parasitics(text, "arr")
    ohms = esd_figures.path_resistance(parasitics, "PAD", {"d0_pad", "d1_pad"})
    assert ohms == pytest.approx(0.15)


def test_path_resistance_without_resistors_is_zero():
    text = "* schematic\n.subckt arr VDD PAD VSS\nX0 VDD PAD VSS diodevdd_4kv\n.ends arr\n"
    parasitics = esd_figures.cell_parasitics(text, "arr")
    assert esd_figures.path_resistance(parasitics, "PAD", {"PAD"}) == 0.0


def test_unreached_terminal_fails():
    text = CELL.format(second=0.6).replace("R1 PAD d1_pad", "R1 VSS d1_pad")
    parasitics = esd_figures.cell_parasitics(text, "arr")
    with pytest.raises(FigureError, match="d1_pad"):
        esd_figures.path_resistance(parasitics, "PAD", {"d0_pad", "d1_pad"})


def test_zero_ohm_resistor_fails():
    with pytest.raises(FigureError):
        esd_figures.path_resistance(_cell(second=0), "PAD", {"d0_pad", "d1_pad"})


@pytest.mark.parametrize("broken, message", [
    ("L0 PAD VSS 1n", "unparsed"),
    ("R9 PAD", "two nodes"),
    ("R9 PAD VSS 1x", "number|scale"),
    ("X9 PAD VSS nokit_cell", "unexpected"),
])
def test_garbled_netlist_fails(broken, message):
    text = CELL.format(second=0.6).replace(".ends arr", f"{broken}\n.ends arr")
    with pytest.raises(FigureError, match=message):
        esd_figures.cell_parasitics(text, "arr")


def test_missing_cell_fails():
    with pytest.raises(FigureError, match="no .subckt"):
        esd_figures.cell_parasitics(CELL.format(second=0.6), "other")

# =============================================================================
# test_extract_tc1.py : wiring resistors carry the kit's temperature coefficient
# =============================================================================

import math
from pathlib import Path

import pytest

from agave_guard import kit, spice
from agave_guard.analysis import clamp_layout, pad_wiring
from agave_guard.extract import ExtractionError, capacitance, netlist, resistance

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extract" / "rail_clamp.spice"
KIT_TC1   = 0.00353
HOT       = 125.0
AGREEMENT = 0.01        # hot to cold ratio of the simulated strap against 1 + TC1 dT + TC2 dT^2
SAME      = 1e-3        # ngspice's 27 C figure against the figure solved here

KIT_LIBRARY = """* made-up copy of the kit's parasitic resistor
.subckt Rparasitic 1 2
.param R=0 w=0 l=0 TC1=0.004 TC2=1e-6
R1 1 2 R=r*res_rpara TC1=TC1 TC2=TC2
.ends Rparasitic
"""


# -----------------------------------------------------------------------------
# Kit reader
# -----------------------------------------------------------------------------

def _kit(root, text=KIT_LIBRARY):
    """A made-up PDK_ROOT whose kit holds text as resistors_mod.lib."""
    models = root / kit.KIT_NAME / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / kit.WIRING_LIBRARY).write_text(text)
    return root


def test_kit_coefficients_are_those_of_rparasitic():
    coefficients = kit.wiring_coefficients()
    assert (coefficients.tc1, coefficients.tc2) == (KIT_TC1, 0.0)
    assert coefficients.factor(HOT) == pytest.approx(1 + KIT_TC1 * 98)
    assert coefficients.factor(kit.TNOM) == 1.0


def test_kit_sets_no_circuit_tnom():
    spiceinit = kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    files = [spiceinit, *sorted(kit.ngspice_models().glob("*.lib"))]
    assert spiceinit.is_file() and len(files) > 10
    for path in files:
        lines = [line.strip().lower() for line in path.read_text(errors="replace").splitlines()]
        assert not [line for line in lines if "tnom" in line and line.lstrip(".").startswith("option")], path


def test_continued_param_line_is_read(tmp_path):
    path = tmp_path / kit.WIRING_LIBRARY
    path.write_text(KIT_LIBRARY.replace("TC1=0.004 TC2=1e-6", "TC1=0.004\n+ TC2 = 2e-6"))
    coefficients = kit.read_coefficients(path)
    assert (coefficients.tc1, coefficients.tc2) == (0.004, 2e-6)


@pytest.mark.parametrize("text, message", [
    (KIT_LIBRARY.replace("Rparasitic", "Rother"),   "no subcircuit Rparasitic"),
    (KIT_LIBRARY.replace(" TC2=1e-6", ""),          "sets no TC2"),
    (KIT_LIBRARY.replace("TC1=0.004", "TC1=0.0o4"), "not a number"),
    (KIT_LIBRARY.replace("TC1=0.004", "TC1=nan"),   "not finite"),
    (KIT_LIBRARY.replace(".param", "* .param"),     "sets no TC1"),
])
def test_unreadable_kit_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path, text)))
    with pytest.raises(kit.KitError, match=message):
        kit.wiring_coefficients()


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    (tmp_path / kit.KIT_NAME).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="missing"):
        kit.wiring_coefficients()


# -----------------------------------------------------------------------------
# Writer and readers
# -----------------------------------------------------------------------------

def _small(folder):
    """A written netlist of three wiring resistors on port A and one capacitor."""
    extraction = netlist.CellExtraction("strap", ["A"], None, [], capacitance.Capacitance({"A": 1e-15}),
                                        {"A": [("A", "A_1", 0.5), ("A_1", "A_M1", 0.25), ("A_1", "A_M2", 0.125)]})
    return netlist.write(extraction, folder / "strap.spice", "test")


def _edited(path, old, new):
    copy = path.with_name("edited.spice")
    copy.write_text(path.read_text().replace(old, new))
    return copy


def test_every_wiring_resistor_carries_the_kit_coefficient(tmp_path):
    written = _small(tmp_path)
    text = written.read_text().splitlines()
    resistors = [line for line in text if line.startswith("R")]
    assert resistors[0] == "R1 A A_1 0.5 tc1=0.00353"
    assert all(line.split()[4:] == ["tc1=0.00353"] for line in resistors)
    assert len([line for line in text if line.startswith("*") and kit.WIRING_MODEL in line]) == 1
    elements = netlist.read_elements(written)
    assert elements.resistors == [("A", "A_1", 0.5), ("A_1", "A_M1", 0.25), ("A_1", "A_M2", 0.125)]
    assert elements.coefficients == [(KIT_TC1, 0.0)] * 3


def test_writer_takes_the_coefficient_from_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path / "pdk")))
    written = _small(tmp_path)
    assert "R1 A A_1 0.5 tc1=0.004 tc2=1e-06" in written.read_text().splitlines()
    assert netlist.read_elements(written).coefficients == [(0.004, 1e-6)] * 3


def test_writer_without_the_kit_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(_kit(tmp_path / "pdk", KIT_LIBRARY.replace("Rparasitic", "Rother"))))
    with pytest.raises(kit.KitError):
        _small(tmp_path)


@pytest.mark.parametrize("token", ["tc1=0.0o353", "tc1=", "tc1", "tcl=0.00353", "tc1=0.00353 tc1=0.00353",
                                   "tc1=0.00353 m=2", ""])
def test_garbled_or_missing_coefficient_fails_the_reader(tmp_path, token):
    garbled = _edited(_small(tmp_path), "0.25 tc1=0.00353", f"0.25 {token}".strip())
    with pytest.raises(ExtractionError, match="tc1|coefficient"):
        netlist.read_elements(garbled)


def test_second_coefficient_is_read(tmp_path):
    edited = _edited(_small(tmp_path), "0.25 tc1=0.00353", "0.25 tc1=3.53m tc2=1e-6")
    assert netlist.read_elements(edited).coefficients[1] == pytest.approx((KIT_TC1, 1e-6))


def test_pad_wiring_reader_takes_the_coefficient(tmp_path):
    small = (CASES / "pad_wiring_small.spice").read_text()
    written = tmp_path / "pad_wiring_tc1.spice"
    written.write_text("\n".join(line + " tc1=0.00353" if line.startswith("R") and line.endswith(" 0.1") else line
                                 for line in small.splitlines()) + "\n")
    extracted = pad_wiring.read_extracted(written)
    assert extracted.coefficients.count((KIT_TC1, 0.0)) == 3
    assert extracted.coefficients.count((0.0, 0.0)) == len(extracted.resistors) - 3
    legs = pad_wiring.path_resistance(extracted)
    assert legs["ps"] == pytest.approx({"PAD": 0.1, "X": 0.35, "VDD": 0.2})

    scaled = pad_wiring.read_extracted(pad_wiring.scaled(written, 0.5, tmp_path / "halved.spice"))
    assert scaled.coefficients == extracted.coefficients
    assert pad_wiring.path_resistance(scaled)["ps"]["PAD"] == pytest.approx(0.05)

    for token in ("tc1=0.0o353", "tc1=", "tcl=0.00353", "tc1=0.00353 tc1=0"):
        garbled = tmp_path / "garbled.spice"
        garbled.write_text(small.replace("R3 X X_DP10 0.1\n", f"R3 X X_DP10 0.1 {token}\n"))
        with pytest.raises(pad_wiring.WiringError):
            pad_wiring.read_extracted(garbled)


# -----------------------------------------------------------------------------
# MESD straps at 125 C by a second simulation
# -----------------------------------------------------------------------------

def temperature_error(cold, hot, factor, tolerance=AGREEMENT):
    """Error of the hot to cold ratio against the factor; outside the tolerance raises."""
    if not all(math.isfinite(value) and value > 0 for value in (cold, hot, factor)):
        raise ValueError(f"strap figures {cold}, {hot} and factor {factor} cannot be compared")
    error = hot / cold / factor - 1
    if abs(error) > tolerance:
        raise ValueError(f"hot to cold ratio {hot / cold:.5f} is {error:+.2%} off {factor:.5f}")
    return error


@pytest.fixture(scope="module")
def straps():
    """MESD's drain and source networks of the extracted rail clamp: verbatim lines, Python figures, fingers."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} missing: run make extract first")
    elements = netlist.read_elements(EXTRACTED)
    nets_of = netlist.node_nets(elements, EXTRACTED)
    fingers = clamp_layout.mesd_fingers(elements, nets_of)
    if not fingers["VDD"]:
        pytest.fail(f"{EXTRACTED} holds no MESD finger")

    lines = {net: [] for net in clamp_layout.RAILS}
    for line in EXTRACTED.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".ends":
            break
        if words and words[0][0] == "R" and nets_of.get(words[1], words[1]) in lines:
            lines[nets_of.get(words[1], words[1])].append(line)

    figures = {}
    for net in clamp_layout.RAILS:
        network = [(a, b, ohms) for a, b, ohms in elements.resistors if nets_of.get(a, a) == net]
        assert len(network) == len(lines[net])
        figures[net] = resistance.equal_share(network, fingers[net], net)
    return lines, figures, fingers


def deck(lines, fingers, temp):
    """1 A shared equally by MESD's fingers on each rail network, its port grounded."""
    text = [f"MESD drain and source straps of {EXTRACTED.name} at {temp:g} C"]
    for net in clamp_layout.RAILS:
        text += lines[net]
        text.append(f"V{net} {net} 0 0")
        share = 1 / len(fingers[net])
        text += [f"I{net}_{k} 0 {node} {share:.12g}" for k, node in enumerate(fingers[net])]
    text += [f".temp {temp:g}", ".control", "set num_threads=1", "op"]
    for net in clamp_layout.RAILS:
        figure = f"strap_{net.lower()}_ohm"
        share = 1 / len(fingers[net])
        text.append(f"let {figure} = 0")
        text += [f"let {figure} = {figure} + {share:.12g} * v({node})" for node in fingers[net]]
        text.append(f"print {figure}")
    text += [".endc", ".end", ""]
    return "\n".join(text)


def simulated(lines, fingers, temp, folder):
    """{net: ohms} of the power-equivalent straps from ngspice at one temperature."""
    output = spice.run(deck(lines, fingers, temp), folder / f"t{temp:g}", "straps.sp")
    names = [f"strap_{net.lower()}_ohm" for net in clamp_layout.RAILS]
    values = spice.read_figures(output, names)
    return {net: values[f"strap_{net.lower()}_ohm"] for net in clamp_layout.RAILS}


@pytest.mark.simulation
def test_hot_straps_follow_the_kit_coefficient(straps, tmp_path):
    lines, figures, fingers = straps
    factor = kit.wiring_coefficients().factor(HOT)
    cold = simulated(lines, fingers, kit.TNOM, tmp_path)
    hot = simulated(lines, fingers, HOT, tmp_path)

    # at 27 C ngspice solves the written values, so the kit's tnom is 27 C
    for net in clamp_layout.RAILS:
        assert cold[net] == pytest.approx(figures[net], rel=SAME)
        temperature_error(cold[net], hot[net], factor)
    hand_ohms = clamp_layout.hand_figure()[0]
    assert abs(clamp_layout.check(sum(hot.values()), hand_ohms * factor)) <= clamp_layout.TOLERANCE


@pytest.mark.simulation
def test_dropped_coefficient_keeps_the_cold_straps(straps, tmp_path):
    lines, _, fingers = straps
    plain = {net: [line.split(" tc1=")[0] for line in found] for net, found in lines.items()}
    assert all(" tc" not in line for found in plain.values() for line in found)
    cold = simulated(plain, fingers, kit.TNOM, tmp_path)
    hot = simulated(plain, fingers, HOT, tmp_path)
    factor = kit.wiring_coefficients().factor(HOT)
    for net in clamp_layout.RAILS:
        assert hot[net] == pytest.approx(cold[net], rel=1e-6)
        with pytest.raises(ValueError, match="off"):
            temperature_error(cold[net], hot[net], factor)


@pytest.mark.parametrize("ratio, passes", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_temperature_check_bounds_in_both_senses(ratio, passes):
    factor = 1 + KIT_TC1 * 98
    if passes:
        assert temperature_error(0.1, 0.1 * factor * ratio, factor) == pytest.approx(ratio - 1)
    else:
        with pytest.raises(ValueError):
            temperature_error(0.1, 0.1 * factor * ratio, factor)


@pytest.mark.parametrize("cold, hot", [(0.0, 0.1), (0.1, float("nan")), (-0.1, 0.1)])
def test_temperature_check_fails_without_positive_figures(cold, hot):
    with pytest.raises(ValueError, match="cannot be compared"):
        temperature_error(cold, hot, 1 + KIT_TC1 * 98)


def test_missing_or_stale_extraction_fails(tmp_path):
    with pytest.raises(ExtractionError, match="missing"):
        netlist.read_elements(tmp_path / "none.spice")
    stale = _edited(_small(tmp_path), " tc1=0.00353", "")
    with pytest.raises(ExtractionError, match="without tc1"):
        netlist.read_elements(stale)

# =============================================================================
# test_idiodevss.py : composed idiodevss_4kv against the kit's diodevss_4kv
# =============================================================================

import math
import re
from pathlib import Path

import pytest

from agave_guard import kit, spice
from agave_guard.layout import draw, esd_diodes, esd_isolated
from agave_guard.spice import FigureError, read_figures

ROOT  = Path(__file__).resolve().parents[1]
LIB   = ROOT / "benches" / "lib" / "idiodevss.lib"

CURRENT_A     = 1.333
TEMPS_C       = (-40, 27, 125)
PAD_BIAS_V    = (0.0, 3.3)
LEAK_BIAS_V   = 3.6
LEAK_TEMP_C   = 125
CAP_TEMP_C    = 27
FREQUENCY_HZ  = 1e6
MATCH         = 0.01      # same junction card, so within 1 %
LEAK_LIMIT_A  = 50e-9

KINDS = ("composed", "plain")    # the project's idiodevss_4kv, the kit's diodevss_4kv


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def check_match(name, composed, plain, tolerance=MATCH):
    """Composed figure within the tolerance of the plain one; raises otherwise."""
    for value in (composed, plain):
        if not math.isfinite(value):
            raise FigureError(f"{name}: {value} is not finite")
    if plain == 0:
        raise FigureError(f"{name}: the plain diodevss_4kv reads 0")
    error = abs(composed - plain) / abs(plain)
    if error > tolerance:
        raise FigureError(f"{name}: {composed:.6g} against {plain:.6g}, {100 * error:.2f} % apart")
    return error


def check_leakage(name, current, limit=LEAK_LIMIT_A):
    """Leakage magnitude finite and under the limit; raises otherwise."""
    if not math.isfinite(current):
        raise FigureError(f"{name}: {current} is not finite")
    if abs(current) >= limit:
        raise FigureError(f"{name}: {abs(current):.3g} A, limit {limit:.3g} A")
    return abs(current)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def _instance(label, kind, ring, anode, cathode):
    """One subcircuit call; the project's pins are C B E, the kit's VDD PAD VSS."""
    if kind == "composed":
        return f"X{label} {ring} {anode} {cathode} idiodevss_4kv"
    return f"X{label} {ring} {cathode} {anode} diodevss_4kv"


def deck(temp, lib=LIB):
    """Forward voltage, PAD capacitance at 0 and 3.3 V, and leakage, both devices at one temperature."""
    lib = Path(lib)
    if not lib.is_file():
        raise FileNotFoundError(f"model file missing: {lib}")
    lines = [f"idiodevss_4kv against diodevss_4kv at {temp} C",
             ".lib cornerDIO.lib dio_tt",
             f".include {lib}",
             f".temp {temp}",
             f"Vvdd vdd 0 dc {PAD_BIAS_V[-1]}",
             f"Vleak_vdd leak_vdd 0 dc {LEAK_BIAS_V}"]
    prints, ac_prints = [], []
    for kind in KINDS:
        # forward: current drawn out of PAD, anode and ring at 0
        lines += [f"Iforward_{kind} forward_{kind} 0 dc {CURRENT_A}",
                  _instance(f"forward_{kind}", kind, "0", "0", f"forward_{kind}")]
        prints += [f"let vf_{kind}_v = -v(forward_{kind})", f"print vf_{kind}_v"]

        # capacitance: PAD biased, anode at 0, ring on vdd
        for k, bias in enumerate(PAD_BIAS_V):
            node = f"cap{k}_{kind}"
            lines += [f"V{node} {node} 0 dc {bias} ac 1", _instance(node, kind, "vdd", "0", node)]
            ac_prints += [f"let c{k}_{kind}_ff = -imag(i(v{node})) / (2 * pi * {FREQUENCY_HZ}) * 1e15",
                          f"print c{k}_{kind}_ff"]

        # leakage into PAD, PAD and ring at 3.6 V
        lines += [f"Vleak_{kind} leak_{kind} 0 dc {LEAK_BIAS_V}",
                  _instance(f"leak_{kind}", kind, "leak_vdd", "0", f"leak_{kind}")]
        prints += [f"let leak_{kind}_na = -i(vleak_{kind}) * 1e9", f"print leak_{kind}_na"]

    lines += [".control", "op", *prints, f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}", *ac_prints,
              ".endc", ".end", ""]
    return "\n".join(lines)


def names():
    found = []
    for kind in KINDS:
        found += [f"vf_{kind}_v", f"leak_{kind}_na"] + [f"c{k}_{kind}_ff" for k in range(len(PAD_BIAS_V))]
    return found


def figures(temp, folder):
    output = spice.run(deck(temp), Path(folder) / f"t{temp}")
    return read_figures(output, names())


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("idiodevss")
    return {temp: figures(temp, str(folder)) for temp in TEMPS_C}


# -----------------------------------------------------------------------------
# Composed against plain
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("temp", TEMPS_C)
def test_forward_voltage_matches_plain(runs, temp):
    found = runs[temp]
    check_match(f"vf at {temp} C", found["vf_composed_v"], found["vf_plain_v"])


@pytest.mark.parametrize("k", range(len(PAD_BIAS_V)))
def test_pad_capacitance_matches_plain(runs, k):
    found = runs[CAP_TEMP_C]
    check_match(f"C(PAD) at {PAD_BIAS_V[k]} V", found[f"c{k}_composed_ff"], found[f"c{k}_plain_ff"])


def test_pad_leakage_under_limit(runs):
    found = runs[LEAK_TEMP_C]
    check_leakage("composed PAD leakage", found["leak_composed_na"] * 1e-9)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck(27, lib=tmp_path / "no_idiodevss.lib")


def test_model_without_kit_cards_fails(tmp_path):
    text = deck(27).replace(".lib cornerDIO.lib dio_tt\n", "")
    with pytest.raises(spice.SpiceError):
        spice.run(text, tmp_path)


# -----------------------------------------------------------------------------
# Checks past their limits
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("composed, plain", [(1.0101, 1.0), (1.0, 1.0102), (0.9899, 1.0), (1.0, 0.9899)])
def test_match_just_past_fails(composed, plain):
    with pytest.raises(FigureError):
        check_match("case", composed, plain)


@pytest.mark.parametrize("composed, plain", [(1.0099, 1.0), (1.0, 1.0099)])
def test_match_just_inside_passes(composed, plain):
    assert check_match("case", composed, plain) < MATCH


@pytest.mark.parametrize("composed, plain", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, 0.0)])
def test_match_unreadable_fails(composed, plain):
    with pytest.raises(FigureError):
        check_match("case", composed, plain)


@pytest.mark.parametrize("current", [50.01e-9, -50.01e-9, float("nan"), float("inf")])
def test_leakage_past_limit_fails(current):
    with pytest.raises(FigureError):
        check_leakage("case", current)


def test_leakage_inside_limit_passes():
    assert check_leakage("case", -49.99e-9) == pytest.approx(49.99e-9)


# -----------------------------------------------------------------------------
# The library against the kit and the drawing
# -----------------------------------------------------------------------------

def _parameters(text, where):
    found = dict(re.findall(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+[a-z]*)", text))
    if not found:
        raise FigureError(f"no .param read from {where}")
    return found


def _micrometres(text):
    match = re.fullmatch(r"([-+0-9.eE]+)u", text)
    if not match:
        raise FigureError(f"{text!r} is not a length in u")
    return float(match.group(1))


def test_junction_area_is_the_kit_diodevss_4kv():
    kit_text = (kit.ngspice_models() / "sg13g2_esd.lib").read_text()
    body = re.search(r"^\.subckt\s+diodevss_4kv\b.*?\n(.*?)^\.ends", kit_text, re.MULTILINE | re.DOTALL)
    assert body, "diodevss_4kv not found in the kit's sg13g2_esd.lib"
    kit_values = dict(re.findall(r"(DEV_[AP])\s*=\s*([0-9.]+)", body.group(1)))
    ours = _parameters(LIB.read_text(), LIB.name)
    assert float(ours["DEV_A"]) == float(kit_values["DEV_A"])
    assert float(ours["DEV_P"]) == float(kit_values["DEV_P"])


def test_isolbox_size_is_the_drawn_well():
    width, length, _ = esd_isolated.isolbox_size()
    layout = draw.new_layout()
    well = esd_isolated.read_well(layout, esd_diodes.pcell(layout, esd_isolated.DEVICE))
    ours = _parameters(LIB.read_text(), LIB.name)
    assert _micrometres(ours["iso_w"]) == pytest.approx(width, abs=1e-6)
    assert _micrometres(ours["iso_l"]) == pytest.approx(length, abs=1e-6)
    assert _micrometres(ours["well_w"]) == pytest.approx(well.hole[2] - well.hole[0], abs=1e-6)
    assert _micrometres(ours["well_l"]) == pytest.approx(well.hole[3] - well.hole[1], abs=1e-6)


# -----------------------------------------------------------------------------
# Drawn isolation past its rules
# -----------------------------------------------------------------------------

WELL = esd_isolated.Well(outer=(0.0, 0.0, 14.32, 37.05), hole=(1.35, 1.35, 13.0, 35.7),
                         active=(1.98, 1.98, 12.31, 35.07))
RING = (-3.31, -1.0, 16.46, 38.05)


def test_isolation_as_drawn_passes():
    found = esd_isolated.check_isolation(WELL, esd_isolated.nbulay_box(WELL), RING)
    assert set(found) == {"nmosi.b", "nmosi.c", "nmosi.d", "NBL.f"}


@pytest.mark.parametrize("rule, nbulay, ring", [
    ("nmosi.b", (0.745, 0.0, 14.32, 37.05), RING),     # enclosure 1.235
    ("nmosi.d", (0.0, 0.0, 14.32, 37.05 - 0.735), RING),
    ("NBL.f",   (0.0, 0.0, 14.32, 37.05), (-3.31, -0.495, 16.46, 38.05)),
])
def test_isolation_just_past_fails(rule, nbulay, ring):
    with pytest.raises(esd_isolated.IsolationError, match=re.escape(rule)):
        esd_isolated.check_isolation(WELL, nbulay, ring)


def test_isolation_active_near_well_fails():
    well = esd_isolated.Well(outer=WELL.outer, hole=WELL.hole, active=(1.735, 1.98, 12.31, 35.07))
    with pytest.raises(esd_isolated.IsolationError, match="nmosi.c"):
        esd_isolated.check_isolation(well, esd_isolated.nbulay_box(well), RING)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def main():
    import tempfile

    with tempfile.TemporaryDirectory() as folder:
        for temp in TEMPS_C:
            found = figures(temp, folder)
            for name in names():
                print(f"{temp:>4} C  {name:<20} {found[name]:.6g}")


if __name__ == "__main__":
    main()

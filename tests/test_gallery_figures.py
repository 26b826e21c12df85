# =============================================================================
# test_gallery_figures.py : gallery figures against hand values
# =============================================================================

import pytest

from agave_guard import spice
from agave_guard.analysis import gallery_figures as figures
from agave_guard.sizing import hand, primitives


def _cap_log(scale=1.0, skip=None, garble=None):
    lines = ["Circuit: * run at tt", "No. of Data Rows : 1"]
    for cell, strip in primitives.DIODE_STRIPS.items():
        if cell == skip:
            continue
        value = 1e15 * hand.strip_capacitance(strip.device, strip.w, strip.l, strip.count, strip.gap) * scale
        text = "nan" if cell == garble else f"{value:.10e}"
        lines.append(f"c_{cell}_ff = {text}")
    return "\n".join(lines)


def test_exact_log_gives_zero_error():
    rows = dict(figures.capacitance_rows(_cap_log()))
    assert all(abs(rows[f"cap_err_pct_{cell}"]) < 1e-6 for cell in primitives.DIODE_STRIPS)


@pytest.mark.parametrize("scale, sign", [(1.051, 1), (0.949, -1)])
def test_error_just_past_five_percent(scale, sign):
    rows = dict(figures.capacitance_rows(_cap_log(scale)))
    for cell in primitives.DIODE_STRIPS:
        assert sign * rows[f"cap_err_pct_{cell}"] > 5.0


def test_default_size_diode_is_caught():
    # the kit's default 0.78 x 0.78 um diode in place of a 20 x 1.9 um strip
    lines = _cap_log().splitlines()
    log = "\n".join("c_dant_w20_ff = 0.7" if line.startswith("c_dant_w20_ff") else line for line in lines)
    rows = dict(figures.capacitance_rows(log))
    assert rows["cap_err_pct_dant_w20"] < -90


def test_missing_figure_fails():
    with pytest.raises(spice.FigureError, match="missing"):
        figures.capacitance_rows(_cap_log(skip="dpant_w40"))


def test_garbled_figure_fails():
    with pytest.raises(spice.FigureError):
        figures.capacitance_rows(_cap_log(garble="dant_w60"))
    with pytest.raises(spice.FigureError, match="no number"):
        spice.read_figures("r_rppd_min_ohm = 12x4", ["r_rppd_min_ohm"])


def test_conflicting_repeat_fails():
    with pytest.raises(spice.FigureError, match="twice"):
        spice.read_figures("a_ohm = 1\na_ohm = 2\n", ["a_ohm"])


def test_resistance_error_sign():
    lines = []
    for cell, string in primitives.RPPD_STRINGS.items():
        value = hand.rppd_resistance(string.w, string.l, string.count) * 1.031
        lines.append(f"r_{cell}_ohm = {value:.10e}")
    rows = dict(figures.resistance_rows("\n".join(lines)))
    assert all(rows[f"res_err_pct_{cell}"] > 3.0 for cell in primitives.RPPD_STRINGS)


def test_command_fails_on_missing_log(tmp_path, capsys):
    assert figures.main(["cap", "--log", str(tmp_path / "none.log")]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(_cap_log())
    assert figures.main(["cap", "--log", str(log)]) == 0
    assert "cap_err_pct_dant_w60 = " in capsys.readouterr().out


def test_deck_printing_nothing_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * run at tt\nNote: Simulation executed from .control section\n")
    assert figures.main(["res", "--log", str(log)]) == 1
    assert "missing" in capsys.readouterr().err

# =============================================================================
# test_forward.py : forward voltage of a pad diode, simulated against hand
# =============================================================================

import subprocess
from pathlib import Path

import pytest

from agave_guard import kit, spice
from agave_guard.sizing import hand, primitives

ROOT = Path(__file__).resolve().parents[1]


def _simulate(tmp_path, cell, current):
    deck = tmp_path / "forward.sp"
    deck.write_text(
        f"forward voltage of {cell}\n"
        f".include {kit.ngspice_models() / 'diodes.lib'}\n"
        f".include {ROOT / 'cells' / (cell + '.spice')}\n"
        f"Ifwd 0 a dc {current}\n"
        f"Xdut a 0 0 {cell}\n"
        ".control\nop\nlet vf_v = v(a)\nprint vf_v\n.endc\n.end\n"
    )
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert run.returncode == 0, run.stderr
    return spice.read_figures(run.stdout, ["vf_v"])["vf_v"]


def test_forward_voltage_is_series_resistance_plus_junction(tmp_path):
    strip = primitives.DIODE_STRIPS[primitives.FORWARD_CELL]
    current = primitives.FORWARD_CURRENT_A
    simulated = _simulate(tmp_path, primitives.FORWARD_CELL, current)
    resistive = current * hand.series_resistance(strip.device, strip.w, strip.l, strip.count)

    # about 1.78 kV of ohmic drop and about a volt of junction on top
    assert 0.0 < simulated - resistive < 2.0


def test_series_resistance_halves_with_two_strips():
    one = hand.series_resistance("dpantenna", 60, 1.9)
    assert hand.series_resistance("dpantenna", 60, 1.9, 2) == pytest.approx(one / 2)
    with pytest.raises(ValueError):
        hand.series_resistance("dpantenna", 0.47, 1.9)

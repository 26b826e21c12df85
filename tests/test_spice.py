# =============================================================================
# test_spice.py : the ngspice runner used by the sizing
# =============================================================================

import pytest

from agave_guard import spice

GOOD = """divider
V1 a 0 dc 2
R1 a b 1k
R2 b 0 3k
.control
op
let v_b_v = v(b)
print v_b_v
.endc
.end
"""


def test_divider_by_hand(tmp_path):
    text = spice.run(GOOD, tmp_path)
    assert spice.read_figures(text, ["v_b_v"])["v_b_v"] == pytest.approx(1.5, rel=1e-9)


def test_unknown_device_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(GOOD.replace("R2 b 0 3k", "X2 b 0 nokit_resistor"), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.shutil, "which", lambda name: None)
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(GOOD, tmp_path)


def test_kit_models_load(tmp_path):
    deck = GOOD.replace("R2 b 0 3k", "X2 b b 0 0 sg13_hv_nmos w=1u l=0.45u ng=1")
    deck = deck.replace("divider\n", "divider with a kit nMOS\n.lib cornerMOShv.lib mos_tt\n")
    text = spice.run(deck, tmp_path)
    assert 0.3 < spice.read_figures(text, ["v_b_v"])["v_b_v"] < 2.0

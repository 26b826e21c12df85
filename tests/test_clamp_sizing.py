# =============================================================================
# test_clamp_sizing.py : MESD width search and its report
# =============================================================================

import pytest

from agave_guard.sizing import clamp, hand


def _strap(fingers):
    return clamp.peak_current() * hand.strap_resistance(clamp.array(fingers))


def _table(counts, first, second):
    return {"a": dict(zip(counts, first)), "b": dict(zip(counts, second))}


# -----------------------------------------------------------------------------
# Worst corner and smallest width
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, corner", [((5.0,), (6.0,), "b"), ((6.0,), (5.0,), "a")])
def test_worst_picks_the_higher_corner_in_both_orders(first, second, corner):
    result = clamp.worst(_table([20], first, second), 20)
    assert result.corner == corner
    assert result.volts == pytest.approx(6.0 + _strap(20))


def test_smallest_width_at_and_just_past_the_bound():
    counts = [10, 20, 30]
    table = _table(counts, (8.0, 6.0, 5.0), (7.0, 6.2, 4.0))
    at_twenty = 6.2 + _strap(20)
    assert clamp.smallest(table, at_twenty).fingers == 20
    assert clamp.smallest(table, at_twenty - 1e-6).fingers == 30


def test_no_width_holds_the_bound():
    with pytest.raises(ValueError, match="no swept width"):
        clamp.smallest(_table([10, 20], (8.0, 7.0), (8.0, 7.0)), 6.5)


def test_half_width_must_be_simulated():
    table = _table([20, 40], (7.0, 4.0), (7.0, 4.0))
    rows, _ = clamp.report(table, 6.5, 40)
    assert dict(rows)["half_width_fault_caught"] == 1.0
    with pytest.raises(ValueError, match="half width"):
        clamp.report(_table([30, 40], (7.0, 4.0), (7.0, 4.0)), 6.5, 40)


def test_half_width_that_holds_is_not_caught():
    table = _table([20, 40], (6.0, 4.0), (5.9, 3.9))
    rows, words = clamp.report(table, 6.5, 40)
    assert dict(rows)["half_width_fault_caught"] == 0.0
    assert any("does not fail" in line for line in words)


def test_only_the_rail_gate_drive_is_built():
    corner = clamp.Corner("tt", "tt", 27)
    assert "X40 d40 d40 0 0 sg13_hv_nmos w=2000u l=0.45u ng=40" in clamp.sweep_deck(corner, [40])
    with pytest.raises(ValueError, match="not built"):
        clamp.sweep_deck(corner, [40], gate="trigger")


# -----------------------------------------------------------------------------
# Locked limits
# -----------------------------------------------------------------------------

def test_locked_limits_are_read():
    corners, bound = clamp.locked()
    assert bound == 6.5
    assert {corner.name for corner in corners} == {"tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"}


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        clamp.locked(tmp_path / "none.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "rail_clamp.limits.toml"
    path.write_text("[[corner]\nname = \"tt\"\n")
    with pytest.raises(ValueError, match="cannot read"):
        clamp.locked(path)
    path.write_text("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n")
    with pytest.raises(ValueError, match="no single rail_peak_hbm"):
        clamp.locked(path)


# -----------------------------------------------------------------------------
# The kit's model
# -----------------------------------------------------------------------------

def test_wider_clamp_holds_a_lower_voltage(tmp_path):
    corner = clamp.Corner("ss_hot", "ss", 125)
    volts = clamp.drain_voltages(corner, [20, 40], tmp_path)
    assert 3.0 < volts[40] < volts[20] < 9.0

# =============================================================================
# test_clamp_triggers.py : trigger comparison, choice and benches
# =============================================================================

import math
import re
from pathlib import Path

import pytest

from agave_guard import spice
from agave_guard.analysis import clamp_bound, pad_benches, pad_wiring, triggers
from agave_guard.circuits import netlist
from agave_guard.sizing import clamp, pad, rc_triggers
from agave_guard.spice import read_figures

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
RATES  = {"mesd": 2.0, "front": {"diodevss_4kv": 500.0}}


def _candidate(name, excesses, leak=0.5, area=1000.0):
    worst = {row: triggers.Worst(1.0, "tt", excess) for row, excess in excesses.items()}
    return triggers.Candidate(name, worst, leak, area)


# -----------------------------------------------------------------------------
# Rows and worst points
# -----------------------------------------------------------------------------

def test_excess_just_past_and_inside_a_max():
    row = triggers.Row("rail_peak_hbm", "hbm_rail.v_peak_v", high=6.5)
    assert row.excess(6.51) > 0
    assert row.excess(6.49) < 0


def test_excess_just_past_both_ends_of_a_window():
    row = triggers.Row("hbm_source_short", "hbm_rail.i_short_a", low=1.3067, high=1.36)
    assert row.excess(1.3066) > 0
    assert row.excess(1.3601) > 0
    assert row.excess(1.33) < 0


def test_excess_refuses_a_value_that_is_not_finite():
    row = triggers.Row("rail_peak_hbm", "hbm_rail.v_peak_v", high=6.5)
    with pytest.raises(ValueError):
        row.excess(math.nan)


@pytest.mark.parametrize("points", [[("a", 3.0), ("b", 5.0)], [("b", 5.0), ("a", 3.0)]])
def test_worst_takes_the_largest_of_a_max_row_in_either_order(points):
    row = triggers.Row("rail_peak_hbm", "hbm_rail.v_peak_v", high=6.5)
    assert triggers.worst(row, points).where == "b"


@pytest.mark.parametrize("points", [[("a", 1.30), ("b", 1.35)], [("b", 1.35), ("a", 1.30)]])
def test_worst_takes_the_point_past_the_lower_end_in_either_order(points):
    row = triggers.Row("hbm_source_short", "hbm_rail.i_short_a", low=1.3067, high=1.36)
    assert triggers.worst(row, points).where == "a"


def test_worst_refuses_no_points():
    with pytest.raises(ValueError):
        triggers.worst(triggers.Row("x", "b.f", high=1.0), [])


def test_locked_rows_read_with_their_stretch():
    table = triggers.rows(triggers.RAIL_LIMITS)
    assert table["rail_peak_200ps"].stretch
    assert "rail_peak_200ps" not in triggers.binding(table)
    assert table["clamp_leakage"].high == 1.0


# -----------------------------------------------------------------------------
# Choice
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_choice_takes_the_least_hot_leakage_when_both_meet(order):
    pair = [_candidate("low", {"r": -0.1}, leak=0.2), _candidate("high", {"r": -0.5}, leak=0.3)]
    chosen, _ = triggers.choose(pair if order == 0 else pair[::-1])
    assert chosen.name == "low"


@pytest.mark.parametrize("order", [0, 1])
def test_choice_breaks_a_leakage_tie_by_area(order):
    pair = [_candidate("small", {"r": -0.1}, area=900.0), _candidate("large", {"r": -0.1}, area=1100.0)]
    chosen, _ = triggers.choose(pair if order == 0 else pair[::-1])
    assert chosen.name == "small"


@pytest.mark.parametrize("order", [0, 1])
def test_choice_prefers_a_candidate_that_meets_over_a_less_leaky_one_that_misses(order):
    pair = [_candidate("meets", {"r": -0.01}, leak=0.9), _candidate("misses", {"r": 0.001}, leak=0.1)]
    chosen, _ = triggers.choose(pair if order == 0 else pair[::-1])
    assert chosen.name == "meets"


@pytest.mark.parametrize("order", [0, 1])
def test_choice_without_a_full_set_takes_the_fewest_misses(order):
    pair = [_candidate("one", {"r": 0.9, "s": -0.1}), _candidate("two", {"r": 0.01, "s": 0.01})]
    chosen, _ = triggers.choose(pair if order == 0 else pair[::-1])
    assert chosen.name == "one"


@pytest.mark.parametrize("order", [0, 1])
def test_choice_breaks_a_miss_count_tie_by_the_smaller_excess(order):
    pair = [_candidate("near", {"r": 0.02, "s": -0.1}), _candidate("far", {"r": 0.5, "s": -0.1})]
    chosen, _ = triggers.choose(pair if order == 0 else pair[::-1])
    assert chosen.name == "near"


def test_choice_refuses_candidates_judged_on_different_rows():
    with pytest.raises(ValueError):
        triggers.choose([_candidate("a", {"r": -0.1}), _candidate("b", {"s": -0.1})])


def test_choice_refuses_no_candidate():
    with pytest.raises(ValueError):
        triggers.choose([])


# -----------------------------------------------------------------------------
# Signoff values
# -----------------------------------------------------------------------------

def test_values_read_every_row():
    table = triggers.values(CASES / "triggers_values_good.csv")
    assert table["rail_peak_hbm"] == [("ss_hot", 3.3), ("ff_cold", 4.9)]
    assert len(table["clamp_leakage"]) == 2


@pytest.mark.parametrize("case", ["triggers_values_garbled.csv", "triggers_values_nan.csv",
                                  "triggers_values_no_column.csv"])
def test_values_refuse_a_garbled_file(case):
    with pytest.raises(ValueError):
        triggers.values(CASES / case)


def test_values_refuse_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        triggers.values(tmp_path / "values.csv")


# -----------------------------------------------------------------------------
# Area estimate
# -----------------------------------------------------------------------------

def test_area_estimate_by_hand():
    # MOS 10 x (0.45 + 0.9), MIM 11.2 x 11.2, rppd 1.3 x 10.8
    expected = 10 * 1.35 + 11.2 * 11.2 + 1.3 * 10.8
    assert triggers.area_estimate(CASES / "rail_clamp_standin.spice", RATES) == pytest.approx(expected)


def test_area_estimate_refuses_a_device_without_a_rate():
    with pytest.raises(ValueError):
        triggers.area_estimate(CASES / "rail_clamp_unknown.spice", RATES)


def test_area_estimate_refuses_an_unparsed_netlist():
    with pytest.raises(netlist.NetlistError):
        triggers.area_estimate(CASES / "netlist_truncated.spice", RATES)


# -----------------------------------------------------------------------------
# Planted cases and crossings
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case", sorted(triggers.PLANTED))
def test_planted_case_applies_and_says_it_is_a_test_bug(case, tmp_path):
    patch = triggers.FAULTS / f"{case}.patch"
    assert patch.read_text().startswith("Deliberate test bug:")
    out = triggers.patched(case, tmp_path, "rc_hold")
    assert out.read_text() != (ROOT / "cells" / "rail_clamp_rc_hold.spice").read_text()


def test_planted_case_refuses_another_trigger(tmp_path):
    with pytest.raises(RuntimeError):
        triggers.patched("clamp_half", tmp_path, "rc_inverter")


def test_skewed_crossings_are_eight_at_the_top_supply():
    corners = triggers.skewed_corners()
    assert len({c.name for c in corners}) == 8
    assert {c.process for c in corners} == {"sf", "fs"}
    assert all(c.vdd == triggers.SKEWED_VDD for c in corners)


# -----------------------------------------------------------------------------
# Benches on the candidates
# -----------------------------------------------------------------------------

_NAMED = re.compile(r"^(\w+)\s*=\s*\S+")
SHORT_PRINTS = {"i_short_a", "t_rise_ns"}


@pytest.mark.parametrize("bench", sorted(pad_benches.RAIL_FIGURES))
def test_rail_deck_prints_every_figure_once(bench, tmp_path):
    corner = pad_benches.corners(triggers.RAIL_LIMITS)["tt"]
    figures = pad_benches.run_bench(bench, ROOT / "cells" / "rail_clamp_rc_hold.spice", corner, tmp_path)
    assert all(math.isfinite(value) for value in figures.values())
    printed = [m.group(1) for m in map(_NAMED.match, (tmp_path / f"{bench}.log").read_text().splitlines()) if m]
    assert len(printed) == len(set(printed))
    assert set(pad_benches.RAIL_FIGURES[bench]) <= set(printed)


def test_every_locked_rail_figure_has_a_deck():
    for row in triggers.rows(triggers.RAIL_LIMITS).values():
        bench, _, figure = row.figure.partition(".")
        assert figure in pad_benches.RAIL_FIGURES[bench], row.name

def _droop(variant, tmp_path, corner="ff_hot"):
    corner = pad_benches.corners(triggers.RAIL_LIMITS)[corner]
    netlist_path = ROOT / "cells" / f"rail_clamp_{variant}.spice"
    return pad_benches.run_bench("power_on_fast", netlist_path, corner, tmp_path)["droop_pct"]


def test_rc_inverter_reference_false_triggers_on_the_fast_power_on(tmp_path):
    assert rc_triggers.REFERENCE == "rc_inverter"
    assert _droop("rc_inverter", tmp_path) > 10


def test_rc_hold_stays_off_on_the_fast_power_on(tmp_path):
    assert _droop("rc_hold", tmp_path) < 10


def test_ten_times_the_detector_capacitor_false_triggers(tmp_path):
    netlist_path = triggers.patched("trigger_cap_x10", tmp_path / "cell", "rc_hold")
    corner = pad_benches.corners(triggers.RAIL_LIMITS)["ff_hot"]
    assert pad_benches.run_bench("power_on_fast", netlist_path, corner, tmp_path)["droop_pct"] > 10


def test_detector_time_constant_by_hand():
    # detector: 20 squares of 1 um rppd near 5.2 kOhm on 144 um2 of MIM near 0.22 pF, about 1.1 ns
    # hold: 3460 squares of 0.5 um rppd near 890 kOhm on 2 pF, about 1.8 us
    assert 0.8e-9 < rc_triggers.RC_HOLD.tau_detect_s() < 1.5e-9
    assert 1.5e-6 < rc_triggers.RC_HOLD.tau_hold_s() < 2.1e-6
    assert 90e-9 < rc_triggers.RC_INVERTER.tau_s() < 110e-9


# -----------------------------------------------------------------------------
# Runs that gave no value
# -----------------------------------------------------------------------------

def test_a_row_with_a_missing_run_is_a_miss():
    row = triggers.Row("rail_peak_hbm", "hbm_rail.v_peak_v", high=6.5, points=5)
    points = [(name, 3.0) for name in ("tt", "ss_hot", "ss_cold", "ff_hot")]
    assert math.isinf(triggers.judged(row, points).excess)
    assert triggers.judged(row, points + [("ff_cold", 3.1)]).excess < 0


def test_a_row_with_no_run_is_a_miss():
    row = triggers.Row("hbm_source_short", "hbm_rail.i_short_a", low=1.3067, high=1.36, points=1)
    assert math.isinf(triggers.judged(row, []).excess)


def test_a_row_with_more_values_than_runs_is_refused():
    row = triggers.Row("hbm_source_short", "hbm_rail.i_short_a", low=1.3067, high=1.36, points=1)
    with pytest.raises(ValueError):
        triggers.judged(row, [("tt", 1.32), ("tt", 1.33)])


def test_expected_points_follow_the_locked_rows():
    table = triggers.rows(triggers.RAIL_LIMITS)
    assert table["droop_fast_power_on_mismatch"].points == 20
    assert table["hbm_source_short"].points == 1
    assert table["rail_peak_hbm"].points == 5


# -----------------------------------------------------------------------------
# Cases past the locked benches
# -----------------------------------------------------------------------------

def _probe(deck, cell, corner, subs, names, folder, includes=()):
    """Figures of an own probe deck in tests/cases on a cell at a locked corner."""
    corner = pad_benches.corners(triggers.RAIL_LIMITS)[corner]
    title, _, body = (CASES / deck).read_text().partition("\n")
    for key, value in subs.items():
        body = body.replace(key, value)
    body = body.replace("{vdd}", f"{corner.vdd:g}")
    body = "\n".join(pad_benches._from_root(line) for line in body.splitlines())
    header = pad_benches.header(corner, ROOT / "cells" / cell, includes)
    text = f"{title}\n{header}\n.option gmin=1e-13\n{body}\n"
    return read_figures(spice.run(text, folder, deck), names)


@pytest.mark.parametrize("corner, delay", [("ss_hot", "300n"), ("ff_cold", "1.3u")])
def test_a_second_zap_during_or_after_the_hold_is_clamped(corner, delay, tmp_path):
    figures = _probe("rail_double_zap.sp", "rail_clamp_rc_hold.spice", corner, {"TD": delay},
                     ["v_first_v", "v_second_v"], tmp_path)
    assert figures["v_second_v"] < 6.5


def test_powered_ps_through_50_ohm_holds_the_pad_row(tmp_path):
    figures = _probe("io_powered_ps.sp", "io_guard_esd_rc_hold.spice", "tt", {"RSUP": "50"},
                     ["v_pad_peak_v", "v_rail_peak_v"], tmp_path, ("benches/lib/idiodevss.lib",))
    assert figures["v_pad_peak_v"] < 10


@pytest.mark.xfail(strict=True, reason="through 3 Ohm the supply slows the rail's rise, so the one-shot "
                   "fires about 2.3 ns into the zap, after the pad's peak of about 12 V at tt; the "
                   "locked PS row is unpowered")
def test_powered_ps_on_a_stiff_supply_holds_the_pad_row(tmp_path):
    figures = _probe("io_powered_ps.sp", "io_guard_esd_rc_hold.spice", "tt", {"RSUP": "3"},
                     ["v_pad_peak_v", "v_rail_peak_v"], tmp_path, ("benches/lib/idiodevss.lib",))
    assert figures["v_pad_peak_v"] < 10


@pytest.mark.xfail(strict=True, reason="on a 10 ns power-on CC and MESD's gate-drain capacitance lift "
                   "the gate enough to draw tens of mA at ff_hot (26 % droop); the locked row's edge "
                   "is 25 ns")
def test_a_10_ns_power_on_keeps_the_droop_row(tmp_path):
    figures = _probe("rail_power_on_ramp.sp", "rail_clamp_rc_hold.spice", "ff_hot", {"TRISE": "10n"},
                     ["droop_pct"], tmp_path)
    assert figures["droop_pct"] < 10


def _nd_with_straps(drain, source, tmp_path):
    """ND at tt with series resistors in MESD's drain and source, the io_guard deck cut at 20 ns."""
    text = (ROOT / "cells" / "io_guard_esd_rc_hold.spice").read_text()
    fingers = pad.MESD_FINGERS
    size = f"w='{fingers * clamp.FINGER_W:g}u' l='0.45u' ng='{fingers}'"
    block = f"xMESD\n+ VDD gate VSS VSS \n+ sg13_hv_nmos\n+ {size} "
    assert block in text
    text = text.replace(block, f"xMESD md gate ms VSS sg13_hv_nmos {size}\n"
                               f"Rmd VDD md {drain}\nRms ms VSS {source}")
    cell = tmp_path / "io_guard_straps.spice"
    cell.write_text(text)
    corner = pad_benches.corners(clamp_bound.LIMITS)["tt"]
    deck = pad_wiring.cut_window(clamp_bound.deck("hbm_nd", corner, cell, False), "hbm_nd")
    return read_figures(spice.run(deck, tmp_path / "nd", "hbm_nd.sp"), ["v_pad_peak_v", "v_rail_peak_v"])


@pytest.mark.parametrize("ohms", ["0.001", "0.01", "0.0329"])
def test_nd_fires_with_straps_in_mesd(ohms, tmp_path):
    assert _nd_with_straps(ohms, ohms, tmp_path)["v_pad_peak_v"] < 10

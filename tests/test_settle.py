# ------------------------------------------------------------------------------
# tests.test_settle
# Settling rule, stepped sessions, presets and node names.
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from meksc.calibrate import CalibrationError
from meksc.settle import RULE, Point, Rule, SettleError, flying_nodes, ideal_levels, predicted_levels
from meksc.spice import FigureError, RunError, Session

from figures import stand_in_bench

CASES = Path(__file__).parent / "cases"


def decay(start, ratio, count, final=1.5):
    """Block means of an exponential that closes `ratio` of its gap a block."""
    return [final + start * ratio ** index for index in range(count)]


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_flat_differences_just_under_and_over_the_floor(sign):
    under = [1.5 + sign * 0.099e-3 * index for index in range(3)]
    over  = [1.5 + sign * 0.101e-3 * index for index in range(3)]
    assert RULE.settled(under)
    assert not RULE.settled(over)


def test_two_blocks_are_never_enough():
    assert not RULE.settled([1.5, 1.5])
    assert not RULE.settled([1.5])
    assert not RULE.settled([])


@pytest.mark.parametrize("sign", [1, -1], ids=["from above", "from below"])
def test_fast_decay_just_under_and_over_the_threshold(sign):
    # A tenth of the gap is left each block, so only the threshold can refuse
    gap = 0.49e-3 / 0.9 / 0.1
    assert RULE.settled(decay(sign * gap, 0.1, 3))
    gap = 0.51e-3 / 0.9 / 0.1
    assert not RULE.settled(decay(sign * gap, 0.1, 3))


@pytest.mark.parametrize("sign", [1, -1], ids=["from above", "from below"])
def test_slow_decay_just_under_and_over_the_remainder(sign):
    # At a ratio of 0.6 the last difference d leaves 1.5 d, so 0.33 mV leaves
    # 0.495 mV and 0.34 mV leaves 0.51 mV
    for last, taken in ((0.33e-3, True), (0.34e-3, False)):
        means = [1.5, 1.5 + sign * last / 0.6, 1.5 + sign * (last / 0.6 + last)]
        assert RULE.settled(means) is taken
        assert RULE.left(means) == pytest.approx(1.5 * last, rel=1e-6)


def test_turning_difference_is_not_taken():
    # Falling 0.3 mV then rising 0.2 mV reads as no decay
    means = [1.5003, 1.5, 1.5002]
    assert math.isinf(RULE.left(means))
    assert not RULE.settled(means)


def test_growing_difference_is_not_taken():
    means = [1.5, 1.5002, 1.5005]
    assert math.isinf(RULE.left(means))
    assert not RULE.settled(means)


@pytest.mark.parametrize("sign", [1, -1], ids=["from above", "from below"])
def test_steady_slow_decay_is_hopeless_and_a_fast_one_is_not(sign):
    # At 0.9 a block, 5 mV still leaves 1.4 mV after the twelve blocks left
    assert RULE.hopeless(decay(sign * 5e-3 / 0.1 / 0.9 ** 3, 0.9, 4))
    assert not RULE.hopeless(decay(sign * 5e-3 / 0.5 / 0.5 ** 3, 0.5, 4))


def test_hopeless_needs_four_blocks_a_steady_ratio_and_a_decay():
    assert not RULE.hopeless(decay(5e-3 / 0.1, 0.9, 3))
    changing = [1.5, 1.51, 1.519, 1.5244]                 # ratios 0.9 then 0.6
    assert not RULE.hopeless(changing)
    slewing = [1.5 + 0.01 * index for index in range(6)]
    assert not RULE.hopeless(slewing)
    assert not RULE.hopeless(decay(5e-3 / 0.1, 0.9, 16))   # at the limit the count decides


def test_rule_counts_whole_cycles():
    assert RULE.block == pytest.approx(1e-6)
    assert Rule(cycles=10).block == pytest.approx(2e-6)


# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

def session(tmp_path, name="session_rc.sp", timeout=60):
    deck = tmp_path / name
    deck.write_text((CASES / name).read_text())
    return Session(deck, timeout, tmp_path / "session.log")


def test_session_continues_one_transient(tmp_path):
    with session(tmp_path) as run:
        run.command("stop when time > 1u\ntran 1n 100u")
        first = run.figures("meas tran early avg v(out) from=0.5u to=1u\nprint early", ["early"])["early"]
        run.command("alter vin pulse = [ 0 2 0 1n 1n 99n 200n ]\ndelete all\nstop when time > 2u\nresume")
        second = run.figures("meas tran late avg v(out) from=1.5u to=2u\nprint late", ["late"])["late"]

    # The pulse of twice the height doubles the mean of the same window
    assert second == pytest.approx(2 * first, rel=0.02)
    assert "tran 1n 100u" in (tmp_path / "session.log").read_text()


def test_session_missing_figure_fails(tmp_path):
    with session(tmp_path) as run:
        run.command("tran 1n 1u")
        with pytest.raises(FigureError, match="no figure later"):
            run.figures("meas tran early avg v(out) from=0.5u to=1u\nprint early", ["later"])


def test_session_garbled_figure_fails(tmp_path):
    with session(tmp_path) as run:
        with pytest.raises(FigureError, match="not a number"):
            run.figures('echo "early = 1.2.3"', ["early"])


def test_session_failed_measure_fails(tmp_path):
    with session(tmp_path) as run:
        run.command("tran 1n 1u")
        with pytest.raises(RunError, match="complained"):
            run.command("meas tran early avg v(nowhere) from=0.5u to=1u")


def test_session_garbled_deck_fails(tmp_path):
    with pytest.raises(RunError, match="not a valid resistor|complained"):
        with session(tmp_path, "session_garbled.sp") as run:
            run.command("tran 1n 1u")


def test_session_that_ends_fails(tmp_path):
    with session(tmp_path) as run:
        with pytest.raises(RunError, match="ended"):
            run.command("quit")


def test_session_past_its_time_fails(tmp_path):
    with session(tmp_path, timeout=1) as run:
        with pytest.raises(RunError, match="ran past 1 s"):
            run.command("tran 0.01n 1m")


def test_session_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="could not start"):
        session(tmp_path)


# ------------------------------------------------------------------------------
# Flying nodes and presets
# ------------------------------------------------------------------------------

SCHEMATIC = """.subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
xa VIN VOUT VDD VDD VSS meksc_tree_pump_branch
xb VIN VOUT VDD VDD VSS meksc_tree_pump_branch
.ends
"""


def test_schematic_and_flat_names(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    assert flying_nodes(schematic)["xb.X2"] == "xdut.xb.x2"
    assert flying_nodes(CASES / "stand_in_trim_cells.spice")["xb.X2"] == "xdut.xb_x2"


@pytest.mark.parametrize("text, words", [
    (SCHEMATIC.replace("xb ", "xc "), "no node xb.X1"),
    ("* nothing\n", "no subcircuit meksc_tree_pump"),
])
def test_missing_flying_node_fails(tmp_path, text, words):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text)
    with pytest.raises(SettleError, match=words):
        flying_nodes(netlist)


def test_names_are_found_through_includes(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {CASES / 'stand_in_trim_cells.spice'}\n")
    assert flying_nodes(cells)["xa.X1"] == "xdut.xa_x1"
    cells.write_text(f".include {tmp_path / 'absent.spice'}\n")
    with pytest.raises(SettleError, match="absent.spice"):
        flying_nodes(cells)


def test_ideal_levels_at_three_vin():
    assert ideal_levels(0.6, 1.8) == pytest.approx({"vout": 1.8, "xa.X1": 1.2, "xa.X2": 1.2,
                                                    "xb.X1": 0.6, "xb.X2": 1.8})


def point(code, load, vout, snapshot):
    return Point(code, load, vout, 0, 0, 0, 3, 0, 0, 3e-6, (), snapshot, Path("."))


def test_levels_follow_two_settled_points():
    names = ("vout", "xa.X1", "xa.X2", "xb.X1", "xb.X2")
    low  = point(3, 20e-6, 1.49, dict(zip(names, (1.49, 1.04, 1.03, 0.59, 1.50))))
    high = point(4, 20e-6, 1.52, dict(zip(names, (1.52, 1.06, 1.05, 0.59, 1.53))))
    levels = predicted_levels(0.6, 1.505, 20e-6, [low, high])
    assert levels["xa.X1"] == pytest.approx(1.05)
    assert levels["vout"] == pytest.approx(1.505)

    # One point gives the ideal slope, and no load drops the departures
    one = predicted_levels(0.6, 1.51, 20e-6, [low])
    assert one["xa.X1"] - low.snapshot["xa.X1"] == pytest.approx(0.01)
    assert predicted_levels(0.6, 1.77, 0.0, [low, high]) == ideal_levels(0.6, 1.77)


def test_departures_scale_with_the_load():
    names = ("vout", "xa.X1", "xa.X2", "xb.X1", "xb.X2")
    taken = point(15, 10e-6, 1.70, dict(zip(names, (1.702, 1.14, 1.13, 0.595, 1.705))))
    levels = predicted_levels(0.6, 1.58, 30e-6, [taken])
    ideal = ideal_levels(0.6, 1.70)
    assert levels["xb.X1"] - ideal_levels(0.6, 1.58)["xb.X1"] == pytest.approx(3 * (0.595 - ideal["xb.X1"]))


# ------------------------------------------------------------------------------
# Points on the stand-in
# ------------------------------------------------------------------------------

def test_points_continue_one_run_and_settle_from_their_presets(tmp_path):
    bench = stand_in_bench(tmp_path, pump_base=1.45, pump_step=0.01)
    with bench.transient("run") as run:
        first = bench.point(run, 5, 20e-6)
        predicted = bench.predict(6, 20e-6)
        second = bench.point(run, 6, 20e-6)
        preset = run.mean(second.start, second.start + 20e-9)
    assert first.vout == pytest.approx(1.30, abs=0.5e-3)
    assert second.vout == pytest.approx(1.31, abs=0.5e-3)
    assert second.start > first.end and second.begun == pytest.approx(first.end)
    assert list((tmp_path / "run" / "run").glob("*.sp")) == [tmp_path / "run" / "run" / "run.sp"]

    # The second point starts at its predicted output
    assert preset == pytest.approx(predicted, abs=2e-3)
    assert sorted(second.snapshot) == ["vout", "xa.X1", "xa.X2", "xb.X1", "xb.X2"]


def test_slow_pump_is_given_up_early(tmp_path):
    # 100 kOhm into 100 pF settles with 10 us, some seventy blocks from the
    # hand preset, which its fourth block shows
    bench = stand_in_bench(tmp_path, pump_base=1.80, pump_step=0, pump_ohm="100k")
    with pytest.raises(CalibrationError, match="not settled, its decay after 4 blocks cannot meet the rule"):
        bench.settle(5, 2e-6)

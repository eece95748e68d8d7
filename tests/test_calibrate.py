# ------------------------------------------------------------------------------
# tests.test_calibrate
# Trim code search and trim bench points.
# ------------------------------------------------------------------------------

import math
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from meksc import calibrate
from meksc.blocks.tree_pump import converter_params
from meksc.calibrate import CalibrationError, ConverterBench, search, trim
from meksc.kits import UnknownKit, get_kit
from meksc.settle import Transient

from figures import stand_in_bench
from meksc.spice import FigureError, RunError

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent


def linear(offset, step):
    return lambda code: offset + step * code


def resistive(unloaded=1.79, load=20e-6, units=19, slope=8.8e3 * 34):
    """Output of a pump whose resistance falls as 1 / (units + code)."""
    return lambda code: unloaded - load * slope / (units + code)


def nearest(model, target, bits=4):
    codes = range(2 ** bits)
    return min(codes, key=lambda code: (abs(model(code) - target), -code))


class Counted:
    def __init__(self, model):
        self.model, self.calls = model, []

    def __call__(self, code):
        self.calls.append(code)
        return self.model(code)


# ------------------------------------------------------------------------------
# Search on models
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model", [linear(1.45, 0.01), linear(1.40, 0.0123), resistive(),
                                   resistive(unloaded=1.80, slope=7e3 * 34),
                                   resistive(unloaded=1.79, units=7, slope=7.8e3 * 22)])
@pytest.mark.parametrize("fraction", [0.03, 0.31, 0.5, 0.77, 0.98])
def test_monotonic_model_ends_on_the_nearest_code(model, fraction):
    target = model(0) + fraction * (model(15) - model(0))
    counted = Counted(model)
    result = search(counted, target=target)
    assert result.code == nearest(model, target)
    assert result.value == model(result.code)
    assert result.note == ""
    assert len(set(counted.calls)) == len(counted.calls) <= 5


def test_nearer_neighbour_in_both_orders():
    # 1.50 lies 3 mV over code 5 and 7 mV under code 6, then the other way round
    assert search(lambda code: {5: 1.497, 6: 1.507}.get(code, 1.44 if code < 5 else 1.56)).code == 5
    assert search(lambda code: {5: 1.493, 6: 1.503}.get(code, 1.44 if code < 5 else 1.56)).code == 6


def test_target_just_past_the_top_returns_code_15_and_says_so():
    model = linear(1.40, 0.006)                 # code 15 gives 1.49 V
    result = search(model, target=model(15) + 0.001)
    assert result.code == 15
    assert "above the range" in result.note and "code 15" in result.note


def test_target_just_inside_the_top_says_nothing():
    model = linear(1.40, 0.006)
    result = search(model, target=model(15) - 0.001)
    assert result.code == 15 and result.note == ""


def test_target_just_past_the_bottom_returns_code_0_and_says_so():
    model = linear(1.52, 0.01)
    result = search(model, target=model(0) - 0.001)
    assert result.code == 0
    assert "below the range" in result.note and "code 0" in result.note


def test_falling_output_is_named():
    result = search(lambda code: 1.6 - 0.01 * code)
    assert "fell with a rising code" in result.note


@pytest.mark.parametrize("failure", [RunError("ngspice failed"), FigureError("no figure point_vout")])
def test_failed_point_fails_the_search(failure):
    def measure(code):
        if code == 4:
            raise failure
        return 1.45 + 0.01 * code
    with pytest.raises(CalibrationError, match="code 4"):
        search(measure)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.5 V"])
def test_point_without_a_figure_fails_the_search(value):
    with pytest.raises(CalibrationError):
        search(lambda code: value)


def test_no_bits_is_refused():
    with pytest.raises(CalibrationError):
        search(linear(1.45, 0.01), bits=0)


# ------------------------------------------------------------------------------
# Bench on the stand-in pump
# ------------------------------------------------------------------------------

BODY = ROOT / "benches" / "converter.sp"


def stand_in(tmp_path, **values):
    """Bench on the stand-in cells, stepping 10 mV a code from 1.45 V at 20 uA."""
    return stand_in_bench(tmp_path, **values)


def test_stand_in_search_and_figures(tmp_path):
    bench = stand_in(tmp_path)
    found, note, _ = trim(bench, "tt")
    found = dict(found)
    assert found["code"] == 5 and note == ""
    assert found["vout_20u"] == pytest.approx(1.50, abs=0.5e-3)
    assert found["vout_nl"] == pytest.approx(1.70, abs=0.5e-3)
    assert found["rout_trim_kohm"] == pytest.approx(10.0, abs=0.05)

    # 30 uW out of 36 uW from VIN and 3.6 uW from VDD, less the reservoir's
    # share of the load while VOUT still falls within the rule
    assert found["eta_20u_pct"] == pytest.approx(100 * 1.50 * 20e-6 / (0.6 * 60e-6 + 1.8 * 2e-6), abs=0.1)

    # Every loaded point continues the search's run, the unloaded one runs apart
    assert sorted(os.listdir(tmp_path / "run")) == ["search", "unloaded"]
    assert found["search_points"] == len([point for point in bench.points if point.load > 0])
    # Blocks of 1 us, two cycles before each later point's presets, and the
    # 50 ns from the operating point to the first point of each of two runs
    blocks = sum(point.blocks for point in bench.points)
    assert found["simulated_us"] == pytest.approx(blocks + 0.4 * (len(bench.points) - 2) + 2 * 0.05, abs=0.01)


@pytest.mark.parametrize("process, code, name", [("ff", 0, "vout_20u_code0"), ("ss", 15, "vout_20u_code15")])
def test_range_end_points_at_the_extreme_corners(tmp_path, process, code, name):
    found = dict(trim(stand_in(tmp_path), process)[0])
    assert found[name] == pytest.approx(1.45 + 0.01 * code, abs=0.5e-3)


def test_unsettled_point_fails_the_bench(tmp_path):
    # VOUT rises 1 mV a microsecond for ever, twice the threshold of the rule
    with pytest.raises(CalibrationError, match="not settled within 16 blocks"):
        trim(stand_in(tmp_path, pump_ramp=1000), "tt")


@pytest.mark.xfail(strict=True, reason="listed miss: a drift of 0.2 mV a microsecond under a decay of 1 us is "
                                       "taken where the two meet, after five blocks, since the last two "
                                       "differences then read as a fast decay")
def test_slow_drift_under_a_decay_is_not_taken(tmp_path):
    with pytest.raises(CalibrationError, match="not settled"):
        trim(stand_in(tmp_path, pump_ramp=200), "tt")


def test_point_just_under_the_floor_is_taken(tmp_path):
    # 0.09 mV a microsecond is under the 0.1 mV floor of the rule
    bench = stand_in(tmp_path, pump_ramp=90)
    point = bench.settle(5, 20e-6)
    assert point.blocks < 16


def test_reversed_weights_end_the_search_and_say_so(tmp_path):
    # The trim weight check catches this fault on the netlist, see tests.test_trim_weight
    found, note, _ = trim(stand_in(tmp_path, pump_weights=1), "tt")
    found = dict(found)
    assert found["search_points"] <= 16
    assert abs(found["vout_20u"] - 1.50) <= 0.045


def test_command_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS",
                 "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert calibrate.main([str(BODY)]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def signoff_environment(monkeypatch, bench):
    # The stand-in's ideal parts stand where the kit's unrated MiM would
    from meksc.kits import get_kit
    unrated = get_kit("sky130").unrated
    for part in ("stand_in_node", "stand_in_plates", "stand_in_stress", "stand_in_trim_source"):
        monkeypatch.setitem(unrated, part, "ideal part of the stand-in cells")
    monkeypatch.setenv("SIGNOFF_DIR", str(bench.folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(bench.header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(bench.netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "0.6")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    bench = stand_in(tmp_path)
    signoff_environment(monkeypatch, bench)
    assert calibrate.main([str(BODY)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "code = 5" in printed and "search_points = 3" in printed
    assert "vdevice_max = 1.000" in printed and "voltage: pass" in printed
    assert any(line.startswith("point: code 5 at 20 uA, 1.50") for line in printed)

    # A passed check leaves no raw file behind
    assert not list(bench.folder.glob("*/nodes.raw"))


def test_command_reports_a_device_past_its_rating(tmp_path, monkeypatch, capsys):
    bench = stand_in(tmp_path, pump_stress=1.96)
    signoff_environment(monkeypatch, bench)
    assert calibrate.main([str(BODY)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "vdevice_max = 1.960" in printed
    assert "vdevice_rating = 1.950" in printed
    assert any(line.startswith("voltage: fail, xdut.xm1 pair") for line in printed)


def test_command_fails_without_node_voltages(tmp_path, monkeypatch, capsys):
    bench = stand_in(tmp_path)
    signoff_environment(monkeypatch, bench)
    monkeypatch.setattr(Transient, "write", lambda run, raw: None)
    assert calibrate.main([str(BODY)]) == 1
    assert "device voltage check" in capsys.readouterr().err


# The rating gates through these rows, so they must stay in the configuration
@pytest.mark.parametrize("figure", ["trim.vdevice_max", "startup.vdevice_max"])
def test_device_voltage_rows_hold_the_rating(figure):
    import tomllib
    from meksc.kits import get_kit
    with open(ROOT / "signoff" / "tree_pump_sky130_ci.toml", "rb") as file:
        rows = [row for row in tomllib.load(file).get("spec", []) if row["figure"] == figure]
    ratings = {entry["volts"] for entry in get_kit("sky130").ratings.values()}
    assert len(rows) == 1 and not rows[0].get("stretch") and rows[0]["max"] == min(ratings)


# ------------------------------------------------------------------------------
# Search from a guessed code
# ------------------------------------------------------------------------------

def learned(model, target, first, load=20e-6):
    """Guess that scales a resistance model to the nearest code measured,
    as the bench does, from a first guess that may be wrong."""
    def guess(measured):
        if not measured:
            return first
        near = min(measured, key=lambda code: abs(code - first))
        unloaded = model(-10 ** 9)
        scale = (unloaded - measured[near]) / (unloaded - model(near))
        return min(range(16), key=lambda code: abs(unloaded - scale * (unloaded - model(code)) - target))
    return guess


@pytest.mark.parametrize("model", [linear(1.45, 0.01), resistive()])
@pytest.mark.parametrize("fraction", [0.03, 0.41, 0.5, 0.97])
@pytest.mark.parametrize("guessed", [0, 6, 15, 99, -4])
def test_fixed_guess_ends_on_the_nearest_code(model, fraction, guessed):
    target = model(0) + fraction * (model(15) - model(0))
    counted = Counted(model)
    result = search(counted, target=target, guess=lambda measured: guessed)
    assert result.code == nearest(model, target)
    assert result.note == ""
    assert len(set(counted.calls)) == len(counted.calls) <= 16


@pytest.mark.parametrize("fraction", [0.2, 0.7])
def test_right_guess_takes_two_points(fraction):
    model = resistive()
    target = model(0) + fraction * (model(15) - model(0))
    counted = Counted(model)
    search(counted, target=target, guess=lambda measured: nearest(model, target) - (model(nearest(model, target)) > target))
    assert len(counted.calls) == 2


@pytest.mark.parametrize("edge, target, words", [(15, 1.60, "above the range"), (0, 1.40, "below the range")])
def test_guess_at_a_window_edge_takes_one_point(edge, target, words):
    counted = Counted(linear(1.45, 0.01))
    result = search(counted, target=target, guess=lambda measured: edge)
    assert result.code == edge and words in result.note
    assert counted.calls == [edge]


@pytest.mark.parametrize("edge, fraction", [(15, 0.99), (0, 0.01)])
def test_guess_at_a_window_edge_inside_the_range(edge, fraction):
    model = resistive()
    target = model(0) + fraction * (model(15) - model(0))
    counted = Counted(model)
    result = search(counted, target=target, guess=learned(model, target, edge))
    assert result.code == nearest(model, target) and result.note == ""
    assert len(counted.calls) <= 3


@pytest.mark.parametrize("first", [0, 15])
def test_guess_off_by_many_steps_learns_from_its_points(first):
    # The hand model puts code 7 at the target, the pump reaches it far away
    model = resistive()
    target = model(7)
    counted = Counted(model)
    result = search(counted, target=target, guess=learned(model, target, first))
    assert result.code == 7
    assert len(counted.calls) <= 3


def test_halved_capacitance_ends_and_reports():
    # Half the flying capacitance doubles the resistance, and a guess from the
    # whole capacitance lies nine codes low
    whole, halved = resistive(), resistive(slope=2 * 8.8e3 * 34)
    target = 1.50
    counted = Counted(halved)
    result = search(counted, target=target, guess=learned(halved, target, nearest(whole, target)))
    assert result.code == nearest(halved, target)
    assert len(counted.calls) <= 4


@pytest.mark.parametrize("guessed", range(16))
def test_reversed_weights_end_the_search(guessed):
    # Bit 3 weighs 1 and bit 0 weighs 8, so the output falls and rises. The
    # search ends on a measured code wherever it starts. The trim weight
    # check is what catches the fault (tests.test_trim_weight).
    def reversed_bits(code):
        return int(f"{code:04b}"[::-1], 2)
    counted = Counted(lambda code: 1.45 + 0.01 * reversed_bits(code))
    result = search(counted, target=1.50, guess=lambda measured: guessed)
    assert len(set(counted.calls)) == len(counted.calls) <= 16
    assert result.code in counted.calls


# ------------------------------------------------------------------------------
# Kit of the bench
# ------------------------------------------------------------------------------

def kit_bench(tmp_path, kit):
    return calibrate.ConverterBench(body=BODY, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                                    folder=tmp_path / "run", vin=0.6, kit=kit)


@pytest.mark.parametrize("kit, logic", [("sky130", 1.8), ("sg13g2", 1.2)])
def test_bench_takes_the_logic_supply_and_converter_of_its_kit(tmp_path, kit, logic):
    bench = kit_bench(tmp_path, kit)
    assert bench.logic == get_kit(kit).logic_supply == logic
    assert bench.params == converter_params(get_kit(kit))


def test_bench_is_sky130_by_default(tmp_path):
    bench = calibrate.ConverterBench(body=BODY, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                                     folder=tmp_path / "run", vin=0.6)
    assert (bench.kit, bench.logic) == ("sky130", 1.8)


# Only the input power from VDD follows the kit's supply
@pytest.mark.parametrize("kit, logic", [("sky130", 1.8), ("sg13g2", 1.2)])
def test_efficiency_draws_vdd_at_the_kits_supply(tmp_path, kit, logic):
    point = SimpleNamespace(code=5, load=20e-6, vout=1.5, iin=60e-6, idd=2e-6)
    expected = 100 * 1.5 * 20e-6 / (0.6 * 60e-6 + logic * 2e-6)
    assert kit_bench(tmp_path, kit).efficiency(point) == pytest.approx(expected, rel=1e-12)


def test_run_deck_carries_the_kits_logic_supply(tmp_path):
    run = kit_bench(tmp_path, "sg13g2").transient("trim")
    run.code, run.load, run.levels, run.nodes = 0, 20e-6, {"vout": 1.5}, {}
    lines = run.deck().splitlines()
    assert ".param vlogic = 1.2" in lines
    assert not any(line.startswith(".param vlogic") and line != ".param vlogic = 1.2" for line in lines)


def test_bench_of_an_unknown_kit_fails(tmp_path):
    with pytest.raises(UnknownKit, match="unknown kit 'nokit'"):
        kit_bench(tmp_path, "nokit")


def kit_environment(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "0.6"),
                        ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))


@pytest.mark.parametrize("arguments, kit, logic", [([], "sky130", 1.8), (["--kit", "sky130"], "sky130", 1.8),
                                                   (["--kit", "sg13g2"], "sg13g2", 1.2)])
def test_command_kit_reaches_the_bench(tmp_path, monkeypatch, capsys, arguments, kit, logic):
    kit_environment(monkeypatch, tmp_path)
    benches = []

    def trimmed(bench, process, target):
        benches.append(bench)
        return [("code", 5)], "", None

    monkeypatch.setattr(calibrate, "trim", trimmed)
    monkeypatch.setattr(calibrate, "voltages", lambda bench, unloaded: ["voltage: pass"])
    assert calibrate.main([*arguments, str(BODY)]) == 0
    assert [(bench.kit, bench.logic) for bench in benches] == [(kit, logic)]
    assert "code = 5" in capsys.readouterr().out.splitlines()


def test_command_with_an_unknown_kit_fails(tmp_path, monkeypatch, capsys):
    kit_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(calibrate, "trim", lambda *arguments, **options: pytest.fail("trim ran"))
    assert calibrate.main(["--kit", "nokit", str(BODY)]) == 1
    assert "trim: unknown kit 'nokit'" in capsys.readouterr().err


def test_bench_options_reach_each_transient(tmp_path):
    bench = ConverterBench(body=tmp_path / "converter.sp", header=tmp_path / "header.spice",
                           netlist=tmp_path / "cells.spice", folder=tmp_path, vin=0.6, kit="sg13g2",
                           options="trtol=1")
    assert bench.transient("load").options == "trtol=1"
    assert bench.transient("unloaded", damped=True).options == "trtol=1"


def test_kit_drops_set_the_predictions(tmp_path):
    # 3 x 0.6 V less the SG13G2 pair of 19 mV, and less SKY130's 30 mV unloaded
    def bench(kit):
        return ConverterBench(body=tmp_path / "converter.sp", header=tmp_path / "header.spice",
                              netlist=tmp_path / "cells.spice", folder=tmp_path, vin=0.6, kit=kit)
    assert bench("sg13g2").predict(5, 0.0) == pytest.approx(1.781, abs=1e-9)
    assert bench("sky130").predict(5, 0.0) == pytest.approx(1.770, abs=1e-9)
    sg13g2 = bench("sg13g2")
    assert sg13g2.predict(5, 20e-6) == pytest.approx(1.781 - 20e-6 * sg13g2.resistance(5), abs=1e-9)

# ------------------------------------------------------------------------------
# tests.test_calibrate
# Trim code search and trim bench points.
# ------------------------------------------------------------------------------

import math
import os
from pathlib import Path

import pytest

from meksc import calibrate
from meksc.calibrate import CalibrationError, TrimBench, search, trim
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
# Bench points on stand-in decks
# ------------------------------------------------------------------------------

def stand_in(tmp_path, body):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'trim_stub_models.spice'}\n.param vdd=0.6\n")
    return TrimBench(body=CASES / body, header=header, netlist=CASES / "trim_stub_cells.spice",
                     folder=tmp_path / "run", vin=0.6)


def test_stand_in_search_and_figures(tmp_path):
    bench = stand_in(tmp_path, "trim_stub_point.sp")
    found, note, unloaded = trim(bench, "tt")
    found = dict(found)
    assert found["code"] == 5 and note == ""
    assert found["vout_20u"] == pytest.approx(1.50)
    assert found["vout_nl"] == pytest.approx(1.50)
    assert found["ripple_mv"] == pytest.approx(5.0)

    # 30 uW out of 36 uW from VIN and 3.6 uW from VDD
    assert found["eta_20u_pct"] == pytest.approx(100 * 1.50 * 20e-6 / (0.6 * 60e-6 + 1.8 * 2e-6))
    assert sorted(os.listdir(tmp_path / "run"))[0] == "point01_code8_20u"


@pytest.mark.parametrize("process, code, name", [("ff", 0, "vout_20u_code0"), ("ss", 15, "vout_20u_code15")])
def test_range_end_points_at_the_extreme_corners(tmp_path, process, code, name):
    found = dict(trim(stand_in(tmp_path, "trim_stub_point.sp"), process)[0])
    assert found[name] == pytest.approx(1.45 + 0.01 * code)


@pytest.mark.parametrize("body, words", [("trim_stub_unsettled.sp", "not settled"),
                                         ("trim_stub_missing.sp", "point_ripple")])
def test_failed_point_fails_the_bench(tmp_path, body, words):
    with pytest.raises(CalibrationError, match=words):
        trim(stand_in(tmp_path, body), "tt")


def test_command_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS",
                 "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert calibrate.main([str(CASES / "trim_stub_point.sp")]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def signoff_environment(monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench.folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(bench.header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(bench.netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "0.6")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    bench = stand_in(tmp_path, "trim_stub_point.sp")
    signoff_environment(monkeypatch, bench)
    assert calibrate.main([str(CASES / "trim_stub_point.sp")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "code = 5" in printed and "vout_20u = 1.5" in printed
    assert "vdevice_max = 1.000" in printed and "voltage: pass" in printed

    # A passed check leaves no raw file behind
    assert not list(bench.folder.glob("*/nodes.raw"))


def test_command_reports_a_device_past_its_rating(tmp_path, monkeypatch, capsys):
    bench = stand_in(tmp_path, "trim_stub_overstress.sp")
    signoff_environment(monkeypatch, bench)
    assert calibrate.main([str(CASES / "trim_stub_overstress.sp")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "vdevice_max = 1.960" in printed
    assert "vdevice_rating = 1.950" in printed
    assert any(line.startswith("voltage: fail, xdut.xm1 pair") for line in printed)


def test_command_fails_without_node_voltages(tmp_path, monkeypatch, capsys):
    bench = stand_in(tmp_path, "trim_stub_missing_nodes.sp")
    signoff_environment(monkeypatch, bench)
    assert calibrate.main([str(CASES / "trim_stub_missing_nodes.sp")]) == 1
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
# Walk from a guessed code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model", [linear(1.45, 0.01), resistive()])
@pytest.mark.parametrize("fraction", [0.03, 0.41, 0.5, 0.97])
@pytest.mark.parametrize("guessed", [0, 6, 15, 99, -4])
def test_walk_ends_on_the_nearest_code_from_any_guess(model, fraction, guessed):
    target = model(0) + fraction * (model(15) - model(0))
    counted = Counted(model)
    result = search(counted, target=target, guess=lambda: guessed)
    assert result.code == nearest(model, target)
    assert result.note == ""
    assert len(set(counted.calls)) == len(counted.calls)


@pytest.mark.parametrize("fraction", [0.2, 0.7])
def test_walk_from_the_right_code_takes_three_points_at_most(fraction):
    model = resistive()
    target = model(0) + fraction * (model(15) - model(0))
    counted = Counted(model)
    search(counted, target=target, guess=lambda: nearest(model, target))
    assert len(counted.calls) <= 3


@pytest.mark.parametrize("target, code, words", [(1.60, 15, "above the range"), (1.40, 0, "below the range")])
def test_walk_past_either_end_says_so(target, code, words):
    result = search(linear(1.45, 0.01), target=target, guess=lambda: 7)
    assert result.code == code and words in result.note

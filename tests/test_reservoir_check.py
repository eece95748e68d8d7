# ------------------------------------------------------------------------------
# tests.test_reservoir_check
# Reservoir AC capacitance check and its hand figure.
# ------------------------------------------------------------------------------

import math

import pytest

from meksc.checks.reservoir import ReservoirError, hand_farad, judge, main, measure, parse
from meksc.kits import get_kit
from meksc.primitives.params import ReservoirParams

def _known(tmp_path, farad="100p"):
    path = tmp_path / "known.spice"
    path.write_text(f".subckt meksc_reservoir VOUT VSS\nc1 VOUT VSS {farad}\n.ends\n")
    return path


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passes", [
    (1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False), (1.0, True),
])
def test_judge_holds_ten_percent_either_way(ratio, passes):
    hand = 100e-12
    assert (judge(ratio * hand, hand) == []) is passes


@pytest.mark.parametrize("measured, hand", [(120e-12, 100e-12), (100e-12, 120e-12)])
def test_judge_fails_unequal_figures_in_both_orders(measured, hand):
    assert judge(measured, hand)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf, None, "100p"])
def test_judge_refuses_a_figure_that_is_no_capacitance(value):
    assert judge(value, 100e-12)
    assert judge(100e-12, value)


# ------------------------------------------------------------------------------
# Hand figure
# ------------------------------------------------------------------------------

def test_hand_figure_of_sg13g2_by_hand():
    kit = get_kit("sg13g2")
    params = ReservoirParams(**kit.reservoir)

    # 91 gates of 20 x 10 um at 3.9 eps0 / 7.4256 nm, and 36 units of 21 um
    # at 1.5 fF/um2 and 40 aF/um of edge
    gates = 91 * 20 * 10 * 3.9 * 8.854e-12 / 7.4256e-9 * 1e-12
    plates = 36 * (1.5e-15 * 21 * 21 + 40e-18 * 4 * 21)
    assert params.mos_units == 91 and params.mim_units == 36
    assert hand_farad(params, kit) == pytest.approx(gates + plates, rel=1e-6)
    assert hand_farad(params, kit) == pytest.approx(108.57e-12, rel=1e-3)


def test_hand_figure_of_sky130_by_hand():
    kit = get_kit("sky130")
    params = ReservoirParams(**kit.reservoir)
    side = 18.1 - 0.025
    plates = 24 * (2.0e-15 * side * side + 0.19e-15 * 4 * side)
    assert hand_farad(params, kit) == pytest.approx(27 * 400 * 8.33e-15 + plates, rel=1e-6)


# ------------------------------------------------------------------------------
# AC run
# ------------------------------------------------------------------------------

# A plain capacitor through the same deck, which a swapped sign or a lost
# factor of two pi would show. The SKY130 deck differs in its model lines
# only, and make check-reservoir runs it.
def test_run_reads_a_known_capacitor(tmp_path):
    measured = measure(_known(tmp_path), get_kit("sg13g2"), tmp_path / "run")
    assert measured == pytest.approx(100e-12, rel=1e-3)


def test_run_reads_a_second_known_capacitor(tmp_path):
    measured = measure(_known(tmp_path, "37p"), get_kit("sg13g2"), tmp_path / "run")
    assert measured == pytest.approx(37e-12, rel=1e-3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ReservoirError, match="no such netlist"):
        measure(tmp_path / "absent.spice", get_kit("sg13g2"), tmp_path / "run")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\nc1 A B 1p\n.ends\n")
    with pytest.raises(ReservoirError, match="no subcircuit"):
        measure(path, get_kit("sg13g2"), tmp_path / "run")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt meksc_reservoir VOUT VSS\nc1 VOUT VSS tenpico\n.ends\n")
    with pytest.raises(ReservoirError):
        measure(path, get_kit("sg13g2"), tmp_path / "run")


@pytest.mark.parametrize("output, code", [
    ("", 0),
    ("c = 1.0e-10\nc = 1.1e-10\n", 0),
    ("c = 1.0e-10\n", 1),
    ("Error: no such vector c\n", 0),
    ("c = garbled\n", 0),
])
def test_parse_refuses_output_without_one_figure(output, code):
    with pytest.raises(ReservoirError):
        parse(output, code)


def test_parse_reads_one_figure():
    assert parse("No. of Data Rows : 1\nc = 1.040687e-10\nngspice-45 done\n") == pytest.approx(1.040687e-10)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_unknown_kit_fails(tmp_path, capsys):
    assert main([str(_known(tmp_path)), "--kit", "nokit", "--out", str(tmp_path / "run")]) == 2
    assert "nokit" in capsys.readouterr().err


def test_known_capacitor_against_the_hand_figure_fails(tmp_path, capsys):
    assert main([str(_known(tmp_path)), "--kit", "sg13g2", "--out", str(tmp_path / "run")]) == 0
    assert main([str(_known(tmp_path, "50p")), "--kit", "sg13g2", "--out", str(tmp_path / "run")]) == 1
    assert "percent off the hand figure" in capsys.readouterr().out


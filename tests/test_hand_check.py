# ------------------------------------------------------------------------------
# tests.test_hand_check
# Output resistance at tt against the hand figure.
# ------------------------------------------------------------------------------

import math

import pytest

from meksc.checks.hand import (HandError, check, check_efficiency, hand_efficiency, hand_resistance, judge_efficiency,
                               judge_resistance, main, read_figure)
from meksc.kits import get_kit

KIT = get_kit("sg13g2")


def trim_log(vout=1.4961, iin=61.18, idd=6.1596, eta=67.851):
    return (f"code = 5\nvout_nl = 1.7953\nvout_20u = {vout}\niin_20u_ua = {iin}\nidd_20u_ua = {idd}\n"
            f"eta_20u_pct = {eta}\n")


PLAIN    = "* header\n.include build/sg13g2/supplies.sp\n"
SHIELDED = PLAIN + ".include build/sg13g2/prelayout.sp\n"


def run_folder(tmp_path, text, trim=None, header=PLAIN):
    for bench, body in (("load", text), ("trim", trim_log() if trim is None else trim)):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(body)
        (folder / "header.spice").write_text(header)
    return tmp_path


def load_log(rout):
    return (f"vout_10u = 1.71576\nvout_30u = 1.54836\nrout_kohm = {rout}\nsimulated_us = 9.45\n"
            "point: code 15 at 10 uA, 1.71576 V after 6 blocks\n")


# ------------------------------------------------------------------------------
# Against hand
# ------------------------------------------------------------------------------

def test_slow_part_by_hand():
    # One unit of 21 um at typical passives is 1.5 fF/um2 x 441 um2 and
    # 40 aF/um x 84 um of edge, 664.86 fF. Four capacitors of 40 units at
    # code 15 make 106.3776 pF, and 4 / (C f) at 5 MHz is 7520.4 ohm.
    capacitance = 4 * 40 * (1.5e-15 * 21 ** 2 + 40e-18 * 2 * (21 + 21))
    assert capacitance == pytest.approx(106.3776e-12, rel=1e-9)
    slow, _ = hand_resistance(KIT)
    assert slow == pytest.approx(4 / (capacitance * 5e6), rel=1e-9)
    assert slow == pytest.approx(7520.4, abs=0.1)


def test_switch_part_by_hand():
    # Paths at tt with the transfer factor of 1.4 on the switch table and the
    # named widths: S0 and DOWN1 charge, UP1, S1 and DOWN2 transfer through
    # both capacitors in series, UP2 and S2 deliver
    charge   = 1.4 * (2607 / 3.62 + 600 / 3.13)
    transfer = 1.4 * (3859 / 10.47 + 14412 / 9.29 + 600 / 3.31)
    deliver  = 1.4 * (3859 / 16.09 + 9100 / 11.92)
    capacitance, quarter = 40 * 664.86e-15, 50e-9

    def factor(first, second):
        return (1 / math.tanh(quarter / first) + 1 / math.tanh(quarter / second)) / 2

    taus = (charge * capacitance, transfer * capacitance / 2, deliver * capacitance)
    slow = 1 / (4 * capacitance * 5e6)
    hand = 2 * slow * (factor(taus[0], taus[1]) + factor(taus[1], taus[2]))
    _, found = hand_resistance(KIT)
    assert found == pytest.approx(hand, rel=1e-4)
    assert found == pytest.approx(8639, abs=1)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# A slow part of 8000 ohm under a hand figure of 10000 ohm leaves the band
# to decide alone
@pytest.mark.parametrize("measured, held", [(8500.0, True), (8499.0, False), (11500.0, True), (11501.0, False)])
def test_band(measured, held):
    found, lines = judge_resistance(measured, 8000.0, 10000.0)
    assert found is held
    assert any("outside 0.85 to 1.15" in line for line in lines) is not held


# A hand figure equal to the slow part leaves 0.95 of it to decide alone
@pytest.mark.parametrize("measured, held", [(9500.0, True), (9499.0, False)])
def test_bench_under_the_slow_part(measured, held):
    found, lines = judge_resistance(measured, 10000.0, 10000.0)
    assert found is held
    assert any("under 0.95 of the slow-switching part" in line for line in lines) is not held


def test_both_failures_name_themselves():
    found, lines = judge_resistance(8000.0, 10000.0, 10000.0)
    assert found is False
    assert [line.split(",")[1].strip() for line in lines[1:]] == [
        "the ratio lies outside 0.85 to 1.15", "the bench reads under 0.95 of the slow-switching part"]


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    with pytest.raises(HandError, match="no bench log"):
        check(KIT, tmp_path)


@pytest.mark.parametrize("text, message", [
    (load_log("8.37O4"), "not a number"),
    (load_log("8.3704") + "rout_kohm = 8.3704\n", "printed twice"),
    ("load: VOUT not settled at 1E-05 A within 8 blocks\n", "no figure rout_kohm"),
])
def test_garbled_log_fails(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(HandError, match=message):
        read_figure(path, "rout_kohm")


@pytest.mark.parametrize("rout", ["0", "-8.3704"])
def test_no_resistance_fails(tmp_path, rout):
    with pytest.raises(HandError, match="is not a resistance"):
        check(KIT, run_folder(tmp_path, load_log(rout)))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rout, code, verdict", [("8.3704", 0, "hand: pass"), ("7.0000", 1, "hand: fail"),
                                                 ("10.000", 1, "hand: fail"), ("nan", 1, "hand: fail")])
def test_command(tmp_path, capsys, rout, code, verdict):
    # 8.3704 kOhm is the load bench at tt of the CI sign-off, 0.969 of the
    # expression; 7 kOhm sits under the band and the slow part, 10 kOhm above the band
    assert main([str(run_folder(tmp_path, load_log(rout)))]) == code
    assert capsys.readouterr().out.splitlines()[-1] == verdict


def test_command_without_log_errs(tmp_path, capsys):
    assert main([str(tmp_path)]) == 2
    assert "no bench log" in capsys.readouterr().out


def test_command_with_unknown_kit_errs(tmp_path, capsys):
    assert main([str(run_folder(tmp_path, load_log("8.3704"))), "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Efficiency against the budget
# ------------------------------------------------------------------------------

def figures(vout=1.5, iin=60.0, idd=6.0, eta=None):
    found = {"vout_20u": vout, "iin_20u_ua": iin, "idd_20u_ua": idd}
    found["eta_20u_pct"] = eta if eta is not None else 100 * vout * 20e-6 / (0.6 * iin * 1e-6 + 1.2 * idd * 1e-6)
    return found


def test_efficiency_budget_by_hand():
    # 1.5 V at 20 uA is 30 uW out. The ideal tripler draws 60 uA from 0.6 V,
    # 36 uW, and 6 uA of IDD at 1.2 V adds 7.2 uW, so 30 / 43.2 = 69.444 %.
    assert hand_efficiency(1.5, 6e-6, 1.2) == pytest.approx(69.4444, abs=1e-4)


def test_efficiency_of_the_ci_point_holds():
    # The trim bench at tt: 61.18 uA is 1.0197 of 3 x IOUT, and the budget
    # stands 1.0 point above the bench's 67.851 %
    held, lines = judge_efficiency(figures(1.4961, 61.18, 6.1596, 67.851), 1.2)
    assert held, lines
    assert "ratio 1.0197" in lines[0]


@pytest.mark.parametrize("iin, held", [(60.0, True), (59.99, False), (63.0, True), (63.01, False)])
def test_input_current_against_the_ideal(iin, held):
    found = figures(iin=iin, eta=69.0)
    found_held, lines = judge_efficiency(found, 1.2)
    assert any("IIN lies outside" in line for line in lines) is not held


@pytest.mark.parametrize("eta, held", [(69.4444, True), (69.45, False), (66.4445, True), (66.4443, False)])
def test_budget_above_the_bench(eta, held):
    found_held, lines = judge_efficiency(figures(eta=eta), 1.2)
    assert found_held is held
    assert any("budget stands outside" in line for line in lines) is not held


@pytest.mark.parametrize("offset, held", [(2.99, True), (3.01, False), (-2.99, True), (-3.01, False)])
def test_shielded_budget_on_either_side(offset, held):
    shield = 3.66809e-6
    hand = hand_efficiency(1.5, 6e-6, 1.2, shield=shield)
    found_held, lines = judge_efficiency(figures(iin=63.6681, eta=hand - offset), 1.2, shield=shield)
    assert found_held is held


def test_doubled_input_and_swapped_logic_current_fail():
    assert not judge_efficiency(figures(iin=120.0, eta=39.0), 1.2)[0]
    with pytest.raises(HandError, match="not the figures of a running converter"):
        judge_efficiency(figures(idd=-6.0, eta=67.0), 1.2)


@pytest.mark.parametrize("name, value", [("vout_20u", math.inf), ("iin_20u_ua", math.nan), ("iin_20u_ua", 0.0)])
def test_efficiency_figures_not_of_a_converter_fail(name, value):
    found = figures(eta=67.0)
    found[name] = value
    with pytest.raises(HandError, match="not the figures of a running converter"):
        judge_efficiency(found, 1.2)


def test_missing_trim_log_fails(tmp_path):
    folder = tmp_path / "spec" / "load" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(load_log("8.3704"))
    with pytest.raises(HandError, match="no bench log"):
        check_efficiency(KIT, tmp_path)


def test_trim_run_without_its_header_fails(tmp_path):
    run = run_folder(tmp_path, load_log("8.3704"))
    (run / "spec" / "trim" / "tt" / "header.spice").unlink()
    with pytest.raises(HandError, match="no header of the trim run"):
        check_efficiency(KIT, run)


# The CI run of the shielded bench at tt: 63.5093 uA against 60 uA and the
# shield's 160 x 7.642 fF x 0.6 V x 5 MHz = 3.668 uA, ratio 0.9975, and
# 29.731 uW over 0.6 x 63.668 + 1.2 x 6.234 uW, 65.08 percent
SHIELDED_TRIM = trim_log(vout=1.48653, iin=63.5093, idd=6.23406, eta=65.218)


def test_shielded_bench_against_its_shield_current(tmp_path):
    held, lines = check_efficiency(KIT, run_folder(tmp_path, load_log("8.2644"), SHIELDED_TRIM, SHIELDED))
    assert held, lines
    assert "ratio 0.9975" in lines[0] and "65.0820" in lines[1]


def test_shielded_reading_taken_as_plain_fails(tmp_path):
    held, lines = check_efficiency(KIT, run_folder(tmp_path, load_log("8.2644"), SHIELDED_TRIM))
    assert not held
    assert any("IIN lies outside 1 to 1.05" in line for line in lines)


@pytest.mark.parametrize("iin, held", [(60.4847, True), (60.48, False), (66.851, True), (66.86, False)])
def test_shielded_input_current_band(iin, held):
    # 0.95 and 1.05 of 63.6681 uA are 60.4847 and 66.8515 uA
    shield = 3.66809e-6
    found = figures(iin=iin, eta=hand_efficiency(1.5, 6e-6, 1.2, shield=shield))
    found_held, lines = judge_efficiency(found, 1.2, shield=shield)
    assert any("IIN lies outside" in line for line in lines) is not held


def test_garbled_trim_log_fails(tmp_path):
    run = run_folder(tmp_path, load_log("8.3704"), trim=trim_log().replace("61.18", "61,18"))
    with pytest.raises(HandError, match="iin_20u_ua"):
        check_efficiency(KIT, run)


def test_command_fails_on_the_budget_alone(tmp_path, capsys):
    run = run_folder(tmp_path, load_log("8.3704"), trim=trim_log(iin=122.36, eta=36.96))
    assert main([str(run)]) == 1
    output = capsys.readouterr().out
    assert "IIN lies outside" in output and output.splitlines()[-1] == "hand: fail"

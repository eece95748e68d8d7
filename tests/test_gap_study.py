# ------------------------------------------------------------------------------
# tests.test_gap_study
# Gap study and the schematic gap at ff_hot under mismatch.
# ------------------------------------------------------------------------------

import os
import re

import pytest

from meksc.phases import Gap, Pair
from meksc.studies import gap as study
from meksc.studies.corners import CornerError, corner, header, write_init
from meksc.studies.gap import GapError, cells, gap, gaps, least

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES   = os.path.join(ROOT, "tests", "cases")
CONFIG  = os.path.join(ROOT, "signoff", "tree_pump_sky130_ci.toml")
SG13G2  = os.path.join(ROOT, "signoff", "tree_pump_sg13g2_ci.toml")
ROW     = 1.0           # ns, nonoverlap_gap
TYPICAL = (2.5, 4.0)    # ns, the chain's sizing at tt (plan 3.7)

PARAM   = re.compile(r"^(\.param\s+)(\w+)(\s*=\s*)\S+\s*$")


def stand_in(tmp_path, **values):
    """The SG13G2 stand-in converter with some of its .param values replaced."""
    lines = []
    with open(os.path.join(CASES, "gap_sg13g2_pump.spice")) as case:
        for line in case.read().splitlines():
            match = PARAM.match(line)
            if match and match.group(2) in values:
                line = match.group(1) + match.group(2) + match.group(3) + str(values.pop(match.group(2)))
            lines.append(line)
    assert not values, f"the stand-in has no .param {', '.join(values)}"
    path = tmp_path / "gap_sg13g2_pump.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(ns, opening="xa.g2", closing="ph1"):
    return Gap(ns, Pair("rise", opening, closing), {})


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_least_gap_in_either_order(order):
    points = [(("tt", 0), measured(3.1)), (("ff_hot", 2), measured(1.2, "xb.g2", "ph2")),
              (("ss_cold", 0), measured(3.6))]
    found = dict(points[index] for index in order)
    assert least(found) == ("ff_hot", 2)
    assert found[least(found)].pair.opening == "xb.g2"


def test_no_gap_fails():
    with pytest.raises(GapError, match="no gap"):
        least({})


def test_bench_with_a_control_block_of_its_own_fails(tmp_path):
    body = tmp_path / "silent.sp"
    body.write_text("* prints nothing\nvone one 0 1\nrone one 0 1k\n.control\nop\necho done\n.endc\n.end\n")
    with pytest.raises(GapError, match="control block of its own"):
        gap(SG13G2, "tt", 0, tmp_path, netlists=[stand_in(tmp_path)], body=body, kit="sg13g2")


def test_missing_cells_fail(tmp_path):
    with pytest.raises(GapError, match="no such netlist"):
        gap(CONFIG, "tt", 0, tmp_path, netlists=[tmp_path / "none.spice"])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(GapError, match="no corner nokit_hot"):
        gap(CONFIG, "nokit_hot", 0, tmp_path)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(GapError, match="unknown kit 'nokit'"):
        gap(SG13G2, "tt", 0, tmp_path, netlists=[stand_in(tmp_path)], kit="nokit")


def test_kit_names_its_own_netlists():
    assert [path.parts[-3:] for path in cells("sg13g2")] == [("sg13g2", "spice", "meksc_tree_pump.spice"),
                                                              ("sg13g2", "spice", "meksc_reservoir.spice")]


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

def test_header_draws_mismatch_only_for_a_sample():
    typical = corner(CONFIG, "ff_hot")
    assert ".param MC_MM_SWITCH=0" in header(typical) and ".option seed=1 klu" in header(typical)
    assert ".param MC_MM_SWITCH=1" in header(typical, 3) and ".option seed=3 klu" in header(typical, 3)
    with pytest.raises(CornerError, match="whole number"):
        header(typical, -1)


def test_sg13g2_header_takes_the_corner_and_its_mismatch_sections():
    fast = corner(SG13G2, "ff_hot")
    nominal, sample = header(fast, kit="sg13g2"), header(fast, 3, kit="sg13g2")
    for section in ("cornerMOSlv.lib mos_ff", "cornerMOShv.lib mos_ff", "cornerRES.lib res_bcs",
                    "cornerCAP.lib cap_bcs", "cornerHBT.lib hbt_bcs", "cornerDIO.lib dio_ff"):
        assert f"{section}\n" in nominal
    assert "_mismatch" not in nominal and ".option seed=1\n" in nominal
    assert "cornerMOSlv.lib mos_ff_mismatch\n" in sample and "cornerDIO.lib dio_ff\n" in sample
    assert ".option seed=3\n" in sample and ".temp 125\n" in sample


def test_header_takes_the_options_of_its_configuration(tmp_path):
    config = tmp_path / "options.toml"
    config.write_text('include = "signoff/tree_pump_sg13g2_ci.limits.toml"\n[spice]\noptions = "klu"\n')
    assert ".option seed=1 klu\n" in header(corner(config, "tt"), kit="sg13g2")
    assert ".option seed=1\n" in header(corner(SG13G2, "tt"), kit="sg13g2")


def test_header_of_unknown_kit_fails():
    with pytest.raises(CornerError, match="unknown kit 'nokit'"):
        header(corner(SG13G2, "tt"), kit="nokit")


def test_sg13g2_passives_of_another_kit_fail():
    with pytest.raises(CornerError, match="res 'low' is not one of"):
        header(corner(CONFIG, "ff_hot"), kit="sg13g2")


def test_init_loads_the_compiled_models_on_sg13g2_only(tmp_path):
    sg13g2 = write_init(tmp_path, "sg13g2").read_text()
    assert "psp103.osdi'" in sg13g2 and "ngbehavior" not in sg13g2
    sky130 = write_init(tmp_path, "sky130").read_text()
    assert "osdi" not in sky130 and "set ngbehavior=hsa" in sky130


# ------------------------------------------------------------------------------
# SG13G2 stand-in
# ------------------------------------------------------------------------------

def test_stand_in_reads_its_least_pair(tmp_path):
    # xb.g0 opens late and xb.g1 closes early on the falling edge
    netlist = stand_in(tmp_path, b_g0_off="103.5n", b_g1_on="105n")
    found = gap(SG13G2, "tt", 0, tmp_path, netlists=[netlist], kit="sg13g2")
    assert found.ns == pytest.approx(-0.1, abs=0.01)
    assert found.pair == Pair("fall", "xb.g0", "xb.g1")
    assert found.values["rise_ph2_ph1"] == pytest.approx(3.4, abs=0.01)
    assert "psp103" in (tmp_path / "tt" / ".spiceinit").read_text()


def test_stand_in_gate_that_never_switches_fails(tmp_path):
    netlist = stand_in(tmp_path, b_g2_low="{vhi_level}")
    with pytest.raises(GapError, match="xb_g2"):
        gap(SG13G2, "tt", 0, tmp_path, netlists=[netlist], kit="sg13g2")


def test_failed_point_is_kept_while_the_others_run(tmp_path):
    failed = {}
    found = gaps(SG13G2, ["tt", "nowhere"], [], tmp_path, [stand_in(tmp_path)], kit="sg13g2", failed=failed)
    assert list(found) == [("tt", 0)] and found[("tt", 0)].ns == pytest.approx(2.4, abs=0.01)
    assert list(failed) == [("nowhere", 0)] and "no corner nowhere" in str(failed[("nowhere", 0)])
    with pytest.raises(GapError, match="no corner nowhere"):
        gaps(SG13G2, ["tt", "nowhere"], [], tmp_path, [stand_in(tmp_path)], kit="sg13g2")


def test_command_lists_a_failed_point_and_fails(tmp_path, capsys):
    status = study.main(["--kit", "sg13g2", "--config", SG13G2, "--corner", "tt,nowhere",
                         "--cells", str(stand_in(tmp_path)), "--out", str(tmp_path / "out")])
    output = capsys.readouterr()
    assert status == 1
    assert re.search(r"^tt +nominal +gap_ns = 2\.4000 ", output.out, re.MULTILINE)
    assert re.search(r"^nowhere +nominal +failed, ", output.out, re.MULTILINE)
    assert "least of the 1 points that ran" in output.out


def test_command_prints_the_least_gap_and_its_pair(tmp_path, capsys):
    netlist = stand_in(tmp_path, a_g2_off="203n", a_g1_on="7n")
    status = study.main(["--kit", "sg13g2", "--config", SG13G2, "--corner", "tt",
                         "--cells", str(netlist), "--out", str(tmp_path / "out")])
    output = capsys.readouterr().out
    assert status == 0
    assert "least gap_ns = 1.4000 at tt, nominal, xa.g2 off to ph1 on, rising CLK edge" in output


def test_command_of_unknown_kit_fails(tmp_path, capsys):
    status = study.main(["--kit", "nokit", "--config", SG13G2, "--corner", "tt",
                         "--cells", str(stand_in(tmp_path)), "--out", str(tmp_path / "out")])
    assert status == 1 and "unknown kit 'nokit'" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

def test_schematic_gap_holds_at_ff_hot_under_mismatch(tmp_path):
    found = gaps(CONFIG, ["ff_hot"], range(1, 4), tmp_path, jobs=2)
    assert len(found) == 4
    assert all(value.ns >= ROW for value in found.values()), found


def test_delay_chain_is_sized_for_about_3_ns_at_tt(tmp_path):
    value = gap(CONFIG, "tt", 0, tmp_path)
    assert TYPICAL[0] <= value.ns <= TYPICAL[1]


# The SG13G2 gap at ff_hot under mismatch is left to make study-power-sg13g2,
# since its four schematic runs cost CI about two minutes of the two cores


def test_sg13g2_delay_chain_is_sized_for_about_3_ns_at_tt(tmp_path):
    value = gap(SG13G2, "tt", 0, tmp_path, kit="sg13g2")
    assert TYPICAL[0] <= value.ns <= TYPICAL[1], value

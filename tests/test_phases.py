# ------------------------------------------------------------------------------
# tests.test_phases
# Phases command against hand-placed gate edges.
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from meksc import phases
from meksc.blocks.tree_pump import SwitchGate
from meksc.phases import PhasesError, control, crossing, measure, probes

from figures import figures

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BODY  = ROOT / "benches" / "phases.sp"

PARAM = re.compile(r"^(\.param\s+)(\w+)(\s*=\s*)\S+\s*$", re.IGNORECASE)
LET   = re.compile(r"^let (\w+) = \((\w+) - (\w+)\) \* 1e9$")
MEAS  = re.compile(r"^meas tran (\w+)\s+when v\((\S+)\)=\$&(\w+) (rise|fall)=1 from=(\S+) to=(\S+)$")

# Three gates of phase 1 and two of phase 2, on both rails, with nets below
# a branch as on SG13G2
STAND_IN = (SwitchGate("ph1",   1, "high", "VDD"),
            SwitchGate("xa.g1", 1, "low",  "VHI"),
            SwitchGate("xb.g0", 1, "high", "VHI"),
            SwitchGate("ph2",   2, "high", "VDD"),
            SwitchGate("xa.g2", 2, "low",  "VHI"))

BRANCH = (SwitchGate("ph1",   1, "high", "VDD"),
          SwitchGate("xa.g1", 1, "low",  "VHI"),
          SwitchGate("ph2",   2, "high", "VDD"),
          SwitchGate("xa.g0", 2, "high", "VHI"))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def stand_in(name, tmp_path, **values):
    """Copy of a stand-in with some of its .param values replaced."""
    lines = []
    for line in (CASES / name).read_text().splitlines():
        match = PARAM.match(line)
        if match and match.group(2) in values:
            line = match.group(1) + match.group(2) + match.group(3) + str(values.pop(match.group(2)))
        lines.append(line)
    if values:
        raise KeyError(f"{name} has no .param {', '.join(values)}")
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=0.6\n")
    return path


def command(tmp_path, monkeypatch, capsys, netlist, body=BODY, kit="sky130"):
    """Exit status and output of the command under a stand-in signoff."""
    for name, value in (("SIGNOFF_HEADER", header(tmp_path)), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_VDD", "0.6"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    status = phases.main(["--kit", kit, str(body)])
    return status, capsys.readouterr()


def gap(tmp_path, monkeypatch, capsys, **edges):
    status, printed = command(tmp_path, monkeypatch, capsys, stand_in("phases_gate_pump.spice", tmp_path, **edges))
    assert status == 0, printed.err
    note = [line for line in printed.out.splitlines() if line.startswith("note: ")]
    assert len(note) == 1
    return figures(printed.out, ["gap_ns"])["gap_ns"], note[0]


# ------------------------------------------------------------------------------
# Control block
# ------------------------------------------------------------------------------

def test_crossings_of_each_gate_kind():
    nmos, pmos = SwitchGate("n", 1, "high", "VDD"), SwitchGate("p", 1, "low", "VDD")
    assert crossing(nmos, closing=True) == ("low", "rise")
    assert crossing(nmos, closing=False) == ("low", "fall")
    assert crossing(pmos, closing=True) == ("high", "fall")
    assert crossing(pmos, closing=False) == ("high", "rise")


def test_control_names_every_opposing_pair_and_no_other():
    text, listed = control(STAND_IN)
    lines = text.splitlines()
    measures = {match.group(1): match for match in map(MEAS.match, lines) if match}
    phase = {gate.net.replace(".", "_"): gate.phase for gate in STAND_IN}

    found = set()
    for match in filter(None, map(LET.match, lines)):
        name, closing, opening = match.groups()
        edge, _, closing_net = closing.partition("_on_")
        same, _, opening_net = opening.partition("_off_")
        assert edge == same and closing in measures and opening in measures
        assert phase[closing_net] != phase[opening_net]
        assert phase[closing_net] == (1 if edge == "rise" else 2)
        assert name == f"{edge}_{opening_net}_{closing_net}"
        assert f"print {name}" in lines
        found.add((edge, opening_net, closing_net))

    expected = {(edge, opening, closing) for edge, first, second in (("rise", 2, 1), ("fall", 1, 2))
                for opening in phase if phase[opening] == first
                for closing in phase if phase[closing] == second}
    assert found == expected and len(found) == 2 * 3 * 2
    assert {pair.name for pair in listed} == {f"{edge}_{opening}_{closing}" for edge, opening, closing in expected}


def test_control_thresholds_follow_each_gate_and_its_rail():
    text, _ = control(STAND_IN)
    lines = text.splitlines()
    assert "let vdd_rail = v(vlogic)" in lines and "let vhi_rail = v(xdut.vhi)" in lines
    measures = {match.group(1): match.groups()[1:] for match in map(MEAS.match, lines) if match}
    assert measures["rise_on_xa_g1"] == ("xdut.xa.g1", "vhi_high", "fall", "1e-06", "1.1e-06")
    assert measures["rise_off_xa_g2"] == ("xdut.xa.g2", "vhi_high", "rise", "1e-06", "1.1e-06")
    assert measures["fall_on_xa_g2"] == ("xdut.xa.g2", "vhi_high", "fall", "1.1e-06", "1.2e-06")
    assert measures["fall_off_xb_g0"] == ("xdut.xb.g0", "vhi_low", "fall", "1.1e-06", "1.2e-06")
    assert measures["rise_on_ph1"] == ("xdut.ph1", "vdd_low", "rise", "1e-06", "1.1e-06")
    assert measures["rise_off_ph2"] == ("xdut.ph2", "vdd_low", "fall", "1e-06", "1.1e-06")
    assert len(measures) == 2 * len(STAND_IN)


def test_control_of_vdd_gates_reads_no_vhi():
    text, _ = control(tuple(gate for gate in STAND_IN if gate.rail == "VDD"))
    assert "vhi" not in text


@pytest.mark.parametrize("gates, says", [
    (STAND_IN[:3], "no gate of phase 2"),
    (STAND_IN[3:], "no gate of phase 1"),
    (STAND_IN + (SwitchGate("ph1", 2, "high", "VDD"),), "listed twice"),
    (STAND_IN + (SwitchGate("ph3", 3, "high", "VDD"),), "not a switch gate"),
    (STAND_IN + (SwitchGate("ph3", 2, "high", "VPP"),), "not a switch gate"),
    (STAND_IN + (SwitchGate("ph3", 2, "on", "VDD"),), "not a switch gate"),
], ids=["phase 1 only", "phase 2 only", "net twice", "phase 3", "unknown rail", "unknown level"])
def test_control_refuses_a_bad_gate_list(gates, says):
    with pytest.raises(PhasesError, match=says):
        control(gates)


# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

def test_probes_of_a_schematic_and_of_a_flat_extraction(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt meksc_tree_pump VDD VSS\nxa\n+ VDD VHI VSS PH1 PH2\n+ branch\n"
                         "xphases VDD VSS PH1 PH2 generator\n.ends\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt meksc_tree_pump VDD VSS\nRw1 ph1 ph1__label 0.2\nRw2 ph2 ph2__label 0.2\n"
                    "Rw3 xa_g1 xa_g1__label 0.2\nRw4 xb_g0 vhi 0.2\nRw5 xa_g2 vhi 0.2\n.ends\n")

    assert probes(STAND_IN[1:], flat) == {"xa.g1": "xdut.xa_g1", "xb.g0": "xdut.xb_g0", "ph2": "xdut.ph2",
                                          "xa.g2": "xdut.xa_g2", "xdut.vhi": "xdut.vhi"}
    assert probes(BRANCH, schematic) == {"ph1": "xdut.ph1", "xa.g1": "xdut.xa.g1", "ph2": "xdut.ph2",
                                         "xa.g0": "xdut.xa.g0", "xdut.vhi": "xdut.vhi"}
    with pytest.raises(PhasesError, match="has no net xb.g0"):
        probes(STAND_IN, schematic)


def test_probes_without_the_converter_fail(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt meksc_reservoir VOUT VSS\ncplates VOUT VSS 100p\n.ends\n")
    with pytest.raises(PhasesError, match="no subcircuit meksc_tree_pump"):
        probes(BRANCH, netlist)
    with pytest.raises(PhasesError, match="missing.spice"):
        probes(BRANCH, tmp_path / "missing.spice")


# ------------------------------------------------------------------------------
# Gap on hand-placed edges
# ------------------------------------------------------------------------------

# Edges are 2 ns linear, so a closing gate crosses its threshold 0.2 ns into
# its edge and an opening gate 1.8 ns in. Each gap below is a closing
# crossing less an opening crossing, in ns of the cycle.

def test_least_gap_on_the_rising_edge(tmp_path, monkeypatch, capsys):
    found, note = gap(tmp_path, monkeypatch, capsys,
                      ph2_off="202n", ph2b_off="203n", ph1_on="5n",   ph1b_on="6n",
                      ph1_off="102n", ph1b_off="101n", ph2_on="106n", ph2b_on="107n")

    # Rising least 5.2 - 4.8 by PH2B and PH1, falling least 106.2 - 103.8
    assert found == pytest.approx(0.4, abs=0.05)
    assert note == "note: least gap on the rising CLK edge, from ph2b off to ph1 on"


def test_least_gap_on_the_falling_edge(tmp_path, monkeypatch, capsys):
    found, note = gap(tmp_path, monkeypatch, capsys,
                      ph2_off="201n", ph2b_off="202n", ph1_on="7n",   ph1b_on="6n",
                      ph1_off="103n", ph1b_off="102n", ph2_on="106n", ph2b_on="105.5n")

    # Rising least 6.2 - 3.8, falling least 105.7 - 104.8 by PH1 and PH2B
    assert found == pytest.approx(0.9, abs=0.05)
    assert note == "note: least gap on the falling CLK edge, from ph1 off to ph2b on"


def test_negative_gap_on_overlap(tmp_path, monkeypatch, capsys):
    found, note = gap(tmp_path, monkeypatch, capsys,
                      ph2_off="204n", ph2b_off="202n", ph1_on="6n",   ph1b_on="3n",
                      ph1_off="102n", ph1b_off="101n", ph2_on="106n", ph2b_on="107n")

    # PH1B closes at 3.2, 2.6 ns before PH2 opens at 5.8
    assert found == pytest.approx(-2.6, abs=0.05)
    assert note == "note: least gap on the rising CLK edge, from ph2 off to ph1b on"


def test_gates_on_their_own_rails(tmp_path):
    netlist = stand_in("phases_branch_pump.spice", tmp_path)
    found = measure(BODY, header(tmp_path), netlist, tmp_path / "run", BRANCH, logic=1.2)

    # G1 closes at 2.16 V of the 2.4 V VHI, 5.2 against G0 opening at 3.8.
    # With the 1.08 V point of VDD it would close at 5.55.
    assert found.ns == pytest.approx(1.4, abs=0.05)
    assert (found.pair.edge, found.pair.opening, found.pair.closing) == ("rise", "xa.g0", "xa.g1")
    assert found.values["fall_ph1_ph2"] == pytest.approx(2.4, abs=0.05)
    assert found.values["fall_xa_g1_ph2"] == pytest.approx(3.4, abs=0.05)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def failure(tmp_path, monkeypatch, capsys, **edges):
    status, printed = command(tmp_path, monkeypatch, capsys, stand_in("phases_gate_pump.spice", tmp_path, **edges))
    assert "gap_ns" not in printed.out
    return status, printed.err


def test_gate_that_never_reaches_its_threshold_fails(tmp_path, monkeypatch, capsys):
    # PH2B swings between 1.8 and 1.71 V and never meets its 1.62 V point
    status, error = failure(tmp_path, monkeypatch, capsys, ph2b_swing=0.05)
    assert status == 1 and "rise_off_ph2b" in error


def test_nmos_gate_short_of_its_threshold_fails(tmp_path, monkeypatch, capsys):
    # PH1 rises to 0.171 V, under its 0.18 V point
    status, error = failure(tmp_path, monkeypatch, capsys, ph1_swing=0.095)
    assert status == 1 and "rise_on_ph1" in error


def test_nmos_gate_just_over_its_threshold_is_read(tmp_path, monkeypatch, capsys):
    # PH1 rises to 0.189 V and meets its 0.18 V point 1.905 ns into its
    # edge, at 7.405, 2.6 ns after PH2B opens at 4.8
    found, note = gap(tmp_path, monkeypatch, capsys, ph1_swing=0.105, ph1_on="5.5n", ph1b_on="8n",
                      ph1_off="102n", ph1b_off="101n")
    assert found == pytest.approx(2.6, abs=0.05)
    assert note == "note: least gap on the rising CLK edge, from ph2b off to ph1 on"


# Each edge's crossings are looked for in its own half cycle. PH1 closing
# at 99.9 ns is read and sets no least gap, which stays 6.2 - 4.8 against
# 106.2 - 104.3 on the falling edge.

def test_closing_crossing_inside_the_half_cycle_is_read(tmp_path, monkeypatch, capsys):
    found, note = gap(tmp_path, monkeypatch, capsys, ph1_on="99.7n", ph1_off="102.5n")
    assert found == pytest.approx(1.4, abs=0.05)
    assert note == "note: least gap on the rising CLK edge, from ph2b off to ph1b on"


def test_closing_crossing_past_the_half_cycle_fails(tmp_path, monkeypatch, capsys):
    # PH1 crosses at 100.1 ns, in the half cycle of the falling edge
    status, error = failure(tmp_path, monkeypatch, capsys, ph1_on="99.9n", ph1_off="102.5n")
    assert status == 1 and "rise_on_ph1" in error


def test_missing_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    for name, value in (("SIGNOFF_NETLIST", CASES / "phases_gate_pump.spice"), ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    assert phases.main(["--kit", "sky130", str(BODY)]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_header_that_is_not_there_fails(tmp_path, monkeypatch, capsys):
    netlist = stand_in("phases_gate_pump.spice", tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "gone.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert phases.main(["--kit", "sky130", str(BODY)]) == 1
    assert "gone.spice: no such file" in capsys.readouterr().err


def test_garbled_deck_fails(tmp_path, monkeypatch, capsys):
    netlist = stand_in("phases_gate_pump.spice", tmp_path)
    status, printed = command(tmp_path, monkeypatch, capsys, netlist, body=CASES / "phases_garbled.sp")
    assert status == 1 and "ngspice" in printed.err and "gap_ns" not in printed.out


def test_deck_without_end_fails(tmp_path, monkeypatch, capsys):
    body = tmp_path / "cut.sp"
    body.write_text("\n".join(BODY.read_text().rstrip().splitlines()[:-1]) + "\n")
    status, printed = command(tmp_path, monkeypatch, capsys, stand_in("phases_gate_pump.spice", tmp_path), body=body)
    assert status == 1 and "does not end in .end" in printed.err


def test_deck_with_its_own_control_block_fails(tmp_path, monkeypatch, capsys):
    lines = BODY.read_text().rstrip().splitlines()
    body = tmp_path / "controlled.sp"
    body.write_text("\n".join([*lines[:-1], ".control", "echo gap_ns = 9", ".endc", lines[-1]]) + "\n")
    status, printed = command(tmp_path, monkeypatch, capsys, stand_in("phases_gate_pump.spice", tmp_path), body=body)
    assert status == 1 and "control block of its own" in printed.err


def test_netlist_without_a_gate_fails(tmp_path, monkeypatch, capsys):
    # The branch stand-in has no PH1B, which the SKY130 list names
    status, printed = command(tmp_path, monkeypatch, capsys, stand_in("phases_branch_pump.spice", tmp_path))
    assert status == 1 and "has no net ph1b" in printed.err


def test_unknown_kit_fails(tmp_path, monkeypatch, capsys):
    status, printed = command(tmp_path, monkeypatch, capsys, stand_in("phases_gate_pump.spice", tmp_path),
                              kit="nokit")
    assert status == 1 and "nokit" in printed.err


# ------------------------------------------------------------------------------
# Branches
# ------------------------------------------------------------------------------

def test_gates_of_two_branches_are_not_paired():
    gates = (SwitchGate("ph1",   1, "high", "VDD"),
             SwitchGate("xa.g1", 1, "low",  "VHI", "xa"),
             SwitchGate("xb.g0", 1, "high", "VHI", "xb"),
             SwitchGate("ph2",   2, "high", "VDD"),
             SwitchGate("xa.g2", 2, "low",  "VHI", "xa"),
             SwitchGate("xb.g2", 2, "low",  "VHI", "xb"))
    named = {(pair.opening, pair.closing) for pair in phases.pairs(gates)}
    assert ("xa.g2", "xa.g1") in named and ("xb.g2", "xb.g0") in named
    assert ("ph2", "xa.g1") in named and ("xb.g0", "ph2") in named
    assert not {("xa.g2", "xb.g0"), ("xb.g2", "xa.g1"), ("xa.g1", "xb.g2"), ("xb.g0", "xa.g2")} & named


def test_converter_gates_pair_within_their_branch():
    from meksc.blocks.tree_pump import switch_gates
    from meksc.kits import get_kit
    found = phases.pairs(switch_gates(get_kit("sg13g2")))
    assert len(found) == 22
    for pair in found:
        branches = {net.split(".")[0] for net in (pair.opening, pair.closing) if "." in net}
        assert len(branches) <= 1


def test_deck_carries_retry_options_after_the_logic_supply(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("* phases body\nvin vin 0 0.6\n.end\n")
    lines = phases.deck(body, "header.spice", "cells.spice", 1.2, ".control\n.endc", "trtol=1").splitlines()
    assert lines[1:5] == [".include header.spice", ".include cells.spice", ".param vlogic = 1.2", ".option trtol=1"]
    assert ".option" not in phases.deck(body, "header.spice", "cells.spice", 1.2, ".control\n.endc")

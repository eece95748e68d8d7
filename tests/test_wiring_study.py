# ------------------------------------------------------------------------------
# tests.test_wiring_study
# Net classes, removal and failures of the wiring study.
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from meksc.checks.netlist import NetlistError, parse_netlist
from meksc.studies import wiring
from meksc.studies.wiring import CLASSES, WiringError, remove, schematic_nets

from figures import stand_in_parts

CASES = Path(__file__).parent / "cases"
CASE  = CASES / "wiring_case.spice"

# C lines of wiring_case.spice that each class takes, and their fF
TAKEN = {
    "none":       ((),                                                 0.0),
    "all":        (("C0", "C1", "C2", "C3", "C4", "C5", "C6", "C7", "C8", "C9", "C10"),
                   2 + 1 + 0.5 + 0.3 + 0.4 + 0.2 + 0.1 + 0.7 + 0.6 + 1.5 + 0.8),
    "plates":     (("C0", "C1", "C2", "C3", "C4", "C5", "C8", "C9"),
                   2 + 1 + 0.5 + 0.3 + 0.4 + 0.2 + 0.6 + 1.5),
    "trim":       (("C3", "C5"),                                       0.3 + 0.2),
    "logic":      (("C4", "C5", "C6"),                                 0.4 + 0.2 + 0.1),
    "bottom_vss": (("C0", "C8"),                                       2 + 0.6),
    "bottom_top": (("C1", "C9"),                                       1 + 1.5),
}


@pytest.fixture(scope="module")
def nets():
    return schematic_nets()


def names(removal):
    return sorted(line.name for line in removal.removed)


def c_lines(text):
    subcircuit = parse_netlist(text, "copy", parasitics=True)["meksc_tree_pump"]
    return sorted(line.name for line in subcircuit.parasitics if line.kind == "c")


def resistors(text):
    subcircuit = parse_netlist(text, "copy", parasitics=True)["meksc_tree_pump"]
    return [(line.name, line.nets, line.value) for line in subcircuit.parasitics if line.kind == "r"]


# ------------------------------------------------------------------------------
# Classes on the generator
# ------------------------------------------------------------------------------

def test_bottom_plates_and_their_tops(nets):
    assert nets.tops == {"xa.B1": "xa.X1", "xa.B2": "xa.X2", "xb.B1": "xb.X1", "xb.B2": "xb.X2"}


def test_trim_plates_are_the_sixteen_bank_plates(nets):
    expected = {f"{branch}.{capacitor}.xbank.plate{bit}"
                for branch in ("xa", "xb") for capacitor in ("xc1", "xc2") for bit in range(4)}
    assert nets.trims == expected


def test_logic_holds_phases_enables_and_block_nets_but_no_supply(nets):
    for net in ("PH1", "PH1B", "PH2", "PH2B", "EN_0", "ENB_3", "CLK", "TRIM_2",
                "xphases.delay1_node0", "xshift0.HIGH"):
        assert net in nets.logic
    for net in ("VDD", "VSS", "VIN", "VOUT", "xa.X1", "xa.B1", "xa.W1", "xa.xc1.xbank.plate0"):
        assert net not in nets.logic


def test_classes_are_apart_where_the_plan_keeps_them(nets):
    assert not nets.bottoms & nets.trims
    assert not (nets.bottoms | nets.trims | set(nets.tops.values())) & nets.logic


# ------------------------------------------------------------------------------
# Removal on the hand case
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", CLASSES)
def test_removed_lines_and_farads_of_each_class(nets, kind):
    lines, femto = TAKEN[kind]
    removal = remove(CASE, kind, nets)
    assert names(removal) == sorted(lines)
    assert removal.removed_ff == pytest.approx(femto)
    assert removal.total == 11 and removal.total_ff == pytest.approx(TAKEN["all"][1])
    assert not removal.unknown


@pytest.mark.parametrize("kind", CLASSES)
def test_copy_keeps_every_resistance_and_the_other_lines(nets, kind):
    removal = remove(CASE, kind, nets)
    kept = sorted(set(TAKEN["all"][0]) - set(TAKEN[kind][0]))
    assert c_lines(removal.text) == kept
    assert resistors(removal.text) == resistors(CASE.read_text())
    assert "X1 xa_x1__a_1_0t0 xa_xc1_xbank_plate0__a_3_0t0" in removal.text


def test_continuation_goes_with_its_line(nets):
    text = remove(CASE, "bottom_top", nets).text
    assert "1.5e-15" not in text and "xb_b2__a_5_0t0" not in text


@pytest.mark.parametrize("line, kinds", [("C4", ("logic", "plates")), ("C5", ("logic", "trim", "plates"))])
def test_line_between_two_classes_goes_under_each(nets, line, kinds):
    for kind in kinds:
        assert line in names(remove(CASE, kind, nets))


def test_piece_of_no_generator_net_is_counted_and_kept(nets):
    removal = remove(CASES / "wiring_unknown.spice", "plates", nets)
    assert names(removal) == ["C1", "C2"]
    assert sorted(removal.unknown) == ["a_1200_340#"]
    assert removal.unknown_ff() == (2, pytest.approx(3.0))
    assert "a_1200_340#" in "\n".join(wiring.notes(removal))
    assert names(remove(CASES / "wiring_unknown.spice", "all", nets)) == ["C0", "C1", "C2"]


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_unknown_class_fails(nets, capsys):
    with pytest.raises(WiringError, match="unknown class 'bottoms'"):
        remove(CASE, "bottoms", nets)
    assert wiring.main([str(CASE), "bottoms", "--count"]) == 1
    assert "unknown class" in capsys.readouterr().err


def test_netlist_without_the_class_fails(nets, capsys):
    with pytest.raises(WiringError, match="no C line of class trim"):
        remove(CASES / "wiring_no_trim.spice", "trim", nets)
    assert wiring.main([str(CASES / "wiring_no_trim.spice"), "trim", "--count"]) == 1
    assert "no C line of class trim" in capsys.readouterr().err


def test_garbled_netlist_fails(nets, capsys):
    with pytest.raises(NetlistError, match="C1 is not a name, two nets and a value"):
        remove(CASES / "wiring_garbled.spice", "trim", nets)
    assert wiring.main([str(CASES / "wiring_garbled.spice"), "trim", "--count"]) == 1
    assert "wiring_garbled.spice:9" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "absent.spice"), "all", "--count"]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_netlist_without_capacitance_fails(nets, tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0\n"
                    "R0 xa_b1__a_2_0t0 xa_b1 1.5\n.ends meksc_tree_pump\n")
    with pytest.raises(WiringError, match="has no C line"):
        remove(bare, "none", nets)


def test_unknown_kit_fails(capsys):
    assert wiring.main([str(CASE), "plates", "--count", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_code_outside_the_bank_fails(capsys):
    assert wiring.main([str(CASE), "trim", "--code", "16", "--count"]) == 1
    assert "code 16 is outside 0 to 15" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_counts_from_the_command_line(capsys):
    assert wiring.main([str(CASE), "plates", "--count"]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[-1] == "wiring plates: c_lines=8 c_ff=6.50"


# ------------------------------------------------------------------------------
# Points on the stand-in converter
# ------------------------------------------------------------------------------

PUMP  = CASES / "wiring_pump.spice"
CELLS = CASES / "wiring_stand_in_cells.spice"


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    """Runs of the study on the stand-in converter through benches/converter.sp.
    The run's header includes a copy of the stand-in cells with some .param
    values replaced, or no cells at all."""
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)

    def run(kind="plates", reservoir="wiring_reservoir.spice", cells=True, **values):
        parts = stand_in_parts(tmp_path, **values)
        include = f".include {parts}\n.include {CELLS}\n" if cells else ""
        monkeypatch.setattr(wiring, "header", lambda corner: f"{include}.param vdd={corner.vin:g}\n")
        return wiring.main([str(PUMP), kind, "--reservoir", str(CASES / reservoir),
                            "--out", str(tmp_path / kind)])
    return run


def test_stand_in_classes_match_the_hand_case(nets):
    for kind in CLASSES:
        assert names(remove(PUMP, kind, nets)) == names(remove(CASE, kind, nets))


def test_point_prints_the_figures(stand_in, tmp_path, capsys):
    assert stand_in() == 0
    last = capsys.readouterr().out.splitlines()[-1]

    # 1.49 V at 20 uA over 0.6 V at 60 uA and 1.8 V at 2 uA
    assert last.startswith("wiring plates: c_lines=8 c_ff=6.50 iin_ua=60.000 idd_ua=2.000 eta_pct=75.25 "
                           "vout=1.4900 blocks=")

    # The block count follows the hand prediction of the preset, so it is
    # held to the block means that the run's log shows
    folder = tmp_path / "plates"
    log = (folder / "code4_20u" / "code4_20u.log").read_text().splitlines()
    means = [line for line in log if line.startswith("block_vout = ")]
    assert f" blocks={len(means)} " in last and len(means) >= 2

    copy = (folder / "netlist.spice").read_text()
    assert c_lines(copy) == ["C10", "C6", "C7"]
    assert ".subckt meksc_reservoir" in copy and ".end\n" not in copy
    assert (folder / ".spiceinit").is_file()

    deck = (folder / "code4_20u" / "code4_20u.sp").read_text()
    assert f".include {folder / 'netlist.spice'}" in deck
    assert "spreset_xa_x1 xdut.xa_x1" in deck and "spreset_xb_x2 xdut.xb_x2" in deck


def test_reservoir_without_wiring_is_named(stand_in, capsys):
    assert stand_in(reservoir="wiring_reservoir_schematic.spice") == 0
    captured = capsys.readouterr()
    assert "has no R or C line" in captured.out
    assert "eta_pct=75.25" in captured.out.splitlines()[-1]


def test_missing_reservoir_fails(stand_in, tmp_path, capsys):
    assert stand_in(reservoir="wiring_absent.spice") == 1
    assert "no reservoir netlist" in capsys.readouterr().err
    assert not (tmp_path / "plates").exists()


def test_unsettled_point_fails(stand_in, capsys):
    # VOUT rises 0.2 mV a microsecond for ever, over the floor of the rule
    assert stand_in(pump_ramp=200) == 1
    captured = capsys.readouterr()
    assert "VOUT not settled within 16 blocks" in captured.err
    assert "eta_pct" not in captured.out


def test_broken_run_fails(stand_in, capsys):
    # Without the stand-in cells ngspice knows no pump and no MiM
    assert stand_in(cells=False) == 1
    captured = capsys.readouterr()
    assert "ngspice" in captured.err and "stand_in_trim_source" in captured.err
    assert "eta_pct" not in captured.out

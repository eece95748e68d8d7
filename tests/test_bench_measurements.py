# ------------------------------------------------------------------------------
# tests.test_bench_measurements
# Bench control code against ideal stand-in cells.
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from figures import MODEL, TROUBLE, FigureError, RunError, figures, run_deck, stand_in_bench
from meksc.blocks.tree_pump import switch_gates
from meksc.build import write_supplies
from meksc.calibrate import CalibrationError
from meksc.kits import get_kit
from meksc import load as load_command
from meksc.load import load
from meksc.phases import PhasesError, measure

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"

VIN     = 0.6       # V, as the sign-off tool sets vdd
TIMEOUT = 120       # s per run

PARAM   = re.compile(r"^(\.param\s+)(\w+)(\s*=\s*)\S+\s*$", re.IGNORECASE)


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


def run(deck, cells, tmp_path):
    """Output of a bench deck with the SKY130 supplies and the stand-in cells
    after its title line, as the sign-off configuration includes them."""
    supplies = write_supplies(get_kit("sky130"), tmp_path)
    head = [f".param vdd={VIN}", f".include {supplies}", f".include {cells}"]
    return run_deck(head, ROOT / "benches" / deck, tmp_path, TIMEOUT)


def phases(cells, tmp_path):
    """Least gap of the phases bench on the stand-in cells, at the SKY130
    switch gates and logic supply."""
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd={VIN}\n")
    kit = get_kit("sky130")
    return measure(ROOT / "benches" / "phases.sp", header, cells, tmp_path / "phases", switch_gates(kit),
                   kit.logic_supply, timeout=TIMEOUT)


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_reader_takes_whole_lines():
    text = ("vout_last           =  1.799908e+00 from=  4.980000e-05 to=  5.000000e-05\n"
            " Reference value :  5.62985e-06\rvout_end = 1.79991\n")
    assert figures(text, ["vout_end"]) == {"vout_end": 1.79991}
    with pytest.raises(FigureError, match="no figure vout_last"):
        figures(text, ["vout_last"])


def test_reader_fails_on_missing_figure():
    with pytest.raises(FigureError, match="no figure rout_kohm"):
        figures("load: VOUT not settled at 1E-05 A within 8 blocks\n", ["rout_kohm"])


def test_reader_fails_on_repeated_figure():
    with pytest.raises(FigureError, match="twice"):
        figures("gap_ns = 1.2\ngap_ns = 1.5\n", ["gap_ns"])


def test_reader_fails_on_garbled_figure():
    with pytest.raises(FigureError, match="not a number"):
        figures("gap_ns = $&gap_ns\n", ["gap_ns"])


def test_stand_in_fails_on_unknown_param(tmp_path):
    with pytest.raises(KeyError, match="pump_volt"):
        stand_in("stand_in_linear_pump.spice", tmp_path, pump_volt=1.8)


# ------------------------------------------------------------------------------
# Load bench, linear pump
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ohm, vout_10u, vout_30u, rout_kohm", [
    ("10k", 1.70, 1.50, 10.0),
    ("5k",  1.75, 1.65, 5.0),
], ids=["10k", "5k"])
def test_load_reads_linear_resistance(tmp_path, ohm, vout_10u, vout_30u, rout_kohm):
    # 1.80 V at every code behind the resistance
    found = dict(load(stand_in_bench(tmp_path, pump_base=1.80, pump_step=0, pump_ohm=ohm)))
    assert found["vout_10u"] == pytest.approx(vout_10u, abs=0.5e-3)
    assert found["vout_30u"] == pytest.approx(vout_30u, abs=0.5e-3)
    assert found["rout_kohm"] == pytest.approx(rout_kohm, rel=0.01)


def test_load_runs_at_code_15(tmp_path):
    found = dict(load(stand_in_bench(tmp_path, pump_base=1.60, pump_step=0.01, pump_ohm="100")))
    assert found["vout_10u"] == pytest.approx(1.75 - 1e-3, abs=0.1e-3)


# ------------------------------------------------------------------------------
# Load bench, block limit
# ------------------------------------------------------------------------------

# With 100 Ohm VOUT follows the source within 10 ns. The first point's
# blocks of 1 us end at 0.05 us + n us. A ramp of 1 mV a microsecond that
# goes flat at the end of block 13 leaves 0.5 mV between blocks 13 and 14
# and nothing after, so the point is the sixteenth block, the last allowed,
# on two flat differences. Going flat one block later leaves one flat
# difference after 0.5 mV, which the rule does not take, and the point fails.

def ramp(tmp_path, stop):
    return stand_in_bench(tmp_path, pump_base=1.70, pump_step=0, pump_ohm="100", pump_ramp=1000,
                          pump_stop=stop)


def test_load_settles_in_sixteenth_block(tmp_path):
    bench = ramp(tmp_path, "13.05u")
    found = dict(load(bench))
    assert bench.points[0].blocks == 16
    assert found["vout_10u"] == pytest.approx(1.70 + 13.05e-3 - 1e-3, abs=0.05e-3)


def test_load_fails_in_seventeenth_block(tmp_path):
    with pytest.raises(CalibrationError, match="code 15 at 10 uA: VOUT not settled within 16 blocks"):
        load(ramp(tmp_path, "14.05u"))


# ------------------------------------------------------------------------------
# Load command
# ------------------------------------------------------------------------------

def command(bench, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", bench.folder), ("SIGNOFF_HEADER", bench.header),
                        ("SIGNOFF_NETLIST", bench.netlist), ("SIGNOFF_VDD", "0.6"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    status = load_command.main([str(ROOT / "benches" / "converter.sp")])
    return status, capsys.readouterr()


def test_load_command_prints_the_slope(tmp_path, monkeypatch, capsys):
    status, printed = command(stand_in_bench(tmp_path, pump_base=1.80, pump_step=0), monkeypatch, capsys)
    assert status == 0
    found = figures(printed.out, ["vout_10u", "vout_30u", "rout_kohm", "simulated_us"])
    assert found["rout_kohm"] == pytest.approx(10.0, rel=0.01)


def test_unsettled_load_command_leaves_the_row_without_its_figure(tmp_path, monkeypatch, capsys):
    status, printed = command(ramp(tmp_path, "14.05u"), monkeypatch, capsys)
    assert status == 0
    assert "load: code 15 at 10 uA: VOUT not settled within 16 blocks" in printed.out
    with pytest.raises(FigureError, match="no figure rout_kohm"):
        figures(printed.out, ["rout_kohm"])


def test_load_command_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert load_command.main([str(ROOT / "benches" / "converter.sp")]) == 1
    assert "is not set" in capsys.readouterr().err


def kit_environment(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "0.6"),
                        ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))


@pytest.mark.parametrize("arguments, kit, logic", [([], "sky130", 1.8), (["--kit", "sky130"], "sky130", 1.8),
                                                   (["--kit", "sg13g2"], "sg13g2", 1.2)])
def test_load_command_kit_reaches_the_bench(tmp_path, monkeypatch, capsys, arguments, kit, logic):
    kit_environment(monkeypatch, tmp_path)
    benches = []

    def measured(bench):
        benches.append(bench)
        return [("rout_kohm", 10.0)]

    monkeypatch.setattr(load_command, "load", measured)
    assert load_command.main([*arguments, str(ROOT / "benches" / "converter.sp")]) == 0
    assert [(bench.kit, bench.logic) for bench in benches] == [(kit, logic)]
    assert "rout_kohm = 10" in capsys.readouterr().out.splitlines()


def test_load_command_with_an_unknown_kit_fails(tmp_path, monkeypatch, capsys):
    kit_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(load_command, "load", lambda bench: pytest.fail("load ran"))
    assert load_command.main(["--kit", "nokit", str(ROOT / "benches" / "converter.sp")]) == 1
    assert "load: unknown kit 'nokit'" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Phases bench
# ------------------------------------------------------------------------------

# Edges are 1 ns linear, so a closing gate crosses its threshold 0.1 ns into
# its edge and an opening gate 0.9 ns in. Each gap below is the earliest
# closing crossing less the latest opening crossing, in ns of the cycle.

def gap(tmp_path, **edges):
    cells = stand_in("stand_in_phase_pump.spice", tmp_path, **edges)
    return phases(cells, tmp_path).ns


def test_gap_rising_edge_smaller_pmos_late(tmp_path):
    found = gap(tmp_path,
                ph2_off="202n",  ph2b_off="203n",  ph1_on="5n",     ph1b_on="6n",
                ph1_off="102n",  ph1b_off="104n",  ph2_on="107n",   ph2b_on="108n")

    # Rising 5.1 - 3.9, falling 107.1 - 104.9
    assert found == pytest.approx(1.2, abs=0.02)


def test_gap_falling_edge_smaller_nmos_late(tmp_path):
    found = gap(tmp_path,
                ph2_off="204n",  ph2b_off="202n",  ph1_on="8n",     ph1b_on="7n",
                ph1_off="103n",  ph1b_off="102n",  ph2_on="106.3n", ph2b_on="105.3n")

    # Rising 7.1 - 4.9, falling 105.4 - 103.9
    assert found == pytest.approx(1.5, abs=0.02)


def test_gap_negative_on_overlap(tmp_path):
    found = gap(tmp_path,
                ph2_off="204n",  ph2b_off="203n",  ph1_on="5n",     ph1b_on="3n",
                ph1_off="102n",  ph1b_off="104n",  ph2_on="107n",   ph2b_on="108n")

    # Rising 3.1 - 4.9, falling 107.1 - 104.9
    assert found == pytest.approx(-1.8, abs=0.02)


# ------------------------------------------------------------------------------
# Startup bench
# ------------------------------------------------------------------------------

def test_startup_reads_rc_charge(tmp_path):
    cells = stand_in("stand_in_linear_pump.spice", tmp_path, pump_ohm="50k")
    found = figures(run("startup.sp", cells, tmp_path), ["vout_end", "t90_us"])

    tau   = 50e3 * 100e-12
    rise  = 1e-6
    final = 3 * VIN

    # VIN ramps over 1 us, so past the ramp VOUT = final * (1 - k exp(-t / tau))
    k = tau / rise * (math.exp(rise / tau) - 1)
    vout_end = final * (1 - k * tau * (math.exp(-19.8e-6 / tau) - math.exp(-20e-6 / tau)) / 0.2e-6)
    t90_us = tau * math.log(final * k / (final - 0.9 * vout_end)) * 1e6

    assert t90_us == pytest.approx(11.17, abs=0.01)
    assert found["vout_end"] == pytest.approx(vout_end, abs=1e-3)
    assert found["t90_us"] == pytest.approx(t90_us, rel=0.02)


# The bench takes vlogic from the supplies that the configuration includes
def test_startup_without_the_supplies_fails(tmp_path):
    cells = stand_in("stand_in_linear_pump.spice", tmp_path)
    head = [f".param vdd={VIN}", f".include {cells}"]
    with pytest.raises(RunError, match=r"Undefined parameter \[vlogic\]"):
        run_deck(head, ROOT / "benches" / "startup.sp", tmp_path, TIMEOUT)


# ------------------------------------------------------------------------------
# Garbled stand-in
# ------------------------------------------------------------------------------

def test_garbled_stand_in_fails(tmp_path):
    cells = stand_in("stand_in_garbled_pump.spice", tmp_path)
    with pytest.raises(RunError, match="not a valid resistor"):
        run("startup.sp", cells, tmp_path)


# The phase stand-in with its resistor line cut short, as in the garbled pump
def test_garbled_stand_in_fails_the_phases_bench(tmp_path):
    cells = stand_in("stand_in_phase_pump.spice", tmp_path)
    text = cells.read_text()
    assert text.count("rseries  source  VOUT  10k\n") == 1
    cells.write_text(text.replace("rseries  source  VOUT  10k\n", "rseries  source  VOUT\n"))
    with pytest.raises(PhasesError, match="not a valid resistor"):
        phases(cells, tmp_path)


def test_stand_in_without_the_gates_fails_the_phases_bench(tmp_path):
    cells = stand_in("stand_in_garbled_pump.spice", tmp_path)
    with pytest.raises(PhasesError, match="meksc_tree_pump has no net ph1"):
        phases(cells, tmp_path)


def test_model_notices_pass_and_other_warnings_fail():
    notice = "Warning: Eta0 = -0.0142352 is negative."
    positive = "Warning: Pscbe2 = -3.32055e-09 is not positive."
    dropped = "Warning: unrecognized parameter (c) - ignored"
    assert TROUBLE.search(notice) and MODEL.match(notice)
    assert TROUBLE.search(positive) and MODEL.match(positive)
    assert TROUBLE.search(dropped) and not MODEL.match(dropped)

# ------------------------------------------------------------------------------
# tests.test_hand_figures
# Bench figures at tt against hand calculations.
# ------------------------------------------------------------------------------

import os
import subprocess

import pytest

from meksc.blocks.sizing import output_resistance, path_resistances, transfer_ohm_um
from meksc.calibrate import ConverterBench
from meksc.blocks.tree_pump import TreePumpParams
from meksc.kits import get_kit
from meksc.primitives.params import PhaseGeneratorParams, ReservoirParams

from figures import RunError, figures, run_deck
from kit_models import models, sg13g2_models

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG    = "signoff/tree_pump_sky130_ci.toml"
PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
NETLIST   = os.path.join(ROOT, "build", "sky130", "spice", "meksc_tree_pump.spice")
RESERVOIR = os.path.join(ROOT, "build", "sky130", "spice", "meksc_reservoir.spice")

CORNERS   = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 125)}

# Process and temperature of each SG13G2 crossing, as its configurations set them
SG13G2_CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 125), "ss_hot": ("ss", 125),
                  "ff_cold": ("ff", -40)}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def study(deck, corner, tmp_path, replace=None, include=()):
    """Run a plain deck at a corner, with the models after its title line."""
    process, temperature = CORNERS[corner]
    head = [*models(process), f".temp {temperature}"] + [f".include {path}" for path in include]

    source = tmp_path / "source"
    source.mkdir(exist_ok=True)
    text = open(os.path.join(ROOT, deck)).read()
    for old, new in (replace or {}).items():
        text = text.replace(old, new)
    (source / os.path.basename(deck)).write_text(text)

    return run_deck(head, source / os.path.basename(deck), tmp_path, 300)


# ------------------------------------------------------------------------------
# Benches at tt, run by signoff on the schematic
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench_logs(tmp_path_factory):
    out = tmp_path_factory.mktemp("signoff")
    result = subprocess.run(["signoff", "sim", CONFIG, "load", "phases", "--corner", "tt", "--schematic",
                             "--samples", "0", "--out", str(out), "-j", "2"],
                            cwd=ROOT, capture_output=True, text=True, timeout=1800)
    logs = {}
    for bench, name in (("load", "command.log"), ("phases", "command.log")):
        log = out / "spec" / bench / "tt" / name
        assert log.is_file(), f"signoff sim wrote no log for {bench}:\n{result.stdout[-2000:]}"
        logs[bench] = log.read_text()
    return logs


def test_output_resistance_against_hand(bench_logs):
    kit = get_kit("sky130")
    params = TreePumpParams().resolved(kit)
    capacitance = params.flying_farad(kit, params.capacitor.full_code)

    # Slow part, four capacitors each carrying half the output charge
    slow = 4 / (4 * capacitance * params.frequency)

    resistance = path_resistances(params.sizes, transfer_ohm_um(kit, "tt"))
    hand = output_resistance(resistance, capacitance, params.frequency)
    assert slow < hand < 1.2 * slow

    # In the crossings study at commit 081f278 the schematic read 6.86 kOhm
    # against 7.41 kOhm from the expression and 6.81 kOhm of slow part. The
    # transfer factor of the kit sizes for the slow crossing and reads high
    # at tt.
    measured = figures(bench_logs["load"], ["rout_kohm"])["rout_kohm"] * 1e3
    assert 0.85 < measured / hand < 1.15, f"measured {measured:.0f} ohm, hand {hand:.0f} ohm"
    assert measured > 0.95 * slow, f"measured {measured:.0f} ohm, slow part {slow:.0f} ohm"


def test_gap_against_stage_delay(bench_logs, tmp_path):
    phases = PhaseGeneratorParams()
    output = study("benches/hand/delay_stage.sp", "tt", tmp_path, include=[NETLIST])
    chain = phases.delay_stages / 2 * figures(output, ["pair_ns"])["pair_ns"]

    measured = figures(bench_logs["phases"], ["gap_ns"])["gap_ns"]
    assert 0.6 < measured / chain < 1.5, f"gap {measured} ns, chain {chain} ns"


# ------------------------------------------------------------------------------
# Efficiency against the loss budget
# ------------------------------------------------------------------------------

# Plan section 3.4 at tt, 20 uA and 1.50 V, in W
BUDGET = {"bottom_plate": 2.0e-6, "gate_drive": 1.5e-6, "phase_generator": 2.5e-6, "trim": 0.8e-6}


def test_efficiency_against_loss_budget(tmp_path):
    process, temperature = CORNERS["tt"]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(models(process)) + f"\n.temp {temperature}\n.param vdd=0.6\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f".include {NETLIST}\n.include {RESERVOIR}\n")
    bench = ConverterBench(body=os.path.join(ROOT, "benches", "converter.sp"), header=header, netlist=cells,
                           folder=tmp_path / "run", vin=0.6)

    load = 20e-6
    point = bench.settle(1, load)
    measured = bench.efficiency(point)

    # Ideal input at the ratio of three, then the losses on each supply
    ideal     = 3 * load * bench.vin
    vin_loss  = bench.vin * (point.iin - 3 * load)
    vdd_loss  = bench.logic * point.idd
    hand = 100 * point.vout * load / (ideal + vin_loss + vdd_loss)
    assert measured == pytest.approx(hand, abs=0.2)

    # Charge drawn from VIN is three times the output charge
    assert 0.995 < point.iin / (3 * load) < 1.03, f"IIN {point.iin * 1e6:.3f} uA"

    # VDD carries the gate drive and the phase generator. The schematic has no
    # bottom-plate parasitic, so the VIN side stays under its budget.
    logic = BUDGET["gate_drive"] + BUDGET["phase_generator"]
    assert 0.7 < vdd_loss / logic < 1.6, f"VDD side {vdd_loss * 1e6:.2f} uW, budget {logic * 1e6:.1f} uW"
    assert 0 <= vin_loss < BUDGET["bottom_plate"] + BUDGET["trim"]

    budget = 100 * point.vout * load / (ideal + sum(BUDGET.values()))
    assert 0.9 < measured / budget < 1.15, f"measured {measured:.1f} %, budget {budget:.1f} %"


# ------------------------------------------------------------------------------
# Reservoir against its oxide and MiM plates
# ------------------------------------------------------------------------------

def test_reservoir_against_hand(tmp_path):
    kit, params = get_kit("sky130"), ReservoirParams()
    gates = params.mos_units * params.mos_width * params.mos_length * kit.gate_farad_per_um2
    plates = params.mim_units * kit.mim_farad(params.unit, params.unit)
    hand = gates + plates

    output = study("benches/hand/reservoir_capacitance.sp", "tt", tmp_path, include=[RESERVOIR])
    measured = figures(output, ["c_pf"])["c_pf"] * 1e-12

    # Inversion and poly depletion keep the gate a few percent under Cox
    assert 0.85 < measured / hand < 1.05, f"measured {measured:.3e} F, hand {hand:.3e} F"
    assert measured > 95e-12


# ------------------------------------------------------------------------------
# Kit switch table against its study deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", list(CORNERS))
def test_switch_table_matches_study(corner, tmp_path):
    table = get_kit("sky130").switch_ohm_um[corner]
    output = study("benches/hand/switch_resistance.sp", corner, tmp_path)
    measured = figures(output, list(table))
    for role, value in table.items():
        assert measured[role] == pytest.approx(value, rel=0.01), role


# ------------------------------------------------------------------------------
# SG13G2 switch table against its study deck
# ------------------------------------------------------------------------------

def sg13g2_study(deck, corner, tmp_path, init=True):
    """Run a plain deck on the SG13G2 MOS models of a crossing, with the
    compiled PSP models loaded from the run folder's .spiceinit."""
    process, temperature = SG13G2_CORNERS[corner]
    lines, compiled = sg13g2_models(process)
    if init:
        (tmp_path / ".spiceinit").write_text("\n".join(compiled) + "\n")
    return run_deck([*lines, f".temp {temperature}"], os.path.join(ROOT, deck), tmp_path, 300)


@pytest.mark.parametrize("corner", list(SG13G2_CORNERS))
def test_sg13g2_switch_table_matches_study(corner, tmp_path):
    table = get_kit("sg13g2").switch_ohm_um[corner]
    assert sorted(table) == ["down", "s0", "s1", "s2", "up"]
    output = sg13g2_study("benches/hand/switch_resistance_sg13g2.sp", corner, tmp_path)
    measured = figures(output, list(table))
    for role, value in table.items():
        assert measured[role] == pytest.approx(value, rel=0.01), role


# The sign-off corners of SG13G2 take the transistors of their crossing
@pytest.mark.parametrize("corner, crossing", [("ss_cold_bcs", "ss_cold"), ("ss_hot_bcs", "ss_hot"),
                                              ("ff_cold_wcs", "ff_cold"), ("ff_hot_wcs", "ff_hot")])
def test_sg13g2_switch_table_of_each_signoff_corner(corner, crossing):
    table = get_kit("sg13g2").switch_ohm_um
    assert table[corner] == table[crossing]


def test_sg13g2_study_without_compiled_models_fails(tmp_path):
    with pytest.raises(RunError):
        sg13g2_study("benches/hand/switch_resistance_sg13g2.sp", "tt", tmp_path, init=False)


def test_sg13g2_models_of_an_unknown_process_fail():
    with pytest.raises(ValueError, match="no section mos_nokit"):
        sg13g2_models("nokit")


# ------------------------------------------------------------------------------
# Broken deck
# ------------------------------------------------------------------------------

def test_study_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(RunError):
        study("tests/cases/garbled_netlist.spice", "tt", tmp_path)


# ------------------------------------------------------------------------------
# MiM unit against the kit's hand figure
# ------------------------------------------------------------------------------

def test_mim_unit_against_hand(tmp_path, monkeypatch):
    from meksc.primitives.params import MimArrayParams
    from meksc.spice import run

    # The deck holds the unit side and count of the array
    params = MimArrayParams()
    assert (params.unit, params.units) == (18.1, 36)

    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)
    deck = tmp_path / "mim_unit.sp"
    deck.write_text(open(os.path.join(ROOT, "benches", "hand", "mim_unit.sp")).read())
    measured = figures(run(deck, 120), ["unit_pf", "array_pf"])

    hand = get_kit("sky130").mim_farad(params.unit, params.unit) * 1e12
    assert measured["unit_pf"] == pytest.approx(hand, rel=0.03), f"measured {measured['unit_pf']} pF, hand {hand:.4f} pF"
    assert measured["array_pf"] == pytest.approx(params.units * measured["unit_pf"], rel=1e-4)


# ------------------------------------------------------------------------------
# Off current behind the logic PMOS length
# ------------------------------------------------------------------------------

def test_off_current_against_the_logic_pmos_length(tmp_path):
    names = ["nfet_l0p15_na", "nfet_l0p25_na", "pfet_l0p15_na", "pfet_l0p18_na", "pfet_l0p25_na"]
    found = figures(study("benches/hand/off_current.sp", "ff_hot", tmp_path), names)

    # 160 nA/um at 0.15 um and 0.03 nA/um at 0.25 um, doc/power.rst, Section 2
    assert found["pfet_l0p15_na"] == pytest.approx(160, rel=0.1)
    assert found["pfet_l0p18_na"] == pytest.approx(6.8, rel=0.1)
    assert 0 < found["pfet_l0p25_na"] < 0.1
    assert 0 < found["nfet_l0p15_na"] < 1 and 0 < found["nfet_l0p25_na"] < 1

    # One off PMOS of the final driver's 6 um at each length
    wide = 6 * found["pfet_l0p15_na"] * 1e-3
    assert wide > 0.5 > 6 * found["pfet_l0p25_na"] * 1e-3

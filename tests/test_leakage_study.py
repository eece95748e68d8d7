# ------------------------------------------------------------------------------
# tests.test_leakage_study
# Static VDD current study and the leakage line at ff_hot.
# ------------------------------------------------------------------------------

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from meksc.checks.netlist import Device, NetlistError, flatten, read_netlist
from meksc.kits import get_kit
from meksc.studies.corners import corner, header, write_init
from meksc.studies.leakage import (AVERAGED, PERIOD, SETTLE, LeakageError, Probe, State, block_of, column,
                                   deck, kind_of, probes, state, study, table, worst)

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "sky130", "spice", "meksc_tree_pump.spice")
CONFIG  = os.path.join(ROOT, "signoff", "tree_pump_sky130_ci.toml")
LINE    = 0.5e-6        # A, IDD with the clock stopped at ff_hot (plan 3.4)

PROBES = [Probe("probe0", "xphases.xbuffer0.xmp0", "pmos", "phase generator", "clock buffer", "CLK"),
          Probe("probe1", "xshift0.xmp_set", "pmos", "level shifters", "level shifter", "xshift0.HIGH")]


def printed(total, first, second, gates=(1.8, 0.0)):
    lines = [f"supply_current = {total}", f"probe0 = {first}", f"probe1 = {second}",
             f"probe0_gate = {gates[0]}", f"probe1_gate = {gates[1]}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path, expected", [
    ("xphases.xbuffer0.xmp0",        ("phase generator", "clock buffer")),
    ("xphases.xdelay2_stage1.xmlimit", ("phase generator", "delay chain")),
    ("xphases.xphase1_true2.xmn0",   ("phase generator", "phase drivers")),
    ("xphases.xnand1.xmload0",       ("phase generator", "NAND latch")),
    ("xshift3.xout.xmp0",            ("level shifters", "level shifter")),
    ("xa.xs1",                       ("branch a", "power switches")),
    ("xb.xwell2_high",               ("branch b", "bulk switches")),
    ("xa.xdriver2.xmup",             ("branch a", "plate drivers")),
    ("xb.xc1.xbank.xenable_p3",      ("branch b", "trim switches")),
])
def test_devices_fall_in_their_blocks(path, expected):
    assert block_of(path) == expected


@pytest.mark.parametrize("path", ["xclamp.xmp0", "xphases.xmystery.xmp0", "xa.xq0"])
def test_device_of_no_known_block_fails(path):
    with pytest.raises(LeakageError, match="no"):
        block_of(path)


# ------------------------------------------------------------------------------
# Models of each kit
# ------------------------------------------------------------------------------

def _device(path, kit, kind, voltage="low", nets=("OUT", "IN", "VDD", "VDD")):
    return Device(path, get_kit(kit).model(kind, voltage), nets, {})


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("voltage", ["low", "high"])
def test_mos_kind_from_the_kits_models(kit, voltage):
    assert kind_of(_device("xa.xs1", kit, "nmos", voltage), kit) == "nmos"
    assert kind_of(_device("xa.xs1", kit, "pmos", voltage), kit) == "pmos"


def test_model_of_the_other_kit_is_no_mos():
    with pytest.raises(LeakageError, match="is not a MOS device"):
        kind_of(_device("xa.xs1", "sg13g2", "nmos"), "sky130")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_probes_pass_over_the_kits_mim(kit):
    devices = [_device("xa.xc1.xunit0", kit, "mim", nets=("VDD", "xa.P0")),
               _device("xa.xs1", kit, "pmos")]
    assert [probe.device for probe in probes(devices, kit=kit)] == ["xa.xs1"]


def test_mim_of_the_other_kit_is_probed_and_fails():
    devices = [_device("xa.xc1.xunit0", "sg13g2", "mim", nets=("VDD", "xa.P0"))]
    with pytest.raises(LeakageError, match="is not a MOS device"):
        probes(devices, kit="sky130")


def test_unknown_kit_fails():
    with pytest.raises(LeakageError, match="unknown kit 'nokit'"):
        probes([_device("xa.xs1", "sky130", "pmos")], kit="nokit")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_probes_that_add_up_pass():
    found = state(printed(3.0e-6, 2.0e-6, 1.0e-6), PROBES, 0, 15)
    assert found.total == pytest.approx(3.0e-6)
    rows = table(PROBES, found)
    assert rows[("phase generator", "clock buffer")]["PMOS off"] == pytest.approx(2.0e-6)
    assert rows[("level shifters", "level shifter")]["PMOS on"] == pytest.approx(1.0e-6)


def test_probes_just_inside_the_agreement_pass():
    state(printed(3.0e-6, 2.0e-6, 0.971e-6), PROBES, 0, 15)


def test_probes_just_past_the_agreement_fail():
    with pytest.raises(LeakageError, match="add up"):
        state(printed(3.0e-6, 2.0e-6, 0.969e-6), PROBES, 0, 15)


def test_missing_probe_fails():
    output = printed(3.0e-6, 2.0e-6, 1.0e-6).replace("probe1 = 1e-06\n", "")
    with pytest.raises(LeakageError, match="no figure probe1"):
        state(output, PROBES, 0, 15)


def test_garbled_probe_fails():
    with pytest.raises(LeakageError, match="not a number"):
        state(printed(3.0e-6, "2.0e-6x", 1.0e-6), PROBES, 0, 15)


def test_gate_level_sets_the_column():
    found = state(printed(3.0e-6, 2.0e-6, 1.0e-6, gates=(0.2, 1.7)), PROBES, 1, 0)
    assert [column(probe, found) for probe in PROBES] == ["PMOS on", "PMOS off"]


def test_running_state_needs_no_gate_level():
    output = "supply_current = 3e-06\nprobe0 = 2e-06\nprobe1 = 1e-06\n"
    found = state(output, PROBES, None, 3)
    assert [column(probe, found) for probe in PROBES] == ["PMOS", "PMOS"]
    with pytest.raises(LeakageError, match="no figure probe1"):
        state(output.replace("probe1 = 1e-06\n", ""), PROBES, None, 3)


def test_deck_keeps_each_parameter_whole():
    devices = flatten(read_netlist(NETLIST), "meksc_tree_pump")
    text = deck(devices, probes(devices), "* no models", None, 3)
    assert "ad='int((nf+1)/2) * w/nf * 0.29'" in text
    assert "pulse(0 1.8 0 1n 1n 9.9e-08 2e-07)" in text and "\ntran " in text


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_state_is_the_greatest_in_either_order(order):
    states = [State(0, 0, 1.0e-6, {}, {}), State(1, 15, 2.5e-6, {}, {})]
    chosen = worst([states[index] for index in order])
    assert (chosen.clock, chosen.code) == (1, 15)


def test_no_state_fails():
    with pytest.raises(LeakageError, match="no operating point"):
        worst([])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        study(tmp_path / "none.spice", CONFIG, "ff_hot", tmp_path)


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

def hierarchical_supply(folder, corner_name, running):
    """-i(vlogic) of the converter's own hierarchical netlist at code 3, with
    the clock low or running, in the conditions of the study's flat deck."""
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    if running:
        clock = f"pulse(0 1.8 0 1n 1n {PERIOD / 2 - 1e-9:.4g} {PERIOD:.4g})"
        start, stop = SETTLE * PERIOD, (SETTLE + AVERAGED) * PERIOD
        analysis = [f"tran 0.2n {stop:.4g}", f"meas tran drawn avg i(vlogic) from={start:.4g} to={stop:.4g}",
                    "let supply = -drawn"]
    else:
        clock, analysis = "0", ["op", "let supply = -i(vlogic)"]
    deck = folder / "hierarchy.sp"
    deck.write_text("\n".join([
        "* supply current of the hierarchical netlist",
        header(corner(CONFIG, corner_name)),
        f".include {NETLIST}",
        "vin vin 0 {vdd}", "vlogic vlogic 0 1.8", "vout vout 0 1.5", f"vclk clk 0 {clock}",
        "vtrim3 trim3 0 0", "vtrim2 trim2 0 0", "vtrim1 trim1 0 1.8", "vtrim0 trim0 0 1.8",
        "xdut vin vout vlogic 0 clk trim3 trim2 trim1 trim0 meksc_tree_pump",
        ".control", *analysis, 'echo "supply = $&supply"', ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    lines = [line for line in result.stdout.splitlines() if line.startswith("supply = ")]
    assert result.returncode == 0 and len(lines) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    return float(lines[0].split("=")[1])


def test_converter_meets_the_leakage_line_and_agrees_with_its_hierarchy(tmp_path):
    found, states = study(NETLIST, CONFIG, "ff_hot", tmp_path, codes=(3,), clocks=(0,))
    assert worst(states).total <= LINE

    # The flat deck must draw what the generator's own netlist draws. At a few
    # nA the two solutions part by about 0.3 nA, at 3.2 uA by 0.2 percent.
    expected = hierarchical_supply(tmp_path / "hierarchy", "ff_hot", running=False)
    assert states[0].total == pytest.approx(expected, rel=0.01, abs=0.5e-9)


def test_running_supply_agrees_with_its_hierarchy(tmp_path):
    # A device parameter written without its quotes once kept the static
    # current and lifted the running one by 10 percent
    with ThreadPoolExecutor(max_workers=2) as pool:
        flat = pool.submit(study, NETLIST, CONFIG, "tt", tmp_path / "flat", codes=(3,), clocks=(None,))
        expected = pool.submit(hierarchical_supply, tmp_path / "hierarchy", "tt", True)
        found, states = flat.result()
        assert states[0].total == pytest.approx(expected.result(), rel=0.01)
    rows = table(found, states[0])
    assert rows[("phase generator", "phase drivers")]["PMOS"] > 0.5 * states[0].total

# ------------------------------------------------------------------------------
# tests.test_leakage_study
# Static supply current study and the leakage line at ff_hot.
# ------------------------------------------------------------------------------

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from meksc.build import write_supplies
from meksc.checks.netlist import Device, NetlistError, flatten, read_netlist
from meksc.kits import get_kit
from meksc.studies import leakage
from meksc.studies.corners import corner, header, write_init
from meksc.studies.leakage import (AVERAGED, PERIOD, SETTLE, VHI, LeakageError, Probe, State, block_of, column,
                                   deck, kind_of, misses, probes, report, state, study, supplies, table, worst)

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "sky130", "spice", "meksc_tree_pump.spice")
CONFIG  = os.path.join(ROOT, "signoff", "tree_pump_sky130_ci.toml")
SG13G2_NETLIST = os.path.join(ROOT, "build", "sg13g2", "spice", "meksc_tree_pump.spice")
SG13G2_CONFIG  = os.path.join(ROOT, "signoff", "tree_pump_sg13g2_ci.toml")
LINE    = 0.5e-6        # A, each supply with the clock stopped at ff_hot (plan 3.4)

PROBES = [Probe("probe0", "xphases.xbuffer0.xmp0", "pmos", "phase generator", "clock buffer", "CLK"),
          Probe("probe1", "xshift0.xmp_set", "pmos", "level shifters", "level shifter", "xshift0.HIGH")]

# One probe of each kind on the SG13G2 rails, the drive rail's own on VHI too
SG13G2_PROBES = [Probe("probe0", "xphases.xbuffer0.xmp0", "pmos", "phase generator", "clock buffer", "CLK"),
                 Probe("probe1", "xrail.xclock0.xmp0", "pmos", "drive rail", "clock inverters", "CLK"),
                 Probe("probe2", "xa.xshift1.xmp_set", "pmos", "branch a", "level shifter", "xa.xshift1.HIGH",
                       "VHI"),
                 Probe("probe3", "xshift0.xout.xmn0", "nmos", "level shifters", "level shifter", "xshift0.HIGHB",
                       "VHI"),
                 Probe("probe4", "xrail.xdeliver_left", "pmos", "drive rail", "delivery switches", "xrail.RIGHT",
                       "VHI")]


def printed(total, first, second, gates=(1.8, 0.0)):
    lines = [f"vdd_current = {total}", f"probe0 = {first}", f"probe1 = {second}",
             f"probe0_gate = {gates[0]}", f"probe1_gate = {gates[1]}"]
    return "\n".join(lines) + "\n"


def printed_sg13g2(vdd=(2.0e-7, 1.0e-7), vhi=(3.0e-7, 1.0e-7), rail=4.0e-9, source=None, gates=None):
    """Output of one held state: VDD draws its two probes, the VHI source
    feeds its two loads, and the stopped rail's own probe sits apart."""
    values = {"vdd_current": sum(vdd), "vhi_current": sum(vhi) if source is None else source,
              "probe0": vdd[0], "probe1": vdd[1], "probe2": vhi[0], "probe3": vhi[1], "probe4": rail}
    for index, level in enumerate(gates or (1.2, 1.2, 2.25, 0.0, 1.2)):
        values[f"probe{index}_gate"] = level
    return "".join(f"{name} = {value}\n" for name, value in values.items())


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


@pytest.mark.parametrize("path, expected", [
    ("xrail.xclock0.xmp0",           ("drive rail", "clock inverters")),
    ("xrail.xrefill_left",           ("drive rail", "refill switches")),
    ("xrail.xstart_right",           ("drive rail", "start switches")),
    ("xrail.xdeliver_left",          ("drive rail", "delivery switches")),
    ("xrail.xhold1",                 ("drive rail", "hold capacitors")),
    ("xa.xshift1.xinput.xmp0",       ("branch a", "level shifter")),
    ("xb.xshift2.xmp_reset",         ("branch b", "level shifter")),
    ("xb.xdrive_s2.xmp0",            ("branch b", "gate drivers")),
    ("xa.xdriver1.xmdown",           ("branch a", "plate drivers")),
    ("xa.xs0",                       ("branch a", "power switches")),
    ("xshift2.xmp_set",              ("level shifters", "level shifter")),
])
def test_sg13g2_devices_fall_in_their_blocks(path, expected):
    assert block_of(path) == expected


@pytest.mark.parametrize("path", ["xclamp.xmp0", "xphases.xmystery.xmp0", "xa.xq0", "xrail.xmystery"])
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
    assert [probe.device for probe in probes(devices, kit=kit, rails=("VDD",))] == ["xa.xs1"]


def test_mim_of_the_other_kit_is_probed_and_fails():
    devices = [_device("xa.xc1.xunit0", "sg13g2", "mim", nets=("VDD", "xa.P0"))]
    with pytest.raises(LeakageError, match="is not a MOS device"):
        probes(devices, kit="sky130")


def test_unknown_kit_fails():
    with pytest.raises(LeakageError, match="unknown kit 'nokit'"):
        probes([_device("xa.xs1", "sky130", "pmos")], kit="nokit")
    with pytest.raises(LeakageError, match="unknown kit 'nokit'"):
        supplies("nokit")


def test_command_of_unknown_kit_fails(tmp_path, capsys):
    status = leakage.main([SG13G2_NETLIST, "--kit", "nokit", "--config", SG13G2_CONFIG, "--out", str(tmp_path)])
    assert status == 1 and "unknown kit 'nokit'" in capsys.readouterr().err


def test_each_kit_reports_its_own_rails():
    assert supplies("sky130") == ("VDD",)
    assert supplies("sg13g2") == ("VDD", "VHI")


def test_sg13g2_device_on_both_rails_gets_a_probe_on_each():
    devices = [_device("xa.xshift1.xmp_set", "sg13g2", "pmos", "high", nets=("VHI", "IN", "VDD", "VHI")),
               _device("xphases.xbuffer0.xmp0", "sg13g2", "pmos")]
    found = probes(devices, kit="sg13g2")
    assert [(probe.device, probe.supply) for probe in found] == [
        ("xa.xshift1.xmp_set", "VDD"), ("xphases.xbuffer0.xmp0", "VDD"), ("xa.xshift1.xmp_set", "VHI")]
    assert len({probe.name for probe in found}) == 3


def test_sg13g2_netlist_without_vhi_loads_fails():
    with pytest.raises(LeakageError, match="no MOS device on VHI"):
        probes([_device("xphases.xbuffer0.xmp0", "sg13g2", "pmos")], kit="sg13g2")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_probes_that_add_up_pass():
    found = state(printed(3.0e-6, 2.0e-6, 1.0e-6), PROBES, 0, 15)
    assert found.totals == {"VDD": pytest.approx(3.0e-6)}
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
    output = "vdd_current = 3e-06\nprobe0 = 2e-06\nprobe1 = 1e-06\n"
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
    states = [State(0, 0, {"VDD": 1.0e-6}, {}, {}), State(1, 15, {"VDD": 2.5e-6}, {}, {})]
    chosen = worst([states[index] for index in order])
    assert (chosen.clock, chosen.code) == (1, 15)


def test_no_state_fails():
    with pytest.raises(LeakageError, match="no operating point"):
        worst([])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        study(tmp_path / "none.spice", CONFIG, "ff_hot", tmp_path)


# ------------------------------------------------------------------------------
# SG13G2 figures
# ------------------------------------------------------------------------------

def test_sg13g2_vhi_figure_is_its_loads():
    found = state(printed_sg13g2(), SG13G2_PROBES, 0, 15, kit="sg13g2")
    assert found.totals == {"VDD": pytest.approx(3.0e-7), "VHI": pytest.approx(4.0e-7)}
    assert found.levels == {"VDD": 1.2, "VHI": VHI}
    rows = table(SG13G2_PROBES, found, "VHI")
    assert rows[("drive rail", "delivery switches")]["PMOS off"] == pytest.approx(4.0e-9)


def test_sg13g2_vhi_loads_that_miss_their_source_fail():
    with pytest.raises(LeakageError, match="probes on VHI add up"):
        state(printed_sg13g2(source=4.1e-7), SG13G2_PROBES, 0, 15, kit="sg13g2")


def test_sg13g2_missing_vhi_figure_fails():
    output = printed_sg13g2().replace("vhi_current = 4e-07\n", "")
    with pytest.raises(LeakageError, match="no figure vhi_current"):
        state(output, SG13G2_PROBES, 0, 15, kit="sg13g2")


def test_sg13g2_state_of_unknown_kit_fails():
    with pytest.raises(LeakageError, match="unknown kit 'nokit'"):
        state(printed_sg13g2(), SG13G2_PROBES, 0, 15, kit="nokit")


def test_sg13g2_gate_level_is_that_of_its_rail():
    found = state(printed_sg13g2(gates=(1.0, 0.2, 1.0, 2.25, 1.2)), SG13G2_PROBES, 1, 0, kit="sg13g2")
    assert [column(probe, found) for probe in SG13G2_PROBES] == ["PMOS off", "PMOS on", "PMOS on", "NMOS",
                                                                "PMOS off"]


def test_sg13g2_vhi_load_just_under_the_line_passes():
    found = state(printed_sg13g2(vhi=(0.399e-6, 0.1e-6)), SG13G2_PROBES, 0, 0, kit="sg13g2")
    assert misses([found]) == []
    assert "ihi_static_ua 0.4990 uA, within the 0.5 uA line" in report(SG13G2_PROBES, [found])


def test_sg13g2_vhi_load_just_past_the_line_fails():
    found = state(printed_sg13g2(vhi=(0.401e-6, 0.1e-6)), SG13G2_PROBES, 0, 0, kit="sg13g2")
    assert [line.split(" = ")[0] for line in misses([found])] == ["ihi_static_ua"]
    assert "ihi_static_ua 0.5010 uA, over the 0.5 uA line" in report(SG13G2_PROBES, [found])


def test_sg13g2_vdd_just_past_the_line_fails():
    found = state(printed_sg13g2(vdd=(0.401e-6, 0.1e-6)), SG13G2_PROBES, 0, 0, kit="sg13g2")
    assert [line.split(" = ")[0] for line in misses([found])] == ["idd_static_ua"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sg13g2_worst_of_two_states_in_either_order(order):
    # Each rail has its own worst state, and only the VHI loads miss the line
    first = state(printed_sg13g2(vdd=(0.2e-6, 0.1e-6), vhi=(0.35e-6, 0.1e-6)), SG13G2_PROBES, 0, 0, kit="sg13g2")
    second = state(printed_sg13g2(vdd=(0.1e-6, 0.1e-6), vhi=(0.45e-6, 0.1e-6)), SG13G2_PROBES, 1, 15,
                   kit="sg13g2")
    states = [(first, second)[index] for index in order]
    assert worst(states, "VDD") is first and worst(states, "VHI") is second
    assert misses(states) == ["ihi_static_ua = 0.5500 uA at clock 1, code 15 is over the 0.5 uA line"]
    lines = report(SG13G2_PROBES, states)
    assert "VDD, worst state clock 0, code 0" in lines and "VHI, worst state clock 1, code 15" in lines
    assert "idd_static_ua = 0.3" in lines and "ihi_static_ua = 0.55" in lines


def test_sg13g2_running_loads_draw_what_the_rail_delivers():
    output = ("vdd_current = 5e-06\nvhi_level = 2.26\nprobe0 = 3e-06\nprobe1 = 2e-06\n"
              "probe2 = 1.5e-06\nprobe3 = 0.5e-06\nprobe4 = {rail}\n")
    found = state(output.format(rail=-2.0e-6), SG13G2_PROBES, None, 3, kit="sg13g2")
    assert found.totals == {"VDD": pytest.approx(5.0e-6), "VHI": pytest.approx(2.0e-6)}
    assert found.levels["VHI"] == pytest.approx(2.26)
    with pytest.raises(LeakageError, match="the drive rail delivers"):
        state(output.format(rail=-1.9e-6), SG13G2_PROBES, None, 3, kit="sg13g2")
    with pytest.raises(LeakageError, match="no figure vhi_level"):
        state(output.format(rail=-2.0e-6).replace("vhi_level = 2.26\n", ""), SG13G2_PROBES, None, 3,
              kit="sg13g2")


def test_sg13g2_deck_holds_the_loads_and_sets_the_rail_apart():
    devices = flatten(read_netlist(SG13G2_NETLIST), "meksc_tree_pump")
    found = probes(devices, kit="sg13g2")
    held = deck(devices, found, "* no models", 0, 15, kit="sg13g2")
    assert "vvdd   vdd   0  1.2\n" in held and "vvhi   vhi   0  2.25\n" in held
    assert "vtrim3 trim_3 0 1.2\n" in held and "1.8" not in held
    rail = [probe for probe in found if probe.block == "drive rail" and probe.supply == "VHI"]
    loads = [probe for probe in found if probe.block != "drive rail" and probe.supply == "VHI"]
    assert rail and loads
    assert all(f"v{probe.name} vhi_rail {probe.name}_vhi 0\n" in held for probe in rail)
    assert all(f"v{probe.name} vhi {probe.name}_vhi 0\n" in held for probe in loads)

    running = deck(devices, found, "* no models", None, 3, kit="sg13g2")
    assert "pulse(0 1.2 0 1n 1n 9.9e-08 2e-07)" in running and ".ic v(vhi)=2.25\n" in running
    assert "vvhi" not in running and "vhi_rail" not in running


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

def hierarchical_supply(folder, corner_name, running, kit="sky130"):
    """-i(vlogic) of the converter's own hierarchical netlist at code 3, with
    the clock low or running, in the conditions of the study's flat deck."""
    folder.mkdir(parents=True, exist_ok=True)
    adapter = get_kit(kit)
    logic = adapter.logic_supply
    write_init(folder, kit)
    if running:
        clock = f"pulse(0 {logic:g} 0 1n 1n {PERIOD / 2 - 1e-9:.4g} {PERIOD:.4g})"
        start, stop = SETTLE * PERIOD, (SETTLE + AVERAGED) * PERIOD
        analysis = [f"tran 0.2n {stop:.4g}", f"meas tran drawn avg i(vlogic) from={start:.4g} to={stop:.4g}",
                    "let supply = -drawn"]
    else:
        clock, analysis = "0", ["op", "let supply = -i(vlogic)"]
    netlist, config = (SG13G2_NETLIST, SG13G2_CONFIG) if kit == "sg13g2" else (NETLIST, CONFIG)
    rail = [f".ic v(xdut.vhi)={VHI}"] if adapter.drive_rail == "VHI" else []
    deck = folder / "hierarchy.sp"
    deck.write_text("\n".join([
        "* supply current of the hierarchical netlist",
        header(corner(config, corner_name), kit=kit),
        f".include {write_supplies(adapter, folder).resolve()}",
        f".include {netlist}",
        "vin vin 0 {vdd}", f"vlogic vlogic 0 {logic:g}", "vout vout 0 1.5", f"vclk clk 0 {clock}",
        "vtrim3 trim3 0 0", "vtrim2 trim2 0 0", f"vtrim1 trim1 0 {logic:g}", f"vtrim0 trim0 0 {logic:g}",
        "xdut vin vout vlogic 0 clk trim3 trim2 trim1 trim0 meksc_tree_pump", *rail,
        ".control", *analysis, 'echo "supply = $&supply"', ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    lines = [line for line in result.stdout.splitlines() if line.startswith("supply = ")]
    assert result.returncode == 0 and len(lines) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    return float(lines[0].split("=")[1])


def test_converter_meets_the_leakage_line_and_agrees_with_its_hierarchy(tmp_path):
    found, states = study(NETLIST, CONFIG, "ff_hot", tmp_path, codes=(3,), clocks=(0,))
    assert worst(states).totals["VDD"] <= LINE

    # The flat deck must draw what the generator's own netlist draws. At a few
    # nA the two solutions part by about 0.3 nA, at 3.2 uA by 0.2 percent.
    expected = hierarchical_supply(tmp_path / "hierarchy", "ff_hot", running=False)
    assert states[0].totals["VDD"] == pytest.approx(expected, rel=0.01, abs=0.5e-9)


def test_running_supply_agrees_with_its_hierarchy(tmp_path):
    # A device parameter written without its quotes once kept the static
    # current and lifted the running one by 10 percent
    with ThreadPoolExecutor(max_workers=2) as pool:
        flat = pool.submit(study, NETLIST, CONFIG, "tt", tmp_path / "flat", codes=(3,), clocks=(None,))
        expected = pool.submit(hierarchical_supply, tmp_path / "hierarchy", "tt", True)
        found, states = flat.result()
        assert states[0].totals["VDD"] == pytest.approx(expected.result(), rel=0.01)
    rows = table(found, states[0])
    assert rows[("phase generator", "phase drivers")]["PMOS"] > 0.5 * states[0].totals["VDD"]


def test_sg13g2_converter_meets_the_leakage_line_on_both_rails(tmp_path):
    found, states = study(SG13G2_NETLIST, SG13G2_CONFIG, "ff_hot", tmp_path, kit="sg13g2")
    assert len(states) == 4
    assert worst(states, "VDD").totals["VDD"] <= LINE
    assert worst(states, "VHI").totals["VHI"] <= LINE


def test_sg13g2_running_supply_agrees_with_its_hierarchy(tmp_path):
    # The held clock sets the rail's output apart, which the hierarchy cannot
    # do, so the two are compared with the clock and the rail running
    with ThreadPoolExecutor(max_workers=2) as pool:
        flat = pool.submit(study, SG13G2_NETLIST, SG13G2_CONFIG, "tt", tmp_path / "flat", codes=(3,),
                           clocks=(None,), kit="sg13g2")
        expected = pool.submit(hierarchical_supply, tmp_path / "hierarchy", "tt", True, "sg13g2")
        found, states = flat.result()
        assert states[0].totals["VDD"] == pytest.approx(expected.result(), rel=0.01)
    assert states[0].totals["VHI"] > 0
    assert table(found, states[0], "VDD")[("drive rail", "refill switches")]["NMOS"] > 0

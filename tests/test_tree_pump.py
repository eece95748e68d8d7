# ------------------------------------------------------------------------------
# tests.test_tree_pump
# Converter of each kit, device classes and switch gates.
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from meksc.blocks.tree_pump import TreePumpParams, converter_params, switch_gates, tree_pump
from meksc.build import module_for, write_netlist
from meksc.kits import get_kit
from meksc.phases import INSTANCE, RAILS, probes

from meksc.checks.netlist import flatten, read_netlist, size

KITS = ("sky130", "sg13g2")
CELL = "meksc_tree_pump"

LV = ("sg13_lv_nmos", "sg13_lv_pmos")
HV = ("sg13_hv_nmos", "sg13_hv_pmos")
NMOS = {"sky130_fd_pr__nfet_01v8", "sg13_lv_nmos", "sg13_hv_nmos"}
PMOS = {"sky130_fd_pr__pfet_01v8", "sg13_lv_pmos", "sg13_hv_pmos"}

# Phase in which each power switch and plate driver of branch A conducts.
# Branch A has C1 up in phase 1: S0 charges C1 while its plate is down,
# S1 moves charge into C2 while C1 is up and C2 down, S2 delivers while C2
# is up. Branch B runs the other way round.
CONDUCTS = {"xs0": 2, "xs1": 1, "xs2": 2, "xdriver1.xmup": 1, "xdriver1.xmdown": 2,
            "xdriver2.xmup": 2, "xdriver2.xmdown": 1}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Written converter netlist of each kit, by kit name."""
    out = tmp_path_factory.mktemp("tree_pump")
    written = {}
    for name in KITS:
        kit = get_kit(name)
        written[name] = write_netlist(module_for(converter_params(kit), kit), out / name / f"{CELL}.spice")
    return written


def devices(netlists, name):
    return flatten(read_netlist(netlists[name]), CELL)


def below(found, prefix):
    return [device for device in found if device.path.startswith(prefix)]


# ------------------------------------------------------------------------------
# Parameters of each kit
# ------------------------------------------------------------------------------

def test_sky130_converter_is_the_default():
    assert converter_params(get_kit("sky130")) == TreePumpParams()


def test_converter_of_an_unknown_kit_fails():
    with pytest.raises(KeyError, match="no converter parameters for kit nokit"):
        converter_params(SimpleNamespace(name="nokit"))


def test_unbuilt_drive_rail_fails():
    kit = SimpleNamespace(name="nokit", drive_rail="VPUMP")
    with pytest.raises(NotImplementedError, match="drive rail VPUMP"):
        tree_pump(TreePumpParams(), kit)


# ------------------------------------------------------------------------------
# SG13G2 drive rail and level shifters
# ------------------------------------------------------------------------------

def test_sg13g2_drive_rail(netlists):
    subcircuits = read_netlist(netlists["sg13g2"])
    rail = subcircuits["meksc_drive_rail"]
    assert rail.ports == ("CLK", "VHI", "VDD", "VSS")
    used = [instance for instance in subcircuits[CELL].instances if instance.model == "meksc_drive_rail"]
    assert [(instance.name, instance.nets) for instance in used] == [("xrail", ("CLK", "VHI", "VDD", "VSS"))]

    params = converter_params(get_kit("sg13g2")).rail
    mims  = [device for device in below(devices(netlists, "sg13g2"), "xrail.") if device.model == "cap_cmim"]
    pumps = [device for device in mims if device.path.startswith("xrail.xpump_")]
    loads = [device for device in mims if device.path.startswith("xrail.xload_")]
    assert sorted(device.path for device in pumps) == ["xrail.xpump_left", "xrail.xpump_right"]
    assert sorted(device.path for device in loads) == ["xrail.xload_left", "xrail.xload_right"]
    assert len(mims) == 4
    assert all(size(device) == pytest.approx((params.pump_side * 1e-6,) * 2, rel=1e-9) for device in pumps)
    assert all(size(device) == pytest.approx((params.clock_load * 1e-6,) * 2, rel=1e-9) for device in loads)

    # Each pump capacitor has its plate on a pumped node and the other on the
    # clock, and each clock has its load to VSS
    assert {device.nets for device in pumps} == {("xrail.LEFT", "xrail.clock"), ("xrail.RIGHT", "xrail.clock_bar")}
    assert {device.nets for device in loads} == {("xrail.clock", "VSS"), ("xrail.clock_bar", "VSS")}


def test_sky130_has_no_drive_rail(netlists):
    subcircuits = read_netlist(netlists["sky130"])
    assert "meksc_drive_rail" not in subcircuits
    assert not any(device.path.startswith("xrail.") for device in devices(netlists, "sky130"))


def test_sg13g2_level_shifters(netlists):
    subcircuits = read_netlist(netlists["sg13g2"])
    shifter = converter_params(get_kit("sg13g2")).shifter.name
    ports = subcircuits[shifter].ports
    assert ports == ("IN", "OUT", "OUTB", "VDD", "VHI", "VSS")

    def inputs(cell):
        return {instance.name: dict(zip(ports, instance.nets))["IN"]
                for instance in subcircuits[cell].instances if instance.model == shifter}

    # Four for TRIM at the top, two in each branch for its phases
    assert inputs(CELL) == {f"xshift{bit}": f"TRIM_{bit}" for bit in range(4)}
    assert inputs("meksc_tree_pump_branch") == {"xshift1": "ON1", "xshift2": "ON2"}
    branches = [instance.name for instance in subcircuits[CELL].instances
                if instance.model == "meksc_tree_pump_branch"]
    assert branches == ["xa", "xb"]

    # Every shifter lifts to the drive rail
    for cell in (CELL, "meksc_tree_pump_branch"):
        for instance in subcircuits[cell].instances:
            if instance.model == shifter:
                assert dict(zip(ports, instance.nets))["VHI"] == "VHI", instance.name


# ------------------------------------------------------------------------------
# SG13G2 device classes
# ------------------------------------------------------------------------------

def test_sg13g2_switches_and_trim_devices_are_hv(netlists):
    found = devices(netlists, "sg13g2")
    by_path = {device.path: device for device in found}
    for branch in ("xa", "xb"):
        assert by_path[f"{branch}.xs0"].model == "sg13_hv_nmos"
        assert by_path[f"{branch}.xs1"].model == by_path[f"{branch}.xs2"].model == "sg13_hv_pmos"

        bank = [device for device in found if ".xbank." in device.path and device.path.startswith(f"{branch}.")]
        enables = [device for device in bank if device.path.rsplit(".", 1)[1].startswith(("xenable", "xtie"))]
        assert len(enables) == 2 * 3 * 4
        assert all(device.model in HV for device in enables), [device.path for device in enables
                                                                if device.model not in HV]
        assert {device.model for device in bank} == {"cap_cmim", *HV}


def test_sg13g2_plate_drivers_and_phase_generator_are_lv(netlists):
    found = devices(netlists, "sg13g2")
    drivers = [device for device in found if ".xdriver" in device.path]
    phases = below(found, "xphases.")
    assert len(drivers) == 2 * 2 * 2 and len(phases) > 40
    assert all(device.model in LV for device in drivers + phases)
    assert {device.model for device in drivers} == {"sg13_lv_nmos"}


# The gates on VHI swing 2 VDD, so every device of a level shifter's VHI
# side and of the final switch drivers is HV, and every device on VDD alone LV
def test_sg13g2_devices_on_vhi_are_hv(netlists):
    for device in devices(netlists, "sg13g2"):
        if device.model.startswith("sg13_") and "VHI" in device.nets:
            assert device.model in HV, device.path
        if ".xinput." in device.path or ".xclock" in device.path:
            assert device.model in LV, device.path


# ------------------------------------------------------------------------------
# Switch gates
# ------------------------------------------------------------------------------

def test_sky130_switch_gates_are_the_four_phases():
    gates = switch_gates(get_kit("sky130"))
    assert [(gate.net, gate.phase, gate.on, gate.rail) for gate in gates] == [
        ("ph1", 1, "high", "VDD"), ("ph1b", 1, "low", "VDD"), ("ph2", 2, "high", "VDD"), ("ph2b", 2, "low", "VDD")]


def flat_net(net):
    """Flattened name of a gate net, xa.g0 as xa.G0."""
    instance, _, name = net.rpartition(".")
    return f"{instance}.{name.upper()}" if instance else name.upper()


@pytest.mark.parametrize("name", KITS)
def test_switch_gates_are_nets_of_the_netlist(netlists, name):
    subcircuits = read_netlist(netlists[name])
    top = subcircuits[CELL]
    top_nets = {net.lower() for instance in top.instances for net in instance.nets}
    instances = {instance.name.lower(): instance.model for instance in top.instances}

    for gate in switch_gates(get_kit(name)):
        instance, _, net = gate.net.rpartition(".")
        if not instance:
            assert net in top_nets, gate.net
            continue
        assert instance.startswith("x") and instance in instances, gate.net
        inside = subcircuits[instances[instance]]
        nets = {node.lower() for child in inside.instances for node in child.nets} - \
            {port.lower() for port in inside.ports}
        assert net in nets, gate.net

    # The phases bench finds each gate and rail as a node under its instance
    nodes = probes(switch_gates(get_kit(name)), netlists[name])
    assert all(node.startswith(f"{INSTANCE}.") for node in nodes.values())
    if name == "sg13g2":
        assert nodes[RAILS["VHI"]] == f"{INSTANCE}.vhi"


@pytest.mark.parametrize("name", KITS)
def test_switch_gates_drive_every_switch_in_its_phase(netlists, name):
    found = devices(netlists, name)
    gates = {flat_net(gate.net): gate for gate in switch_gates(get_kit(name))}

    driven = set()
    for branch, flip in (("xa", False), ("xb", True)):
        for role, phase in CONDUCTS.items():
            device = next(device for device in found if device.path == f"{branch}.{role}")
            gate = gates.get(device.nets[1])
            assert gate is not None, f"{device.path} gate {device.nets[1]} is not a listed switch gate"
            assert gate.phase == (3 - phase if flip else phase), device.path
            assert gate.on == ("high" if device.model in NMOS else "low"), device.path
            driven.add(device.nets[1])

    # No listed gate is left without a switch or plate driver
    assert driven == set(gates)


@pytest.mark.parametrize("name", KITS)
def test_switch_gates_swing_to_their_rail(netlists, name):
    found = devices(netlists, name)
    for gate in switch_gates(get_kit(name)):
        net = flat_net(gate.net)
        pull_ups = [device for device in found if device.model in PMOS and device.nets[0] == net
                    and device.nets[2] in ("VDD", "VHI")]
        assert len(pull_ups) == 1, gate.net
        assert pull_ups[0].nets[2] == gate.rail, gate.net

# ------------------------------------------------------------------------------
# tests.test_converter_netlists
# Ports, devices and connections of the converter netlists.
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

import pytest

from meksc.blocks.tree_pump import TreePumpParams, tree_pump
from meksc.build import kit_cells, module_for, write_netlist
from meksc.kits import get_kit
from meksc.primitives.params import PhaseGeneratorParams

from meksc.checks.netlist import TOLERANCE, compare, flatten, number, read_netlist, signature, size
from meksc.checks.trim_weight import judge as trim_weight

NFET       = "sky130_fd_pr__nfet_01v8"
PFET       = "sky130_fd_pr__pfet_01v8"
MIM        = "sky130_fd_pr__cap_mim_m3_1"
FLYING_CAP = "meksc_flying_cap"

PATHS = ("pdk", "fallback")

SKY130 = kit_cells(get_kit("sky130"))

BUILDS = {
    "meksc_tree_pump": SKY130["meksc_tree_pump"],
    "meksc_reservoir": SKY130["meksc_reservoir"],
    "no_delay":        TreePumpParams(phases=PhaseGeneratorParams(delay_stages=0)),
}

PORTS = {
    "meksc_tree_pump": ("VIN", "VOUT", "VDD", "VSS", "CLK", "TRIM_3", "TRIM_2", "TRIM_1", "TRIM_0"),
    "meksc_reservoir": ("VOUT", "VSS"),
}

# Model and the two channel nets of each power switch, inside a branch
SWITCHES = {
    "s0": (NFET, "VIN", "X1"),
    "s1": (PFET, "X1",  "X2"),
    "s2": (PFET, "X2",  "VOUT"),
}


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Written SPICE of every build for both device paths, by (path, build)."""
    out = tmp_path_factory.mktemp("converter")
    written = {}
    for path in PATHS:
        kit = get_kit("sky130", path=path)
        for name, params in BUILDS.items():
            written[path, name] = write_netlist(module_for(params, kit), out / path / f"{name}.spice")
    return written


def devices_of(netlists, path, build):
    return flatten(read_netlist(netlists[path, build]), BUILDS[build].name)


def flying_caps(subcircuits, cell):
    """Port nets of each flying capacitor in `cell`, by instance path."""
    # Without its definition the flying capacitor flattens as a leaf
    above = {name: subcircuit for name, subcircuit in subcircuits.items() if name != FLYING_CAP}
    ports = subcircuits[FLYING_CAP].ports
    return {device.path: dict(zip(ports, device.nets))
            for device in flatten(above, cell) if device.model == FLYING_CAP}


def channel(device):
    return {device.nets[0], device.nets[2]}


def bank_gates(devices, top, bottom):
    """Gates of the enable NMOS, enable PMOS and tie of each trim plate, by plate."""
    plates = {device.nets[1] for device in devices if device.model == MIM and device.nets[1] != bottom}
    gates = {}
    for plate in plates:
        def on(model, other):
            return [device.nets[1] for device in devices if device.model == model and channel(device) == {plate, other}]

        enable_n, enable_p, tie = on(NFET, bottom), on(PFET, bottom), on(PFET, top)
        assert len(enable_n) == len(enable_p) == len(tie) == 1, plate
        gates[plate] = (enable_n[0], enable_p[0], tie[0])
    return gates


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("cell", list(PORTS))
def test_port_order(netlists, path, cell):
    assert read_netlist(netlists[path, cell])[cell].ports == PORTS[cell]


# ------------------------------------------------------------------------------
# Flying capacitors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", PATHS)
def test_flying_capacitor_units(netlists, path):
    params = BUILDS["meksc_tree_pump"].capacitor
    subcircuits = read_netlist(netlists[path, "meksc_tree_pump"])
    devices = flatten(subcircuits, "meksc_tree_pump")
    caps = flying_caps(subcircuits, "meksc_tree_pump")
    assert sorted(caps) == ["xa.xc1", "xa.xc2", "xb.xc1", "xb.xc2"]

    # Weights from the product check, by plate
    bits = trim_weight(netlists[path, "meksc_tree_pump"], "meksc_tree_pump")
    assert [(bit.port, bit.findings) for bit in bits] == [(f"TRIM_{bit}", []) for bit in range(params.trim_bits)]
    weights = {plate: count for bit in bits for plate, count in bit.plates.items()}

    for name, nets in caps.items():
        inside = [device for device in devices if device.path.startswith(name + ".")]
        units = [device for device in inside if device.model == MIM]
        top, bottom = nets["TOP"], nets["BOT"]

        assert all(size(device) == pytest.approx((params.unit, params.unit), abs=TOLERANCE) for device in units)
        assert all(device.nets[0] == top for device in units), name
        assert sum(device.nets == (top, bottom) for device in units) == params.main_units

        gates = bank_gates(inside, top, bottom)
        found = {}
        for plate, (enable, enable_bar, tie) in gates.items():
            bit = int(re.fullmatch(r"EN_(\d+)", enable).group(1))
            assert (enable_bar, tie) == (f"ENB_{bit}", enable) and bit not in found, plate
            found[bit] = weights[plate]
        assert found == pytest.approx({bit: params.bank.weight(bit) for bit in range(params.trim_bits)}), name
        assert len(units) == params.main_units + round(sum(found.values()))


# ------------------------------------------------------------------------------
# Switch sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", PATHS)
def test_power_switch_widths(netlists, path):
    sizes = TreePumpParams().resolved(get_kit("sky130", path=path)).sizes
    devices = devices_of(netlists, path, "meksc_tree_pump")

    for branch in ("xa", "xb"):
        def net(name):
            return name if name in ("VIN", "VOUT") else f"{branch}.{name}"

        for role, (model, first, second) in SWITCHES.items():
            found = [size(device) for device in devices
                     if device.model == model and channel(device) == {net(first), net(second)}]
            assert found == [pytest.approx((sizes.width(role), sizes.length), abs=TOLERANCE)], (branch, role)


@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("build", list(BUILDS))
def test_no_device_below_minimum_width(netlists, path, build):
    kit = get_kit("sky130", path=path)
    for device in devices_of(netlists, path, build):
        assert size(device)[0] >= kit.min_width - TOLERANCE, device.path


# ------------------------------------------------------------------------------
# Phase generator
# ------------------------------------------------------------------------------

def delay_stages(devices):
    """Devices of each delay stage of the phase generator, by instance path."""
    groups = {}
    for device in devices:
        if device.path.startswith("xphases.xdelay"):
            groups.setdefault(device.path.rsplit(".", 1)[0], []).append(device)
    return groups


@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("build", ["meksc_tree_pump", "no_delay"])
def test_delay_chain(netlists, path, build):
    phases = BUILDS[build].phases
    groups = delay_stages(devices_of(netlists, path, build))
    assert len(groups) == 2 * phases.delay_stages

    for name, stage in groups.items():
        index = int(name.rsplit("stage", 1)[1])
        slow = "fall" if index % 2 == 0 else "rise"
        by_name = {device.path.rsplit(".", 1)[1]: device for device in stage}
        assert sorted(by_name) == ["xmlimit", "xmload_n", "xmload_p", "xmn", "xmp"], name

        # The limiter is long, its gate on the rail that holds it on
        limiter = by_name["xmlimit"]
        if slow == "fall":
            assert (limiter.model, limiter.nets[1], limiter.nets[2]) == (NFET, "VDD", "VSS"), name
            assert size(limiter)[1] == pytest.approx(phases.limiter_n), name
        else:
            assert (limiter.model, limiter.nets[1], limiter.nets[2]) == (PFET, "VSS", "VDD"), name
            assert size(limiter)[1] == pytest.approx(phases.limiter_p), name

        # Both switching devices share the input and the output
        assert by_name["xmn"].nets[1] == by_name["xmp"].nets[1], name
        assert by_name["xmn"].nets[0] == by_name["xmp"].nets[0], name
        output = by_name["xmn"].nets[0]
        assert by_name["xmload_n"].nets[1] == by_name["xmload_p"].nets[1] == output, name


@pytest.mark.parametrize("path", PATHS)
def test_bottom_plate_loads(netlists, path):
    params = BUILDS["meksc_tree_pump"]
    devices = devices_of(netlists, path, "meksc_tree_pump")
    for branch in ("xa", "xb"):
        for plate, load in (("B1", "xload1"), ("B2", "xload2")):
            found = [device for device in devices if device.path == f"{branch}.{load}"]
            assert len(found) == 1
            assert found[0].model == PFET
            assert found[0].nets == ("VDD", f"{branch}.{plate}", "VDD", "VDD")
            assert size(found[0]) == pytest.approx((params.plate_load, params.plate_load))


# ------------------------------------------------------------------------------
# Reservoir
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", PATHS)
def test_reservoir_devices(netlists, path):
    params = BUILDS["meksc_reservoir"]
    expected = ([(NFET, ("VSS", "VOUT", "VSS", "VSS"), params.mos_width, params.mos_length)] * params.mos_units
                + [(MIM, ("VOUT", "VSS"), params.unit, params.unit)] * params.mim_units)
    assert compare(expected, signature(devices_of(netlists, path, "meksc_reservoir"))) == []


# ------------------------------------------------------------------------------
# Multipliers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("build", list(BUILDS))
def test_no_multipliers(netlists, path, build):
    subcircuits = read_netlist(netlists[path, build])

    # The reader flattens a subcircuit instance once whatever its multiplier
    for subcircuit in subcircuits.values():
        for instance in subcircuit.instances:
            if instance.model in subcircuits:
                assert not {"m", "mult", "mf"} & set(instance.params), f"{subcircuit.name}.{instance.name}"

    for device in flatten(subcircuits, BUILDS[build].name):
        for key in ("nf", "m", "mult", "mf"):
            assert number(device.params.get(key, "1")) == 1, device.path


@pytest.mark.parametrize("stages", [-2, 3])
def test_odd_or_negative_delay_chain_is_refused(stages):
    with pytest.raises(ValueError, match="delay_stages"):
        PhaseGeneratorParams(delay_stages=stages)


def test_kit_without_vdd_drive_rail_is_refused():
    @dataclass(frozen=True)
    class DoublerKit(type(get_kit("sky130"))):
        drive_rail = "doubler"

    with pytest.raises(NotImplementedError, match="drive rail doubler"):
        tree_pump(TreePumpParams(), DoublerKit())

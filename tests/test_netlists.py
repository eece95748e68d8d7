# ------------------------------------------------------------------------------
# tests.test_netlists
# Device models, sizes, ports and counts of the netlists.
# ------------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from meksc.build import module_for, write_netlist
from meksc.kits import KITS, get_kit
from meksc.primitives.params import GuardRingParams, MimArrayParams, SwitchParams, cells

from meksc.checks.netlist import (TOLERANCE, NetlistError, compare, flatten, flatten_with_parasitics,
                          joined, number, parse_netlist, read_netlist, signature)

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GARBLED = os.path.join(ROOT, "tests", "cases", "garbled_netlist.spice")
CONFIG  = os.path.join("signoff", "tree_pump_sky130_ci.toml")

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM  = "sky130_fd_pr__cap_mim_m3_1"

PATHS = ("pdk", "fallback")

CELLS = cells(get_kit("sky130"))


# ------------------------------------------------------------------------------
# Intended devices, from the parameters alone
# ------------------------------------------------------------------------------

def intended(params):
    """(model, nets, w, l) of every device the parameters ask for."""
    if isinstance(params, SwitchParams):
        return ([(NFET, ("A", "EN", "B", "VSS"), params.finger_n, params.length)] * params.fingers_n
                + [(PFET, ("A", "ENB", "B", "VDD"), params.finger_p, params.length)] * params.fingers_p)

    if isinstance(params, MimArrayParams):
        unit, dummy = params.unit, params.dummy
        return ([(MIM, ("TOP", "BOT"), unit, unit)] * params.units
                + [(MIM, ("VSS", "VSS"), unit, dummy)] * (2 * params.cols)
                + [(MIM, ("VSS", "VSS"), dummy, unit)] * (2 * params.rows)
                + [(MIM, ("VSS", "VSS"), dummy, dummy)] * 4)

    if isinstance(params, GuardRingParams):
        return intended(params.group)

    raise TypeError(type(params).__name__)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Written SPICE of every cell for both device paths, by (path, cell)."""
    out = tmp_path_factory.mktemp("netlists")
    written = {}
    for path in PATHS:
        kit = get_kit("sky130", path=path)
        for name, params in CELLS.items():
            written[path, name] = write_netlist(module_for(params, kit), out / path / f"{name}.spice")
    return written


def _tampered(source, target, pattern, replacement):
    text = source.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1)
    assert count == 1, f"pattern {pattern!r} not in {source}"
    target.write_text(changed)
    return target


# ------------------------------------------------------------------------------
# Every cell
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("cell", list(CELLS))
def test_devices_match_parameters(netlists, path, cell):
    subcircuits = read_netlist(netlists[path, cell])
    devices = flatten(subcircuits, cell)
    assert compare(intended(CELLS[cell]), signature(devices)) == []


@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("cell", list(CELLS))
def test_port_order(netlists, path, cell):
    subcircuits = read_netlist(netlists[path, cell])
    assert subcircuits[cell].ports == CELLS[cell].ports


@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("cell", list(CELLS))
def test_one_finger_per_instance(netlists, path, cell):
    for device in flatten(read_netlist(netlists[path, cell]), cell):
        assert number(device.params.get("nf", "1")) == 1, device.path
        for key in ("m", "mult", "mf"):
            assert number(device.params.get(key, "1")) == 1, device.path


@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("cell, units, dummies", [
    ("meksc_mim_6x6",   36,  28),
    ("meksc_mim_12x12", 144, 52),
])
def test_mim_counts(netlists, path, cell, units, dummies):
    devices = flatten(read_netlist(netlists[path, cell]), cell)
    assert sum(device.nets == ("TOP", "BOT") for device in devices) == units
    assert sum(device.nets == ("VSS", "VSS") for device in devices) == dummies
    assert len(devices) == units + dummies


@pytest.mark.parametrize("path", PATHS)
def test_switch_counts(netlists, path):
    params = CELLS["meksc_switch"]
    devices = flatten(read_netlist(netlists[path, "meksc_switch"]), "meksc_switch")
    assert sum(device.model == NFET for device in devices) == params.fingers_n
    assert sum(device.model == PFET for device in devices) == params.fingers_p


@pytest.fixture(scope="module")
def guard_rings(tmp_path_factory):
    """Written SPICE of the guard ring and of its switch alone, for both kits
    and both device paths, by (kit, path, cell)."""
    out = tmp_path_factory.mktemp("guard_rings")
    written = {}
    for kit_name in KITS:
        for path in PATHS:
            kit = get_kit(kit_name, path=path)
            ring = cells(kit)["meksc_guard_ring"]
            for params in (ring, ring.group):
                written[kit_name, path, params.name] = write_netlist(
                    module_for(params, kit), out / kit_name / path / f"{params.name}.spice")
    return written


# Devices of the rings themselves. SKY130's taps are wires, SG13G2's p+ ring
# ties the switch's substrate and its n-well ring a well of its own.
RING_TAPS = {
    "sky130": [],
    "sg13g2": [("ptap1", ("VSS", "substrate")), ("ntap1", ("VDD", "ring_well"))],
}


@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("kit_name", KITS)
def test_guard_ring_is_flat(guard_rings, kit_name, path):
    params = cells(get_kit(kit_name, path=path))["meksc_guard_ring"]
    group = params.group
    subcircuits = read_netlist(guard_rings[kit_name, path, params.name])
    assert list(subcircuits) == [params.name]
    ring = subcircuits[params.name]
    assert ring.ports == params.ports

    # the switch's own devices and taps, renamed
    alone = read_netlist(guard_rings[kit_name, path, group.name])[group.name]
    inside = [instance for instance in ring.instances if instance.name.startswith("xswitch_")]
    assert [(instance.name, instance.model, instance.nets, instance.params) for instance in inside] == \
        [(f"xswitch_{instance.name[1:]}", instance.model, instance.nets, instance.params)
         for instance in alone.instances]
    assert len(inside) >= group.fingers_n + group.fingers_p

    rest = [instance for instance in ring.instances if instance not in inside]
    assert all(instance.name.startswith("xring_") for instance in rest)
    assert [(instance.model, instance.nets) for instance in rest] == RING_TAPS[kit_name]


# ------------------------------------------------------------------------------
# Faults the check must catch
# ------------------------------------------------------------------------------

def _problems(path, cell):
    return compare(intended(CELLS[cell]), signature(flatten(read_netlist(path), cell)))


@pytest.mark.parametrize("width", ["2000000", "0.000002", "2e6", "2u"])
def test_width_off_by_a_million_fails(netlists, tmp_path, width):
    bad = _tampered(netlists["pdk", "meksc_switch"], tmp_path / "bad.spice", r"w='2'", f"w='{width}'")
    if width == "2u":
        # 2u reads as 2e-6 um, the size of a kit taking meters
        assert number(width) == pytest.approx(2e-6)
    assert _problems(bad, "meksc_switch")


def test_swapped_transistor_width_and_length_fails(netlists, tmp_path):
    bad = _tampered(netlists["pdk", "meksc_switch"], tmp_path / "bad.spice",
                    r"w='2' l='0.15'", "w='0.15' l='2'")
    assert _problems(bad, "meksc_switch")


@pytest.mark.parametrize("cell", ["meksc_mim_6x6", "meksc_mim_12x12"])
def test_swapped_dummy_width_and_length_fails(netlists, tmp_path, cell):
    bad = _tampered(netlists["fallback", cell], tmp_path / "bad.spice",
                    r"w='18.1' l='3'", "w='3' l='18.1'")
    assert _problems(bad, cell)


def test_size_just_past_tolerance_fails(netlists, tmp_path):
    past = 2 + 1.5 * TOLERANCE
    bad = _tampered(netlists["pdk", "meksc_switch"], tmp_path / "bad.spice", r"w='2'", f"w='{past!r}'")
    assert _problems(bad, "meksc_switch")


def test_size_within_tolerance_passes(netlists, tmp_path):
    within = 2 + 0.5 * TOLERANCE
    near = _tampered(netlists["pdk", "meksc_switch"], tmp_path / "near.spice", r"w='2'", f"w='{within!r}'")
    assert _problems(near, "meksc_switch") == []


TAMPERS = {
    "missing_dummy":      ("fallback", "meksc_mim_6x6", r"xdummy_top_left\n\+ VSS VSS \n\+ \S+\n\+ [^\n]*\n", ""),
    "dummy_on_top_plate": ("fallback", "meksc_mim_6x6", r"(xdummy_top_left\n\+ )VSS VSS", r"\1TOP VSS"),
    "wrong_model":        ("pdk",      "meksc_switch",  r"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"),
}


@pytest.mark.parametrize("case", TAMPERS)
def test_tampered_netlist_fails(netlists, tmp_path, case):
    path, cell, pattern, replacement = TAMPERS[case]
    bad = _tampered(netlists[path, cell], tmp_path / "bad.spice", pattern, replacement)
    assert _problems(bad, cell)


def test_swapped_ports_fail(netlists, tmp_path):
    bad = _tampered(netlists["pdk", "meksc_switch"], tmp_path / "bad.spice",
                    r"\+ A B EN ENB VDD VSS", "+ B A EN ENB VDD VSS")
    assert read_netlist(bad)["meksc_switch"].ports != CELLS["meksc_switch"].ports


# ------------------------------------------------------------------------------
# Garbled or missing input
# ------------------------------------------------------------------------------

def test_garbled_file_raises():
    with pytest.raises(NetlistError):
        read_netlist(GARBLED)


def test_missing_file_raises(tmp_path):
    with pytest.raises(NetlistError):
        read_netlist(tmp_path / "absent.spice")


GARBLED_TEXTS = {
    "empty":                "",
    "comments only":        "* nothing here\n",
    "no ends":              ".SUBCKT a\n+ A B\nxm0 A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n",
    "ends outside":         ".ENDS\n",
    "nested":               ".SUBCKT a A\n.SUBCKT b B\n.ENDS\n.ENDS\n",
    "wrong ends name":      ".SUBCKT a A\n.ENDS b\n",
    "leading continuation": "+ A B\n.SUBCKT a A\n.ENDS\n",
    "open quote":           ".SUBCKT a A B\nxc0 A B sky130_fd_pr__cap_mim_m3_1 w='1 l=1\n.ENDS\n",
    "no model":             ".SUBCKT a A B\nxc0 A\n.ENDS\n",
    "net after params":     ".SUBCKT a A B\nxc0 A sky130_fd_pr__cap_mim_m3_1 w=1 B l=1\n.ENDS\n",
    "empty value":          ".SUBCKT a A B\nxc0 A B sky130_fd_pr__cap_mim_m3_1 w= l=1\n.ENDS\n",
    "instance outside":     "xc0 A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n",
    "unknown element":      ".SUBCKT a A B\nc0 A B 1p\n.ENDS\n",
    "unknown directive":    ".SUBCKT a A B\n.param w=1\n.ENDS\n",
    "stray text":           ".SUBCKT a A B\n%%garbage%% ###\n.ENDS\n",
    "repeated instance":    ".SUBCKT a A B\nxc0 A B m w=1 l=1\nxc0 A B m w=1 l=1\n.ENDS\n",
    "repeated subcircuit":  ".SUBCKT a A\n.ENDS\n.SUBCKT a A\n.ENDS\n",
}


@pytest.mark.parametrize("case", list(GARBLED_TEXTS))
def test_garbled_text_raises(case):
    with pytest.raises(NetlistError):
        parse_netlist(GARBLED_TEXTS[case], case)


def test_unreadable_size_raises():
    subcircuits = parse_netlist(".SUBCKT a A B\nxc0 A B m w='2 um' l=1\n.ENDS\n")
    with pytest.raises(NetlistError):
        signature(flatten(subcircuits, "a"))


def test_missing_size_raises():
    subcircuits = parse_netlist(".SUBCKT a A B\nxc0 A B m l=1\n.ENDS\n")
    with pytest.raises(NetlistError):
        signature(flatten(subcircuits, "a"))


def test_port_count_mismatch_raises():
    text = ".SUBCKT b P Q\n.ENDS\n.SUBCKT a A\nxb A b\n.ENDS\n"
    with pytest.raises(NetlistError):
        flatten(parse_netlist(text), "a")


def test_missing_cell_raises(netlists):
    with pytest.raises(NetlistError):
        flatten(read_netlist(netlists["pdk", "meksc_switch"]), "meksc_mim_6x6")


# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

EXTRACTED = """* cell in the form of signoff extract
.subckt pair A B VSS
X0 A__t0 B VSS__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 A B__t1 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
Rw0 A A__t0 12.5
Rw1 B B__t1 0.41
Rw2 VSS VSS__t0 1m
Cw0 A__t0 VSS 2.3e-16
Rfloat0 loose 0 1e15
.ends pair
.subckt top P Q
xpair P Q 0 pair
.ends top
"""


def test_extracted_lines_are_read():
    subcircuits = parse_netlist(EXTRACTED, "extracted", parasitics=True)
    devices, parasitics = flatten_with_parasitics(subcircuits, "top")
    assert [(device.path, device.nets) for device in devices] == [
        ("xpair.X0", ("xpair.A__t0", "Q", "xpair.VSS__t0", "0")),
        ("xpair.X1", ("P", "xpair.B__t1"))]
    assert devices[0].params["ad"] == "0.58"
    assert [(parasitic.name, parasitic.kind, parasitic.nets, parasitic.value) for parasitic in parasitics] == [
        ("xpair.Rw0", "r", ("P", "xpair.A__t0"), 12.5),
        ("xpair.Rw1", "r", ("Q", "xpair.B__t1"), 0.41),
        ("xpair.Rw2", "r", ("0", "xpair.VSS__t0"), 1e-3),
        ("xpair.Cw0", "c", ("xpair.A__t0", "0"), pytest.approx(2.3e-16)),
        ("xpair.Rfloat0", "r", ("xpair.loose", "0"), 1e15)]


def test_flatten_leaves_out_the_parasitics():
    subcircuits = parse_netlist(EXTRACTED, "extracted", parasitics=True)
    assert flatten(subcircuits, "top") == flatten_with_parasitics(subcircuits, "top")[0]


@pytest.mark.parametrize("line", ["Rw0 A B 12.5", "Cw0 A B 2.3e-16"])
def test_schematic_read_refuses_parasitics(line):
    with pytest.raises(NetlistError, match="unexpected line"):
        parse_netlist(f".SUBCKT a A B\n{line}\n.ENDS\n")


GARBLED_EXTRACTED = {
    "no value":          "Rw9 A A__t0",
    "value with a unit": "Rw9 A A__t0 12.5ohm",
    "negative value":    "Rw9 A A__t0 -12.5",
    "zero value":        "Cw9 A VSS 0",
    "extra word":        "Cw9 A VSS 2.3e-16 m=2",
    "model in a c line": "Cw9 A B sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1",
    "bad net":           "Rw9 A %%A 12.5",
    "repeated name":     "Rw0 A A__t0 12.5",
    "net after params":  "X9 A B sky130_fd_pr__cap_mim_m3_1 l=18.1 B w=18.1",
    "unknown element":   "L9 A B 1n",
}


@pytest.mark.parametrize("case", list(GARBLED_EXTRACTED))
def test_garbled_extracted_line_raises(case):
    text = EXTRACTED.replace(".ends pair", GARBLED_EXTRACTED[case] + "\n.ends pair")
    with pytest.raises(NetlistError):
        parse_netlist(text, case, parasitics=True)


def test_parasitic_outside_a_subcircuit_raises():
    with pytest.raises(NetlistError, match="outside a subcircuit"):
        parse_netlist("Rw0 A B 12.5\n" + EXTRACTED, parasitics=True)


def _resistors(pairs):
    text = "".join(f"Rw{index} {first} {second} 1\n" for index, (first, second) in enumerate(pairs))
    return parse_netlist(f".subckt a A\n{text}.ends a\n", parasitics=True)["a"].parasitics


# A port names its group first, then a name that is no piece
@pytest.mark.parametrize("pairs", [
    [("B__t0", "B"), ("B", "B__t1"), ("A__t0", "A")],
    [("A", "A__t0"), ("B__t1", "B"), ("B", "B__t0")],
], ids=["forward", "backward"])
def test_joined_names_do_not_hang_on_order(pairs):
    assert joined(_resistors(pairs), keep=("B__t1",)) == {
        "A": "A", "A__t0": "A", "B": "B__t1", "B__t0": "B__t1", "B__t1": "B__t1"}
    assert joined(_resistors(pairs)) == {"A": "A", "A__t0": "A", "B": "B", "B__t0": "B", "B__t1": "B"}


@pytest.mark.parametrize("pairs", [[("N__t0", "N__t12")], [("N__t12", "N__t0")]], ids=["forward", "backward"])
def test_joined_pieces_take_the_shortest_name(pairs):
    assert set(joined(_resistors(pairs)).values()) == {"N__t0"}


# ------------------------------------------------------------------------------
# Magic's netlists through signoff extract
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """meksc_switch with parasitics "rc" and meksc_mim_6x6 with "c", from the built layouts."""
    out = tmp_path_factory.mktemp("extracted")
    result = subprocess.run(["signoff", "extract", CONFIG, "meksc_switch", "meksc_mim_6x6",
                             "--out", str(out / "signoff"), "--to", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return out


def _extracted_signature(path, cell):
    """(model, nets, w, l) of each device, its nets joined by the R lines, drain and source sorted."""
    subcircuits = read_netlist(path, parasitics=True)
    devices, parasitics = flatten_with_parasitics(subcircuits, cell)
    whole = joined([parasitic for parasitic in parasitics if parasitic.kind == "r"], subcircuits[cell].ports)
    found = []
    for model, nets, w, l in signature(devices):
        nets = tuple(whole.get(net, net) for net in nets)
        if len(nets) == 4:
            nets = (min(nets[0], nets[2]), nets[1], max(nets[0], nets[2]), nets[3])
        found.append((model, nets, w, l))
    return found, parasitics


def test_extracted_switch_matches_parameters(extracted):
    found, parasitics = _extracted_signature(extracted / "meksc_switch.spice", "meksc_switch")
    assert compare(intended(CELLS["meksc_switch"]), found) == []
    assert {parasitic.kind for parasitic in parasitics} == {"r", "c"}


def test_extracted_array_matches_parameters(extracted):
    found, parasitics = _extracted_signature(extracted / "meksc_mim_6x6.spice", "meksc_mim_6x6")
    assert compare(intended(CELLS["meksc_mim_6x6"]), found) == []
    assert any(parasitic.kind == "c" for parasitic in parasitics)

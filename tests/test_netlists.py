# ------------------------------------------------------------------------------
# tests.test_netlists
# Device models, sizes, ports and counts of the netlists.
# ------------------------------------------------------------------------------

import os
import re

import pytest

from meksc.build import module_for, write_netlist
from meksc.kits import get_kit
from meksc.primitives.params import CELLS, GuardRingParams, MimArrayParams, SwitchParams

from meksc.checks.netlist import (TOLERANCE, NetlistError, compare, flatten, number, parse_netlist,
                          read_netlist, signature)

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GARBLED = os.path.join(ROOT, "tests", "cases", "garbled_netlist.spice")

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM  = "sky130_fd_pr__cap_mim_m3_1"

PATHS = ("pdk", "fallback")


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


@pytest.mark.parametrize("path", PATHS)
def test_guard_ring_holds_one_switch(netlists, path):
    params = CELLS["meksc_guard_ring"]
    subcircuits = read_netlist(netlists[path, "meksc_guard_ring"])
    instances = subcircuits["meksc_guard_ring"].instances
    assert [instance.model for instance in instances] == [params.group.name]
    assert instances[0].nets == params.group.ports
    assert subcircuits[params.group.name].ports == params.group.ports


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

# ------------------------------------------------------------------------------
# tests.test_kits
# Kit lookup, tables and the two device paths.
# ------------------------------------------------------------------------------

import importlib
import io
import sys

import hdl21 as h
import pytest

from meksc.kits import KITS, UnknownKit, get_kit
from meksc.kits import sky130
from meksc.primitives.params import CELLS
from meksc.primitives.switch import switch
from meksc.build import module_for

from meksc.checks.netlist import flatten, number, parse_netlist, signature


def _netlist(module):
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return text.getvalue()


def _devices(params, kit):
    return flatten(parse_netlist(_netlist(module_for(params, kit))), params.name)


@pytest.fixture
def without_pdk_package(monkeypatch):
    """sky130_hdl21 fails to import, as on a machine without it."""
    for name in list(sys.modules):
        if name == "sky130_hdl21" or name.startswith("sky130_hdl21."):
            monkeypatch.delitem(sys.modules, name)
    monkeypatch.setitem(sys.modules, "sky130_hdl21", None)


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def test_kits_lists_sky130():
    assert KITS == ("sky130",)


def test_unknown_kit_names_itself_and_the_kits():
    with pytest.raises(UnknownKit) as caught:
        get_kit("nokit")
    assert isinstance(caught.value, ValueError)
    assert "nokit" in str(caught.value)
    assert "sky130" in str(caught.value)


def test_get_kit_returns_the_adapter():
    kit = get_kit("sky130")
    assert kit is sky130.KIT
    assert kit.name == "sky130"


def test_unknown_device_path_raises():
    with pytest.raises(ValueError):
        get_kit("sky130", path="nopath")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_device_names():
    assert get_kit("sky130").devices == {
        "nfet_01v8": "sky130_fd_pr__nfet_01v8",
        "pfet_01v8": "sky130_fd_pr__pfet_01v8",
        "mim":       "sky130_fd_pr__cap_mim_m3_1",
    }


def test_layer_table():
    assert get_kit("sky130").layers == {
        "nwell": (64, 20), "diff": (65, 20), "tap":  (65, 44), "poly": (66, 20),
        "licon1": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
        "li1":   (67, 20), "mcon": (67, 44), "met1": (68, 20), "via":  (68, 44),
        "met2":  (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
        "met4":  (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    }


@pytest.mark.parametrize("metal, number", [("li1", 67), ("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71)])
def test_label_and_pin_layers(metal, number):
    kit = get_kit("sky130")
    assert kit.layer(metal, "label") == (number, 5)
    assert kit.layer(metal, "pin") == (number, 16)
    assert kit.labels[metal] == (number, 5)
    assert kit.pins[metal] == (number, 16)


def test_no_label_layer_off_metal():
    with pytest.raises(KeyError):
        get_kit("sky130").layer("poly", "label")


# ------------------------------------------------------------------------------
# Device path
# ------------------------------------------------------------------------------

def test_pdk_path_taken_where_the_package_imports():
    importlib.import_module("sky130_hdl21")
    kit = get_kit("sky130")
    assert kit.path == "pdk"
    assert "sky130_hdl21" in kit.report()


def test_pdk_path_uses_the_package_modules():
    from sky130_hdl21 import primitives
    kit = get_kit("sky130", path="pdk")
    assert kit.nmos(w=2, l=0.15).module is primitives.NMOS_1p8V_STD
    assert kit.pmos(w=2, l=0.15).module is primitives.PMOS_1p8V_STD
    assert kit.mim(w=18.1, l=3).module is primitives.MIM_M3
    assert not isinstance(kit.nmos(w=2, l=0.15), h.primitives.PrimitiveCall)


def test_fallback_path_taken_without_the_package(without_pdk_package):
    assert sky130.detect_path() == "fallback"
    with pytest.raises(ImportError):
        sky130.Sky130Kit(path="pdk")
    kit = sky130.Sky130Kit(path="fallback")
    assert "cannot be imported" in kit.report()


def test_import_chooses_fallback_without_the_package(without_pdk_package, monkeypatch):
    try:
        reloaded = importlib.reload(sky130)
        assert reloaded.DEFAULT_PATH == "fallback"
        assert reloaded.KIT.path == "fallback"
        assert get_kit("sky130").path == "fallback"
        devices = signature(_devices(CELLS["meksc_switch"], get_kit("sky130")))
        assert len(devices) == 6
    finally:
        monkeypatch.undo()
        importlib.reload(sky130)
    assert sky130.KIT.path == "pdk"


def test_fallback_netlist_is_plain():
    text = _netlist(switch(CELLS["meksc_switch"], get_kit("sky130", path="fallback")))
    for word in ("ad=", "As=", "pd=", "ps=", "mult=", " m="):
        assert word not in text


@pytest.mark.parametrize("cell", list(CELLS))
def test_fallback_and_pdk_devices_agree(cell):
    params = CELLS[cell]
    pdk = _devices(params, get_kit("sky130", path="pdk"))
    fallback = _devices(params, get_kit("sky130", path="fallback"))

    def key(device):
        return (device.path, device.model, device.nets) + tuple(
            number(device.params.get(name, "1")) for name in ("w", "l", "nf"))

    assert sorted(map(key, pdk)) == sorted(map(key, fallback))
    assert len(pdk) > 0


def test_paths_give_separate_modules():
    params = CELLS["meksc_switch"]
    pdk = switch(params, get_kit("sky130", path="pdk"))
    fallback = switch(params, get_kit("sky130", path="fallback"))
    assert pdk is not fallback
    assert pdk is switch(params, get_kit("sky130", path="pdk"))
    assert pdk.name == fallback.name == params.name


# ------------------------------------------------------------------------------
# Corners of the configurations against the kit's tables
# ------------------------------------------------------------------------------

def _corners(*names):
    import os
    import tomllib
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    corners = {}
    for name in names:
        with open(os.path.join(root, "signoff", name), "rb") as file:
            corners.update({corner["name"]: corner for corner in tomllib.load(file).get("corner", [])})
    return corners


CONFIGURED = _corners("tree_pump_sky130_ci.limits.toml", "tree_pump_sky130_crossings.toml")


@pytest.mark.parametrize("name", sorted(CONFIGURED))
def test_kit_passives_follow_the_configured_corner(name):
    corner = CONFIGURED[name]
    assert corner.get("res", "typical") == corner.get("cap", "typical")
    assert sky130.PASSIVES[name] == corner.get("cap", "typical")


@pytest.mark.parametrize("name", sorted(CONFIGURED))
def test_switch_table_of_each_corner_has_its_transistors(name):
    process, temperature = CONFIGURED[name]["process"], CONFIGURED[name]["temp"]
    twins = [other for other, corner in CONFIGURED.items()
             if (corner["process"], corner["temp"]) == (process, temperature)]
    tables = {str(sky130.SWITCH_OHM_UM[other]) for other in twins}
    assert len(tables) == 1, twins


def test_both_crossings_are_configured():
    assert {"ss_cold_low", "ff_hot_high"} <= set(CONFIGURED)
    assert (CONFIGURED["ss_cold_low"]["process"], CONFIGURED["ss_cold_low"]["cap"]) == ("ss", "low")
    assert (CONFIGURED["ff_hot_high"]["process"], CONFIGURED["ff_hot_high"]["cap"]) == ("ff", "high")

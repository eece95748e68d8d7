# ------------------------------------------------------------------------------
# tests.test_kits
# Kit lookup, tables and the two device paths.
# ------------------------------------------------------------------------------

import importlib
import io
import re
import sys

import hdl21 as h
import pytest

from meksc.kits import KITS, UnknownKit, fallback, get_kit
from meksc.kits import sg13g2, sky130
from meksc.primitives.params import SwitchParams, cells
from meksc.primitives.switch import switch
from meksc.build import kit_cells, module_for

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


@pytest.fixture
def without_ihp_package(monkeypatch):
    """ihp_hdl21 fails to import, as on a machine without it."""
    for name in list(sys.modules):
        if name == "ihp_hdl21" or name.startswith("ihp_hdl21."):
            monkeypatch.delitem(sys.modules, name)
    monkeypatch.setitem(sys.modules, "ihp_hdl21", None)


CELLS = cells(get_kit("sky130"))

PATHS = ("pdk", "fallback")
PACKAGES = {"sky130": "sky130_hdl21", "sg13g2": "ihp_hdl21"}


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def test_kits_lists_sky130_and_sg13g2():
    assert KITS == ("sky130", "sg13g2")


def test_unknown_kit_names_itself_and_the_kits():
    with pytest.raises(UnknownKit) as caught:
        get_kit("nokit")
    assert isinstance(caught.value, ValueError)
    assert "nokit" in str(caught.value)
    assert "sky130" in str(caught.value)
    assert "sg13g2" in str(caught.value)


@pytest.mark.parametrize("name, module", [("sky130", sky130), ("sg13g2", sg13g2)])
def test_get_kit_returns_the_adapter(name, module):
    kit = get_kit(name)
    assert kit is module.KIT
    assert kit.name == name


@pytest.mark.parametrize("name", KITS)
def test_unknown_device_path_raises(name):
    with pytest.raises(ValueError, match="nopath"):
        get_kit(name, path="nopath")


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


def test_sg13g2_pdk_path_taken_where_the_package_imports():
    importlib.import_module("ihp_hdl21")
    kit = get_kit("sg13g2")
    assert kit.path == "pdk"
    assert "ihp_hdl21" in kit.report()


def test_sg13g2_pdk_path_uses_the_package_modules():
    from ihp_hdl21 import primitives
    kit = get_kit("sg13g2", path="pdk")
    assert kit.nmos(w=2, l=0.13).module is primitives.LV_NMOS
    assert kit.pmos(w=2, l=0.13).module is primitives.LV_PMOS
    assert kit.nmos(w=2, l=0.45, voltage="high").module is primitives.HV_NMOS
    assert kit.pmos(w=2, l=0.45, voltage="high").module is primitives.HV_PMOS
    assert kit.mim(w=21, l=21).module is primitives.CAP_CMIM
    assert not isinstance(kit.nmos(w=2, l=0.13), h.primitives.PrimitiveCall)


def test_sg13g2_fallback_path_taken_without_the_package(without_ihp_package):
    assert sg13g2.detect_path() == "fallback"
    with pytest.raises(ImportError):
        sg13g2.Sg13g2Kit(path="pdk")
    kit = sg13g2.Sg13g2Kit(path="fallback")
    assert "cannot be imported" in kit.report()
    assert "ihp_hdl21" in kit.report()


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


def test_sg13g2_import_chooses_fallback_without_the_package(without_ihp_package, monkeypatch):
    try:
        reloaded = importlib.reload(sg13g2)
        assert reloaded.DEFAULT_PATH == "fallback"
        assert reloaded.KIT.path == "fallback"
        kit = get_kit("sg13g2")
        assert kit.path == "fallback"
        params = cells(kit)["meksc_switch"]
        devices = signature(_devices(params, kit))
        models = sorted(model for model, *_ in devices)
        assert models == sorted(["ntap1", "ptap1"] + ["sg13_lv_nmos"] * params.fingers_n
                                + ["sg13_lv_pmos"] * params.fingers_p)
    finally:
        monkeypatch.undo()
        importlib.reload(sg13g2)
    assert sg13g2.KIT.path == "pdk"


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("name", KITS)
def test_report_names_the_path_taken(name, path):
    report = get_kit(name, path=path).report()
    assert report.startswith(f"kit {name}, devices from the ")
    package = "Hdl21 PDK package " + PACKAGES[name]
    if path == "pdk":
        assert package in report and "fallback" not in report
    else:
        assert "fallback SPICE wrappers" in report and package not in report
        assert "cannot be imported" not in report


@pytest.mark.parametrize("name, blocked", [("sky130", "without_pdk_package"), ("sg13g2", "without_ihp_package")])
def test_report_names_the_missing_package(request, name, blocked):
    request.getfixturevalue(blocked)
    module = {"sky130": sky130, "sg13g2": sg13g2}[name]
    report = module.Kit(path="fallback").report()
    assert "fallback SPICE wrappers" in report
    assert f"{PACKAGES[name]} cannot be imported" in report


@pytest.mark.parametrize("name", KITS)
def test_fallback_netlist_is_plain(name):
    kit = get_kit(name, path="fallback")
    text = _netlist(switch(cells(kit)["meksc_switch"], kit))
    for word in ("ad=", "As=", "pd=", "ps=", "mult=", " m="):
        assert word not in text


@pytest.mark.parametrize("cell", [*CELLS, "meksc_reservoir"])
@pytest.mark.parametrize("name", KITS)
def test_fallback_and_pdk_devices_agree(name, cell):
    params = kit_cells(get_kit(name))[cell]
    pdk = _devices(params, get_kit(name, path="pdk"))
    fallback = _devices(params, get_kit(name, path="fallback"))

    def key(device):
        return (device.path, device.model, device.nets) + tuple(
            number(device.params.get(param, "1")) for param in ("w", "l", "nf", "ng"))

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
# Device classes
# ------------------------------------------------------------------------------

# NMOS and PMOS model of each class. SKY130 has the 01v8 devices in both.
CLASS_MODELS = {
    ("sky130", "low"):  ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"),
    ("sky130", "high"): ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"),
    ("sg13g2", "low"):  ("sg13_lv_nmos",            "sg13_lv_pmos"),
    ("sg13g2", "high"): ("sg13_hv_nmos",            "sg13_hv_pmos"),
}


# Bulks of a switch. SKY130's taps are wires, so its bulks are the rails.
# SG13G2's are devices, each tying one internal net to its rail.
RAILS = {"nmos": ("VSS", "ptap1"), "pmos": ("VDD", "ntap1")}
TAPPED = {"sky130": False, "sg13g2": True}


def _bulk_problems(devices, name, voltage, ports):
    """What is amiss with the bulks and taps of a switch's devices."""
    problems = []
    models = dict(zip(("nmos", "pmos"), CLASS_MODELS[name, voltage]))
    taps = [device for device in devices if device.model in ("ptap1", "ntap1")]
    if not TAPPED[name] and taps:
        problems.append(f"tap devices {', '.join(device.path for device in taps)}")

    bulks = {}
    for kind, (rail, tap) in RAILS.items():
        nets = sorted({device.nets[3] for device in devices if device.model == models[kind]})
        if len(nets) != 1:
            problems.append(f"{kind} bulks on {', '.join(nets) or 'no net'}")
            continue
        bulks[kind] = nets[0]
        tied = [device.nets for device in devices if device.model == tap]
        if not TAPPED[name]:
            if nets[0] != rail:
                problems.append(f"{kind} bulks on {nets[0]}, expected {rail}")
            continue
        if nets[0] in ports:
            problems.append(f"{kind} bulks on the port {nets[0]}")
        if tied != [(rail, nets[0])]:
            problems.append(f"{tap} on {tied}, expected one on ({rail}, {nets[0]})")

    if len(bulks) == 2 and bulks["nmos"] == bulks["pmos"]:
        problems.append(f"nmos and pmos bulks both on {bulks['nmos']}")
    return problems


@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("name, voltage", list(CLASS_MODELS))
def test_switch_models_follow_the_voltage_class(name, voltage, path):
    kit = get_kit(name, path=path)
    params = SwitchParams(name=f"meksc_switch_{voltage}", length=kit.switch_length[voltage], voltage=voltage)
    devices = _devices(params, kit)
    nmos, pmos = CLASS_MODELS[name, voltage]
    assert _bulk_problems(devices, name, voltage, params.ports) == []
    assert [device.model for device in devices if len(device.nets) == 4] == \
        [nmos] * params.fingers_n + [pmos] * params.fingers_p
    assert len(devices) == params.fingers_n + params.fingers_p + 2 * TAPPED[name]


# Planted faults the bulk check must catch
BULK_FAULTS = {
    "nmos_bulk_on_the_rail":      ("sg13g2", r"(xmn0\n\+ A EN B )substrate", r"\1VSS",
                                   "nmos bulks on VSS, substrate"),
    "pmos_bulk_on_the_substrate": ("sg13g2", r"(xmp0\n\+ A ENB B )well", r"\1substrate",
                                   "pmos bulks on substrate, well"),
    "ntap_on_the_ground":         ("sg13g2", r"(\n\+ )VDD( well \n\+ ntap1\n)", r"\1VSS\2",
                                   "ntap1 on [('VSS', 'well')], expected one on (VDD, well)"),
    "ptap_missing":               ("sg13g2", r"x\w+\n\+ VSS substrate \n\+ ptap1\n(\+ [^\n]*\n)+", "",
                                   "ptap1 on [], expected one on (VSS, substrate)"),
    "pfet_bulk_off_the_rail":     ("sky130", r"(xmp0\n\+ A ENB B )VDD", r"\1VSS",
                                   "pmos bulks on VDD, VSS"),
}


@pytest.mark.parametrize("case", BULK_FAULTS)
def test_switch_bulk_fault_is_found(case):
    name, pattern, replacement, problem = BULK_FAULTS[case]
    kit = get_kit(name)
    params = cells(kit)["meksc_switch"]
    text = _netlist(module_for(params, kit))
    bad, count = re.subn(pattern, replacement, text, count=1)
    assert count == 1, f"no {pattern!r} in the netlist"
    devices = flatten(parse_netlist(bad), params.name)
    assert _bulk_problems(devices, name, "low", params.ports) == [problem]


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", PATHS)
def test_sg13g2_tap_is_the_fallback_module_on_both_paths(path):
    kit = get_kit("sg13g2", path=path)
    for kind, model in (("ptap", "ptap1"), ("ntap", "ntap1")):
        call = kit.tap(kind, 3.84, 0.78)
        assert call.module is fallback.SG13G2_TAPS[kind]
        assert call.module.name == kit.model(kind) == model
        assert [port.name for port in call.module.port_list] == ["tie", "well"]
        assert (float(call.params.w), float(call.params.l)) == (3.84e-6, 7.8e-7)


@pytest.mark.parametrize("path", PATHS)
def test_sky130_taps_are_wires(path):
    kit = get_kit("sky130", path=path)
    assert kit.tap("ptap", 3.84, 0.78) is None
    assert kit.tap("ntap", 3.84, 0.78) is None


@pytest.mark.parametrize("name", KITS)
def test_unknown_tap_kind_raises(name):
    with pytest.raises(KeyError, match="nokind"):
        get_kit(name).tap("nokind", 3.84, 0.78)


# 0.78 um is the least side of a ptap1, either side just under it fails
@pytest.mark.parametrize("w, l, passes", [(0.78, 3.0, True), (3.0, 0.78, True),
                                          (0.775, 3.0, False), (3.0, 0.775, False)],
                         ids=["width_at", "length_at", "width_under", "length_under"])
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_sg13g2_tap_least_side(kind, w, l, passes):
    kit = get_kit("sg13g2")
    if passes:
        assert kit.tap(kind, w, l).module is fallback.SG13G2_TAPS[kind]
    else:
        with pytest.raises(ValueError, match="under the least"):
            kit.tap(kind, w, l)


@pytest.mark.parametrize("name", KITS)
def test_unknown_voltage_class_raises(name):
    with pytest.raises(ValueError, match="medium"):
        SwitchParams(voltage="medium")
    with pytest.raises(KeyError, match="medium"):
        get_kit(name).nmos(w=2, l=0.5, voltage="medium")


# ------------------------------------------------------------------------------
# cap_cmim plates
# ------------------------------------------------------------------------------

def _plates_reversed(text, cell, plates):
    """cap_cmim devices of `cell` off the dummy ring whose nets are not the
    top and bottom `plates` in that order."""
    devices = flatten(parse_netlist(text), cell)
    caps = [device for device in devices if device.model == "cap_cmim" and device.nets != ("VSS", "VSS")]
    assert caps, f"no cap_cmim off the dummy ring in {cell}"
    return [device.path for device in caps if device.nets != plates]


def _plate_cells(kit):
    built = kit_cells(kit)
    return {"meksc_reservoir": (built["meksc_reservoir"], ("VOUT", "VSS")),
            "meksc_mim_6x6":   (built["meksc_mim_6x6"],   ("TOP", "BOT"))}


@pytest.mark.parametrize("cell", ["meksc_reservoir", "meksc_mim_6x6"])
@pytest.mark.parametrize("path", PATHS)
def test_cap_cmim_takes_the_top_plate_first(path, cell):
    kit = get_kit("sg13g2", path=path)
    params, plates = _plate_cells(kit)[cell]
    text = _netlist(module_for(params, kit))
    assert _plates_reversed(text, cell, plates) == []


def test_cap_cmim_with_its_plates_swapped_is_found():
    kit = get_kit("sg13g2", path="pdk")
    params, plates = _plate_cells(kit)["meksc_reservoir"]
    text = _netlist(module_for(params, kit))
    swapped = text.replace("+ VOUT VSS \n+ cap_cmim", "+ VSS VOUT \n+ cap_cmim", 1)
    assert swapped != text
    assert _plates_reversed(swapped, "meksc_reservoir", plates) == ["xmim0"]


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

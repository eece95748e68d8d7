# ------------------------------------------------------------------------------
# tests.test_two_kits
# One call builds each primitive on both kits.
# ------------------------------------------------------------------------------

import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from meksc.build import build, kit_cells
from meksc.checks.netlist import flatten, read_netlist
from meksc.kits import get_kit
from meksc.primitives.params import GuardRingParams, MimArrayParams, SwitchParams, cells

ROOT       = Path(__file__).resolve().parents[1]
KITS       = ("sky130", "sg13g2")
PRIMITIVES = ("meksc_switch", "meksc_switch_hv", "meksc_mim_6x6", "meksc_mim_12x12", "meksc_guard_ring")


def _adapter_fields(params, kit):
    """The fields of a primitive's parameters that the adapter sets."""
    if isinstance(params, SwitchParams):
        return {"length": kit.switch_length[params.voltage]}
    if isinstance(params, MimArrayParams):
        return {"unit": kit.mim_unit, "dummy": kit.mim_dummy}
    if isinstance(params, GuardRingParams):
        return {"group": dataclasses.replace(params.group, **_adapter_fields(params.group, kit))}
    raise TypeError(type(params).__name__)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folders = {}
    for name in KITS:
        out = tmp_path_factory.mktemp(name)
        build(get_kit(name), out, list(PRIMITIVES), log=lambda line: None)
        folders[name] = out
    return folders


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_both_kits_build_the_same_primitives():
    assert list(cells(get_kit("sky130"))) == list(cells(get_kit("sg13g2"))) == list(PRIMITIVES)


@pytest.mark.parametrize("name", PRIMITIVES)
def test_parameters_differ_only_through_the_adapter(name):
    sky130, sg13g2 = get_kit("sky130"), get_kit("sg13g2")
    first, second = cells(sky130)[name], cells(sg13g2)[name]
    assert dataclasses.replace(first, **_adapter_fields(first, sg13g2)) == second
    assert dataclasses.replace(second, **_adapter_fields(second, sky130)) == first


def test_adapter_values_do_differ():
    sky130, sg13g2 = get_kit("sky130"), get_kit("sg13g2")
    assert cells(sky130)["meksc_mim_6x6"].unit != cells(sg13g2)["meksc_mim_6x6"].unit
    assert cells(sky130)["meksc_switch_hv"].length != cells(sg13g2)["meksc_switch_hv"].length


# ------------------------------------------------------------------------------
# Built views
# ------------------------------------------------------------------------------

def _layers(path):
    layout = db.Layout()
    layout.read(str(path))
    found = set()
    for index in layout.layer_indexes():
        if not layout.top_cell().bbox_per_layer(index).empty():
            info = layout.get_info(index)
            found.add((info.layer, info.datatype))
    return found, layout


def _labels(layout):
    top = layout.top_cell()
    names = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                info = layout.get_info(index)
                names[shape.text_string] = (info.layer, info.datatype)
    return names


@pytest.mark.parametrize("name", PRIMITIVES)
@pytest.mark.parametrize("kit_name", KITS)
def test_layout_uses_only_its_kit_layers(built, name, kit_name):
    kit = get_kit(kit_name)
    allowed = set(kit.layers.values()) | set(kit.labels.values()) | set(kit.pins.values())
    found, _ = _layers(built[kit_name] / "gds" / f"{name}.gds")
    other = get_kit(KITS[1 - KITS.index(kit_name)])
    if kit.drawing == "pcell":
        # the kit's PCells draw marker layers of their own, which no drawing names
        found = {layer for layer in found if layer in set(other.layers.values()) or layer in allowed}
    assert found <= allowed, sorted(found - allowed)


@pytest.mark.parametrize("name", PRIMITIVES)
def test_ports_are_labelled_alike_on_both_kits(built, name):
    labels = {}
    for kit_name in KITS:
        kit = get_kit(kit_name)
        _, layout = _layers(built[kit_name] / "gds" / f"{name}.gds")
        found = _labels(layout)
        label_layers = set(kit.labels.values())
        assert all(layer in label_layers for layer in found.values()), found
        labels[kit_name] = set(found)
    params = cells(get_kit("sky130"))[name]
    assert labels["sky130"] == labels["sg13g2"] == set(params.ports)


def _taps_as_wires(found, kit):
    """Devices but the taps, each tap's well net renamed to its tie, as
    signoff's LVS reads them."""
    models = {kit.model("ptap"), kit.model("ntap")} if kit.drawing == "pcell" else set()
    joined = {device.nets[1]: device.nets[0] for device in found if device.model in models}
    return [tuple(joined.get(net, net) for net in device.nets) for device in found
            if device.model not in models]


@pytest.mark.parametrize("name", PRIMITIVES)
def test_netlists_differ_only_in_the_kit_devices(built, name):
    devices = {}
    for kit_name in KITS:
        kit = get_kit(kit_name)
        found = flatten(read_netlist(built[kit_name] / "spice" / f"{name}.spice"), name)
        assert {device.model for device in found} <= set(kit.devices.values())
        devices[kit_name] = sorted(_taps_as_wires(found, kit))
    assert devices["sky130"] == devices["sg13g2"]


@pytest.mark.parametrize("name", ("meksc_switch", "meksc_switch_hv", "meksc_guard_ring"))
def test_switch_class_reaches_the_netlist(built, name):
    kit = get_kit("sg13g2")
    found = flatten(read_netlist(built["sg13g2"] / "spice" / f"{name}.spice"), name)
    voltage = "high" if name == "meksc_switch_hv" else "low"
    mos = [device for device in found if device.model not in {kit.model(kind) for kind in ("mim", "ptap", "ntap")}]
    assert mos
    for device in mos:
        assert device.model in (kit.model("nmos", voltage), kit.model("pmos", voltage))


# ------------------------------------------------------------------------------
# PCells out of reach
# ------------------------------------------------------------------------------

def _build(out, pdk_root):
    environment = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run([sys.executable, "-m", "meksc.build", "--kit", "sg13g2", "--out", str(out),
                           "--cells", "meksc_mim_6x6"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_missing_pcell_library_stops_the_build(tmp_path):
    result = _build(tmp_path / "out", tmp_path / "nopdk")
    assert result.returncode == 1
    assert "ihp-sg13g2/libs.tech/klayout/python" in result.stderr
    assert not list((tmp_path / "out").rglob("*.gds"))


def test_broken_pcell_package_stops_the_build(tmp_path):
    python = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    package = python / "sg13g2_pycell_lib"
    package.mkdir(parents=True)
    (python / "pycell4klayout-api" / "source" / "python").mkdir(parents=True)
    (package / "__init__.py").write_text("from cni.tech import Tech\n")
    result = _build(tmp_path / "out", tmp_path / "pdk")
    assert result.returncode == 1
    assert "sg13g2_pycell_lib does not load" in result.stderr and "cni" in result.stderr
    assert not list((tmp_path / "out").rglob("*.gds"))

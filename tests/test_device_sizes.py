# ------------------------------------------------------------------------------
# tests.test_device_sizes
# Netlisted device sizes of both kits against the parameters.
# ------------------------------------------------------------------------------

import importlib
import io
import math
import re

import hdl21 as h
import pytest

from meksc.build import kit_cells, module_for
from meksc.kits import get_kit, sg13g2, sky130
from meksc.primitives.params import GuardRingParams, MimArrayParams, ReservoirParams, SwitchParams, cells

from meksc.checks.netlist import NetlistError, flatten, number, parse_netlist, size

from test_kits import without_ihp_package, without_pdk_package  # noqa: F401, fixtures

RELATIVE = 1e-9

KITS    = ("sky130", "sg13g2")
PATHS   = ("pdk", "fallback")
MODULES = {"sky130": sky130, "sg13g2": sg13g2}

# Netlist number of one um, as the kits' models read their sizes
UNITS = {"sky130": 1.0, "sg13g2": 1e-6}

CELLS = ("meksc_switch", "meksc_switch_hv", "meksc_mim_6x6", "meksc_mim_12x12", "meksc_guard_ring",
         "meksc_reservoir")

MODELS = {
    "sky130": {
        "nmos_low":  "sky130_fd_pr__nfet_01v8",
        "pmos_low":  "sky130_fd_pr__pfet_01v8",
        "nmos_high": "sky130_fd_pr__nfet_01v8",
        "pmos_high": "sky130_fd_pr__pfet_01v8",
        "mim":       "sky130_fd_pr__cap_mim_m3_1",
    },
    "sg13g2": {
        "nmos_low":  "sg13_lv_nmos",
        "pmos_low":  "sg13_lv_pmos",
        "nmos_high": "sg13_hv_nmos",
        "pmos_high": "sg13_hv_pmos",
        "mim":       "cap_cmim",
    },
}


# ------------------------------------------------------------------------------
# Intended and netlisted sizes
# ------------------------------------------------------------------------------

def built(kit):
    """The kit's primitives and its reservoir, by name."""
    return {**cells(kit), "meksc_reservoir": kit_cells(kit)["meksc_reservoir"]}


def intended(params, kit_name):
    """(model, nets, w, l) of every device the parameters ask for, sizes in um."""
    models = MODELS[kit_name]

    if isinstance(params, SwitchParams):
        nmos, pmos = models[f"nmos_{params.voltage}"], models[f"pmos_{params.voltage}"]
        return ([(nmos, ("A", "EN", "B", "VSS"), params.finger_n, params.length)] * params.fingers_n
                + [(pmos, ("A", "ENB", "B", "VDD"), params.finger_p, params.length)] * params.fingers_p)

    if isinstance(params, MimArrayParams):
        mim, unit, dummy = models["mim"], params.unit, params.dummy
        return ([(mim, ("TOP", "BOT"), unit, unit)] * params.units
                + [(mim, ("VSS", "VSS"), unit, dummy)] * (2 * params.cols)
                + [(mim, ("VSS", "VSS"), dummy, unit)] * (2 * params.rows)
                + [(mim, ("VSS", "VSS"), dummy, dummy)] * 4)

    if isinstance(params, GuardRingParams):
        return intended(params.group, kit_name)

    if isinstance(params, ReservoirParams):
        nmos = models[f"nmos_{params.voltage}"]
        return ([(nmos, ("VSS", "VOUT", "VSS", "VSS"), params.mos_width, params.mos_length)] * params.mos_units
                + [(models["mim"], ("VOUT", "VSS"), params.unit, params.unit)] * params.mim_units)

    raise TypeError(type(params).__name__)


def netlisted(text, cell, unit):
    """(model, nets, w, l) of every device of `cell` in the netlist text, sizes in um."""
    found = []
    for device in flatten(parse_netlist(text, cell), cell):
        w, l = size(device)
        found.append((device.model, device.nets, w / unit, l / unit))
    return found


def mismatches(expected, found):
    """Differences between two lists of (model, nets, w, l), empty when every
    size is within RELATIVE of its intended value."""
    def grouped(entries):
        groups = {}
        for model, nets, w, l in entries:
            groups.setdefault((model, tuple(nets)), []).append((w, l))
        return {key: sorted(sizes) for key, sizes in groups.items()}

    def near(found, wanted):
        return math.isclose(found, wanted, rel_tol=RELATIVE, abs_tol=0.0)

    wanted, got = grouped(expected), grouped(found)
    problems = []
    for key in sorted(set(wanted) | set(got)):
        model, nets = key
        want, have = wanted.get(key, []), got.get(key, [])
        if len(want) != len(have):
            problems.append(f"{model} on {' '.join(nets)}: {len(have)} devices, expected {len(want)}")
            continue
        for (w0, l0), (w1, l1) in zip(want, have):
            if not (near(w1, w0) and near(l1, l0)):
                problems.append(f"{model} on {' '.join(nets)}: w={w1!r} l={l1!r} um, expected w={w0!r} l={l0!r}")
    return problems


def _netlist(params, kit):
    text = io.StringIO()
    h.netlist(module_for(params, kit), text, fmt="spice")
    return text.getvalue()


@pytest.fixture(scope="module")
def netlists():
    """Netlist text of every cell of both kits on both device paths, by (kit, path, cell)."""
    texts = {}
    for kit_name in KITS:
        for path in PATHS:
            kit = get_kit(kit_name, path=path)
            for name, params in built(kit).items():
                texts[kit_name, path, name] = _netlist(params, kit)
    return texts


def _changed(text, key, factor):
    """The text with the first `key` value of a device times `factor`."""
    def scaled(match):
        return f"{key}='{number(match.group(1)) * factor!r}'"

    changed, count = re.subn(rf"\b{key}='([^']+)'", scaled, text, count=1)
    assert count == 1, f"no {key}= in the netlist"
    return changed


# ------------------------------------------------------------------------------
# Every cell of each kit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_netlist_unit_of_each_kit(kit_name):
    for path in PATHS:
        assert get_kit(kit_name, path=path).netlist_unit == UNITS[kit_name]


@pytest.mark.parametrize("kit_name", KITS)
def test_every_primitive_and_the_reservoir_is_covered(kit_name):
    assert sorted(built(get_kit(kit_name))) == sorted(CELLS)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("kit_name", KITS)
def test_sizes_match_parameters(netlists, kit_name, path, cell):
    kit = get_kit(kit_name, path=path)
    params = built(kit)[cell]
    found = netlisted(netlists[kit_name, path, cell], cell, kit.netlist_unit)
    assert found
    assert mismatches(intended(params, kit_name), found) == []


@pytest.mark.parametrize("kit_name, blocked", [("sky130", "without_pdk_package"), ("sg13g2", "without_ihp_package")])
def test_sizes_match_parameters_without_the_package(request, monkeypatch, kit_name, blocked):
    # The module is loaded again with the package blocked, so that its adapter
    # class is new and no generated module of the pdk path is reused
    request.getfixturevalue(blocked)
    module = MODULES[kit_name]
    try:
        kit = importlib.reload(module).KIT
        assert kit.path == "fallback"
        problems = {}
        for name, params in built(kit).items():
            found = netlisted(_netlist(params, kit), name, kit.netlist_unit)
            problems[name] = mismatches(intended(params, kit_name), found)
        assert sorted(problems) == sorted(CELLS)
        assert problems == {name: [] for name in CELLS}
    finally:
        monkeypatch.undo()
        importlib.reload(module)
    assert module.KIT.path == "pdk"


# ------------------------------------------------------------------------------
# Planted faults the comparison must catch
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("factor", [1e6, 1e-6], ids=["million_over", "million_under"])
@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("path", PATHS)
@pytest.mark.parametrize("kit_name", KITS)
def test_size_a_million_off_fails(netlists, kit_name, path, key, factor):
    kit = get_kit(kit_name, path=path)
    params = built(kit)["meksc_switch_hv"]
    bad = _changed(netlists[kit_name, path, "meksc_switch_hv"], key, factor)
    problems = mismatches(intended(params, kit_name), netlisted(bad, "meksc_switch_hv", kit.netlist_unit))
    assert len(problems) == 1
    assert problems[0].startswith(MODELS[kit_name]["nmos_high"])


def test_width_a_million_off_in_a_written_netlist_fails():
    params = SwitchParams(fingers_n=1, fingers_p=1, length=0.45, voltage="high")
    good = (".SUBCKT meksc_switch A B EN ENB VDD VSS\n"
            "xmn0 A EN B VSS sg13_hv_nmos w='{w}' l='4.5e-07' ng='1'\n"
            "xmp0 A ENB B VDD sg13_hv_pmos w='2e-06' l='4.5e-07' ng='1'\n"
            ".ENDS\n")
    expected = intended(params, "sg13g2")
    assert mismatches(expected, netlisted(good.format(w="2e-06"), "meksc_switch", 1e-6)) == []
    problems = mismatches(expected, netlisted(good.format(w="2"), "meksc_switch", 1e-6))
    assert len(problems) == 1 and problems[0].startswith("sg13_hv_nmos on A EN B VSS: w=")


# The other kit's unit reads every size a million off
@pytest.mark.parametrize("kit_name, other", [("sky130", "sg13g2"), ("sg13g2", "sky130")])
def test_size_read_in_the_other_kit_unit_fails(netlists, kit_name, other):
    params = built(get_kit(kit_name))["meksc_switch"]
    found = netlisted(netlists[kit_name, "pdk", "meksc_switch"], "meksc_switch", UNITS[other])
    assert len(mismatches(intended(params, kit_name), found)) == params.fingers_n + params.fingers_p


@pytest.mark.parametrize("factor, passes", [(1 + 2e-9, False), (1 - 2e-9, False),
                                            (1 + 0.5e-9, True), (1 - 0.5e-9, True)],
                         ids=["past_over", "past_under", "within_over", "within_under"])
@pytest.mark.parametrize("kit_name", KITS)
def test_size_at_the_relative_limit(netlists, kit_name, factor, passes):
    kit = get_kit(kit_name, path="pdk")
    params = built(kit)["meksc_switch"]
    edited = _changed(netlists[kit_name, "pdk", "meksc_switch"], "w", factor)
    problems = mismatches(intended(params, kit_name), netlisted(edited, "meksc_switch", kit.netlist_unit))
    assert (problems == []) == passes


@pytest.mark.parametrize("kit_name", KITS)
def test_device_missing_from_the_netlist_fails(netlists, kit_name):
    kit = get_kit(kit_name, path="pdk")
    params = built(kit)["meksc_reservoir"]
    text = netlists[kit_name, "pdk", "meksc_reservoir"]
    fewer, count = re.subn(r"xmim0\n(\+ [^\n]*\n)+", "", text, count=1)
    assert count == 1
    problems = mismatches(intended(params, kit_name), netlisted(fewer, "meksc_reservoir", kit.netlist_unit))
    assert problems == [f"{MODELS[kit_name]['mim']} on VOUT VSS: {params.mim_units - 1} devices, "
                        f"expected {params.mim_units}"]


# ------------------------------------------------------------------------------
# Missing or garbled sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("replacement", ["", "w='2 um' ", "w='' ", "w='two' "],
                         ids=["missing", "with_a_unit", "empty", "garbled"])
@pytest.mark.parametrize("kit_name", KITS)
def test_unreadable_width_raises(netlists, kit_name, replacement):
    kit = get_kit(kit_name, path="pdk")
    text = netlists[kit_name, "pdk", "meksc_switch"]
    bad, count = re.subn(r"\bw='[^']+' ", replacement, text, count=1)
    assert count == 1
    with pytest.raises(NetlistError):
        netlisted(bad, "meksc_switch", kit.netlist_unit)


def test_missing_cell_raises(netlists):
    with pytest.raises(NetlistError):
        netlisted(netlists["sg13g2", "pdk", "meksc_switch"], "meksc_mim_6x6", 1e-6)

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

from meksc.blocks.tree_pump import converter_params
from meksc.build import kit_cells, module_for, write_netlist
from meksc.kits import get_kit, sg13g2, sky130
from meksc.layout.taps import taps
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
        "ptap":      "ptap1",
        "ntap":      "ntap1",
    },
}

# NMOS and PMOS bulk nets. SKY130's taps are wires to the rails, SG13G2's
# are devices that tie an internal substrate and well net to them.
BULKS = {"sky130": ("VSS", "VDD"), "sg13g2": ("substrate", "well")}
RING_WELL = "ring_well"



# ------------------------------------------------------------------------------
# Intended and netlisted sizes
# ------------------------------------------------------------------------------

def built(kit):
    """The kit's primitives and its reservoir, by name."""
    return {**cells(kit), "meksc_reservoir": kit_cells(kit)["meksc_reservoir"]}


def intended(params, kit):
    """(model, nets, w, l) of every device the parameters ask for, sizes in um."""
    models = MODELS[kit.name]
    substrate, well = BULKS[kit.name]

    def tapped(found, nets):
        return [(models[tap.kind], (tap.tie, nets[tap.kind]), *tap.size()) for tap in found]

    if isinstance(params, SwitchParams):
        nmos, pmos = models[f"nmos_{params.voltage}"], models[f"pmos_{params.voltage}"]
        return ([(nmos, ("A", "EN", "B", substrate), params.finger_n, params.length)] * params.fingers_n
                + [(pmos, ("A", "ENB", "B", well), params.finger_p, params.length)] * params.fingers_p
                + tapped(taps(params, kit), {"ptap": substrate, "ntap": well}))

    if isinstance(params, MimArrayParams):
        mim, unit, dummy = models["mim"], params.unit, params.dummy
        return ([(mim, ("TOP", "BOT"), unit, unit)] * params.units
                + [(mim, ("VSS", "VSS"), unit, dummy)] * (2 * params.cols)
                + [(mim, ("VSS", "VSS"), dummy, unit)] * (2 * params.rows)
                + [(mim, ("VSS", "VSS"), dummy, dummy)] * 4)

    # the switch flat in the ring's module, the ring's n-well tap on a net of its own
    if isinstance(params, GuardRingParams):
        inside = len(taps(params.group, kit))
        return (intended(params.group, kit)
                + tapped(taps(params, kit)[inside:], {"ptap": substrate, "ntap": RING_WELL}))

    if isinstance(params, ReservoirParams):
        nmos = models[f"nmos_{params.voltage}"]
        return ([(nmos, ("VSS", "VOUT", "VSS", substrate), params.mos_width, params.mos_length)] * params.mos_units
                + [(models["mim"], ("VOUT", "VSS"), params.unit, params.unit)] * params.mim_units
                + tapped(taps(params, kit), {"ptap": substrate}))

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


def _model(kit_name, target, voltage="low"):
    """Model of a target device, nmos, mim, ptap or ntap."""
    return MODELS[kit_name][f"nmos_{voltage}" if target == "nmos" else target]


def _instance(text, model):
    """Start and end of the first instance of `model` in netlist text."""
    for match in re.finditer(r"^x\S+\n(\+ [^\n]*\n)+", text, re.MULTILINE):
        if match.group(0).splitlines()[2] == f"+ {model}":
            return match.span()
    raise AssertionError(f"no {model} in the netlist")


def _edited(text, model, pattern, replacement):
    """The text with `pattern` replaced once in the first instance of `model`."""
    start, end = _instance(text, model)
    changed, count = re.subn(pattern, replacement, text[start:end], count=1)
    assert count == 1, f"no {pattern!r} in {text[start:end]!r}"
    return text[:start] + changed + text[end:]


def _changed(text, key, factor, model):
    """The text with the `key` value of the first `model` device times `factor`."""
    def scaled(match):
        return f"{key}='{number(match.group(1)) * factor!r}'"

    return _edited(text, model, rf"\b{key}='([^']+)'", scaled)


# Every device class of each kit that the planted faults go into
TARGETS = ([(kit_name, "nmos") for kit_name in KITS]
           + [(kit_name, kind) for kit_name in KITS for kind in ("ptap", "ntap") if kind in MODELS[kit_name]])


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


# Tap kinds that each cell's drawing places as devices
TAPPED = {
    "sky130": {cell: set() for cell in CELLS},
    "sg13g2": {"meksc_switch": {"ptap", "ntap"}, "meksc_switch_hv": {"ptap", "ntap"},
               "meksc_mim_6x6": set(), "meksc_mim_12x12": set(),
               "meksc_guard_ring": {"ptap", "ntap"}, "meksc_reservoir": {"ptap"}},
}


@pytest.mark.parametrize("kit_name", KITS)
def test_tap_devices_of_each_cell(kit_name):
    kit = get_kit(kit_name)
    found = {name: {tap.kind for tap in taps(params, kit)} for name, params in built(kit).items()}
    assert found == TAPPED[kit_name]


@pytest.mark.parametrize("kit_name, path, cell",
                         [(kit_name, path, cell) for kit_name in KITS for path in PATHS for cell in CELLS])
def test_sizes_match_parameters(netlists, kit_name, path, cell):
    kit = get_kit(kit_name, path=path)
    params = built(kit)[cell]
    found = netlisted(netlists[kit_name, path, cell], cell, kit.netlist_unit)
    assert found
    assert mismatches(intended(params, kit), found) == []


BLOCKED = {"sky130": "without_pdk_package", "sg13g2": "without_ihp_package"}


@pytest.mark.parametrize("kit_name, cell", [(kit_name, cell) for kit_name in KITS for cell in CELLS])
def test_sizes_match_parameters_without_the_package(request, monkeypatch, kit_name, cell):
    # The module is loaded again with the package blocked, so that its adapter
    # class is new and no generated module of the pdk path is reused
    request.getfixturevalue(BLOCKED[kit_name])
    module = MODULES[kit_name]
    try:
        kit = importlib.reload(module).KIT
        assert kit.path == "fallback"
        params = built(kit)[cell]
        found = netlisted(_netlist(params, kit), cell, kit.netlist_unit)
        assert found
        assert mismatches(intended(params, kit), found) == []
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
@pytest.mark.parametrize("kit_name, target", TARGETS)
def test_size_a_million_off_fails(netlists, kit_name, target, path, key, factor):
    kit = get_kit(kit_name, path=path)
    params = built(kit)["meksc_switch_hv"]
    model = _model(kit_name, target, "high")
    bad = _changed(netlists[kit_name, path, "meksc_switch_hv"], key, factor, model)
    problems = mismatches(intended(params, kit), netlisted(bad, "meksc_switch_hv", kit.netlist_unit))
    assert len(problems) == 1
    assert problems[0].startswith(f"{model} on ")


WRITTEN = (".SUBCKT meksc_switch A B EN ENB VDD VSS\n"
           "xmn0 A EN B substrate sg13_hv_nmos w='{mos}' l='4.5e-07' ng='1'\n"
           "xmp0 A ENB B well sg13_hv_pmos w='2e-06' l='4.5e-07' ng='1'\n"
           "xptap0 VSS substrate ptap1 R='110.467345' w='{tap}' l='7.8e-07'\n"
           "xntap1 VDD well ntap1 R='99.08999' w='2.63e-06' l='1e-06'\n"
           ".ENDS\n")


@pytest.mark.parametrize("mos, tap, problem", [
    ("2",     "2.63e-06", "sg13_hv_nmos on A EN B substrate: w="),
    ("2e-06", "2.63",     "ptap1 on VSS substrate: w="),
], ids=["nmos", "ptap"])
def test_width_a_million_off_in_a_written_netlist_fails(mos, tap, problem):
    params = SwitchParams(fingers_n=1, fingers_p=1, length=0.45, voltage="high")
    expected = intended(params, get_kit("sg13g2"))
    good = WRITTEN.format(mos="2e-06", tap="2.63e-06")
    assert mismatches(expected, netlisted(good, "meksc_switch", 1e-6)) == []
    problems = mismatches(expected, netlisted(WRITTEN.format(mos=mos, tap=tap), "meksc_switch", 1e-6))
    assert len(problems) == 1 and problems[0].startswith(problem)


# The other kit's unit reads every size a million off
@pytest.mark.parametrize("kit_name, other", [("sky130", "sg13g2"), ("sg13g2", "sky130")])
def test_size_read_in_the_other_kit_unit_fails(netlists, kit_name, other):
    kit = get_kit(kit_name)
    params = built(kit)["meksc_switch"]
    found = netlisted(netlists[kit_name, "pdk", "meksc_switch"], "meksc_switch", UNITS[other])
    expected = intended(params, kit)
    assert len(expected) == params.fingers_n + params.fingers_p + len(TAPPED[kit_name]["meksc_switch"])
    assert len(mismatches(expected, found)) == len(expected)


@pytest.mark.parametrize("factor, passes", [(1 + 2e-9, False), (1 - 2e-9, False),
                                            (1 + 0.5e-9, True), (1 - 0.5e-9, True)],
                         ids=["past_over", "past_under", "within_over", "within_under"])
@pytest.mark.parametrize("kit_name, target", TARGETS)
def test_size_at_the_relative_limit(netlists, kit_name, target, factor, passes):
    kit = get_kit(kit_name, path="pdk")
    params = built(kit)["meksc_switch"]
    model = _model(kit_name, target)
    edited = _changed(netlists[kit_name, "pdk", "meksc_switch"], "w", factor, model)
    problems = mismatches(intended(params, kit), netlisted(edited, "meksc_switch", kit.netlist_unit))
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0].startswith(f"{model} on ")


# With a MiM gone the SG13G2 reservoir's ptap group keeps its count, so its
# annular tap is compared by size and fails on its own
@pytest.mark.parametrize("kit_name, target, cell", [
    ("sky130", "mim",  "meksc_reservoir"),
    ("sg13g2", "mim",  "meksc_reservoir"),
    ("sg13g2", "ptap", "meksc_reservoir"),
    ("sg13g2", "ntap", "meksc_switch"),
])
def test_device_missing_from_the_netlist_fails(netlists, kit_name, target, cell):
    kit = get_kit(kit_name, path="pdk")
    params = built(kit)[cell]
    model = _model(kit_name, target)
    text = netlists[kit_name, "pdk", cell]
    start, end = _instance(text, model)
    nets = re.search(r"^\+ ([^\n]*?) ?$", text[start:end], re.MULTILINE).group(1)
    fewer = text[:start] + text[end:]

    expected = intended(params, kit)
    count = sum(entry[:2] == (model, tuple(nets.split())) for entry in expected)
    assert count > 0
    problems = mismatches(expected, netlisted(fewer, cell, kit.netlist_unit))
    assert problems == [f"{model} on {nets}: {count - 1} devices, expected {count}"]


# ------------------------------------------------------------------------------
# Converter of each kit
# ------------------------------------------------------------------------------

# The converter's sizes are compared device by device, by instance path, as
# (model, (path,), w, l) in um. Its gates take the NMOS length of gate(),
# 0.15 um, where a block gives them none.
GATE_LENGTH = 0.15


def _inverter(models, prefix, wn, wp, length, length_p, voltage="low"):
    return [(models[f"pmos_{voltage}"], f"{prefix}.xmp0", wp, length_p),
            (models[f"nmos_{voltage}"], f"{prefix}.xmn0", wn, length)]


def _nand2(models, prefix, wn, wp, length, length_p, stack):
    nmos, pmos = models["nmos_low"], models["pmos_low"]
    return ([(pmos, f"{prefix}.xmp{index}", wp, length_p) for index in range(2)]
            + [(nmos, f"{prefix}.xmn{index}", wn, length) for index in range(2)]
            + ([(nmos, f"{prefix}.xmload0", stack, stack)] if stack else []))


def _delay_stage(models, prefix, phases, slow):
    nmos, pmos = models["nmos_low"], models["pmos_low"]
    width, load = phases.delay_width, phases.delay_load
    limiter = ((nmos, f"{prefix}.xmlimit", width, phases.limiter_n) if slow == "fall"
               else (pmos, f"{prefix}.xmlimit", width, phases.limiter_p))
    return [(pmos, f"{prefix}.xmp", width, phases.logic_lp), (nmos, f"{prefix}.xmn", width, GATE_LENGTH), limiter,
            (nmos, f"{prefix}.xmload_n", load, load), (pmos, f"{prefix}.xmload_p", load, load)]


def _phase_generator(models, prefix, phases):
    lp = phases.logic_lp
    found = (_inverter(models, f"{prefix}.xbuffer0", phases.logic_wn, phases.logic_wp, GATE_LENGTH, lp)
             + _inverter(models, f"{prefix}.xbuffer1", phases.clock_wn, phases.clock_wp, GATE_LENGTH, lp))
    for chain in (1, 2):
        for stage in range(phases.delay_stages):
            slow = "fall" if stage % 2 == 0 else "rise"
            found += _delay_stage(models, f"{prefix}.xdelay{chain}_stage{stage}", phases, slow)
        found += _nand2(models, f"{prefix}.xnand{chain}", phases.logic_wn, phases.logic_wp, GATE_LENGTH, lp,
                        phases.nand_stack)
    for phase in (1, 2):
        found += _inverter(models, f"{prefix}.xphase{phase}_true0", phases.logic_wn, phases.logic_wp,
                           GATE_LENGTH, lp)
        for index, (wn, wp) in enumerate(zip(phases.driver_wn, phases.driver_wp)):
            found += _inverter(models, f"{prefix}.xphase{phase}_true{index + 1}", wn, wp, GATE_LENGTH, lp)
        if phases.complements:
            for index, (wn, wp) in enumerate(zip(phases.driver_wn, phases.driver_wp)):
                found += _inverter(models, f"{prefix}.xphase{phase}_bar{index}", wn, wp, GATE_LENGTH, lp)
    return found


def _level_shifter(models, prefix, shifter):
    high = shifter.voltage
    nmos, pmos = models[f"nmos_{high}"], models[f"pmos_{high}"]
    return (_inverter(models, f"{prefix}.xinput", shifter.buffer_wn, shifter.buffer_wp, shifter.length,
                      shifter.length_p)
            + [(nmos, f"{prefix}.xmn_{side}", shifter.pull_down, shifter.high_n) for side in ("set", "reset")]
            + [(pmos, f"{prefix}.xmp_{side}", shifter.load, shifter.load_length) for side in ("set", "reset")]
            + _inverter(models, f"{prefix}.xout", shifter.buffer_wn, shifter.buffer_wp, shifter.high_n,
                        shifter.high_p, high)
            + _inverter(models, f"{prefix}.xoutb", shifter.buffer_wn, shifter.buffer_wp, shifter.high_n,
                        shifter.high_p, high))


def _drive_rail(models, prefix, rail):
    nmos, pmos = models["nmos_high"], models["pmos_high"]
    found = (_inverter(models, f"{prefix}.xclock0", rail.clock_wn, rail.clock_wp, rail.length, rail.length)
             + _inverter(models, f"{prefix}.xclock1", rail.clock_wn, rail.clock_wp, rail.length, rail.length))
    for side in ("left", "right"):
        found += [(models["mim"], f"{prefix}.xpump_{side}", rail.pump_side, rail.pump_side),
                  (models["mim"], f"{prefix}.xload_{side}", rail.clock_load, rail.clock_load),
                  (nmos, f"{prefix}.xrefill_{side}", rail.switch_n, rail.high_n),
                  (nmos, f"{prefix}.xstart_{side}", rail.start_width, rail.high_n),
                  (pmos, f"{prefix}.xdeliver_{side}", rail.switch_p, rail.high_p)]
    found += [(nmos, f"{prefix}.xhold{index}", rail.hold_width, rail.hold_length) for index in range(rail.hold_count)]
    return found


def _flying_cap(models, prefix, capacitor, kit):
    bank, unit = capacitor.bank, capacitor.unit
    nmos, pmos = models[f"nmos_{bank.voltage}"], models[f"pmos_{bank.voltage}"]
    length_p = bank.length if bank.length_p is None else bank.length_p
    found = [(models["mim"], f"{prefix}.xmain{index}", unit, unit) for index in range(capacitor.main_units)]
    for bit in range(bank.bits):
        width = max(kit.min_width, bank.enable_per_unit * bank.weight(bit))
        found += [(models["mim"], f"{prefix}.xbank.xunit{bit}_{index}", unit, unit) for index in range(bank.weight(bit))]
        found += [(nmos, f"{prefix}.xbank.xenable_n{bit}", width, bank.length),
                  (pmos, f"{prefix}.xbank.xenable_p{bit}", width, length_p),
                  (pmos, f"{prefix}.xbank.xtie{bit}", bank.tie_width, length_p)]
    return found


def _branch(models, prefix, params, kit):
    sizes = params.sizes
    high_n, high_p = sizes.length_of("nmos", "high"), sizes.length_of("pmos", "high")
    nmos, pmos = models["nmos_high"], models["pmos_high"]
    found = []
    if kit.drive_rail != "VDD":
        found += _level_shifter(models, f"{prefix}.xshift1", params.shifter)
        found += _level_shifter(models, f"{prefix}.xshift2", params.shifter)
        for switch in ("s0", "s1", "s2"):
            found += _inverter(models, f"{prefix}.xdrive_{switch}", getattr(params.drivers, f"{switch}_n"),
                               getattr(params.drivers, f"{switch}_p"), high_n, high_p, "high")
    found += [(nmos, f"{prefix}.xs0", sizes.s0, high_n), (pmos, f"{prefix}.xs1", sizes.s1, high_p),
              (pmos, f"{prefix}.xs2", sizes.s2, high_p)]
    found += [(pmos, f"{prefix}.xwell{well}_{side}", sizes.bulk, high_p) for well in (1, 2) for side in ("low", "high")]
    for index, up, down in ((1, sizes.up1, sizes.down1), (2, sizes.up2, sizes.down2)):
        found += [(models["nmos_low"], f"{prefix}.xdriver{index}.xmup", up, sizes.length),
                  (models["nmos_low"], f"{prefix}.xdriver{index}.xmdown", down, sizes.length),
                  (models["pmos_low"], f"{prefix}.xload{index}", params.plate_load, params.plate_load)]
    for capacitor in ("c1", "c2"):
        found += _flying_cap(models, f"{prefix}.x{capacitor}", params.capacitor, kit)
    return found


def intended_converter(params, kit):
    """(model, (path,), w, l) of every device of the converter, sizes in um."""
    models = MODELS[kit.name]
    params = params.resolved(kit)
    found = _phase_generator(models, "xphases", params.phases)
    if kit.drive_rail != "VDD":
        found += _drive_rail(models, "xrail", params.rail)
    for bit in range(params.capacitor.trim_bits):
        found += _level_shifter(models, f"xshift{bit}", params.shifter)
    for branch in ("xa", "xb"):
        found += _branch(models, branch, params, kit)
    return [(model, (path,), w, l) for model, path, w, l in found]


def netlisted_by_path(text, cell, unit):
    """(model, (path,), w, l) of every device of `cell`, sizes in um."""
    found = []
    for device in flatten(parse_netlist(text, cell), cell):
        w, l = size(device)
        found.append((device.model, (device.path,), w / unit, l / unit))
    return found


@pytest.fixture(scope="module")
def converters(tmp_path_factory):
    """Written converter netlist of both kits on both device paths, by (kit, path)."""
    out = tmp_path_factory.mktemp("converters")
    written = {}
    for kit_name in KITS:
        for path in PATHS:
            kit = get_kit(kit_name, path=path)
            written[kit_name, path] = write_netlist(module_for(converter_params(kit), kit),
                                                    out / kit_name / path / "meksc_tree_pump.spice")
    return written


@pytest.mark.parametrize("kit_name, path", [(kit_name, path) for kit_name in KITS for path in PATHS])
def test_converter_sizes_match_parameters(converters, kit_name, path):
    kit = get_kit(kit_name, path=path)
    found = netlisted_by_path(converters[kit_name, path].read_text(), "meksc_tree_pump", kit.netlist_unit)
    expected = intended_converter(converter_params(kit), kit)
    assert len(found) == len(expected) > 300
    assert mismatches(expected, found) == []


# Switch widths of SG13G2 in metres, from the sizing at its two slow corners
def test_sg13g2_switch_widths_in_metres(converters):
    kit = get_kit("sg13g2")
    sizes = converter_params(kit).resolved(kit).sizes
    devices = {device.path: device for device in
               flatten(parse_netlist(converters["sg13g2", "pdk"].read_text()), "meksc_tree_pump")}
    for branch in ("xa", "xb"):
        for role, length in (("s0", 0.45), ("s1", 0.40), ("s2", 0.40)):
            w, l = size(devices[f"{branch}.x{role}"])
            assert math.isclose(w, sizes.width(role) * 1e-6, rel_tol=RELATIVE), (branch, role)
            assert math.isclose(l, length * 1e-6, rel_tol=RELATIVE), (branch, role)
            assert 1e-6 < w < 1e-4


@pytest.mark.parametrize("factor", [1 + 2e-9, 1 - 2e-9, 1e-6], ids=["past_over", "past_under", "in_um"])
@pytest.mark.parametrize("model", ["sg13_hv_nmos", "sg13_lv_pmos", "cap_cmim"])
def test_converter_size_off_fails(converters, model, factor):
    kit = get_kit("sg13g2")
    text = _changed(converters["sg13g2", "pdk"].read_text(), "w", factor, model)
    problems = mismatches(intended_converter(converter_params(kit), kit),
                          netlisted_by_path(text, "meksc_tree_pump", kit.netlist_unit))
    assert problems and all(problem.startswith(f"{model} on ") for problem in problems)


def test_converter_size_within_the_limit_passes(converters):
    kit = get_kit("sg13g2")
    text = _changed(converters["sg13g2", "pdk"].read_text(), "w", 1 + 0.5e-9, "sg13_hv_nmos")
    assert mismatches(intended_converter(converter_params(kit), kit),
                      netlisted_by_path(text, "meksc_tree_pump", kit.netlist_unit)) == []


def test_converter_device_missing_fails(converters):
    kit = get_kit("sg13g2")
    text = converters["sg13g2", "pdk"].read_text()
    start, end = _instance(text, "sg13_hv_pmos")
    problems = mismatches(intended_converter(converter_params(kit), kit),
                          netlisted_by_path(text[:start] + text[end:], "meksc_tree_pump", kit.netlist_unit))
    assert problems and all(problem.startswith("sg13_hv_pmos on ") and problem.endswith("0 devices, expected 1")
                            for problem in problems)


# ------------------------------------------------------------------------------
# Missing or garbled sizes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("replacement", ["", "w='2 um' ", "w='' ", "w='two' "],
                         ids=["missing", "with_a_unit", "empty", "garbled"])
@pytest.mark.parametrize("kit_name, target", TARGETS)
def test_unreadable_width_raises(netlists, kit_name, target, replacement):
    kit = get_kit(kit_name, path="pdk")
    text = netlists[kit_name, "pdk", "meksc_switch"]
    bad = _edited(text, _model(kit_name, target), r"\bw='[^']+' ", replacement)
    with pytest.raises(NetlistError):
        netlisted(bad, "meksc_switch", kit.netlist_unit)


def test_missing_cell_raises(netlists):
    with pytest.raises(NetlistError):
        netlisted(netlists["sg13g2", "pdk", "meksc_switch"], "meksc_mim_6x6", 1e-6)

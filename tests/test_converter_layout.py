# ------------------------------------------------------------------------------
# tests.test_converter_layout
# Converter drawing, its labels and its parameter limits.
# ------------------------------------------------------------------------------

from dataclasses import replace

import klayout.db as db
import pytest

from meksc import build as builder
from meksc.blocks.tree_pump import TreePumpParams
from meksc.kits import get_kit
from meksc.layout import draw
from meksc.layout.channel import assign
from meksc.layout.device import Pin
from meksc.primitives.params import FlyingCapParams, TrimBankParams

CELL    = "meksc_tree_pump"
PORTS   = ("VIN", "VOUT", "VDD", "VSS", "CLK", "TRIM_3", "TRIM_2", "TRIM_1", "TRIM_0")
PROBED  = ("PH1", "PH1B", "PH2", "PH2B")
KIT     = get_kit("sky130")
LIMIT   = 120000        # um2, the specification's area row


def _sized(**change):
    params = TreePumpParams().resolved(KIT)
    return replace(params, sizes=replace(params.sizes, **change))


def _banked(bits, cols=22):
    return TreePumpParams(array_cols=cols, capacitor=FlyingCapParams(bank=TrimBankParams(bits=bits)))


def _leftovers(out):
    return [path for path in out.rglob("*") if ".partial" in path.name]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("converter") / f"{CELL}.gds"
    draw(KIT, TreePumpParams(), str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def test_every_port_and_phase_is_labelled_on_metal(drawn):
    top = drawn.cell(CELL)
    texts = {}
    for metal in ("met1", "met2", "met3", "met4"):
        index = drawn.layer(*KIT.labels[metal])
        for shape in top.shapes(index).each():
            texts[shape.text.string] = metal
    for name in PORTS + PROBED:
        assert name in texts, name


def test_area_under_the_limit(drawn):
    box = drawn.cell(CELL).dbbox()
    assert 50000 < box.width() * box.height() < LIMIT


def _units(layout):
    capm = db.Region(layout.cell(CELL).begin_shapes_rec(layout.layer(*KIT.layers["capm"])))
    return [polygon for polygon in capm.merged().each()
            if polygon.bbox().width() > 18000 and polygon.bbox().height() > 18000]


def test_mim_block_holds_every_unit(drawn):
    assert len(_units(drawn)) == 4 * (14 + 30)


# With 13 main units each capacitor leaves one place of its two rows empty,
# where no unit may stand without a bottom plate
def test_empty_place_in_the_mim_block_holds_no_unit(tmp_path):
    params = TreePumpParams(capacitor=FlyingCapParams(main_units=13))
    path = tmp_path / f"{CELL}.gds"
    draw(KIT, params, str(path))
    layout = db.Layout()
    layout.read(str(path))
    assert len(_units(layout)) == 4 * (13 + 30)


def _connected(cells):
    cells = set(cells)
    seen, waiting = set(), [min(cells)]
    while waiting:
        row, col = waiting.pop()
        if (row, col) in seen:
            continue
        seen.add((row, col))
        waiting += [cell for cell in ((row + 1, col), (row - 1, col), (row, col + 1), (row, col - 1)) if cell in cells]
    return seen == cells


# A group that wraps into the second row of its capacitor must stay one
# piece of met3, or its far part floats
@pytest.mark.parametrize("main_units, cols", [(14, 22), (13, 22), (5, 18), (7, 40)])
def test_every_bottom_plate_group_is_one_piece(main_units, cols):
    from meksc.blocks.tree_pump import tree_pump
    from meksc.layout.tree_pump import device_groups, flat_devices, plan_mims

    params = TreePumpParams(array_cols=cols, capacitor=FlyingCapParams(main_units=main_units))
    _, devices = flat_devices(tree_pump(params, KIT))
    _, mims = device_groups(devices)
    plan = plan_mims(mims, params.capacitor.unit, KIT.rules, 3.0, cols)
    groups = {}
    for cell, net in plan.units.items():
        groups.setdefault(net, []).append(cell)
    assert len(groups) == 4 * 5
    assert all(_connected(cells) for cells in groups.values())


# ------------------------------------------------------------------------------
# Parameters that cannot be drawn
# ------------------------------------------------------------------------------

def test_bank_just_fits_the_array():
    _banked(4, cols=22).check_drawable(KIT)


@pytest.mark.parametrize("bits, cols", [(5, 22), (4, 21)])
def test_bank_past_the_array_fails_and_names_itself(bits, cols):
    with pytest.raises(ValueError, match=r"capacitor\.bank\.bits"):
        _banked(bits, cols).check_drawable(KIT)


def test_main_units_past_the_array_fail_and_name_themselves():
    params = TreePumpParams(array_cols=6)
    with pytest.raises(ValueError, match=r"capacitor\.main_units"):
        params.check_drawable(KIT)


@pytest.mark.parametrize("switch", ["s0", "s2", "down1"])
def test_switch_under_the_least_width_fails_and_names_itself(switch):
    with pytest.raises(ValueError, match=rf"sizes\.{switch} "):
        _sized(**{switch: 0.415}).check_drawable(KIT)


def test_switch_at_the_least_width_passes():
    _sized(s0=0.42, down1=0.42).check_drawable(KIT)


def test_build_of_an_undrawable_converter_leaves_no_gds(tmp_path, monkeypatch):
    monkeypatch.setitem(builder.ALL_CELLS, CELL, _banked(5))
    with pytest.raises(builder.BuildError, match=r"capacitor\.bank\.bits"):
        builder.build(KIT, tmp_path, cells=[CELL], log=lambda line: None)
    assert not (tmp_path / "gds" / f"{CELL}.gds").exists()
    assert not (tmp_path / "spice" / f"{CELL}.spice").exists()
    assert _leftovers(tmp_path) == []


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def test_two_nets_on_one_slot_fail():
    with pytest.raises(ValueError, match="share the slot"):
        assign([Pin("A", 0.45, 0.0), Pin("B", 0.45, 1.0)])


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_nets_apart_share_a_lane_and_nets_near_do_not(order):
    far = [Pin(order[0], 0.45, 0.0), Pin(order[0], 0.9, 0.0), Pin(order[1], 1.8, 0.0), Pin(order[1], 2.25, 0.0)]
    tracks, _ = assign(far)
    assert tracks["A"].bottom == tracks["B"].bottom

    near = [Pin(order[0], 0.45, 0.0), Pin(order[0], 0.9, 0.0), Pin(order[1], 1.35, 0.0), Pin(order[1], 2.25, 0.0)]
    tracks, _ = assign(near)
    assert tracks["A"].bottom != tracks["B"].bottom

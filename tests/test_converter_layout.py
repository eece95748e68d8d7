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
    """One piece by union of neighbours, a second form of the generator's search."""
    parent = {cell: cell for cell in cells}

    def root(cell):
        while parent[cell] != cell:
            cell = parent[cell]
        return cell

    for row, col in cells:
        for other in ((row + 1, col), (row, col + 1)):
            if other in parent:
                parent[root(other)] = root((row, col))
    return len({root(cell) for cell in cells}) == 1


def _plan(main_units, cols, rows=4):
    from meksc.blocks.tree_pump import tree_pump
    from meksc.layout.tree_pump import NARROW, device_groups, flat_devices, plan_tile

    params = TreePumpParams(array_cols=cols, cap_rows=rows, capacitor=FlyingCapParams(main_units=main_units))
    _, devices = flat_devices(tree_pump(params, KIT))
    _, mims = device_groups(devices, KIT)
    return plan_tile(mims["a"], params.capacitor.unit, KIT.rules, NARROW, cols, rows)


# Every group must be one piece of met3 with a unit on row 0, or its plate
# floats or reaches its switch under other units
@pytest.mark.parametrize("main_units, cols", [(14, 22), (13, 22), (5, 18), (7, 40)])
def test_every_bottom_plate_group_is_one_piece_on_the_switch_row(main_units, cols):
    plan = _plan(main_units, cols)
    groups = {}
    for cell, net in plan.units.items():
        groups.setdefault(net, []).append(cell)
    assert len(groups) == 2 * 5
    assert all(_connected(cells) for cells in groups.values())
    assert all(any(row == 0 for row, _ in cells) for cells in groups.values())


def test_each_capacitor_keeps_its_own_half_of_the_tile():
    plan = _plan(14, 22)
    for index, top in enumerate(plan.tops):
        assert sorted(plan.columns[top]) == list(range(11 * index, 11 * (index + 1)))
    assert plan.columns[plan.tops[0]][-1] == 10 and plan.columns[plan.tops[1]][-1] == 11


def test_trim_groups_take_the_outer_columns_and_the_main_group_the_inner():
    plan = _plan(14, 22)
    net = {col: plan.units[0, col] for col in range(22)}
    assert net[0].endswith("plate3") and net[21].endswith("plate3")
    assert net[10] == "xa.B1" and net[11] == "xa.B2"


# Three rows split the 2-unit group over two columns with no row in common
def test_group_that_cannot_reach_row_0_in_one_piece_fails_and_names_itself():
    with pytest.raises(ValueError, match=r"do not make one piece on row 0 in 3 rows"):
        _plan(14, 30, rows=3)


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
    known = builder.kit_cells(KIT)
    monkeypatch.setattr(builder, "kit_cells", lambda kit: {**known, CELL: _banked(5)})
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
    tracks = assign(far).tracks
    assert tracks["A"].bottom == tracks["B"].bottom

    near = [Pin(order[0], 0.45, 0.0), Pin(order[0], 0.9, 0.0), Pin(order[1], 1.35, 0.0), Pin(order[1], 2.25, 0.0)]
    tracks = assign(near).tracks
    assert tracks["A"].bottom != tracks["B"].bottom


def _supplied(pins, left=0.0, right=20.0):
    return pins + [Pin("VSS", left, 0.0), Pin("VSS", right, 0.0), Pin("VDD", left + 0.45, 0.0),
                   Pin("VDD", right + 0.45, 0.0)]


def _lane_order(channel):
    found = [(track.bottom, track.net) for track in channel.tracks.values()]
    found += [(shield.bottom, "shield") for shield in channel.shields]
    return [net for _, net in sorted(found)]


def test_static_nets_lie_between_the_vss_and_vdd_lanes():
    pins = _supplied([Pin("S", 2.25, 0.0), Pin("S", 9.0, 0.0), Pin("EN", 3.15, 0.0), Pin("EN", 9.9, 0.0),
                      Pin("PH", 4.05, 0.0), Pin("PH", 10.8, 0.0)])
    channel = assign(pins, wide=("VSS", "VDD"), quiet=[frozenset({"S", "EN"})])
    order = _lane_order(channel)
    assert order.index("PH") < order.index("VSS") < min(order.index("S"), order.index("EN"))
    assert max(order.index("S"), order.index("EN")) < order.index("VDD")
    assert channel.shields == []


@pytest.mark.parametrize("names", [("D1", "D2"), ("D2", "D1")])
def test_two_delay_nodes_side_by_side_get_a_tied_shield_between(names):
    pins = _supplied([Pin(names[0], 2.25, 0.0), Pin(names[0], 9.0, 0.0),
                      Pin(names[1], 3.15, 0.0), Pin(names[1], 9.9, 0.0)])
    channel = assign(pins, wide=("VSS", "VDD"), alone=names)
    order = _lane_order(channel)
    assert order[order.index("D1") + 1:order.index("D2")] == ["shield"] or \
        order[order.index("D2") + 1:order.index("D1")] == ["shield"]
    (shield,) = channel.shields
    taken = {round(pin.x / 0.45) for pin in pins}
    assert len(shield.ties) == 1 and round(shield.ties[0] / 0.45) not in taken
    ground = channel.tracks["VSS"]
    assert ground.left <= shield.ties[0] <= ground.right


def test_delay_nodes_apart_share_a_lane_without_a_shield():
    pins = _supplied([Pin("D1", 2.25, 0.0), Pin("D1", 4.5, 0.0), Pin("D2", 9.0, 0.0), Pin("D2", 11.25, 0.0)])
    channel = assign(pins, wide=("VSS", "VDD"), alone=("D1", "D2"))
    assert channel.tracks["D1"].bottom == channel.tracks["D2"].bottom
    assert channel.shields == []


def test_quiet_nets_without_both_supplies_fail():
    pins = [Pin("S", 2.25, 0.0), Pin("S", 9.0, 0.0), Pin("VSS", 0.0, 0.0)]
    with pytest.raises(ValueError, match="need both VSS and VDD"):
        assign(pins, wide=("VSS",), quiet=[frozenset({"S"})])


def test_net_both_quiet_and_alone_fails():
    pins = _supplied([Pin("S", 2.25, 0.0), Pin("S", 9.0, 0.0)])
    with pytest.raises(ValueError, match="both quiet and alone"):
        assign(pins, wide=("VSS", "VDD"), quiet=[frozenset({"S"})], alone=("S",))


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def test_two_tiles_face_the_middle_row(drawn):
    placed = {instance.cell.name: instance.dtrans for instance in drawn.cell(CELL).each_inst()}
    assert set(placed) == {f"{CELL}_a", f"{CELL}_b"}
    assert placed[f"{CELL}_a"].is_mirror() and not placed[f"{CELL}_b"].is_mirror()
    assert placed[f"{CELL}_a"].disp.y < 0 < placed[f"{CELL}_b"].disp.y


def test_only_phases_static_nets_and_supplies_cross_to_the_tiles():
    from meksc.blocks.tree_pump import tree_pump
    from meksc.layout.tree_pump import crossing_nets, device_groups, flat_devices

    _, devices = flat_devices(tree_pump(TreePumpParams(), KIT))
    regions, _ = device_groups(devices, KIT)
    order, near = crossing_nets(regions)
    assert set(order) == {"VSS", "VDD", "VIN", "VOUT"}
    assert set(near) == set(PROBED) | {f"{name}_{bit}" for name in ("EN", "ENB") for bit in range(4)}

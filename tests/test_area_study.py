# ------------------------------------------------------------------------------
# tests.test_area_study
# Area study of the SG13G2 converter before its layout.
# ------------------------------------------------------------------------------

import dataclasses
import shutil

import klayout.db as db
import pytest

from meksc.blocks.tree_pump import converter_params
from meksc.kits import get_kit
from meksc.studies.area import (AreaError, Arrays, Channel, Group, Row, capacitor_slots, channel,
                                converter_outline, default_gds, main, slot_area, study)

KIT   = get_kit("sg13g2")
PITCH = 22.8            # um
RING  = 5.9             # um past the slots, 6.8 um past the outer MiM less half the 1.8 um gap
CELLS = ("meksc_switch", "meksc_switch_hv", "meksc_guard_ring", "meksc_mim_6x6", "meksc_mim_12x12")


def with_main_units(units):
    params = converter_params(KIT)
    return dataclasses.replace(params, capacitor=dataclasses.replace(params.capacitor, main_units=units))


@pytest.fixture(scope="module")
def nominal():
    return study(KIT)


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

def test_slot_area_of_five_by_eight_by_hand():
    # 5 x 22.8 = 114.0 um across, 8 x 22.8 = 182.4 um deep
    assert slot_area(5, 8, PITCH) == pytest.approx(20_793.6, rel=1e-12)


def test_converter_capacitor_fills_five_by_eight():
    assert capacitor_slots(converter_params(KIT)) == (5, 8)


def test_arrays_by_hand(nominal):
    # two tiles of 10 x 8 slots in one drawn ring each
    tile = (10 * PITCH + 2 * RING) * (8 * PITCH + 2 * RING)
    assert nominal.arrays.ring == pytest.approx(RING, abs=1e-9)
    assert nominal.arrays.area == pytest.approx(2 * tile, rel=1e-9)
    assert nominal.arrays.unit_area == pytest.approx(160 * 21.0 ** 2, rel=1e-12)


@pytest.mark.parametrize("units, more", [(15, True), (5, False)])
def test_units_move_the_area(nominal, units, more):
    found = study(KIT, with_main_units(units))
    assert (found.arrays.area > nominal.arrays.area) == more
    assert (found.area > nominal.area) == more
    assert found.area != nominal.area


@pytest.mark.parametrize("units", [0, -4])
def test_capacitor_without_main_units_fails(units):
    with pytest.raises(AreaError, match="main_units"):
        study(KIT, with_main_units(units))


def test_missing_cells_fail(tmp_path):
    with pytest.raises(AreaError, match="no such file"):
        study(KIT, folder=tmp_path)


@pytest.mark.parametrize("wider", [0.1, -0.1])
def test_drawn_ring_off_the_other_array_fails(tmp_path, wider):
    for name in CELLS:
        shutil.copy(default_gds(KIT) / f"{name}.gds", tmp_path)

    # a 6 x 6 array 0.1 um wider or narrower than the drawn one
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("meksc_mim_6x6")
    side = 6 * PITCH + 2 * RING + wider
    cell.shapes(layout.layer(67, 0)).insert(db.DBox(0, 0, side, side))
    layout.write(str(tmp_path / "meksc_mim_6x6.gds"))
    with pytest.raises(AreaError, match="drawn dummy rings differ"):
        study(KIT, folder=tmp_path)


def test_kit_without_budget_fails():
    with pytest.raises(AreaError, match="no area budget"):
        study(get_kit("sky130"))


# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------

def _group(name, pins, length=10.0, height=18.0, left=0.0):
    group = Group("a", name, "high", [], length=length, height=height, left=left)
    group.pins = pins
    return group


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lanes_are_the_most_nets_over_a_point(order):
    # X and Y overlap from 8 to 12 um, Z starts after them
    groups = [_group("c1 high", [("X", 2.0), ("Y", 8.0)]),
              _group("power high", [("X", 12.0), ("Y", 18.0), ("Z", 25.0)], left=11.0)]
    row = [groups[index] for index in order]
    found = channel("a", row, others={"Z"}, plates=set(), ports=set(), length=40.0)
    assert (found.lanes, found.nets) == (2, 3)


def test_net_inside_one_group_takes_no_lane():
    found = channel("middle", [_group("phases low", [("N", 1.0), ("N", 9.0)])], set(), set(), set(), 10.0)
    assert (found.lanes, found.nets) == (0, 0)


def _row(region, length, height):
    return Row(region, [_group("power high", [], length=length, height=height)], length, Channel(2, 1, 2))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_longest_row_and_tallest_strip_set_the_outline(order):
    arrays = Arrays(40, 5, 8, 4, PITCH, 21.0, RING, RING, 100.0, 50.0)
    tiles = [_row("a", 80.0, 18.0), _row("b", 120.0, 30.0)]
    placed = {"middle": _row("middle", 60.0, 18.0)}
    placed.update({tiles[index].region: tiles[index] for index in order})
    width, _, strips = converter_outline(arrays, placed)
    assert width == 120.0
    assert strips["tile"] == pytest.approx(0.5 + 30.0 + 0.6 + Channel(2, 1, 2).height + 1.3 + 1.0)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_writes_the_document(tmp_path):
    out = tmp_path / "area.md"
    assert main(["--kit", "sg13g2", "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("<!-- Generated by meksc.studies.area from the parameters of commit ")
    assert [line for line in lines if line.startswith("## ")] == ["## 1 Design", "## 2 Arrays", "## 3 Devices",
                                                                   "## 4 Converter"]


def test_command_with_unknown_kit_fails(capsys):
    assert main(["--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err

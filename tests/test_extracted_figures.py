# ------------------------------------------------------------------------------
# tests.test_extracted_figures
# Trim point on the extracted converter against its schematic.
# ------------------------------------------------------------------------------

import os

import pytest

from kit_models import models
from meksc.calibrate import ConverterBench

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "build", "sky130", "spice", "meksc_tree_pump.spice")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "meksc_tree_pump.spice")
RESERVOIR = os.path.join(ROOT, "build", "sky130", "spice", "meksc_reservoir.spice")

CODE      = 3
LOAD      = 20e-6


# The trim bench's figures come from meksc.calibrate, not from signoff, so one
# point of them is run on both netlists. The extraction only adds wiring, so
# it must lower VOUT and the efficiency and raise both input currents. A
# swapped sign or a factor of 2 in the bench's arithmetic falls outside.

def _point(tmp_path, netlist, name):
    folder = tmp_path / name
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("\n".join(models("tt")) + "\n.temp 27\n.param vdd=0.6\n.option klu\n")
    cells = folder / "cells.spice"
    cells.write_text(f".include {netlist}\n.include {RESERVOIR}\n")
    bench = ConverterBench(body=os.path.join(ROOT, "benches", "converter.sp"), header=header, netlist=cells,
                           folder=folder / "run", vin=0.6)
    point = bench.settle(CODE, LOAD)
    return point, bench.efficiency(point)


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    if not os.path.isfile(EXTRACTED):
        pytest.fail(f"{EXTRACTED} is missing; make check-trim writes it with signoff extract")
    tmp_path = tmp_path_factory.mktemp("extracted")
    return _point(tmp_path, SCHEMATIC, "schematic"), _point(tmp_path, EXTRACTED, "extracted")


def test_extracted_vout_under_the_schematic(points):
    (schematic, _), (extracted, _) = points
    assert -0.10 < extracted.vout - schematic.vout < 0.0


def test_extracted_efficiency_under_the_schematic(points):
    (_, schematic), (_, extracted) = points
    assert 0.55 < extracted / schematic < 1.0


def test_extracted_currents_over_the_schematic(points):
    (schematic, _), (extracted, _) = points
    assert 1.0 < extracted.iin / schematic.iin < 1.4
    assert 1.0 < extracted.idd / schematic.idd < 4.0

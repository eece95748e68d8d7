# ------------------------------------------------------------------------------
# tests.test_reservoir_layout
# Reservoir drawing, its parameter limits and its capacitance.
# ------------------------------------------------------------------------------

import os
import subprocess
from dataclasses import replace

import klayout.db as db
import pytest

from meksc import build as builder
from meksc.kits import get_kit
from meksc.layout import draw
from meksc.layout.reservoir import plan
from meksc.primitives.params import ReservoirParams

from figures import figures, run_deck
from kit_models import models

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG   = "signoff/tree_pump_sky130_ci.toml"
BENCH    = os.path.join(ROOT, "benches", "hand", "reservoir_capacitance.sp")
GDS      = os.path.join(ROOT, "build", "sky130", "gds", "meksc_reservoir.gds")

CELL     = "meksc_reservoir"
PORTS    = {"VOUT": "met4", "VSS": "met1"}
KIT      = get_kit("sky130")


def _params(**change):
    return replace(ReservoirParams(), **change)


def _leftovers(out):
    return [path for path in out.rglob("*") if ".partial" in path.name]


def _labels(path):
    """Port labels of the top cell as {text: (metal, x, y)}, each checked to lie on its metal."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == CELL

    found = {}
    for metal in KIT.labels:
        label = layout.find_layer(*KIT.labels[metal])
        if label is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(layout.find_layer(*KIT.layers[metal])))
        for shape in top.shapes(label).each():
            text = shape.dtext
            point = db.Point(round(text.x / layout.dbu), round(text.y / layout.dbu))
            assert drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0, \
                f"label {text.string} is off the {metal}"
            assert text.string not in found, f"label {text.string} twice"
            found[text.string] = (metal, text.x, text.y)
    return found


# ------------------------------------------------------------------------------
# Good build
# ------------------------------------------------------------------------------

def test_build_writes_the_gds_with_both_labels(tmp_path):
    lines = []
    written = builder.build(KIT, tmp_path, cells=[CELL], log=lines.append)

    gds = tmp_path / "gds" / f"{CELL}.gds"
    assert gds in written and gds.stat().st_size > 0
    assert {port: place[0] for port, place in _labels(gds).items()} == PORTS
    assert _leftovers(tmp_path) == []


def test_default_plan_and_area(tmp_path):
    layout = plan(ReservoirParams(), KIT)
    assert layout.fingers == [9, 9, 9]
    assert (layout.columns, layout.rows) == (9, 3)

    # The plan asks for about 12,000 um2 with contacts and diffusion
    drawn = draw(KIT, ReservoirParams(), tmp_path / f"{CELL}.gds")
    box = drawn.top_cell().dbbox()
    assert 11_000 < box.width() * box.height() < 13_000


def test_short_last_row_is_drawn(tmp_path):
    params = _params(mos_units=23, mim_units=20)
    assert plan(params, KIT).fingers == [9, 9, 5]
    draw(KIT, params, tmp_path / f"{CELL}.gds")
    assert set(_labels(tmp_path / f"{CELL}.gds")) == set(PORTS)


# ------------------------------------------------------------------------------
# Limits, a value just past each and one just inside
# ------------------------------------------------------------------------------

# field, value past the limit, value inside it, other parameters of both
LIMITS = [
    ("mos_units",  0,      1,     {"mim_units": 1}),
    ("mos_width",  0.415,  0.42,  {"mim_units": 0}),
    ("mos_width",  26.005, 26.0,  {}),
    ("mos_length", 0.145,  0.15,  {"mim_units": 0}),
    ("mim_units",  28,     27,    {}),
    ("mim_units",  -1,     0,     {}),
    ("unit",       0.995,  1.0,   {}),
]
LIMIT_IDS = [f"{field}_{inside}" for field, _, inside, _ in LIMITS]


@pytest.mark.parametrize("field, past, inside, others", LIMITS, ids=LIMIT_IDS)
def test_value_past_the_limit_fails_and_names_itself(tmp_path, field, past, inside, others):
    path = tmp_path / f"{CELL}.gds"
    with pytest.raises(ValueError, match=rf"{field} = {past}"):
        draw(KIT, _params(**others, **{field: past}), path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("field, past, inside, others", LIMITS, ids=LIMIT_IDS)
def test_value_inside_the_limit_draws(tmp_path, field, past, inside, others):
    path = tmp_path / f"{CELL}.gds"
    draw(KIT, _params(**others, **{field: inside}), path)
    assert {port: place[0] for port, place in _labels(path).items()} == PORTS


# Values that are no count or lie off the 5 nm grid
GARBLED = [
    ("mos_units",  2.5),
    ("mim_units",  24.0),
    ("mim_units",  True),
    ("mos_width",  20.001),
    ("mos_length", "20"),
    ("unit",       float("nan")),
]


@pytest.mark.parametrize("field, value", GARBLED, ids=[f"{field}_{value}" for field, value in GARBLED])
def test_garbled_value_fails_and_names_itself(tmp_path, field, value):
    with pytest.raises(ValueError, match=field):
        draw(KIT, _params(**{field: value}), tmp_path / f"{CELL}.gds")
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------------------
# A bad cell in the build leaves no GDS, not even an old one
# ------------------------------------------------------------------------------

def _stale(out):
    paths = builder.outputs(out, CELL, KIT)
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("old build\n")
    return paths


@pytest.mark.parametrize("field, past, inside, others", LIMITS, ids=LIMIT_IDS)
def test_build_of_a_bad_cell_leaves_no_gds(tmp_path, monkeypatch, field, past, inside, others):
    paths = _stale(tmp_path)
    known = builder.kit_cells(KIT)
    monkeypatch.setattr(builder, "kit_cells", lambda kit: {**known, CELL: _params(**others, **{field: past})})
    with pytest.raises(builder.BuildError, match=rf"{CELL}: ValueError: .*{field}"):
        builder.build(KIT, tmp_path, cells=[CELL], log=lambda line: None)
    assert len(paths) == 2 and not any(path.exists() for path in paths)
    assert _leftovers(tmp_path) == []


# The schematic generator counts its devices with range(), so a count that is
# no whole number stops there, before the drawing can name it.
@pytest.mark.parametrize("field, value", [("mos_units", 2.5), ("mim_units", 24.0)])
def test_build_of_a_garbled_count_leaves_no_gds(tmp_path, monkeypatch, field, value):
    paths = _stale(tmp_path)
    known = builder.kit_cells(KIT)
    monkeypatch.setattr(builder, "kit_cells", lambda kit: {**known, CELL: _params(**{field: value})})
    with pytest.raises(builder.BuildError, match=CELL):
        builder.build(KIT, tmp_path, cells=[CELL], log=lambda line: None)
    assert not any(path.exists() for path in paths)
    assert _leftovers(tmp_path) == []


# ------------------------------------------------------------------------------
# Extracted capacitance against the hand sum
# ------------------------------------------------------------------------------

def test_extracted_capacitance_against_hand(tmp_path):
    assert os.path.isfile(GDS), f"no {GDS}, run the build first"
    extracted = tmp_path / "extracted"
    result = subprocess.run(["signoff", "extract", CONFIG, CELL, "--to", str(extracted),
                             "--out", str(tmp_path / "signoff"), "-j", "1"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    netlist = extracted / f"{CELL}.spice"
    assert result.returncode == 0 and netlist.is_file(), f"signoff extract failed:\n{result.stdout[-2000:]}"

    run = tmp_path / "run"
    run.mkdir()
    output = run_deck([*models("tt"), ".temp 27", f".include {netlist}"], BENCH, run, 300)
    measured = figures(output, ["c_pf"])["c_pf"] * 1e-12

    params = ReservoirParams()
    gates = params.mos_units * params.mos_width * params.mos_length * KIT.gate_farad_per_um2
    plates = params.mim_units * KIT.mim_farad(params.unit, params.unit)
    hand = gates + plates

    # Inversion and poly depletion keep the gates a few percent under Cox,
    # and the wiring adds about 1.5 pF
    assert 0.85 < measured / hand < 1.05, f"extracted {measured:.3e} F, hand {hand:.3e} F"

# ------------------------------------------------------------------------------
# tests.test_rings
# Dummy MiM ring and guard ring check.
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db
import pytest

from meksc.checks.rings import KIT, LAYERS, RingCheckError, check

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GARBLED = os.path.join(ROOT, "tests", "cases", "garbled_gds.txt")

UNIT    = 18100     # dbu, main unit side
DUMMY   = 3000      # dbu, ring unit width
GAP     = 2000      # dbu
PITCH   = UNIT + GAP


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def _shapes(cell, name):
    layout = cell.layout()
    return cell.shapes(layout.layer(*LAYERS[name]))


def _label(cell, metal, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*KIT.labels[metal])).insert(db.Text(text, db.Trans(x, y)))


def _frame(outer, width):
    return (db.Region(outer) - db.Region(outer.enlarged(-width, -width))).merged()


def _write(layout, tmp_path, name="case.gds"):
    path = str(tmp_path / name)
    layout.write(path)
    return path


# ------------------------------------------------------------------------------
# MiM array with its dummy ring
# ------------------------------------------------------------------------------

def _span(index, count, unit):
    if index < 0:
        return -GAP - DUMMY, -GAP
    if index >= count:
        end = (count - 1) * PITCH + unit
        return end + GAP, end + GAP + DUMMY
    return index * PITCH, index * PITCH + unit


def draw_mim(rows=2, cols=2, drop=(), untied=(), split_plate=(), moved=None,
             widths=None, odd_unit=None, unit=UNIT):
    """Unit array with a ring, the ring's capm and met3 tied to a VSS met4 frame."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mim")

    for row in range(rows):
        for col in range(cols):
            side = unit - 200 if (row, col) == odd_unit else unit
            box = db.Box(col * PITCH, row * PITCH, col * PITCH + side, row * PITCH + side)
            _shapes(top, "capm").insert(box)
            _shapes(top, "met3").insert(box.enlarged(500, 500))

    ring = [(row, col) for row in range(-1, rows + 1) for col in range(-1, cols + 1)
            if row in (-1, rows) or col in (-1, cols)]
    dummies = {}
    for row, col in ring:
        if (row, col) in drop:
            continue
        left, right = _span(col, cols, unit)
        bottom, top_edge = _span(row, rows, unit)
        box = db.Box(left, bottom, right, top_edge)
        if widths and (row, col) in widths:
            box = db.Box(left, top_edge - widths[row, col], right, top_edge)
        if moved and moved[0] == (row, col):
            box = box.moved(0, -moved[1])
        dummies[row, col] = box
        _shapes(top, "capm").insert(box)
        if (row, col) not in untied:
            _shapes(top, "via3").insert(box.enlarged(-1000, -1000))

    if not dummies:
        return layout

    bounds = db.Box()
    for box in dummies.values():
        bounds += box
    inner = db.Box(-GAP + 500, -GAP + 500,
                   (cols - 1) * PITCH + unit + GAP - 500, (rows - 1) * PITCH + unit + GAP - 500)
    frame = (db.Region(bounds.enlarged(500, 500)) - db.Region(inner)).merged()
    _shapes(top, "met4").insert(frame)
    for box in (dummies[position] for position in split_plate):
        frame -= db.Region(box.enlarged(250, 250))
        _shapes(top, "met3").insert(box.enlarged(100, 100))
    _shapes(top, "met3").insert(frame)

    corner = bounds.enlarged(500, 500).p1
    _shapes(top, "via3").insert(db.Box(corner.x + 100, corner.y + 100, corner.x + 400, corner.y + 400))
    _label(top, "met4", "VSS", corner.x + 250, corner.y + 250)
    return layout


def test_complete_ring_passes(tmp_path):
    assert check(_write(draw_mim(), tmp_path), "mim") == []


def test_complete_ring_on_wider_array_passes(tmp_path):
    assert check(_write(draw_mim(rows=3, cols=4), tmp_path), "mim") == []


@pytest.mark.parametrize("position, text", [
    ((-1, 1), "ring unit missing at (-1, 1), bottom side"),
    ((0, 2),  "ring unit missing at (0, 2), right side"),
    ((2, 0),  "ring unit missing at (2, 0), top side"),
    ((-1, -1), "ring unit missing at (-1, -1), bottom-left corner"),
])
def test_missing_dummy_fails(tmp_path, position, text):
    assert check(_write(draw_mim(drop=[position]), tmp_path), "mim") == [text]


def test_untied_dummy_capm_fails(tmp_path):
    findings = check(_write(draw_mim(untied=[(1, -1)]), tmp_path), "mim")
    assert findings == ["dummy at (1, -1) not tied to VSS (capm on unnamed net, met3 on VSS)"]


def test_untied_dummy_plate_fails(tmp_path):
    findings = check(_write(draw_mim(split_plate=[(2, 1)]), tmp_path), "mim")
    assert findings == ["dummy at (2, 1) not tied to VSS (capm on VSS, met3 on unnamed net)"]


def test_no_ring_fails(tmp_path):
    ring = [(row, col) for row in range(-1, 3) for col in range(-1, 3)
            if row in (-1, 2) or col in (-1, 2)]
    findings = check(_write(draw_mim(drop=ring), tmp_path), "mim")
    assert findings == ["no dummy ring around the MiM array"]


def test_dummy_at_one_pitch_passes(tmp_path):
    layout = draw_mim(moved=((-1, 0), PITCH - GAP - DUMMY))
    assert check(_write(layout, tmp_path), "mim") == []


def test_dummy_just_past_one_pitch_fails(tmp_path):
    layout = draw_mim(moved=((-1, 0), PITCH - GAP - DUMMY + 1))
    findings = check(_write(layout, tmp_path), "mim")
    assert "ring unit missing at (-1, 0), bottom side" in findings


def test_unit_at_twice_ring_width_passes(tmp_path):
    assert check(_write(draw_mim(unit=2 * DUMMY), tmp_path), "mim") == []


def test_unit_just_under_twice_ring_width_fails(tmp_path):
    findings = check(_write(draw_mim(unit=2 * DUMMY - 1), tmp_path), "mim")
    assert findings == ["no dummy ring around the MiM array"]


@pytest.mark.parametrize("narrow, wide", [((-1, 0), (2, 1)), ((2, 1), (-1, 0))])
def test_unequal_dummy_widths_pass(tmp_path, narrow, wide):
    layout = draw_mim(widths={narrow: DUMMY - 500, wide: DUMMY})
    assert check(_write(layout, tmp_path), "mim") == []


@pytest.mark.parametrize("odd", [(0, 0), (1, 1)])
def test_odd_sized_unit_fails(tmp_path, odd):
    findings = check(_write(draw_mim(odd_unit=odd), tmp_path), "mim")
    assert any("not tied to VSS" in finding for finding in findings)


# ------------------------------------------------------------------------------
# Gate with a p+ ring and an n-well ring
# ------------------------------------------------------------------------------

def _tap_ring(cell, outer, implant, net, gap=False, well=False):
    tap = _frame(outer, 500)
    if gap:
        tap -= db.Region(db.Box(outer.center().x - 150, outer.bottom - 100,
                                outer.center().x + 150, outer.bottom + 600))
    _shapes(cell, "tap").insert(tap)
    _shapes(cell, implant).insert(_frame(outer.enlarged(125, 125), 750))
    if well:
        _shapes(cell, "nwell").insert(_frame(outer.enlarged(500, 500), 1500))
    _shapes(cell, "li1").insert(_frame(outer, 500))
    _shapes(cell, "licon1").insert(db.Box(outer.left + 165, outer.bottom + 1000,
                                          outer.left + 335, outer.bottom + 1170))
    if net:
        _label(cell, "li1", net, outer.left + 250, outer.bottom + 2000)


P_RING = db.Box(-3000, -3000, 6000, 4000)
N_RING = db.Box(-6000, -6000, 9000, 7000)


def draw_group(p_net="VSS", n_net="VDD", p_gap=False, n_gap=False, p_ring=True,
               n_ring=True, inner_p_net=None):
    """One NMOS gate inside a p+ tap ring inside an n-well tap ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("group")
    _shapes(top, "diff").insert(db.Box(0, 0, 3000, 1000))
    _shapes(top, "poly").insert(db.Box(1425, -300, 1575, 1300))
    _shapes(top, "nsdm").insert(db.Box(-125, -125, 3125, 1125))
    if p_ring:
        _tap_ring(top, P_RING, "psdm", p_net, gap=p_gap)
    if inner_p_net:
        _tap_ring(top, P_RING.enlarged(-1500, -1500), "psdm", inner_p_net)
    if n_ring:
        _tap_ring(top, N_RING, "nsdm", n_net, gap=n_gap, well=True)
    return layout


def test_closed_guard_rings_pass(tmp_path):
    assert check(_write(draw_group(), tmp_path), "group") == []


def test_p_ring_gap_fails(tmp_path):
    findings = check(_write(draw_group(p_gap=True), tmp_path), "group")
    assert findings == ["p+ ring open (gap), 1 gate not enclosed, first at (1.425, 0)"]


def test_n_ring_gap_fails(tmp_path):
    findings = check(_write(draw_group(n_gap=True), tmp_path), "group")
    assert findings == ["n-well ring open (gap) around the p+ ring at (-3, -3)"]


def test_no_guard_ring_fails(tmp_path):
    findings = check(_write(draw_group(p_ring=False, n_ring=False), tmp_path), "group")
    assert findings == ["no guard ring, 1 gate not enclosed, first at (1.425, 0)"]


def test_no_n_well_ring_fails(tmp_path):
    findings = check(_write(draw_group(n_ring=False), tmp_path), "group")
    assert findings == ["no n-well ring around the p+ ring at (-3, -3)"]


def test_p_ring_on_wrong_net_fails(tmp_path):
    findings = check(_write(draw_group(p_net="OUT"), tmp_path), "group")
    assert findings == ["p+ ring at (-3, -3) not tied to VSS (on OUT)"]


def test_n_ring_on_wrong_net_fails(tmp_path):
    findings = check(_write(draw_group(n_net="VSS"), tmp_path), "group")
    assert findings == ["n-well ring at (-6, -6) not tied to VDD (on VSS)"]


def test_unlabelled_p_ring_fails(tmp_path):
    findings = check(_write(draw_group(p_net=None), tmp_path), "group")
    assert findings == ["p+ ring at (-3, -3) not tied to VSS (on unnamed net)"]


def test_pin_texts_name_nets(tmp_path):
    layout = draw_group()
    layout.move_layer(layout.layer(*KIT.labels["li1"]), layout.layer(*KIT.pins["li1"]))
    assert check(_write(layout, tmp_path), "group") == []


def test_other_supply_passes_when_given(tmp_path):
    path = _write(draw_group(n_net="VPWR"), tmp_path)
    assert check(path, "group") == ["n-well ring at (-6, -6) not tied to VDD (on VPWR)"]
    assert check(path, "group", supplies=("VDD", "VPWR")) == []


@pytest.mark.parametrize("inner, outer, expected", [
    ("VSS", "OUT", []),
    ("OUT", "VSS", ["p+ ring at (-1.5, -1.5) not tied to VSS (on OUT)"]),
])
def test_innermost_p_ring_judged(tmp_path, inner, outer, expected):
    layout = draw_group(p_net=outer, inner_p_net=inner)
    assert check(_write(layout, tmp_path), "group") == expected


# ------------------------------------------------------------------------------
# Inputs that can't be judged
# ------------------------------------------------------------------------------

def test_nothing_to_judge_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("empty")
    _shapes(top, "met1").insert(db.Box(0, 0, 1000, 1000))
    assert check(_write(layout, tmp_path), "empty") == ["nothing to judge (no capm, no gates)"]


def test_missing_gds_raises(tmp_path):
    with pytest.raises(RingCheckError, match="no such file"):
        check(str(tmp_path / "absent.gds"), "mim")


def test_missing_cell_raises(tmp_path):
    with pytest.raises(RingCheckError, match="no cell named nocell"):
        check(_write(draw_mim(), tmp_path), "nocell")


def test_garbled_gds_raises():
    with pytest.raises(RingCheckError, match="unreadable GDS"):
        check(GARBLED, "mim")


def test_hierarchy_is_flattened(tmp_path):
    layout = draw_group()
    flat = layout.top_cell()
    parent = layout.create_cell("parent")
    parent.insert(db.CellInstArray(flat.cell_index(), db.Trans(db.Vector(50000, 0))))
    path = _write(layout, tmp_path)
    assert check(path, "parent") == []
    assert check(path, "group") == []


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _run(*args):
    return subprocess.run([sys.executable, "-m", "meksc.checks.rings", *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_cli_pass_and_fail(tmp_path):
    good = _write(draw_mim(), tmp_path, "good.gds")
    result = _run(good, "mim")
    assert result.returncode == 0
    assert result.stdout == "rings: mim pass (4 units, 12 dummies on VSS)\n"

    bad = _write(draw_mim(drop=[(-1, 1)]), tmp_path, "bad.gds")
    result = _run(bad, "mim")
    assert result.returncode == 1
    assert result.stdout == "rings: mim fail: ring unit missing at (-1, 1), bottom side\n"


def test_cli_supply_option(tmp_path):
    path = _write(draw_group(n_net="VPWR"), tmp_path)
    assert _run(path, "group").returncode == 1
    result = _run(path, "group", "--supply", "VPWR")
    assert result.returncode == 0
    assert result.stdout == ("rings: group pass (1 gate in 1 p+ ring on VSS, "
                             "each inside an n-well ring on VPWR)\n")


@pytest.mark.parametrize("case", ["absent", "nocell", "garbled"])
def test_cli_unusable_input_exits_2(tmp_path, case):
    path = {"absent": str(tmp_path / "absent.gds"),
            "nocell": _write(draw_mim(), tmp_path),
            "garbled": GARBLED}[case]
    result = _run(path, "nocell" if case == "nocell" else "mim")
    assert result.returncode == 2
    assert result.stderr.startswith("rings: error: ")
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Cells drawn by meksc.layout
# ------------------------------------------------------------------------------

def _draw_real(tmp_path, name):
    from meksc.layout import draw
    from meksc.primitives.params import CELLS

    path = str(tmp_path / f"{name}.gds")
    draw(KIT, CELLS[name], path)
    return path


def _edit_top(path, edit):
    """Apply edit to the top cell of the GDS at path, write a copy beside it."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    edit(layout, top)
    copy = path.replace(".gds", "_edited.gds")
    layout.write(copy)
    return copy, top.name


def _region(layout, top, *names):
    region = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[names[0]])))
    for name in names[1:]:
        region &= db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return region.merged()


@pytest.mark.parametrize("name", ["meksc_mim_6x6", "meksc_mim_12x12", "meksc_guard_ring"])
def test_real_cell_passes(tmp_path, name):
    assert check(_draw_real(tmp_path, name), name) == []


@pytest.mark.parametrize("name", ["meksc_mim_6x6", "meksc_mim_12x12"])
@pytest.mark.parametrize("side", ["bottom", "right"])
def test_real_mim_without_one_dummy_fails(tmp_path, name, side):
    from meksc.primitives.params import CELLS

    def drop_dummy(layout, top):
        capm = layout.layer(*LAYERS["capm"])
        narrow = round(CELLS[name].dummy / layout.dbu)
        sides = []
        for shape in top.each_shape(capm):
            short, long = sorted((shape.bbox().width(), shape.bbox().height()))
            if short <= narrow < long:
                sides.append(shape)
        assert sides, "no dummy capm shape in the top cell"
        if side == "bottom":
            shape = min(sides, key=lambda shape: shape.bbox().bottom)
        else:
            shape = max(sides, key=lambda shape: shape.bbox().left)
        top.shapes(capm).erase(shape)

    copy, cell = _edit_top(_draw_real(tmp_path, name), drop_dummy)
    findings = check(copy, cell)
    assert len(findings) == 1
    assert findings[0].startswith("ring unit missing at ")
    assert findings[0].endswith(f", {side} side")


def _cut_ring(kind):
    from meksc.primitives.params import CELLS

    def cut(layout, top):
        select = "psdm" if kind == "p" else "nsdm"
        rings = [polygon for polygon in _region(layout, top, "tap", select).each() if polygon.holes()]
        assert rings, f"no closed {kind} tap ring in the cell"
        outer = max(rings, key=lambda polygon: polygon.bbox().area()).bbox()
        width = round(CELLS["meksc_guard_ring"].tap / layout.dbu)
        middle = outer.center().x
        gap = db.Region(db.Box(middle - 150, outer.bottom - 100, middle + 150, outer.bottom + width + 100))
        tap = layout.layer(*LAYERS["tap"])
        remaining = db.Region(top.shapes(tap)) - gap
        top.shapes(tap).clear()
        top.shapes(tap).insert(remaining)
    return cut


def test_real_guard_ring_with_cut_p_ring_fails(tmp_path):
    copy, cell = _edit_top(_draw_real(tmp_path, "meksc_guard_ring"), _cut_ring("p"))
    findings = check(copy, cell)
    assert len(findings) == 1
    assert findings[0].startswith("p+ ring open (gap), ")


def test_real_guard_ring_with_cut_n_well_ring_fails(tmp_path):
    copy, cell = _edit_top(_draw_real(tmp_path, "meksc_guard_ring"), _cut_ring("n"))
    findings = check(copy, cell)
    assert len(findings) == 1
    assert findings[0].startswith("n-well ring open (gap) around the p+ ring at ")

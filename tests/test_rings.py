# ------------------------------------------------------------------------------
# tests.test_rings
# Dummy MiM ring and guard ring check.
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from dataclasses import dataclass
from types import SimpleNamespace

import klayout.db as db
import pytest

from meksc.checks.rings import Connectivity, RingCheckError, check
from meksc.kits import KITS, get_kit

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GARBLED = os.path.join(ROOT, "tests", "cases", "garbled_gds.txt")

SKY130  = get_kit("sky130")
SG13G2  = get_kit("sg13g2")

UNIT    = 18100     # dbu, main unit side
DUMMY   = 3000      # dbu, ring unit width
GAP     = 2000      # dbu
PITCH   = UNIT + GAP


@dataclass(frozen=True)
class Array:
    unit:    int        # dbu, main unit side
    dummy:   int        # dbu, ring unit width
    gap:     int        # dbu
    enclose: int        # dbu, bottom plate past a unit
    tie:     str        # via role from the bottom plate metal to the top metal

    @property
    def pitch(self):
        return self.unit + self.gap


def _dbu(um):
    return round(um * 1000)


ARRAYS = {
    "sky130": Array(UNIT, DUMMY, GAP, 500, "mim_via"),
    "sg13g2": Array(_dbu(SG13G2.mim_unit), _dbu(SG13G2.mim_dummy),
                    _dbu(SG13G2.mim_pitch - SG13G2.mim_unit), _dbu(SG13G2.rules["mim_enclose"]), "top_via"),
}

# Roles of a tap ring, its implants and the wire that carries its net
RINGS = {
    "sky130": {"tap": "tap", "p": "pplus", "n": "nplus", "device": "nplus", "wire": "local"},
    "sg13g2": {"tap": "active", "p": "pplus", "n": None, "device": None, "wire": "metal1"},
}


def _plates(kit):
    """Names of the top and bottom plate layers in the kit's messages."""
    return kit.roles["mim"], kit.roles["mim_bottom"]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def _shapes(cell, role, kit=SKY130):
    layout = cell.layout()
    return cell.shapes(layout.layer(*kit.layer(role)))


def _label(cell, role, text, x, y, kit=SKY130):
    layout = cell.layout()
    cell.shapes(layout.layer(*kit.layer(role, "label"))).insert(db.Text(text, db.Trans(x, y)))


def _frame(outer, width):
    return (db.Region(outer) - db.Region(outer.enlarged(-width, -width))).merged()


def _write(layout, tmp_path, name="case.gds"):
    path = str(tmp_path / name)
    layout.write(path)
    return path


# ------------------------------------------------------------------------------
# MiM array with its dummy ring
# ------------------------------------------------------------------------------

def _span(index, count, unit, sizes):
    if index < 0:
        return -sizes.gap - sizes.dummy, -sizes.gap
    if index >= count:
        end = (count - 1) * sizes.pitch + unit
        return end + sizes.gap, end + sizes.gap + sizes.dummy
    return index * sizes.pitch, index * sizes.pitch + unit


def draw_mim(rows=2, cols=2, drop=(), untied=(), split_plate=(), moved=None,
             widths=None, odd_unit=None, unit=None, kit=SKY130):
    """Unit array with a ring, the ring's top and bottom plates tied to a VSS
    frame of the top metal."""
    sizes = ARRAYS[kit.name]
    unit = unit or sizes.unit
    pitch, gap = sizes.pitch, sizes.gap
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mim")

    def shapes(role):
        return _shapes(top, role, kit)

    for row in range(rows):
        for col in range(cols):
            side = unit - 200 if (row, col) == odd_unit else unit
            box = db.Box(col * pitch, row * pitch, col * pitch + side, row * pitch + side)
            shapes("mim").insert(box)
            shapes("mim_bottom").insert(box.enlarged(sizes.enclose, sizes.enclose))

    ring = [(row, col) for row in range(-1, rows + 1) for col in range(-1, cols + 1)
            if row in (-1, rows) or col in (-1, cols)]
    dummies = {}
    for row, col in ring:
        if (row, col) in drop:
            continue
        left, right = _span(col, cols, unit, sizes)
        bottom, top_edge = _span(row, rows, unit, sizes)
        box = db.Box(left, bottom, right, top_edge)
        if widths and (row, col) in widths:
            box = db.Box(left, top_edge - widths[row, col], right, top_edge)
        if moved and moved[0] == (row, col):
            box = box.moved(0, -moved[1])
        dummies[row, col] = box
        shapes("mim").insert(box)
        if (row, col) not in untied:
            shapes("mim_via").insert(box.enlarged(-1000, -1000))

    if not dummies:
        return layout

    bounds = db.Box()
    for box in dummies.values():
        bounds += box
    inner = db.Box(-gap + 500, -gap + 500,
                   (cols - 1) * pitch + unit + gap - 500, (rows - 1) * pitch + unit + gap - 500)
    frame = (db.Region(bounds.enlarged(500, 500)) - db.Region(inner)).merged()
    shapes("mim_top").insert(frame)
    for box in (dummies[position] for position in split_plate):
        frame -= db.Region(box.enlarged(250, 250))
        shapes("mim_bottom").insert(box.enlarged(100, 100))
    shapes("mim_bottom").insert(frame)

    corner = bounds.enlarged(500, 500).p1
    shapes(sizes.tie).insert(db.Box(corner.x + 100, corner.y + 100, corner.x + 400, corner.y + 400))
    _label(top, "mim_top", "VSS", corner.x + 250, corner.y + 250, kit)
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


def test_untied_dummy_top_plate_fails(tmp_path):
    upper, plate = _plates(SKY130)
    findings = check(_write(draw_mim(untied=[(1, -1)]), tmp_path), "mim")
    assert findings == [f"dummy at (1, -1) not tied to VSS ({upper} on unnamed net, {plate} on VSS)"]


def test_untied_dummy_bottom_plate_fails(tmp_path):
    upper, plate = _plates(SKY130)
    findings = check(_write(draw_mim(split_plate=[(2, 1)]), tmp_path), "mim")
    assert findings == [f"dummy at (2, 1) not tied to VSS ({upper} on VSS, {plate} on unnamed net)"]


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

def _tap_ring(cell, outer, kind, net, gap=False, kit=SKY130):
    roles = RINGS[kit.name]
    tap = _frame(outer, 500)
    if gap:
        tap -= db.Region(db.Box(outer.center().x - 150, outer.bottom - 100,
                                outer.center().x + 150, outer.bottom + 600))
    _shapes(cell, roles["tap"], kit).insert(tap)
    if roles[kind]:
        _shapes(cell, roles[kind], kit).insert(_frame(outer.enlarged(125, 125), 750))
    if kind == "n":
        _shapes(cell, "nwell", kit).insert(_frame(outer.enlarged(500, 500), 1500))
    _shapes(cell, roles["wire"], kit).insert(_frame(outer, 500))
    _shapes(cell, "contact", kit).insert(db.Box(outer.left + 165, outer.bottom + 1000,
                                                outer.left + 335, outer.bottom + 1170))
    if net:
        _label(cell, roles["wire"], net, outer.left + 250, outer.bottom + 2000, kit)


P_RING = db.Box(-3000, -3000, 6000, 4000)
N_RING = db.Box(-6000, -6000, 9000, 7000)


def draw_group(p_net="VSS", n_net="VDD", p_gap=False, n_gap=False, p_ring=True,
               n_ring=True, inner_p_net=None, kit=SKY130):
    """One NMOS gate inside a p+ tap ring inside an n-well tap ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("group")
    _shapes(top, "active", kit).insert(db.Box(0, 0, 3000, 1000))
    _shapes(top, "poly", kit).insert(db.Box(1425, -300, 1575, 1300))
    device = RINGS[kit.name]["device"]
    if device:
        _shapes(top, device, kit).insert(db.Box(-125, -125, 3125, 1125))
    if p_ring:
        _tap_ring(top, P_RING, "p", p_net, gap=p_gap, kit=kit)
    if inner_p_net:
        _tap_ring(top, P_RING.enlarged(-1500, -1500), "p", inner_p_net, kit=kit)
    if n_ring:
        _tap_ring(top, N_RING, "n", n_net, gap=n_gap, kit=kit)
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
    layout.move_layer(layout.layer(*SKY130.layer("local", "label")), layout.layer(*SKY130.layer("local", "pin")))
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
# SG13G2
# ------------------------------------------------------------------------------

def test_sg13g2_complete_ring_passes(tmp_path):
    assert check(_write(draw_mim(kit=SG13G2), tmp_path), "mim", kit="sg13g2") == []


@pytest.mark.parametrize("position, text", [
    ((0, 2),   "ring unit missing at (0, 2), right side"),
    ((2, -1),  "ring unit missing at (2, -1), top-left corner"),
])
def test_sg13g2_missing_dummy_fails(tmp_path, position, text):
    findings = check(_write(draw_mim(drop=[position], kit=SG13G2), tmp_path), "mim", kit="sg13g2")
    assert findings == [text]


def test_sg13g2_untied_dummy_top_plate_fails(tmp_path):
    upper, plate = _plates(SG13G2)
    findings = check(_write(draw_mim(untied=[(-1, 0)], kit=SG13G2), tmp_path), "mim", kit="sg13g2")
    assert findings == [f"dummy at (-1, 0) not tied to VSS ({upper} on unnamed net, {plate} on VSS)"]


def test_sg13g2_untied_dummy_bottom_plate_fails(tmp_path):
    upper, plate = _plates(SG13G2)
    findings = check(_write(draw_mim(split_plate=[(1, 2)], kit=SG13G2), tmp_path), "mim", kit="sg13g2")
    assert findings == [f"dummy at (1, 2) not tied to VSS ({upper} on VSS, {plate} on unnamed net)"]


def test_sg13g2_dummy_at_one_pitch_passes(tmp_path):
    sizes = ARRAYS["sg13g2"]
    layout = draw_mim(moved=((-1, 0), sizes.pitch - sizes.gap - sizes.dummy), kit=SG13G2)
    assert check(_write(layout, tmp_path), "mim", kit="sg13g2") == []


def test_sg13g2_dummy_just_past_one_pitch_fails(tmp_path):
    sizes = ARRAYS["sg13g2"]
    layout = draw_mim(moved=((-1, 0), sizes.pitch - sizes.gap - sizes.dummy + 1), kit=SG13G2)
    findings = check(_write(layout, tmp_path), "mim", kit="sg13g2")
    assert "ring unit missing at (-1, 0), bottom side" in findings


def test_sg13g2_closed_guard_rings_pass(tmp_path):
    assert check(_write(draw_group(kit=SG13G2), tmp_path), "group", kit="sg13g2") == []


def test_sg13g2_p_ring_gap_fails(tmp_path):
    findings = check(_write(draw_group(p_gap=True, kit=SG13G2), tmp_path), "group", kit="sg13g2")
    assert findings == ["p+ ring open (gap), 1 gate not enclosed, first at (1.425, 0)"]


def test_sg13g2_n_ring_gap_fails(tmp_path):
    findings = check(_write(draw_group(n_gap=True, kit=SG13G2), tmp_path), "group", kit="sg13g2")
    assert findings == ["n-well ring open (gap) around the p+ ring at (-3, -3)"]


def test_sg13g2_p_ring_on_wrong_net_fails(tmp_path):
    findings = check(_write(draw_group(p_net="OUT", kit=SG13G2), tmp_path), "group", kit="sg13g2")
    assert findings == ["p+ ring at (-3, -3) not tied to VSS (on OUT)"]


def test_sg13g2_n_ring_on_wrong_net_fails(tmp_path):
    findings = check(_write(draw_group(n_net="VSS", kit=SG13G2), tmp_path), "group", kit="sg13g2")
    assert findings == ["n-well ring at (-6, -6) not tied to VDD (on VSS)"]


def test_sg13g2_p_ring_without_pplus_is_no_ring(tmp_path):
    layout = draw_group(kit=SG13G2)
    layout.clear_layer(layout.layer(*SG13G2.layer("pplus")))
    findings = check(_write(layout, tmp_path), "group", kit="sg13g2")
    assert findings == ["no guard ring, 1 gate not enclosed, first at (1.425, 0)"]


# Each kit's array judged with the other kit's layers shows nothing to judge
@pytest.mark.parametrize("drawn, judged", [(SKY130, SG13G2), (SG13G2, SKY130)])
def test_array_of_the_other_kit_has_nothing_to_judge(tmp_path, drawn, judged):
    upper, _ = _plates(judged)
    findings = check(_write(draw_mim(kit=drawn), tmp_path), "mim", kit=judged.name)
    assert findings == [f"nothing to judge (no {upper}, no gates)"]


# ------------------------------------------------------------------------------
# Kit descriptions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", KITS)
def test_every_kit_describes_its_ring_check(name):
    connectivity = Connectivity(name)
    assert connectivity.mim in connectivity.conductors
    assert connectivity.plate in connectivity.conductors


def test_unknown_kit_raises(tmp_path):
    with pytest.raises(RingCheckError, match="unknown kit 'nokit'"):
        check(_write(draw_mim(), tmp_path), "mim", kit="nokit")


def _described(**changes):
    """The SKY130 adapter with its ring check description changed."""
    description = {**SKY130.ring_check, **changes}
    return SimpleNamespace(name="sky130", roles=SKY130.roles, layer=SKY130.layer, ring_check=description)


@pytest.mark.parametrize("kit, text", [
    (SimpleNamespace(name="bare", roles={}, layer=SKY130.layer), "describes no ring check"),
    (_described(derived={**SKY130.ring_check["derived"], "ptap": "tap &"}), "derived layer ptap reads"),
    (_described(derived={**SKY130.ring_check["derived"], "ptap": "tap + pplus"}), "derived layer ptap reads"),
    (_described(derived={**SKY130.ring_check["derived"], "ptap": "tap & nowhere"}), "no drawing layer for nowhere"),
    (_described(stack=(("metal1", "nowhere"),)), "no drawing layer for nowhere"),
    (_described(plate="metal5"), "metal5 is neither a conductor nor an implant"),
    (_described(conductors=SKY130.ring_check["conductors"] + ("mim_via",)), "share a layer"),
    (_described(labelled=("mim",)), "no label layer for mim"),
    (_described(gate=None), "derived layer gate reads"),
    (_described(stack=(("metal1",),)), "description garbled"),
])
def test_garbled_kit_description_raises(tmp_path, kit, text):
    with pytest.raises(RingCheckError, match=text):
        check(_write(draw_mim(), tmp_path), "mim", kit=kit)


# ------------------------------------------------------------------------------
# Inputs that can't be judged
# ------------------------------------------------------------------------------

def test_nothing_to_judge_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("empty")
    _shapes(top, "metal1").insert(db.Box(0, 0, 1000, 1000))
    upper, _ = _plates(SKY130)
    assert check(_write(layout, tmp_path), "empty") == [f"nothing to judge (no {upper}, no gates)"]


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


def test_cli_kit_option(tmp_path):
    path = _write(draw_mim(kit=SG13G2), tmp_path)
    result = _run(path, "mim", "--kit", "sg13g2")
    assert result.returncode == 0
    assert result.stdout == "rings: mim pass (4 units, 12 dummies on VSS)\n"

    result = _run(path, "mim")
    assert result.returncode == 1
    assert result.stdout == f"rings: mim fail: nothing to judge (no {_plates(SKY130)[0]}, no gates)\n"


def test_cli_unknown_kit_exits_2(tmp_path):
    result = _run(_write(draw_mim(), tmp_path), "mim", "--kit", "nokit")
    assert result.returncode == 2
    assert result.stderr == "rings: error: unknown kit 'nokit', the kits are: sky130, sg13g2\n"
    assert result.stdout == ""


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

def _draw_real(tmp_path, name, kit=SKY130):
    from meksc.layout import draw
    from meksc.primitives.params import cells

    path = str(tmp_path / f"{name}.gds")
    draw(kit, cells(kit)[name], path)
    return path


def _edit_top(path, edit):
    """Apply edit to the flattened top cell of the GDS at path, write a copy beside it."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(True)
    edit(layout, top)
    copy = path.replace(".gds", "_edited.gds")
    layout.write(copy)
    return copy, top.name


def _region(layout, top, kit, *roles):
    region = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(roles[0]))))
    for role in roles[1:]:
        region &= db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(role))))
    return region.merged()


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=lambda kit: kit.name)
@pytest.mark.parametrize("name", ["meksc_mim_6x6", "meksc_mim_12x12", "meksc_guard_ring"])
def test_real_cell_passes(tmp_path, name, kit):
    assert check(_draw_real(tmp_path, name, kit), name, kit=kit.name) == []


def _drop_dummy(name, side, kit):
    from meksc.primitives.params import cells

    def drop(layout, top):
        mim = layout.layer(*kit.layer("mim"))
        narrow = round(cells(kit)[name].dummy / layout.dbu)
        sides = []
        for shape in top.each_shape(mim):
            short, long = sorted((shape.bbox().width(), shape.bbox().height()))
            if short <= narrow < long:
                sides.append(shape)
        assert sides, "no dummy MiM shape in the top cell"
        if side == "bottom":
            shape = min(sides, key=lambda shape: shape.bbox().bottom)
        else:
            shape = max(sides, key=lambda shape: shape.bbox().left)
        top.shapes(mim).erase(shape)
    return drop


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=lambda kit: kit.name)
@pytest.mark.parametrize("name", ["meksc_mim_6x6", "meksc_mim_12x12"])
@pytest.mark.parametrize("side", ["bottom", "right"])
def test_real_mim_without_one_dummy_fails(tmp_path, name, side, kit):
    copy, cell = _edit_top(_draw_real(tmp_path, name, kit), _drop_dummy(name, side, kit))
    findings = check(copy, cell, kit=kit.name)
    assert len(findings) == 1
    assert findings[0].startswith("ring unit missing at ")
    assert findings[0].endswith(f", {side} side")


def _cut_ring(kind, kit):
    """Cut a notch across the bottom side of the outermost closed p or n tap ring."""
    roles = RINGS[kit.name]

    def cut(layout, top):
        select = roles[kind] or "nwell"
        rings = [polygon for polygon in _region(layout, top, kit, roles["tap"], select).each()
                 if polygon.holes()]
        assert rings, f"no closed {kind} tap ring in the cell"
        ring = max(rings, key=lambda polygon: polygon.bbox().area())
        outer = ring.bbox()
        inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
        middle = outer.center().x
        gap = db.Region(db.Box(middle - 150, outer.bottom - 100, middle + 150, inner.bottom + 100))
        tap = layout.layer(*kit.layer(roles["tap"]))
        remaining = db.Region(top.shapes(tap)) - gap
        top.shapes(tap).clear()
        top.shapes(tap).insert(remaining)
    return cut


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=lambda kit: kit.name)
def test_real_guard_ring_with_cut_p_ring_fails(tmp_path, kit):
    copy, cell = _edit_top(_draw_real(tmp_path, "meksc_guard_ring", kit), _cut_ring("p", kit))
    findings = check(copy, cell, kit=kit.name)
    assert len(findings) == 1
    assert findings[0].startswith("p+ ring open (gap), ")


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=lambda kit: kit.name)
def test_real_guard_ring_with_cut_n_well_ring_fails(tmp_path, kit):
    copy, cell = _edit_top(_draw_real(tmp_path, "meksc_guard_ring", kit), _cut_ring("n", kit))
    findings = check(copy, cell, kit=kit.name)
    assert len(findings) == 1
    assert findings[0].startswith("n-well ring open (gap) around the p+ ring at ")

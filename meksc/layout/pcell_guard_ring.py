# ------------------------------------------------------------------------------
# meksc.layout.pcell_guard_ring
# Tap rings of the kit's PCells round a device group.
# ------------------------------------------------------------------------------

import klayout.db as db

from .drawing import ring_sides, snap
from .pcell import pcell, um
from .pcell_switch import draw_switch
from .pcell_switch import plan as switch_plan
from .wiring import cuts, place


def ring(drawing, kind, outer, width):
    """A closed ring of tap PCells of the given width inside the box outer,
    its metal joined all round; returns the inner box."""
    left, bottom, right, top = outer
    inner = (left + width, bottom + width, right - width, top - width)
    sides = [(inner[0], bottom, inner[2], inner[1]), (inner[0], inner[3], inner[2], top),
             (left, inner[1], inner[0], inner[3]), (inner[2], inner[1], right, inner[3])]
    for box in sides:
        place(drawing, pcell(drawing, kind, w=um(box[2] - box[0]), l=um(box[3] - box[1])), box[0], box[1])

    # The PCells set their contacts close to their ends, so two that met at
    # a corner would break the contact space. Each corner is the tap's
    # diffusion and wells alone, copied from a PCell of the corner's size.
    corner = pcell(drawing, kind, w=um(width), l=um(width))
    for x, y in ((left, bottom), (inner[2], bottom), (left, inner[3]), (inner[2], inner[3])):
        _copy_base(drawing, corner, x, y)

    # metal over the whole ring, inside the PCells' own metal inset
    inset = drawing.rules["ring_metal_inset"]
    metal = (left + inset, bottom + inset, right - inset, top - inset)
    metal_in = (inner[0] - inset, inner[1] - inset, inner[2] + inset, inner[3] + inset)
    for box in ring_sides(metal, metal_in):
        drawing.box("metal1", *box)
    return inner


def _copy_base(drawing, cell, x, y):
    """The drawn shapes of a cell but its contacts and metal, moved to (x, y)."""
    layout, kit = drawing.layout, drawing.kit
    skip = {kit.layer("contact"), kit.layer("metal1")}
    move = db.DTrans(snap(x), snap(y)).to_itype(layout.dbu)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in skip or info.datatype != 0:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            drawing.cell.shapes(index).insert(region.transformed(move))


def guard(drawing, p_outer, tap_outer, width):
    """A p+ ring of tap PCells inside an n-well ring of them, with the well
    under the outer one."""
    well = drawing.rules["nwell_enclose"]
    n_outer = (tap_outer[0] - well, tap_outer[1] - well, tap_outer[2] + well, tap_outer[3] + well)
    well_inner = (tap_outer[0] + width + well, tap_outer[1] + width + well,
                  tap_outer[2] - width - well, tap_outer[3] - width - well)

    ring(drawing, "ptap", p_outer, width)
    ring(drawing, "ntap", tap_outer, width)
    for box in ring_sides(n_outer, well_inner):
        drawing.box("nwell", *box)
    return p_outer, tap_outer, n_outer


def rings(params, kit):
    """The p+ ring's outer box, the n-well ring's tap box and their width."""
    rule = kit.rules
    width = max(params.tap, rule["tap_width"])
    content = switch_plan(params.group, kit).bounds
    clear, gap, well = rule["ring_clear"], rule["well_gap"], rule["nwell_enclose"]
    p_outer = (content[0] - clear - width, content[1] - clear - width,
               content[2] + clear + width, content[3] + clear + width)
    tap_outer = (p_outer[0] - gap - well - width, p_outer[1] - gap - well - width,
                 p_outer[2] + gap + well + width, p_outer[3] + gap + well + width)
    return p_outer, tap_outer, width


def draw_guard_ring(drawing, params, group):
    """The group's switch, inside a p+ ring tied to its ground rail, inside
    an n-well ring tied to its supply."""
    rule = drawing.rules
    outline = draw_switch(group, params.group)
    drawing.place(group)

    planned = switch_plan(params.group, drawing.kit).bounds
    bounds = group.cell.dbbox()
    drawn = (bounds.left, bounds.bottom, bounds.right, bounds.top)
    if max(abs(a - b) for a, b in zip(drawn, planned)) > 1e-6:
        raise ValueError(f"{params.name}: the switch spans {drawn}, where its plan gives {planned}")
    p_outer, tap_outer, width = rings(params, drawing.kit)
    guard(drawing, p_outer, tap_outer, width)

    # p+ ring to the switch's ground rail on the first metal
    vss_y = outline.labels["VSS"][2]
    half = rule["tie_width"] / 2
    drawing.box("metal1", p_outer[0] + width / 2, vss_y - half, 0.0, vss_y + half)
    drawing.box("metal1", outline.width - rule["tap_overhang"], vss_y - half, p_outer[2] - width / 2, vss_y + half)

    # n-well ring to the supply on the second metal, over the p+ ring
    vdd_y = outline.labels["VDD"][2]
    start = outline.width - rule["tap_overhang"] - rule["tie_length"]
    end = tap_outer[2] - width / 2
    drawing.box("metal2", start, vdd_y - half, end + half, vdd_y + half)
    for box in ((start, vdd_y - half, start + rule["tie_length"], vdd_y + half),
                (end - half, vdd_y - half, end + half, vdd_y + half)):
        drawing.box("metal1", *box)
        if not cuts(drawing, "via1", box):
            raise ValueError(f"{params.name}: no via fits on the supply tie {box}")

    return dict(outline.labels)

# ------------------------------------------------------------------------------
# meksc.layout.guard_ring
# p+ tap ring and n-well ring around a device group.
# ------------------------------------------------------------------------------

from .drawing import ring_sides, snap
from .switch import draw_switch


def ring(drawing, kind, outer, width):
    """A closed tap ring of the given width inside the box outer; returns the inner box."""
    rule = drawing.rules
    left, bottom, right, top = outer
    inner = (left + width, bottom + width, right - width, top - width)
    select = "pplus" if kind == "p" else "nplus"
    enclose = rule["sd_enclose"]
    for box in ring_sides(outer, inner):
        drawing.box("tap", *box)
    for box in ring_sides((left - enclose, bottom - enclose, right + enclose, top + enclose),
                      (inner[0] + enclose, inner[1] + enclose, inner[2] - enclose, inner[3] - enclose)):
        drawing.box(select, *box)

    # contacts along each side, local interconnect and metal1 over the ring
    margin = rule["contact_in_tap"]
    for box in ring_sides(outer, inner):
        drawing.contacts(*box, margin)
    for box in ring_sides(outer, inner):
        drawing.box("local", *box)
    for box in ring_sides(outer, inner):
        drawing.local_contacts(*box, 0.06)
        drawing.box("metal1", *box)
    return inner


def guard(drawing, content, width):
    """A p+ ring on VSS around the content box, inside an n-well ring on VDD;
    returns the p+ ring's outer box, the n-well ring's tap box and its well box."""
    rule = drawing.rules
    clear, gap, well = rule["ring_clear"], rule["nwell_space"], rule["nwell_enclose"]
    p_outer = (content[0] - clear - width, content[1] - clear - width,
               content[2] + clear + width, content[3] + clear + width)
    n_outer = (p_outer[0] - gap - width - well, p_outer[1] - gap - width - well,
               p_outer[2] + gap + width + well, p_outer[3] + gap + width + well)
    tap_outer = (n_outer[0] + well, n_outer[1] + well, n_outer[2] - well, n_outer[3] - well)
    well_inner = (tap_outer[0] + width + well, tap_outer[1] + width + well,
                  tap_outer[2] - width - well, tap_outer[3] - width - well)

    # p+ ring, then the n-well ring with its tap inside the well
    ring(drawing, "p", p_outer, width)
    ring(drawing, "n", tap_outer, width)
    for box in ring_sides(n_outer, well_inner):
        drawing.box("nwell", *box)
    return p_outer, tap_outer, n_outer


def draw_guard_ring(drawing, params, group):
    """The group's switch, inside a p+ ring tied to its VSS rail, inside an n-well ring on VDD."""
    outline = draw_switch(group, params.group)
    drawing.place(group)

    width = params.tap
    p_outer, tap_outer, _ = guard(drawing, (outline.nwell[0], 0.0, outline.nwell[2], outline.nwell[3]), width)

    # tie the p+ ring to the switch's VSS rail on metal1
    rail_y = drawing.rules["tap_height"] / 2
    drawing.box("metal1", p_outer[0], rail_y - 0.15, 0.0, rail_y + 0.15)
    drawing.box("metal1", outline.width, rail_y - 0.15, p_outer[2], rail_y + 0.15)

    # tie the n-well ring to VDD through metal2 over the p+ ring
    vdd_y = outline.labels["VDD"][2]
    drawing.metal1_to_metal2(outline.width - 0.5, snap(vdd_y - 0.2), outline.width - 0.1, snap(vdd_y + 0.2))
    drawing.box("metal2", outline.width - 0.5, snap(vdd_y - 0.2), tap_outer[2], snap(vdd_y + 0.2))
    drawing.metal1_to_metal2(tap_outer[2] - width, snap(vdd_y - 0.2), tap_outer[2], snap(vdd_y + 0.2))

    labels = dict(outline.labels)
    return labels

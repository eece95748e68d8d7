# ------------------------------------------------------------------------------
# meksc.layout.pcell_mim_array
# Unit-MiM array of the kit's PCell, dummy ring and shield.
# ------------------------------------------------------------------------------

from .drawing import snap
from .mim_array import _ring, _sides, ring_boxes
from .pcell import pcell, um
from .wiring import cuts, place, stack


def plate_pitch(kit, unit):
    """Least pitch at which two units' bottom plates keep the wide-plate space."""
    rule = kit.rules
    return snap(unit + 2 * rule["mim_enclose"] + rule["wide_space"])


def unit_pitch(kit, params):
    pitch = kit.mim_pitch if params.unit == kit.mim_unit else plate_pitch(kit, params.unit)
    least = plate_pitch(kit, params.unit)
    if pitch < least - 1e-9:
        raise ValueError(f"{params.name}: pitch {pitch} um under the {least} um that "
                         f"units of {params.unit} um need")
    return pitch


def _check(kit, params):
    if params.dummy < kit.mim_dummy - 1e-9:
        raise ValueError(f"{params.name}: dummy = {params.dummy} um, the kit's top metal rule "
                         f"needs at least {kit.mim_dummy} um of MiM")
    if params.unit < kit.mim_dummy - 1e-9:
        raise ValueError(f"{params.name}: unit = {params.unit} um, under the least {kit.mim_dummy} um")


def draw_units(drawing, rows, cols, unit, pitch, empty=()):
    """Unit PCells on a grid from the origin, none at the places in `empty`;
    returns their MiM boxes by (row, col)."""
    cell = pcell(drawing, "mim", w=um(unit), l=um(unit))
    units = {}
    for row in range(rows):
        for col in range(cols):
            if (row, col) in empty:
                continue
            x, y = col * pitch, row * pitch
            place(drawing, cell, x, y)
            units[row, col] = (x, y, x + unit, y + unit)
    return units


def draw_mim_array(drawing, params):
    """Main units on one bottom plate (BOT), tops joined on the top metal (TOP)."""
    kit, rule = drawing.kit, drawing.rules
    _check(kit, params)
    pitch = unit_pitch(kit, params)
    enclose = rule["mim_enclose"]
    width = (params.cols - 1) * pitch + params.unit
    height = (params.rows - 1) * pitch + params.unit

    draw_units(drawing, params.rows, params.cols, params.unit, pitch)

    # The PCells' bottom plates are joined into one, across the gaps
    bottom_plate = drawing.box("mim_bottom", -enclose, -enclose, width + enclose, height + enclose)
    top_inset = rule["top_inset"]
    top_plate = drawing.box("mim_top", top_inset, top_inset, width - top_inset, height - top_inset)
    outer, ring_inner = dummy_ring(drawing, params.rows, params.cols, params.unit, pitch, params.dummy)

    return {
        "TOP": ("mim_top", width / 2, height / 2),
        "BOT": ("mim_bottom", -enclose / 2, height / 2),
        "VSS": ("mim_bottom", (outer[0] + ring_inner[0]) / 2, height / 2),
    }, bottom_plate, top_plate


# ------------------------------------------------------------------------------
# Dummy ring and shield
# ------------------------------------------------------------------------------

def dummy_ring(drawing, rows, cols, unit, pitch, narrow):
    """Narrow grounded units round the array, their plates joined into rings
    on both metals, and the shield under it all; returns the tie ring's
    outer box and the dummy ring's inner edge."""
    rule = drawing.rules
    enclose, space = rule["mim_enclose"], rule["wide_space"]

    # dummies clear of the bottom plate by the wide-plate space
    inner, boxes = ring_boxes(rows, cols, unit, pitch, narrow, 2 * enclose + space)
    for box in boxes:
        place(drawing, pcell(drawing, "mim", w=um(box[2] - box[0]), l=um(box[3] - box[1])), box[0], box[1])

    # Bottom plates joined into one ring, top metals likewise, and an outer
    # tie ring of both metals with top vias between them
    tie = rule["ring_tie"]
    plate_out = (inner[0] - enclose, inner[1] - enclose, inner[2] + enclose, inner[3] + enclose)
    plate_in = (inner[0] + narrow + enclose, inner[1] + narrow + enclose,
                inner[2] - narrow - enclose, inner[3] - narrow - enclose)
    outer = (plate_out[0] - tie, plate_out[1] - tie, plate_out[2] + tie, plate_out[3] + tie)
    _ring(drawing, "mim_bottom", outer, plate_in)
    over = rule["top_overhang"]
    top_in = (inner[0] + narrow + over, inner[1] + narrow + over, inner[2] - narrow - over, inner[3] - narrow - over)
    _ring(drawing, "mim_top", outer, top_in)
    for side in _sides(outer, tie):
        cuts(drawing, "top_via", side)

    # Shield under the whole array, tied up to the ring at one corner. It is
    # drawn as strips under the unit columns, joined at both ends, since a
    # plate wider than the slit rule's width would need slits.
    shield(drawing, plate_out, pitch, tie)
    corner = (outer[0], outer[1], outer[0] + tie, outer[1] + tie)
    drawing.box("shield", corner[0], corner[1], plate_out[0] + tie, plate_out[1] + tie)
    stack(drawing, "metal1", "metal5", corner)
    return outer, plate_in


def shield(drawing, box, pitch, spine):
    """Strips of the shield layer across box, each under one column pitch,
    joined by a spine along the bottom and the top edge."""
    rule = drawing.rules
    left, bottom, right, top = box
    gap = rule["shield_gap"]
    count = max(1, round((right - left) / pitch))
    step = (right - left + gap) / count
    if step - gap > rule["wide_metal"]:
        raise ValueError(f"shield strips of {step - gap:.2f} um exceed the {rule['wide_metal']} um slit rule")
    for index in range(count):
        x = left + index * step
        drawing.box("shield", x, bottom, min(right, x + step - gap), top)
    drawing.box("shield", left, bottom, right, bottom + spine)
    drawing.box("shield", left, top - spine, right, top)



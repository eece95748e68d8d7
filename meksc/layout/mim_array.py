# ------------------------------------------------------------------------------
# meksc.layout.mim_array
# Unit-MiM array with dummy ring and shield.
# ------------------------------------------------------------------------------

from .drawing import ring_sides, snap


def unit_pitch(drawing, params):
    return snap(params.unit + drawing.rules["mim_space"])


def draw_units(drawing, rows, cols, unit, pitch, empty=()):
    """MiM units on a grid from the origin, each with its field of cuts to
    the top plate, none at the places in `empty`; returns their boxes by
    (row, col)."""
    rule = drawing.rules
    units = {}
    for row in range(rows):
        for col in range(cols):
            if (row, col) in empty:
                continue
            x, y = col * pitch, row * pitch
            units[row, col] = drawing.box("mim", x, y, x + unit, y + unit)
            middle, half = unit / 2, min(unit / 2 - rule["mim_via_in_mim"], rule["mim_via_field"] / 2)
            drawing.mim_vias(x + middle - half, y + middle - half, x + middle + half, y + middle + half, 0.0)
    return units


def draw_mim_array(drawing, params):
    """Main units on one bottom plate (BOT), their tops joined on one top plate (TOP)."""
    rule = drawing.rules
    pitch = unit_pitch(drawing, params)
    plate = rule["mim_in_bottom"]
    width = params.cols * pitch - rule["mim_space"]
    height = params.rows * pitch - rule["mim_space"]

    draw_units(drawing, params.rows, params.cols, params.unit, pitch)
    bottom_plate = drawing.box("mim_bottom", -plate, -plate, width + plate, height + plate)
    top_plate = drawing.box("mim_top", 0.0, 0.0, width, height)
    outer, ring_in = dummy_ring(drawing, params.rows, params.cols, params.unit, pitch, params.dummy)

    return {
        "TOP": ("mim_top", width / 2, height / 2),
        "BOT": ("mim_bottom", -plate / 2, height / 2),
        "VSS": ("mim_top", (outer[0] + ring_in[0]) / 2, height / 2),
    }, bottom_plate, top_plate


# ------------------------------------------------------------------------------
# Dummy ring and shield
# ------------------------------------------------------------------------------

def dummy_ring(drawing, rows, cols, unit, pitch, narrow):
    """Narrow grounded units around the array, their ring of bottom and top
    plates, and the shield under it all; returns the ring's outer and inner
    boxes."""
    rule = drawing.rules
    plate = rule["mim_in_bottom"]
    width = (cols - 1) * pitch + unit
    height = (rows - 1) * pitch + unit

    gap = plate + rule["plate_space"] + plate
    inner, positions = ring_boxes(rows, cols, unit, pitch, narrow, gap)
    for box in positions:
        drawing.box("mim", *box)
        drawing.mim_vias(*box, rule["mim_via_in_mim"])

    # ring plates, bottom and top, tied through an outer via3 row
    tie = rule["ring_tie"]
    outer = (inner[0] - plate - tie, inner[1] - plate - tie, inner[2] + plate + tie, inner[3] + plate + tie)
    ring_in = (inner[0] + narrow + plate, inner[1] + narrow + plate, inner[2] - narrow - plate, inner[3] - narrow - plate)
    _ring(drawing, "mim_bottom", outer, ring_in)
    _ring(drawing, "mim_top", outer, (ring_in[0] + 0.1, ring_in[1] + 0.1, ring_in[2] - 0.1, ring_in[3] - 0.1))
    for side in _sides(outer, tie):
        drawing.via3s(*side, 0.1)

    # shield under the whole array, tied to the ring at one corner
    shield = drawing.box("shield", inner[0], inner[1], inner[2], inner[3])
    stack = (outer[0], outer[1], outer[0] + tie, outer[1] + tie)
    drawing.box("shield", stack[0], stack[1], shield[0] + 0.5, shield[1] + 0.5)
    drawing.local_to_metal1(stack[0] + 0.1, stack[1] + 0.1, stack[2] - 0.1, stack[3] - 0.1)
    drawing.metal1_to_metal2(stack[0], stack[1], stack[2], stack[3])
    drawing.metal2_to_metal3(stack[0], stack[1], stack[2], stack[3])
    return outer, ring_in


def ring_boxes(rows, cols, unit, pitch, narrow, gap):
    """The dummy ring's inner edge and its narrow units, one facing each
    outer unit at the given gap and one in each corner."""
    width = (cols - 1) * pitch + unit
    height = (rows - 1) * pitch + unit
    inner = (-gap - narrow, -gap - narrow, width + gap + narrow, height + gap + narrow)
    positions = []
    for col in range(cols):
        x = col * pitch
        positions += [(x, inner[1], x + unit, inner[1] + narrow), (x, height + gap, x + unit, inner[3])]
    for row in range(rows):
        y = row * pitch
        positions += [(inner[0], y, inner[0] + narrow, y + unit), (width + gap, y, inner[2], y + unit)]
    positions += [(inner[0], inner[1], inner[0] + narrow, inner[1] + narrow),
                  (width + gap, inner[1], inner[2], inner[1] + narrow),
                  (inner[0], height + gap, inner[0] + narrow, inner[3]),
                  (width + gap, height + gap, inner[2], inner[3])]
    return inner, positions


def _ring(drawing, layer, outer, inner):
    for box in ring_sides(outer, inner):
        drawing.box(layer, *box)


def _sides(outer, tie):
    left, bottom, right, top = outer
    return [(left, bottom, right, bottom + tie), (left, top - tie, right, top),
            (left, bottom + tie, left + tie, top - tie), (right - tie, bottom + tie, right, top - tie)]

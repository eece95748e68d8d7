# ------------------------------------------------------------------------------
# meksc.layout.mim_array
# Unit-MiM array with dummy ring and li shield.
# ------------------------------------------------------------------------------

from .drawing import snap


def unit_pitch(drawing, params):
    return snap(params.unit + drawing.rules["capm_space"])


def draw_units(drawing, rows, cols, unit, pitch, empty=()):
    """capm units on a grid from the origin, each with its via3 field, none
    at the places in `empty`; returns their boxes by (row, col)."""
    rule = drawing.rules
    units = {}
    for row in range(rows):
        for col in range(cols):
            if (row, col) in empty:
                continue
            x, y = col * pitch, row * pitch
            units[row, col] = drawing.box("capm", x, y, x + unit, y + unit)
            middle, half = unit / 2, min(unit / 2 - rule["capm_via3_enclose"], rule["via3_field"] / 2)
            drawing.via3s(x + middle - half, y + middle - half, x + middle + half, y + middle + half, 0.0)
    return units


def draw_mim_array(drawing, params):
    """Main units on one met3 bottom plate (BOT), tops joined on met4 (TOP)."""
    rule = drawing.rules
    pitch = unit_pitch(drawing, params)
    plate = rule["capm_in_met3"]
    width = params.cols * pitch - rule["capm_space"]
    height = params.rows * pitch - rule["capm_space"]

    draw_units(drawing, params.rows, params.cols, params.unit, pitch)
    bottom_plate = drawing.box("met3", -plate, -plate, width + plate, height + plate)
    top_plate = drawing.box("met4", 0.0, 0.0, width, height)
    outer, ring_in = dummy_ring(drawing, params.rows, params.cols, params.unit, pitch, params.dummy)

    return {
        "TOP": ("met4", width / 2, height / 2),
        "BOT": ("met3", -plate / 2, height / 2),
        "VSS": ("met4", (outer[0] + ring_in[0]) / 2, height / 2),
    }, bottom_plate, top_plate


# ------------------------------------------------------------------------------
# Dummy ring and shield
# ------------------------------------------------------------------------------

def dummy_ring(drawing, rows, cols, unit, pitch, narrow):
    """Narrow grounded units around the array, their met3 and met4 ring, and
    the li shield under it all; returns the ring's outer and inner boxes."""
    rule = drawing.rules
    plate = rule["capm_in_met3"]
    width = (cols - 1) * pitch + unit
    height = (rows - 1) * pitch + unit

    # dummy ring, one narrow unit facing each outer unit and one per corner
    gap = plate + rule["plate_space"] + plate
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
    for box in positions:
        drawing.box("capm", *box)
        drawing.via3s(*box, rule["capm_via3_enclose"])

    # ring plates, met3 below and met4 above, tied through an outer via3 row
    tie = rule["ring_tie"]
    outer = (inner[0] - plate - tie, inner[1] - plate - tie, inner[2] + plate + tie, inner[3] + plate + tie)
    ring_in = (inner[0] + narrow + plate, inner[1] + narrow + plate, inner[2] - narrow - plate, inner[3] - narrow - plate)
    _ring(drawing, "met3", outer, ring_in)
    _ring(drawing, "met4", outer, (ring_in[0] + 0.1, ring_in[1] + 0.1, ring_in[2] - 0.1, ring_in[3] - 0.1))
    for side in _sides(outer, tie):
        drawing.via3s(*side, 0.1)

    # li shield under the whole array, tied to the ring at one corner
    shield = drawing.box("li1", inner[0], inner[1], inner[2], inner[3])
    stack = (outer[0], outer[1], outer[0] + tie, outer[1] + tie)
    drawing.box("li1", stack[0], stack[1], shield[0] + 0.5, shield[1] + 0.5)
    drawing.li_to_met1(stack[0] + 0.1, stack[1] + 0.1, stack[2] - 0.1, stack[3] - 0.1)
    drawing.met1_to_met2(stack[0], stack[1], stack[2], stack[3])
    drawing.met2_to_met3(stack[0], stack[1], stack[2], stack[3])
    return outer, ring_in


def _ring(drawing, layer, outer, inner):
    drawing.box(layer, outer[0], outer[1], outer[2], inner[1])
    drawing.box(layer, outer[0], inner[3], outer[2], outer[3])
    drawing.box(layer, outer[0], inner[1], inner[0], inner[3])
    drawing.box(layer, inner[2], inner[1], outer[2], inner[3])


def _sides(outer, tie):
    left, bottom, right, top = outer
    return [(left, bottom, right, bottom + tie), (left, top - tie, right, top),
            (left, bottom + tie, left + tie, top - tie), (right - tie, bottom + tie, right, top - tie)]

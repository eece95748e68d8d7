# ------------------------------------------------------------------------------
# meksc.layout.mos
# Own multi-finger MOS drawing with a poly gate bar.
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from .drawing import snap


@dataclass
class Mos:
    """Where a drawn device's terminals lie, in the drawing's um."""

    columns:  list       # x centre of each source/drain column, left to right
    strip:    tuple      # y range of the source/drain local strips
    bar:      tuple      # local gate bar (left, bottom, right, top)
    diff:     tuple      # diffusion box
    implant:  tuple      # n or p select box


def mos(drawing, kind, x, y, width, length, fingers, bar="top", bar_right=None):
    """Draw fingers of one device with diffusion from (x, y); the gate bar above or below."""
    rule = drawing.rules
    column, pitch = rule["sd_column"], rule["sd_column"] + length
    total = fingers * length + (fingers + 1) * column

    diff = drawing.box("active", x, y, x + total, y + width)
    select = "nplus" if kind == "n" else "pplus"
    implant = drawing.box(select, x - rule["sd_enclose"], y - rule["sd_enclose"],
                          x + total + rule["sd_enclose"], y + width + rule["sd_enclose"])

    # gates
    if bar == "top":
        gate_bottom, gate_top = y - rule["poly_endcap"], y + width + rule["bar_gap"] + rule["bar_height"]
        bar_bottom = y + width + rule["bar_gap"]
    else:
        gate_bottom, gate_top = y - rule["bar_gap"] - rule["bar_height"], y + width + rule["poly_endcap"]
        bar_bottom = y - rule["bar_gap"] - rule["bar_height"]
    bar_top = bar_bottom + rule["bar_height"]
    for finger in range(fingers):
        left = x + column + finger * pitch
        drawing.box("poly", left, gate_bottom, left + length, gate_top)
    first, last = x + column, x + column + (fingers - 1) * pitch + length
    drawing.box("poly", first, bar_bottom, last, bar_top)

    # gate contacts
    margin, enclose = rule["contact_in_poly"], rule["poly_contact_enclose"]
    drawing.contacts(first, bar_bottom, last, bar_top, margin)
    drawing.box("poly_contact", first - enclose, bar_bottom - enclose + margin,
                last + enclose, bar_top + enclose - margin)
    contact = rule["contact"]
    local_bottom = snap((bar_bottom + bar_top) / 2 - contact / 2)
    right = max(last + 0.08, bar_right if bar_right is not None else last + 0.08)
    gate = drawing.box("local", first - 0.03, local_bottom, right, local_bottom + contact)

    # source and drain columns
    columns = []
    for index in range(fingers + 1):
        centre = snap(x + column / 2 + index * pitch)
        columns.append(centre)
        left = centre - contact / 2
        margin = rule["contact_in_active"]
        drawing.contacts(left - margin, y, left + contact + margin, y + width, margin)
        strip = local_strip(drawing, left, y, width)
    return Mos(columns, strip, gate, diff, implant)


def local_strip(drawing, left, y, width):
    """Local interconnect over one column of contacts, 0.08 past its end cuts."""
    rule = drawing.rules
    contact, space = rule["contact"], rule["contact_space"]
    usable = width - 2 * rule["contact_in_active"]
    count = int((usable - contact) / (contact + space) + 1e-6) + 1
    span = (count - 1) * (contact + space) + contact
    bottom = snap(y + width / 2 - span / 2)
    strip = (bottom - 0.08, bottom + span + 0.08)
    drawing.box("local", left, strip[0], left + contact, strip[1])
    return strip

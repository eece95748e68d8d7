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
    strip:    tuple      # y range of the source/drain li strips
    bar:      tuple      # li gate bar (left, bottom, right, top)
    diff:     tuple      # diffusion box
    implant:  tuple      # n or p select box


def mos(drawing, kind, x, y, width, length, fingers, bar="top", bar_right=None):
    """Draw fingers of one device with diffusion from (x, y); the gate bar above or below."""
    rule = drawing.rules
    column, pitch = rule["sd_column"], rule["sd_column"] + length
    total = fingers * length + (fingers + 1) * column

    diff = drawing.box("diff", x, y, x + total, y + width)
    select = "nsdm" if kind == "n" else "psdm"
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
    margin = rule["poly_licon_enclose"]
    drawing.licons(first, bar_bottom, last, bar_top, margin)
    drawing.box("npc", first - rule["npc_enclose"], bar_bottom - rule["npc_enclose"] + margin,
                last + rule["npc_enclose"], bar_top + rule["npc_enclose"] - margin)
    licon = rule["licon"]
    li_bottom = snap((bar_bottom + bar_top) / 2 - licon / 2)
    right = max(last + 0.08, bar_right if bar_right is not None else last + 0.08)
    gate = drawing.box("li1", first - 0.03, li_bottom, right, li_bottom + licon)

    # source and drain columns
    columns = []
    for index in range(fingers + 1):
        centre = snap(x + column / 2 + index * pitch)
        columns.append(centre)
        left = centre - licon / 2
        margin = rule["diff_licon_enclose"]
        drawing.licons(left - margin, y, left + licon + margin, y + width, margin)
        strip = li_strip(drawing, left, y, width)
    return Mos(columns, strip, gate, diff, implant)


def li_strip(drawing, left, y, width):
    """li over one column of licons, 0.08 past its end cuts."""
    rule = drawing.rules
    licon, space = rule["licon"], rule["licon_space"]
    usable = width - 2 * rule["diff_licon_enclose"]
    count = int((usable - licon) / (licon + space) + 1e-6) + 1
    span = (count - 1) * (licon + space) + licon
    bottom = snap(y + width / 2 - span / 2)
    strip = (bottom - 0.08, bottom + span + 0.08)
    drawing.box("li1", left, strip[0], left + licon, strip[1])
    return strip

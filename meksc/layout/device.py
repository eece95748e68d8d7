# ------------------------------------------------------------------------------
# meksc.layout.device
# One MOS device with its pins on the slot grid.
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .drawing import GRID, snap
from .mos import local_strip

SLOT        = 0.45      # um, pitch of the metal2 pin columns
COLUMN      = 0.28      # um, width of a metal2 pin column
FINGER_MAX  = 2.0       # um, widest finger
STRAP       = 0.3       # um, metal1 source and drain straps
SOURCE_LOW  = -0.75     # um, bottom of the source strap under the diffusion
DIFF_LEFT   = 0.3       # um, diffusion start inside the device


@dataclass
class Pin:
    """A metal2 column from (x, y) to the channel, on net."""

    net:  str
    x:    float
    y:    float


@dataclass
class DrawnDevice:
    width:  float
    top:    float          # highest shape, over the drain strap
    diff:   tuple
    pins:   list


def fingers(width):
    """Finger count and finger width on the grid for a total width."""
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    finger = round(width / count / GRID) * GRID
    return count, snap(finger)


def slot_up(value):
    return snap(math.ceil(value / SLOT - 1e-6) * SLOT)


def via1(drawing, x, y):
    """One via1 cut centred at (x, y), with pads on metal1 and metal2."""
    drawing.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    drawing.box("metal1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    drawing.box("metal2", x - COLUMN / 2, y - 0.16, x + COLUMN / 2, y + 0.16)


def draw_device(drawing, kind, width, length, nets, x):
    """Device at x (a slot boundary) with its diffusion from y = 0.

    nets are (drain, gate, source). The gate bar runs over the diffusion
    and ends in a contact head left of the first finger. The source strap
    lies under the diffusion and the drain strap over the bar. Pins sit
    on slots 1 (gate), 2 (source) and 3 (drain).
    """
    rule = drawing.rules
    drain, gate, source = nets
    count, finger = fingers(width)
    column, contact = rule["sd_column"], rule["contact"]
    pitch = column + length
    total = count * length + (count + 1) * column
    left = x + DIFF_LEFT
    right = max(snap(x + 4 * SLOT), slot_up(left + total + 0.3))

    # diffusion and implant
    diff = drawing.box("active", left, 0.0, left + total, finger)
    enclose = rule["sd_enclose"]
    drawing.box("nplus" if kind == "n" else "pplus", left - enclose, -enclose, left + total + enclose, finger + enclose)

    # gate fingers, bar and contact head
    bar_bottom = snap(finger + rule["bar_gap"])
    bar_top = bar_bottom + rule["bar_height"]
    gate_x = snap(x + SLOT)
    head = snap(gate_x - contact / 2 - 0.08)
    last = left + column + (count - 1) * pitch + length
    for index in range(count):
        start = left + column + index * pitch
        drawing.box("poly", start, -rule["poly_endcap"], start + length, bar_top)
    drawing.box("poly", head, bar_bottom, last, bar_top)
    middle = snap((bar_bottom + bar_top) / 2)
    drawing.box("contact", gate_x - contact / 2, middle - contact / 2, gate_x + contact / 2, middle + contact / 2)
    drawing.box("poly_contact", gate_x - contact / 2 - 0.1, middle - contact / 2 - 0.1, gate_x + contact / 2 + 0.1,
                middle + contact / 2 + 0.1)
    drawing.box("local", head, middle - contact / 2, head + contact + 0.16, middle + contact / 2)
    drawing.box("local_contact", gate_x - 0.085, middle - 0.085, gate_x + 0.085, middle + 0.085)

    # source and drain columns, straps
    drain_low = snap(bar_top + 0.25)
    drawing.box("metal1", x + 0.1, SOURCE_LOW, right - 0.1, SOURCE_LOW + STRAP)
    drawing.box("metal1", x + 0.1, drain_low, right - 0.1, drain_low + STRAP)
    for index in range(count + 1):
        centre = snap(left + column / 2 + index * pitch)
        enclose = rule["contact_in_active"]
        drawing.contacts(centre - contact / 2 - enclose, 0.0, centre + contact / 2 + enclose, finger, enclose)
        strip = local_strip(drawing, centre - contact / 2, 0.0, finger)
        drawing.local_contacts(centre - 0.085, strip[0], centre + 0.085, strip[1])
        if index % 2 == 0:
            drawing.box("metal1", centre - 0.115, SOURCE_LOW, centre + 0.115, strip[1] + 0.03)
        else:
            drawing.box("metal1", centre - 0.115, strip[0] - 0.03, centre + 0.115, drain_low + STRAP)

    # pins
    pins = [Pin(gate, gate_x, middle), Pin(source, snap(x + 2 * SLOT), SOURCE_LOW + STRAP / 2),
            Pin(drain, snap(x + 3 * SLOT), drain_low + STRAP / 2)]
    for pin in pins:
        via1(drawing, pin.x, pin.y)
    return DrawnDevice(right - x, drain_low + STRAP, diff, pins)


def device_width(drawing, width, length):
    """Width a device takes along the row, from its size alone."""
    rule = drawing.rules
    count, _ = fingers(width)
    total = count * length + (count + 1) * rule["sd_column"]
    return max(4 * SLOT, slot_up(DIFF_LEFT + total + 0.3))

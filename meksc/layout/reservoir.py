# ------------------------------------------------------------------------------
# meksc.layout.reservoir
# MOS gate array under unit MiMs, in a tap ring.
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from ..primitives.params import GuardRingParams
from .drawing import GRID, down, snap
from .guard_ring import ring
from .mos import local_strip

LEAST_LENGTH = 0.15     # um, shortest NMOS the kit's models bin
LEAST_UNIT   = 1.0      # um, least MiM width in Magic's full rules
ASPECT       = 3.0      # device array width over height
STACK        = 0.8      # um, side of each VOUT via stack
STACK_GAP    = 0.3      # um, last diffusion edge to the VOUT stacks
TAP_GAP      = 0.2      # um, gate bar to the tap strip above it
DIFF_GAP     = 0.3      # um, tap strip to the next row's diffusion

# The gate bar sits 0.05 um further from the diffusion than bar_gap, so that
# its metal1 strap stays 0.14 um clear of the drain metal1 after snapping.
GATE_GAP     = 0.25     # um

# LU.2 wants every n-diffusion within 15 um of a p-tap contact. A row has taps
# below and above, so the widest device keeps its middle 13 um from both.
MOST_WIDTH   = 26.0     # um


@dataclass
class ReservoirPlan:
    """Where the devices, the taps and the MiM sites go, in um."""

    fingers:  list       # devices in each row, bottom to top
    pitch:    tuple      # device pitch across and up
    bars:     list       # y centre of each row's gate bar
    island:   tuple      # VOUT metal3 strip (left, bottom, right, top)
    inner:    tuple      # inside edge of the tap ring
    sites:    tuple      # MiM site region (left, bottom, right, top)
    columns:  int        # MiM sites across
    rows:     int        # MiM sites up

    @property
    def capacity(self):
        return self.columns * self.rows


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def _on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def _check(params, kit):
    check_sizes(params, {
        "mos_width":  (kit.min_width, MOST_WIDTH),
        "mos_length": (LEAST_LENGTH,  math.inf),
        "unit":       (LEAST_UNIT,    math.inf),
    })


def check_sizes(params, ranges):
    """Raise ValueError naming the parameter that is no whole count, out of
    its range in um, or off the grid."""
    for name in ("mos_units", "mim_units"):
        value = getattr(params, name)
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{params.name}: {name} = {value!r} is not a whole number")
    if params.mos_units < 1:
        raise ValueError(f"{params.name}: mos_units = {params.mos_units}, at least one device is drawn")
    if params.mim_units < 0:
        raise ValueError(f"{params.name}: mim_units = {params.mim_units} is negative")

    for name, (least, most) in ranges.items():
        value = getattr(params, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not least <= value <= most:
            span = f"at least {least} um" if most == math.inf else f"{least} to {most} um"
            raise ValueError(f"{params.name}: {name} = {value!r} um, the drawing takes {span}")
        if not _on_grid(value):
            raise ValueError(f"{params.name}: {name} = {value!r} um is off the {GRID} um grid")


def plan(params, kit):
    """Check params and place the cell, or raise ValueError naming the parameter."""
    _check(params, kit)
    rule = kit.rules
    count, width, length = params.mos_units, params.mos_width, params.mos_length

    # device rows, the last one may be short
    bar = GATE_GAP + rule["bar_height"]
    across = snap(length + rule["sd_column"])
    up = snap(width + bar + TAP_GAP + rule["tap_height"] + DIFF_GAP)
    per_row = max(1, min(count, round(math.sqrt(ASPECT * count * up / across))))
    rows = math.ceil(count / per_row)
    fingers = [per_row] * (rows - 1) + [count - per_row * (rows - 1)]
    bars = [snap(row * up + width + GATE_GAP + rule["bar_height"] / 2) for row in range(rows)]

    # VOUT island right of the widest row, tap ring around all
    diff_right = per_row * across + rule["sd_column"]
    clear = rule["ring_clear"]
    island_left = snap(diff_right + STACK_GAP)
    island = (island_left, bars[0] - STACK / 2, island_left + STACK, bars[-1] + STACK / 2)
    inner = (-clear, -rule["poly_endcap"] - clear, island[2] + clear, (rows - 1) * up + width + bar + clear)

    # MiM sites over the array, clear of the island by the MiM space to other metal3
    unit, space = params.unit, rule["mim_space"]
    site_pitch = snap(unit + space)
    sites = (inner[0], inner[1], island_left - rule["plate_space"] - rule["mim_in_bottom"], inner[3])
    columns = max(0, math.floor((sites[2] - sites[0] + space) / site_pitch + 1e-6))
    site_rows = max(0, math.floor((sites[3] - sites[1] + space) / site_pitch + 1e-6))

    layout = ReservoirPlan(fingers, (across, up), bars, island, inner, sites, columns, site_rows)
    if params.mim_units > layout.capacity:
        raise ValueError(f"{params.name}: mim_units = {params.mim_units}, only {columns} x {site_rows} = "
                         f"{layout.capacity} MiM sites of {unit} um fit over the MOS array")
    return layout


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw_reservoir(drawing, params):
    """Draw the reservoir; returns the port labels as {port: (layer, x, y)}."""
    rule = drawing.rules
    layout = plan(params, drawing.kit)
    width, length = params.mos_width, params.mos_length
    column, contact = rule["sd_column"], rule["contact"]
    across, up = layout.pitch
    half_bar = rule["bar_height"] / 2
    island, inner = layout.island, layout.inner
    tap = GuardRingParams.tap
    outer = (inner[0] - tap, inner[1] - tap, inner[2] + tap, inner[3] + tap)

    # device rows, each with its gate bar above
    for row, (fingers, middle) in enumerate(zip(layout.fingers, layout.bars)):
        y = row * up
        total = fingers * across + column
        drawing.box("active", 0.0, y, total, y + width)
        drawing.box("nplus", -rule["sd_enclose"], y - rule["sd_enclose"],
                    total + rule["sd_enclose"], y + width + rule["sd_enclose"])

        bar_bottom, bar_top = middle - half_bar, middle + half_bar
        for finger in range(fingers):
            left = column + finger * across
            drawing.box("poly", left, y - rule["poly_endcap"], left + length, bar_top)
        first, last = column, column + (fingers - 1) * across + length
        drawing.box("poly", first, bar_bottom, last, bar_top)

        margin, enclose = rule["contact_in_poly"], rule["poly_contact_enclose"]
        drawing.contacts(first, bar_bottom, last, bar_top, margin)
        drawing.box("poly_contact", first - enclose, bar_bottom - enclose + margin,
                    last + enclose, bar_top + enclose - margin)

        # gate strap, local interconnect and metal1 from the first finger to the island
        drawing.box("local", first - 0.03, middle - contact / 2, island[2], middle + contact / 2)
        drawing.cuts("local_contact", rule["local_contact"], rule["local_contact_space"], first + 0.03,
                     middle - contact / 2, island[2] - 0.06, middle + contact / 2)
        drawing.box("metal1", first - 0.03, middle - contact / 2 - 0.06, island[2], middle + contact / 2 + 0.06)

        # sources and drains, metal1 columns under a metal2 strap to the ring
        for index in range(fingers + 1):
            centre = snap(column / 2 + index * across)
            enclose = rule["contact_in_active"]
            drawing.contacts(centre - contact / 2 - enclose, y, centre + contact / 2 + enclose, y + width, enclose)
            strip = local_strip(drawing, centre - contact / 2, y, width)
            drawing.local_contacts(centre - contact / 2, strip[0], centre + contact / 2, strip[1])
            drawing.box("metal1", centre - 0.13, strip[0] - 0.06, centre + 0.13, strip[1] + 0.06)
            drawing.via1s(centre - rule["via1"] / 2, strip[0] + 0.03, centre + rule["via1"] / 2, strip[1] - 0.03, 0.0)
        drawing.box("metal2", outer[0], strip[0] - 0.06, centre + 0.13, strip[1] + 0.06)

        # tap strip above every row but the last, joined to the ring at both ends
        if row < len(layout.fingers) - 1:
            _tap_strip(drawing, inner[0], inner[2], bar_top + TAP_GAP)

    # closed p+ tap ring on VSS
    ring(drawing, "p", outer, tap)

    # gate straps up to the VOUT island on metal3, then metal4
    for middle in layout.bars:
        drawing.metal1_to_metal2(island[0], middle - STACK / 2, island[2], middle + STACK / 2)
        drawing.metal2_to_metal3(island[0], middle - STACK / 2, island[2], middle + STACK / 2)
    drawing.metal3_to_metal4(*island)

    # VSS bottom plate, tied down to the ring on its left, bottom and top sides
    plate_right = island[0] - rule["plate_space"]
    drawing.box("mim_bottom", outer[0], outer[1], plate_right, outer[3])
    left_side = (outer[0], inner[1], inner[0], inner[3])
    drawing.box("metal2", *left_side)
    drawing.box("metal3", *left_side)

    # The left tie's cuts stop 0.1 um short of the corners, which keeps its
    # via2s 0.2 um from those of the bottom and top ties.
    ties = [(outer[0], inner[1] + 0.1, inner[0], inner[3] - 0.1),
            (outer[0], outer[1], plate_right, inner[1]),
            (outer[0], inner[3], plate_right, outer[3])]
    for box in ties:
        drawing.metal1_to_metal2(*box)
        drawing.metal2_to_metal3(*box)

    # MiM units on the sites, row by row from the bottom left
    top_plate = _mim_units(drawing, params, layout)
    boxes = [island] + ([top_plate] if top_plate else [])
    drawing.box("mim_top", min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    return {
        "VOUT": ("mim_top", (island[0] + island[2]) / 2, (island[1] + island[3]) / 2),
        "VSS":  ("metal1", inner[0] - tap / 2, (inner[1] + inner[3]) / 2),
    }


def _tap_strip(drawing, left, right, bottom):
    """p+ tap with contacts and local interconnect, no metal, across the ring's inside."""
    rule = drawing.rules
    height, enclose = rule["tap_height"], rule["contact_in_tap"]
    drawing.box("tap", left, bottom, right, bottom + height)
    drawing.box("pplus", left, bottom - rule["sd_enclose"], right, bottom + height + rule["sd_enclose"])
    drawing.contacts(left, bottom, right, bottom + height, enclose)
    inset = enclose - 0.045
    drawing.box("local", left, bottom + inset, right, bottom + height - inset)


def _mim_units(drawing, params, layout):
    """Place the units and their fields of MiM vias; returns the box they span, or None."""
    if not params.mim_units:
        return None
    rule = drawing.rules
    unit = params.unit
    pitch = snap(unit + rule["mim_space"])
    region = layout.sites
    used_columns = min(layout.columns, params.mim_units)
    used_rows = math.ceil(params.mim_units / layout.columns)

    # Round the centring offsets down so that no unit comes nearer the island
    # than the MiM space to other metal3.
    span_x = layout.columns * pitch - rule["mim_space"]
    span_y = layout.rows * pitch - rule["mim_space"]
    left = region[0] + down((region[2] - region[0] - span_x) / 2)
    bottom = region[1] + down((region[3] - region[1] - span_y) / 2)

    half = min(unit / 2 - rule["mim_via_in_mim"], rule["mim_via_field"] / 2)
    for index in range(params.mim_units):
        x = left + (index % layout.columns) * pitch
        y = bottom + (index // layout.columns) * pitch
        drawing.box("mim", x, y, x + unit, y + unit)
        drawing.mim_vias(x + unit / 2 - half, y + unit / 2 - half, x + unit / 2 + half, y + unit / 2 + half, 0.0)

    return (left, bottom, left + used_columns * pitch - rule["mim_space"],
            bottom + used_rows * pitch - rule["mim_space"])

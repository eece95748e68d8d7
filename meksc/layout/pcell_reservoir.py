# ------------------------------------------------------------------------------
# meksc.layout.pcell_reservoir
# Thick-oxide gate rows under unit MiMs, in a tap ring.
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .drawing import GRID, snap
from .pcell import pcell, um
from .pcell_guard_ring import ring
from .pcell_mim_array import unit_pitch
from .pcell_switch import tap as tap_strip
from .reservoir import check_sizes
from .wiring import bounds, boxes, cuts, extent, place, stack

ASPECT   = 0.9      # device array width over height
ISLAND   = 2.0      # um, width of the output stack
# An n+ area further than this from a p+ tap breaks the latch-up rule, with
# taps above and below every row
MOST_WIDTH = 30.0   # um


@dataclass
class ReservoirPlan:
    """Where the rows, the taps and the MiM sites go, in um."""

    fingers:  list       # devices in each row, bottom to top
    pitch:    tuple      # finger pitch across, row pitch up
    island:   tuple      # output stack (left, bottom, right, top)
    inner:    tuple      # inside edge of the tap ring
    outer:    tuple      # outside edge of the tap ring
    strips:   list       # tap strips between the rows (left, bottom, right, top)
    sites:    tuple      # MiM site region (left, bottom, right, top)
    columns:  int        # MiM sites across
    rows:     int        # MiM sites up

    @property
    def capacity(self):
        return self.columns * self.rows


def _check(params, kit):
    check_sizes(params, {
        "mos_width":  (kit.min_width, MOST_WIDTH),
        "mos_length": (kit.least_length[f"nmos_{params.voltage}"], math.inf),
        "unit":       (kit.mim_dummy, math.inf),
    })


def plan(params, kit):
    """Check params and place the cell, or raise ValueError naming the parameter."""
    _check(params, kit)
    rule = kit.rules
    count, width, length = params.mos_units, params.mos_width, params.mos_length

    across = snap(length + rule["gate_space"])
    up = snap(width + rule["bar_gap"] + rule["bar_height"] + rule["tap_space"]
              + rule["ptap_width"] + rule["row_space"])
    per_row = max(1, min(count, round(math.sqrt(ASPECT * count * up / across))))
    rows = math.ceil(count / per_row)
    fingers = [per_row] * (rows - 1) + [count - per_row * (rows - 1)]

    active_right = per_row * across + rule["gate_edge"]
    clear = rule["oxide_clear"]
    top = (rows - 1) * up + width + rule["bar_gap"] + rule["bar_height"]
    island_left = snap(active_right + rule["island_gap"])
    island = (island_left, 0.0, island_left + ISLAND, top)
    inner = (-clear, -clear, island[2] + clear, top + clear)

    # MiM sites over the rows, their bottom plate clear of the island
    unit, pitch = params.unit, unit_pitch(kit, params)
    enclose, space = rule["mim_enclose"], rule["wide_space"]
    tap = rule["tap_width"]
    sites = (inner[0] - tap + enclose, inner[1] - tap + enclose,
             island_left - space - enclose, inner[3] + tap - enclose)
    columns = max(0, math.floor((sites[2] - sites[0] - unit) / pitch + 1e-6) + 1)
    site_rows = max(0, math.floor((sites[3] - sites[1] - unit) / pitch + 1e-6) + 1)

    strips = []
    for row in range(rows - 1):
        bottom = snap(row * up + width + rule["bar_gap"] + rule["bar_height"] + rule["tap_space"])
        strips.append((0.0, bottom, active_right, snap(bottom + rule["ptap_width"])))
    outer = (inner[0] - tap, inner[1] - tap, inner[2] + tap, inner[3] + tap)

    layout = ReservoirPlan(fingers, (across, up), island, inner, outer, strips, sites, columns, site_rows)
    if params.mim_units > layout.capacity:
        raise ValueError(f"{params.name}: mim_units = {params.mim_units}, only {columns} x {site_rows} = "
                         f"{layout.capacity} MiM sites of {unit} um fit over the rows")
    return layout


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw_reservoir(drawing, params):
    """Draw the reservoir; returns the port labels as {port: (role, x, y)}."""
    kit, rule = drawing.kit, drawing.rules
    layout = plan(params, kit)
    width, length = params.mos_width, params.mos_length
    across, up = layout.pitch
    island, inner = layout.island, layout.inner
    tap = rule["tap_width"]
    outer = layout.outer
    ring_metal = rule["ring_metal_inset"]
    half = rule["strap_height"] / 2

    for row, fingers in enumerate(layout.fingers):
        y = row * up
        cell = pcell(drawing, f"nmos_{params.voltage}", w=um(width * fingers), l=um(length), ng=fingers)
        place(drawing, cell, 0.0, y)
        columns = boxes(drawing.layout, cell, "metal1", kit, 0.0, y)
        gates = boxes(drawing.layout, cell, "poly", kit, 0.0, y)

        # gate bar above the row, contacted along its length, its metal
        # running on to the output stack
        bar_bottom = snap(y + width + rule["bar_gap"])
        bar_top = snap(bar_bottom + rule["bar_height"])
        for finger in gates:
            drawing.box("poly", finger[0], finger[1], finger[2], bar_top)
        drawing.box("poly", gates[0][0], bar_bottom, gates[-1][2], bar_top)
        for finger in gates:
            cuts(drawing, "contact", (finger[0], bar_bottom, finger[2], bar_top))
        drawing.box("metal1", gates[0][0], bar_bottom, island[2], bar_top)

        # sources and drains to the ground on a strap across the row
        middle = snap(y + width / 2)
        strap = (outer[0] + ring_metal, middle - half, columns[-1][2] + rule["via_overhang"], middle + half)
        drawing.box("metal2", *strap)
        for column in columns:
            landing = (column[0] - rule["via_overhang"], middle - half, column[2] + rule["via_overhang"], middle + half)
            drawing.box("metal1", *landing)
            if not cuts(drawing, "via1", landing):
                raise ValueError(f"{params.name}: no via fits on a source or drain column")

        # tap strip above every row but the last, tied to the ring on the left
        if row < len(layout.fingers) - 1:
            strip = layout.strips[row]
            found = tap_strip(drawing, "ptap", strip[0], strip[2], strip[1], strip[3] - strip[1])
            drawing.box("metal1", outer[0] + ring_metal, found[1], found[0] + 0.1, found[3])

    # one thick oxide over all rows
    oxide = extent(drawing.cell, drawing.layout, "thick_oxide", kit)
    if oxide is not None:
        drawing.box("thick_oxide", *oxide)

    # closed p+ tap ring on the ground
    ring(drawing, "ptap", outer, tap)

    # output stack from the first metal up to the top metal
    stack(drawing, "metal1", "top_metal", island)

    # Ground plate under the MiMs on the bottom plate metal, tied down to
    # the ring on its left, bottom and top sides
    plate_right = island[0] - rule["wide_space"]
    drawing.box("mim_bottom", outer[0], outer[1], plate_right, outer[3])
    metal = (outer[0] + ring_metal, outer[1] + ring_metal, inner[0] - ring_metal, inner[3] - ring_metal + tap)
    ties = [(metal[0], inner[1] + ring_metal, metal[2], inner[3] - ring_metal),
            (metal[0], metal[1], plate_right, inner[1] - ring_metal),
            (metal[0], inner[3] + ring_metal, plate_right, outer[3] - ring_metal)]
    for box in ties:
        stack(drawing, "metal1", "metal5", box)

    # MiM units on the sites, the top metal joining them to the stack
    top_plate = _mim_units(drawing, params, layout)
    drawing.box("top_metal", *bounds([island] + ([top_plate] if top_plate else [])))

    return {
        "VOUT": ("top_metal", (island[0] + island[2]) / 2, (island[1] + island[3]) / 2),
        "VSS":  ("metal1", inner[0] - tap / 2, (inner[1] + inner[3]) / 2),
    }


def _mim_units(drawing, params, layout):
    """Place the unit PCells; returns the box of their top metal, or None."""
    if not params.mim_units:
        return None
    unit, pitch = params.unit, unit_pitch(drawing.kit, params)
    region = layout.sites
    span_x = (layout.columns - 1) * pitch + unit
    span_y = (layout.rows - 1) * pitch + unit
    left = snap(region[0] + (region[2] - region[0] - span_x) / 2 - GRID / 2)
    bottom = snap(region[1] + (region[3] - region[1] - span_y) / 2 - GRID / 2)
    used_columns = min(layout.columns, params.mim_units)
    used_rows = math.ceil(params.mim_units / layout.columns)

    cell = pcell(drawing, "mim", w=um(unit), l=um(unit))
    for index in range(params.mim_units):
        place(drawing, cell, left + (index % layout.columns) * pitch, bottom + (index // layout.columns) * pitch)

    inset = drawing.rules["top_inset"]
    return (left + inset, bottom + inset, left + (used_columns - 1) * pitch + unit - inset,
            bottom + (used_rows - 1) * pitch + unit - inset)

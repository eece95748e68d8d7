# ------------------------------------------------------------------------------
# meksc.layout.pcell_switch
# Complementary switch of the kit's PCells, with its taps.
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from .drawing import snap
from .pcell import pcell, um
from .wiring import bounds, boxes, cuts, extent, place


@dataclass
class SwitchOutline:
    """Port positions of a drawn switch, for a cell that places it."""

    width:   float
    height:  float
    nwell:   tuple
    labels:  dict     # port: (role, x, y)


@dataclass
class Device:
    """Where a placed PCell's terminals lie, in the drawing's um."""

    columns: list     # source and drain metal boxes, left to right
    gates:   list     # gate fingers, left to right
    active:  tuple    # active box


def device(drawing, kind, voltage, finger, fingers, length, x, y):
    """One multi-finger PCell with its active area's corner at (x, y)."""
    cell = pcell(drawing, f"{kind}_{voltage}", w=um(finger * fingers), l=um(length), ng=fingers)
    place(drawing, cell, x, y)
    layout, kit = drawing.layout, drawing.kit
    columns = boxes(layout, cell, "metal1", kit, x, y)
    gates = boxes(layout, cell, "poly", kit, x, y)
    active = boxes(layout, cell, "active", kit, x, y)
    if len(columns) != fingers + 1 or len(gates) != fingers:
        raise ValueError(f"{kind} PCell of {fingers} fingers drew {len(columns)} source and drain "
                         f"columns and {len(gates)} gates")
    return Device(columns, gates, bounds(active))


def tap(drawing, kind, left, right, bottom, height):
    """A tap strip PCell from left to right; returns its metal box."""
    cell = pcell(drawing, kind, w=um(right - left), l=um(height))
    place(drawing, cell, left, bottom)
    found = boxes(drawing.layout, cell, "metal1", drawing.kit, left, bottom)
    if not found:
        raise ValueError(f"{kind} PCell drew no metal")
    return bounds(found)


def gate_bar(drawing, device, side, pad_right):
    """Poly fingers joined by a contacted bar beyond the active area on one
    side; returns the metal pad of the bar."""
    rule = drawing.rules
    gap, height = rule["bar_gap"], rule["bar_height"]
    if side == "below":
        top = device.active[1] - gap
        bottom = top - height
    else:
        bottom = device.active[3] + gap
        top = bottom + height
    first = device.gates[0]
    for finger in device.gates:
        drawing.box("poly", finger[0], min(finger[1], bottom), finger[2], max(finger[3], top))
    drawing.box("poly", first[0], bottom, pad_right, top)

    # contacts on the bar past the last source and drain column
    start = device.columns[-1][2] + rule["column_clear"]
    pad = (snap(start), bottom, snap(pad_right), top)
    if not cuts(drawing, "contact", pad):
        raise ValueError(f"no contact fits on the gate bar {pad}")
    drawing.box("metal1", *pad)
    return pad


@dataclass
class SwitchPlan:
    """Rows of a switch in um, from its parameters and the kit's rules."""

    n_y:        float
    p_y:        float
    bus_a:      tuple
    bus_b:      tuple
    left:       float
    right:      float
    pad_right:  float
    tap_bottom: float
    well:       tuple
    bounds:     tuple    # everything drawn, implants and wells included
    heights:    tuple    # of the p+ and the n+ tap strip

    @property
    def taps(self):
        """Tap strips as (kind, tied port, width, length)."""
        width = self.right - self.left
        return [("ptap", "VSS", width, self.heights[0]), ("ntap", "VDD", width, self.heights[1])]


def active_width(kit, fingers, length):
    """Active width of a multi-finger PCell."""
    rule = kit.rules
    return snap(fingers * (length + rule["gate_space"]) + rule["gate_edge"])


def plan(params, kit):
    rule = kit.rules
    finger_n, finger_p = params.finger_n, params.finger_p
    if min(finger_n, finger_p) < kit.min_width - 1e-9:
        raise ValueError(f"{params.name}: a finger of {min(finger_n, finger_p)} um is under the "
                         f"kit's least width of {kit.min_width} um")
    tap_height, ntap_height = rule["ptap_width"], rule["tap_width"]
    bar = rule["bar_gap"] + rule["bar_height"]
    bus_height, bus_space = rule["bus_height"], rule["bus_space"]

    n_y = snap(tap_height + rule["tap_space"] + bar)
    n_top = n_y + finger_n
    bus_b = (snap(n_top + bus_space), snap(n_top + bus_space + bus_height))
    bus_a = (snap(bus_b[1] + bus_space), snap(bus_b[1] + bus_space + bus_height))
    p_y = snap(bus_a[1] + bus_space)
    p_top = p_y + finger_p

    span = max(active_width(kit, params.fingers_n, params.length),
               active_width(kit, params.fingers_p, params.length))
    pad_right = snap(span + rule["column_clear"] + rule["pad_width"])
    right = snap(pad_right + rule["tap_overhang"])
    left = -rule["tap_overhang"]
    tap_bottom = snap(p_top + bar + rule["tap_space"])

    # The deck grows a buried layer under any wide well and joins it to the
    # tap's own, so the well reaches far enough round the tap that the grown
    # layer covers the tap's and leaves no notch
    reach = rule["buried_reach"]
    well = (left - reach, p_y - rule["nwell_enclose"], right + reach, tap_bottom + ntap_height + reach)
    bounds = (well[0], -rule["tap_implant"], well[2], well[3])
    return SwitchPlan(n_y, p_y, bus_a, bus_b, left, right, pad_right, tap_bottom, well, bounds,
                      (tap_height, ntap_height))


def draw_switch(drawing, params):
    rule = drawing.rules
    layout = plan(params, drawing.kit)
    left, right, pad_right, tap_bottom = layout.left, layout.right, layout.pad_right, layout.tap_bottom
    bus_a, bus_b = layout.bus_a, layout.bus_b
    tap_height, ntap_height = rule["ptap_width"], rule["tap_width"]

    # rows, bottom to top
    nmos = device(drawing, "nmos", params.voltage, params.finger_n, params.fingers_n, params.length, 0.0, layout.n_y)
    pmos = device(drawing, "pmos", params.voltage, params.finger_p, params.fingers_p, params.length, 0.0, layout.p_y)
    for found, fingers in ((nmos, params.fingers_n), (pmos, params.fingers_p)):
        if abs(found.active[2] - found.active[0] - active_width(drawing.kit, fingers, params.length)) > 1e-6:
            raise ValueError(f"{params.name}: a PCell's active area is {found.active}, "
                             f"not the planned width")

    vss = tap(drawing, "ptap", left, right, 0.0, tap_height)
    en = gate_bar(drawing, nmos, "below", pad_right)
    enb = gate_bar(drawing, pmos, "above", pad_right)
    if abs(snap(enb[3] + rule["tap_space"]) - tap_bottom) > 1e-6:
        raise ValueError(f"{params.name}: the gate bar ends at {enb[3]}, off the plan")
    vdd = tap(drawing, "ntap", left, right, tap_bottom, ntap_height)
    well = drawing.box("nwell", *layout.well)

    # one thick oxide over both devices of the high class, which the deck
    # asks to be merged when closer than its space rule
    oxide = extent(drawing.cell, drawing.layout, "thick_oxide", drawing.kit)
    if oxide is not None:
        drawing.box("thick_oxide", *oxide)

    # Columns alternate between the B bus (even) and the A bus (odd). The
    # two devices share a column pitch, so a column of each device at one
    # place is on one net.
    for devices, toward in ((nmos, "up"), (pmos, "down")):
        for index, column in enumerate(devices.columns):
            bus = bus_a if index % 2 else bus_b
            if toward == "up":
                drawing.box("metal1", column[0], column[1], column[2], bus[1])
            else:
                drawing.box("metal1", column[0], bus[0], column[2], column[3])
            landing = (column[0] - rule["via_overhang"], bus[0], column[2] + rule["via_overhang"], bus[1])
            drawing.box("metal1", *landing)
            if not cuts(drawing, "via1", landing):
                raise ValueError(f"{params.name}: no via fits on column {index}")
    for upper, lower in zip(pmos.columns, nmos.columns):
        if abs(upper[0] - lower[0]) > 1e-6:
            raise ValueError(f"{params.name}: the PCells' columns do not line up ({upper} against {lower})")
    ends = (min(nmos.columns[0][0], pmos.columns[0][0]) - rule["via_overhang"],
            max(nmos.columns[-1][2], pmos.columns[-1][2]) + rule["via_overhang"])
    drawing.box("metal2", ends[0], bus_a[0], ends[1], bus_a[1])
    drawing.box("metal2", ends[0], bus_b[0], ends[1], bus_b[1])

    middle = (ends[0] + ends[1]) / 2
    labels = {
        "A":   ("metal2", middle, sum(bus_a) / 2),
        "B":   ("metal2", middle, sum(bus_b) / 2),
        "EN":  ("metal1", (en[0] + en[2]) / 2, (en[1] + en[3]) / 2),
        "ENB": ("metal1", (enb[0] + enb[2]) / 2, (enb[1] + enb[3]) / 2),
        "VDD": ("metal1", (vdd[0] + vdd[2]) / 2, (vdd[1] + vdd[3]) / 2),
        "VSS": ("metal1", (vss[0] + vss[2]) / 2, (vss[1] + vss[3]) / 2),
    }
    return SwitchOutline(right, tap_bottom + ntap_height, well, labels)

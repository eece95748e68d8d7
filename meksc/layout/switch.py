# ------------------------------------------------------------------------------
# meksc.layout.switch
# Complementary switch with its well and substrate taps.
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from .drawing import snap
from .mos import mos


@dataclass
class SwitchOutline:
    """Port positions of a drawn switch, for a cell that places it."""

    width:   float
    height:  float
    nwell:   tuple
    labels:  dict     # port: (layer, x, y)


def tap_row(drawing, kind, left, right, bottom):
    """A tap strip with contacts, local interconnect and a metal1 rail; returns the rail box."""
    rule = drawing.rules
    height = rule["tap_height"]
    drawing.box("tap", left, bottom, right, bottom + height)
    select = "pplus" if kind == "p" else "nplus"
    drawing.box(select, left - rule["sd_enclose"], bottom - rule["sd_enclose"],
                right + rule["sd_enclose"], bottom + height + rule["sd_enclose"])
    drawing.contacts(left, bottom, right, bottom + height, rule["contact_in_tap"])
    inset = rule["contact_in_tap"] - 0.045
    drawing.box("local", left + inset - 0.08, bottom + inset, right - inset + 0.08, bottom + height - inset)
    drawing.local_contacts(left + inset, bottom + inset, right - inset, bottom + height - inset)
    return drawing.box("metal1", left, bottom, right, bottom + height)


def draw_switch(drawing, params):
    rule = drawing.rules
    length = params.length
    pitch = rule["sd_column"] + length
    span = max(params.fingers_n, params.fingers_p) * pitch + rule["sd_column"]
    pad = snap(span + 0.45)
    right = pad + 0.6

    # rows, bottom to top
    vss = tap_row(drawing, "p", 0.0, right, 0.0)
    bus_b = (0.95, 1.35)
    n_y = 1.9
    n_bar_top = n_y + params.finger_n + rule["bar_gap"] + rule["bar_height"]
    p_y = snap(n_bar_top + rule["bar_space"] + rule["bar_height"] + rule["bar_gap"])
    p_top = p_y + params.finger_p
    bus_a = (snap(p_top + 0.5), snap(p_top + 0.9))
    tap_bottom = snap(bus_a[1] + 0.5)

    nmos = mos(drawing, "n", 0.0, n_y, params.finger_n, length, params.fingers_n, "top", pad + 0.5)
    pmos = mos(drawing, "p", 0.0, p_y, params.finger_p, length, params.fingers_p, "bottom", pad + 0.5)
    vdd = tap_row(drawing, "n", 0.0, right, tap_bottom)
    nwell = drawing.box("nwell", -rule["nwell_enclose"], pmos.bar[1] - 0.3,
                        right + rule["nwell_enclose"], tap_bottom + rule["tap_height"] + rule["nwell_enclose"])

    # source and drain columns
    for index, centre in enumerate(pmos.columns):
        drawing.box("metal1", centre - 0.115, bus_b[0], centre + 0.115, bus_a[1])
        for device in (nmos, pmos):
            if index < len(device.columns):
                drawing.local_contacts(centre - 0.085, device.strip[0], centre + 0.085, device.strip[1])
        bus = bus_a if index % 2 else bus_b
        drawing.metal1_to_metal2(centre - 0.16, bus[0], centre + 0.16, bus[1])
    ends = pmos.columns[0] - 0.16, pmos.columns[-1] + 0.16
    drawing.box("metal2", ends[0], bus_a[0], ends[1], bus_a[1])
    drawing.box("metal2", ends[0], bus_b[0], ends[1], bus_b[1])

    # gate pads
    pads = {}
    for port, device in (("EN", nmos), ("ENB", pmos)):
        bottom, top = device.bar[1], device.bar[3]
        middle = (bottom + top) / 2
        drawing.local_to_metal1(pad, middle - 0.13, pad + 0.5, middle + 0.13)
        pads[port] = ("metal1", pad + 0.25, middle)

    middle_a, middle_b = sum(bus_a) / 2, sum(bus_b) / 2
    labels = {
        "A":   ("metal2", (ends[0] + ends[1]) / 2, middle_a),
        "B":   ("metal2", (ends[0] + ends[1]) / 2, middle_b),
        "VDD": ("metal1", right / 2, (vdd[1] + vdd[3]) / 2),
        "VSS": ("metal1", right / 2, (vss[1] + vss[3]) / 2),
        **pads,
    }
    return SwitchOutline(right, vdd[3], nwell, labels)

# ------------------------------------------------------------------------------
# meksc.layout.tree_pump
# Converter floorplan: device strip, channel and MiM block.
# ------------------------------------------------------------------------------

import io
import re
from dataclasses import dataclass, field

import hdl21 as h

from ..checks.netlist import flatten, parse_netlist, size
from .channel import assign, draw_channel
from .device import SLOT, SOURCE_LOW, Pin, device_width, draw_device, via1
from .device import slot_up as slot
from .drawing import Drawing, snap
from .guard_ring import guard
from .mim_array import draw_units, dummy_ring
from .switch import tap_row

RING        = 0.5       # um, tap width of the guard rings
PIN_ROOM    = 0.9       # um, left of a group's devices for its ring pins
WELL_TAP    = -1.6      # um, bottom of the n+ tap strip in a PMOS well
GROUP_GAP   = 1.35      # um, between the n-well rings of two groups
WELL_GAP    = 1.35      # um, between two wells of other nets
CAPS_ROWS   = 2         # unit rows of each flying capacitor
WIDE_NETS   = ("VIN", "VOUT", "VSS", "VDD")
PROBED      = ("PH1", "PH1B", "PH2", "PH2B")
MIXED       = ("phases", "shift")          # blocks drawn as one group of both kinds


def slot_index(value):
    return round(value / SLOT)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass
class Group:
    block:    str
    kind:     str
    devices:  list = field(default_factory=list)


def flat_devices(module):
    """Ports and leaf devices of the converter's schematic, from its own netlist."""
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    subcircuits = parse_netlist(text.getvalue(), f"{module.name} schematic")
    return subcircuits[module.name].ports, flatten(subcircuits, module.name)


def _block(path):
    return re.sub(r"\d+$", "", path.split(".")[0].lstrip("xX"))


def device_groups(devices):
    """MOS devices by block and kind, in netlist order; the MiM units apart."""
    groups, mims = {}, []
    for device in devices:
        model = device.model.lower()
        if "cap_mim" in model:
            mims.append(device)
            continue
        kind = "n" if "nfet" in model else "p" if "pfet" in model else None
        if kind is None:
            raise ValueError(f"{device.path}: no drawing for model {device.model}")
        if kind == "n" and device.nets[3] != "VSS":
            raise ValueError(f"{device.path}: NMOS bulk on {device.nets[3]}, the strip has VSS only")
        block = _block(device.path)
        key = (block, "mixed" if block in MIXED else kind)
        groups.setdefault(key, Group(*key)).devices.append(device)
    return list(groups.values()), mims


def _kind(device):
    return "n" if "nfet" in device.model.lower() else "p"


def runs(group):
    """(kind, bulk, devices) runs along the strip. A mixed group keeps each
    gate's devices together and turns every other gate round, so that the
    PMOS of two gates share a well and each gate's nets stay short."""
    if group.kind == "n":
        return [("n", "VSS", list(group.devices))]
    if group.kind == "p":
        wells = {}
        for device in group.devices:
            wells.setdefault(device.nets[3], []).append(device)
        return [("p", bulk, members) for bulk, members in wells.items()]

    gates = {}
    for device in group.devices:
        gates.setdefault(device.path.rsplit(".", 1)[0], []).append(device)
    ordered = []
    for index, members in enumerate(gates.values()):
        kinds = ("p", "n") if index % 2 == 0 else ("n", "p")
        for kind in kinds:
            ordered += [device for device in members if _kind(device) == kind]
    found = []
    for device in ordered:
        kind, bulk = _kind(device), device.nets[3]
        if found and found[-1][0] == kind and found[-1][1] == bulk:
            found[-1][2].append(device)
        else:
            found.append((kind, bulk, [device]))
    return found


# ------------------------------------------------------------------------------
# MiM block
# ------------------------------------------------------------------------------

@dataclass
class MimPlan:
    rows:     int
    cols:     int
    pitch:    float
    tops:     list          # top net of each capacitor, bottom stripe first
    units:    dict          # (row, col): bottom net
    width:    float
    height:   float
    outer:    tuple


def plan_mims(mims, unit, rule, narrow, cols):
    """Each capacitor takes two unit rows, its bottom-plate groups largest first."""
    plates = {}
    for device in mims:
        top, bottom = device.nets[0], device.nets[1]
        plates.setdefault(top, {}).setdefault(bottom, 0)
        plates[top][bottom] += 1
    tops = list(plates)
    rows = CAPS_ROWS * len(tops)
    units = {}
    for index, top in enumerate(tops):
        # Odd capacitors fill from the right, so that the small groups of
        # neighbouring capacitors do not share one column of landings. Each
        # row runs back along the one below it, so that a group that wraps
        # into the next row stays one piece of met3.
        order = list(range(cols)) if index % 2 == 0 else list(range(cols - 1, -1, -1))
        cells = [(CAPS_ROWS * index + row, col) for row in range(CAPS_ROWS)
                 for col in (order if row % 2 == 0 else order[::-1])]
        groups = sorted(plates[top].items(), key=lambda item: (-item[1], item[0]))
        if sum(count for _, count in groups) > len(cells):
            raise ValueError(f"capacitor on {top}: {sum(count for _, count in groups)} units do not fit "
                             f"{CAPS_ROWS} rows of {cols}")
        position = 0
        for bottom, count in groups:
            for _ in range(count):
                units[cells[position]] = bottom
                position += 1

    pitch = snap(unit + rule["plate_gap"])
    plate = rule["capm_in_met3"]
    reach = 2 * plate + rule["plate_space"] + narrow + plate + rule["ring_tie"]
    width = (cols - 1) * pitch + unit
    height = (rows - 1) * pitch + unit
    return MimPlan(rows, cols, pitch, tops, units, width, height, (-reach, -reach, width + reach, height + reach))


def landing_candidates(plan, unit):
    """Per bottom net, x ranges and a y for its via2, in the block's own um."""
    candidates = {}
    for (row, col), net in sorted(plan.units.items()):
        x, y = col * plan.pitch, row * plan.pitch
        if plan.units.get((row, col + 1)) == net:
            candidates.setdefault(net, []).append((x + unit + 0.25, x + plan.pitch - 0.25, y + unit / 2, None))
    for (row, col), net in sorted(plan.units.items()):
        if net in candidates:
            continue
        x, y = col * plan.pitch, row * plan.pitch
        side = -1 if row > 0 else 1
        edge = y if side < 0 else y + unit
        candidates.setdefault(net, []).append((x + 0.6, x + unit - 0.6, edge + side * 0.25, (edge, side)))
    return candidates


def draw_plates(drawing, plan, unit, landings):
    """Bottom plates joined by group on met3, top stripes on met4, landing via2s."""
    plate = drawing.rules["capm_in_met3"]
    boxes = {}
    for (row, col), net in plan.units.items():
        x, y = col * plan.pitch, row * plan.pitch
        boxes[row, col] = (x - plate, y - plate, x + unit + plate, y + unit + plate)
        drawing.box("met3", *boxes[row, col])
    for (row, col), net in plan.units.items():
        for other in ((row, col + 1), (row + 1, col)):
            if plan.units.get(other) == net:
                a, b = boxes[row, col], boxes[other]
                drawing.box("met3", min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))

    for net, (x, y, tab) in landings.items():
        if tab is not None:
            edge, side = tab
            drawing.box("met3", x - 0.3, edge - side * plate, x + 0.3, edge + side * 0.6)
        drawing.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        drawing.box("met2", x - 0.14, y - 0.19, x + 0.14, y + 0.19)

    for index, _ in enumerate(plan.tops):
        bottom = CAPS_ROWS * index * plan.pitch
        top = (CAPS_ROWS * (index + 1) - 1) * plan.pitch + unit
        drawing.box("met4", 0.0, bottom, plan.width, top)


# ------------------------------------------------------------------------------
# Device strip
# ------------------------------------------------------------------------------

class Strip:
    """Groups of devices left to right, each in its guard rings, pins on free slots."""

    def __init__(self, drawing, reserved):
        self.drawing = drawing
        self.reserved = reserved
        self.pins = []
        self.tops = []
        self.x = 0.0

    def free(self, x):
        x = slot(x)
        while slot_index(x) in self.reserved:
            x = snap(x + SLOT)
        return x

    def take(self, x):
        self.reserved.add(slot_index(x))
        return x

    def device(self, device, kind, x):
        drain, gate, source, _ = device.nets
        width, length = size(device)
        while True:
            x = slot(x)
            span = device_width(self.drawing, width, length)
            wanted = [x + SLOT, x + 2 * SLOT, x + 3 * SLOT]
            if not any(slot_index(value) in self.reserved for value in wanted):
                break
            x = snap(x + SLOT)
        drawn = draw_device(self.drawing, kind, width, length, (drain, gate, source), x)
        for pin in drawn.pins:
            self.take(pin.x)
        self.pins += drawn.pins
        return x + drawn.width, drawn

    def group(self, group):
        rule = self.drawing.rules
        start = self.x
        content_left = (start + rule["nwell_enclose"] + RING + rule["nwell_space"] + RING
                        + rule["ring_clear"] + PIN_ROOM)

        # ring pins first, so that the devices step round their slots
        p_pin = self.take(self.free(content_left - PIN_ROOM))
        n_pin = self.take(self.free(p_pin + SLOT))
        x = slot(content_left)
        top, bottom = 0.0, SOURCE_LOW - 0.1

        previous = None
        for kind, bulk, members in runs(group):
            if previous is not None:
                x = snap(x + (WELL_GAP if previous == "p" and kind == "p" else SLOT))
            previous = kind
            if kind == "n":
                for device in members:
                    x, drawn = self.device(device, "n", x)
                    top = max(top, drawn.top)
                continue

            bottom = WELL_TAP - rule["nwell_enclose"]
            left = x
            tap = self.take(self.free(left + rule["nwell_enclose"] + 0.3))
            x = tap
            diff_top = 0.0
            for device in members:
                x, drawn = self.device(device, "p", x)
                top = max(top, drawn.top)
                diff_top = max(diff_top, drawn.diff[3])
            right = x
            rail = tap_row(self.drawing, "n", left + rule["nwell_enclose"], right - rule["nwell_enclose"], WELL_TAP)
            self.drawing.box("nwell", left, WELL_TAP - rule["nwell_enclose"], right, diff_top + rule["nwell_enclose"])
            rail_y = snap((rail[1] + rail[3]) / 2)
            via1(self.drawing, tap, rail_y)
            self.pins.append(Pin(bulk, tap, rail_y))

        content = (content_left, bottom, max(x, n_pin + SLOT), top)
        p_outer, tap_outer, n_outer = guard(self.drawing, content, RING)
        for pin_x, net, y in ((p_pin, "VSS", p_outer[3] - RING / 2), (n_pin, "VDD", tap_outer[3] - RING / 2)):
            via1(self.drawing, pin_x, snap(y))
            self.pins.append(Pin(net, pin_x, snap(y)))

        self.tops.append(n_outer[3])
        self.x = slot(n_outer[2] + GROUP_GAP)
        return n_outer


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

def draw_tree_pump(top, params, module):
    """The converter from its schematic module; returns the port and probe labels."""
    rule = top.rules
    kit = top.kit
    unit, narrow = params.capacitor.unit, 3.0
    ports, devices = flat_devices(module)
    groups, mims = device_groups(devices)

    # MiM block plan, centred over an estimate of the strip
    plan = plan_mims(mims, unit, rule, narrow, params.array_cols)
    estimate = sum(device_width(top, *size(device)) for group in groups for device in group.devices)
    estimate += len(groups) * 8.0
    array_x = slot(max(0.0, (estimate - plan.width) / 2))

    reserved = set()
    landings = {}
    # Nets with the fewest places land first, so that a small trim group
    # keeps its one gap
    candidates = landing_candidates(plan, unit)
    for net in sorted(candidates, key=lambda net: len(candidates[net])):
        landings[net] = _pick(candidates[net], array_x, reserved)
    exits = {}
    for index, net in enumerate(plan.tops):
        column = int((index + 0.5) * plan.cols / len(plan.tops))
        x = slot(array_x + column * plan.pitch + unit / 2)
        while any(slot_index(x + step * SLOT) in reserved for step in range(-3, 4)):
            x = snap(x + SLOT)
        reserved.add(slot_index(x))
        exits[net] = x
    ring_pin = slot(array_x + plan.outer[0] + 2.0)
    while slot_index(ring_pin) in reserved:
        ring_pin = snap(ring_pin + SLOT)
    reserved.add(slot_index(ring_pin))

    # device strip
    strip = Strip(top, reserved)
    for group in groups:
        strip.group(group)

    # channel
    landing_pins = {net: Pin(net, snap(array_x + x), None) for net, (x, _, _) in landings.items()}
    exit_pins = {net: Pin(net, x, None) for net, x in exits.items()}
    ring = Pin("VSS", ring_pin, None)
    above = list(landing_pins.values()) + list(exit_pins.values()) + [ring]
    tracks, height = assign(strip.pins + above, wide=WIDE_NETS)
    base = snap(max(strip.tops) + 0.6)
    landing_y = snap(base + height + 2.5)
    ring_bottom = snap(landing_y + 1.5)
    array_y = snap(ring_bottom - plan.outer[1])

    # MiM block
    block = Drawing(top.layout, f"{params.name}_mim", kit)
    # A slot that no unit of the plan takes stays empty. A unit there would
    # have no bottom plate and stand as a device of its own in LVS.
    empty = {(row, col) for row in range(plan.rows) for col in range(plan.cols)} - set(plan.units)
    draw_units(block, plan.rows, plan.cols, unit, plan.pitch, empty)
    draw_plates(block, plan, unit, landings)
    dummy_ring(block, plan.rows, plan.cols, unit, plan.pitch, narrow)
    top.place(block, array_x, array_y)

    for net, pin in landing_pins.items():
        pin.y = snap(array_y + landings[net][1])
    for net, pin in exit_pins.items():
        row_y = snap(array_y + plan.tops.index(net) * CAPS_ROWS * plan.pitch + unit / 2)
        pin.y = _top_exit(top, pin.x, row_y, landing_y)

    # ring tie on a met3 tab under the ring, clear of its via3 row
    ring.y = snap(ring_bottom - 0.45)
    top.box("met3", ring.x - 0.3, ring_bottom - 0.8, ring.x + 0.3, ring_bottom + 0.2)
    top.box("via2", ring.x - 0.1, ring.y - 0.1, ring.x + 0.1, ring.y + 0.1)

    placed = draw_channel(top, tracks, strip.pins + above, base)

    labels = {}
    for net in list(ports) + list(PROBED):
        if net not in placed:
            raise ValueError(f"{params.name}: net {net} has no track to label")
        track = placed[net]
        labels[net] = ("met3", snap(track.left + 0.2), track.middle)
    return labels


def _pick(options, array_x, reserved):
    for low, high, y, tab in options:
        x = slot(array_x + low)
        while x <= array_x + high + 1e-6:
            if slot_index(x) not in reserved:
                reserved.add(slot_index(x))
                return snap(x - array_x), y, tab
            x = snap(x + SLOT)
    raise ValueError("MiM block: no free slot for a bottom-plate landing")


def _top_exit(drawing, x, row_y, landing_y):
    """Top plate up through via4, down on met5 past the ring, to a via stack onto met2."""
    half = drawing.rules["met5_width"] / 2
    for y in (row_y, landing_y):
        drawing.box("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    drawing.box("met5", x - half, landing_y - half, x + half, row_y + half)
    drawing.box("met4", x - 0.6, landing_y - 0.6, x + 0.6, landing_y + 0.6)
    drawing.met3_to_met4(x - 0.5, landing_y - 0.5, x + 0.5, landing_y + 0.5)

    # The via2 sits below the via3s, not under them
    drawing.box("met3", x - 0.5, landing_y - 1.3, x + 0.5, landing_y)
    drawing.box("via2", x - 0.1, landing_y - 1.0, x + 0.1, landing_y - 0.8)
    return snap(landing_y - 0.9)

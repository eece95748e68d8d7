# ------------------------------------------------------------------------------
# meksc.layout.tree_pump
# Converter floorplan: two branch tiles round the phase generator.
# ------------------------------------------------------------------------------

import io
import re
from dataclasses import dataclass, field

import hdl21 as h

from ..checks.netlist import flatten, parse_netlist, size
from .channel import assign, draw_channel
from .device import COLUMN, SLOT, SOURCE_LOW, Pin, device_width, draw_device, via1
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
ROW_GAP     = 1.35      # um, between the n-well rings of the middle row and a tile
EDGE        = 0.5       # um, tile edge below its lowest ring
NARROW      = 3.0       # um, width of the dummy units
WIDE_NETS   = ("VIN", "VOUT", "VSS", "VDD")
PROBED      = ("PH1", "PH1B", "PH2", "PH2B")
MIDDLE      = ("phases", "shift")          # blocks of the middle row, one group each
TRIM_PLATE  = ".xbank."                    # path part of a trim plate net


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
    kinds:    dict = field(default_factory=dict)     # device path: "n" or "p"


def flat_devices(module):
    """Ports and leaf devices of the converter's schematic, from its own netlist."""
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    subcircuits = parse_netlist(text.getvalue(), f"{module.name} schematic")
    return subcircuits[module.name].ports, flatten(subcircuits, module.name)


def _block(path):
    return re.sub(r"\d+$", "", path.split(".")[0].lstrip("xX"))


def _part(path):
    """Capacitor of a branch device (c1, c2), or power for the rest."""
    second = path.split(".")[1].lstrip("xX") if "." in path else ""
    return second if re.fullmatch(r"c\d+", second) else "power"


def device_groups(devices, kit):
    """MOS devices by region (middle or a branch) and group, in netlist
    order; the MiM units by branch."""
    models = {kit.model(kind, voltage): kind[0] for kind in ("nmos", "pmos") for voltage in ("low", "high")}
    regions, mims = {}, {}
    for device in devices:
        block = _block(device.path)
        if device.model == kit.model("mim"):
            mims.setdefault(block, []).append(device)
            continue
        kind = models.get(device.model)
        if kind is None:
            raise ValueError(f"{device.path}: no drawing for model {device.model}")
        if kind == "n" and device.nets[3] != "VSS":
            raise ValueError(f"{device.path}: NMOS bulk on {device.nets[3]}, the strips have VSS only")
        if block in MIDDLE:
            region, key = "middle", (block, "mixed")
        else:
            region, key = block, (_part(device.path), kind)
        group = regions.setdefault(region, {}).setdefault(key, Group(*key))
        group.devices.append(device)
        group.kinds[device.path] = kind
    found = {region: list(groups.values()) for region, groups in regions.items()}
    if "middle" not in found:
        raise ValueError("converter: no phase generator or TRIM shifter for the middle row")
    branches = sorted(region for region in found if region != "middle")
    if sorted(mims) != branches:
        raise ValueError(f"converter: branches {branches} against capacitors in {sorted(mims)}")
    return found, mims


def _length(order, anchors=None):
    """Summed span of the signal nets over a gate order, a device a step,
    with each anchored net reaching its anchor as well."""
    total = sum(len(members) for members in order)
    spans = {net: (place * total, place * total) for net, place in (anchors or {}).items()}
    position = 0
    for members in order:
        middle = position + len(members) / 2
        for device in members:
            for net in device.nets[:3]:
                if net not in WIDE_NETS:
                    low, high = spans.get(net, (middle, middle))
                    spans[net] = (min(low, middle), max(high, middle))
        position += len(members)
    return sum(high - low for low, high in spans.values())


def _moves(order):
    count = len(order)
    for index in range(count):
        rest = order[:index] + order[index + 1:]
        for place in range(count):
            if place != index:
                yield rest[:place] + [order[index]] + rest[place:]
    for low in range(count):
        for high in range(low + 2, count + 1):
            yield order[:low] + order[low:high][::-1] + order[high:]
    for first in range(count):
        for second in range(first + 1, count):
            trial = list(order)
            trial[first], trial[second] = trial[second], trial[first]
            yield trial


def gate_order(gates, anchors=None):
    """Gates in the order of least summed net span, by single moves,
    reversed runs and swaps from the netlist order; the same gates always
    give the same order. anchors holds a place from 0 to 1 along the group for
    nets that leave it there."""
    order = list(gates)
    best = _length(order, anchors)
    while True:
        found = None
        for trial in _moves(order):
            length = _length(trial, anchors)
            if length < best - 1e-9 and (found is None or length < found[0] - 1e-9):
                found = (length, trial)
        if found is None:
            return order
        best, order = found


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
    # The phases leave the middle row at its right end, over the switches
    anchors = {net: 1.0 for net in PROBED}
    for index, members in enumerate(gate_order(list(gates.values()), anchors)):
        kinds = ("p", "n") if index % 2 == 0 else ("n", "p")
        for kind in kinds:
            ordered += [device for device in members if group.kinds[device.path] == kind]
    found = []
    for device in ordered:
        kind, bulk = group.kinds[device.path], device.nets[3]
        if found and found[-1][0] == kind and found[-1][1] == bulk:
            found[-1][2].append(device)
        else:
            found.append((kind, bulk, [device]))
    return found


# ------------------------------------------------------------------------------
# Tile array
# ------------------------------------------------------------------------------

@dataclass
class MimPlan:
    rows:     int
    cols:     int
    pitch:    float
    tops:     list          # top net of each capacitor, left first
    units:    dict          # (row, col): bottom net
    columns:  dict          # top net: its columns, outer edge first
    width:    float
    height:   float
    outer:    tuple


def _connected(cells):
    cells = set(cells)
    seen, waiting = set(), [min(cells)]
    while waiting:
        row, col = waiting.pop()
        if (row, col) in seen:
            continue
        seen.add((row, col))
        waiting += [cell for cell in ((row + 1, col), (row - 1, col), (row, col + 1), (row, col - 1))
                    if cell in cells]
    return seen == cells


def plan_tile(mims, unit, rule, narrow, cols, rows):
    """A branch's two capacitors side by side, each filled by columns from
    its outer edge up from row 0, the row that faces the switches. Trim
    groups go largest first and the main group last, toward the middle,
    so that every group is one piece with a unit on row 0."""
    plates = {}
    for device in mims:
        top, bottom = device.nets[0], device.nets[1]
        plates.setdefault(top, {}).setdefault(bottom, 0)
        plates[top][bottom] += 1
    tops = list(plates)
    if len(tops) != 2:
        raise ValueError(f"tile: {len(tops)} capacitors, a branch tile holds two")
    half = cols // 2

    units, columns = {}, {}
    for index, top in enumerate(tops):
        order = list(range(half)) if index == 0 else list(range(cols - 1, cols - 1 - half, -1))
        columns[top] = order
        cells = [(row, col) for col in order for row in range(rows)]
        trims = sorted(((net, count) for net, count in plates[top].items() if TRIM_PLATE in net),
                       key=lambda item: (-item[1], item[0]))
        mains = [(net, count) for net, count in plates[top].items() if TRIM_PLATE not in net]
        total = sum(count for _, count in trims + mains)
        if total > len(cells):
            raise ValueError(f"capacitor on {top}: {total} units do not fit {rows} rows of {half}")
        position = 0
        for net, count in trims + mains:
            placed = cells[position:position + count]
            position += count
            if not _connected(placed) or not any(row == 0 for row, _ in placed):
                raise ValueError(f"capacitor on {top}: the {count} units of {net} do not make one "
                                 f"piece on row 0 in {rows} rows")
            for cell in placed:
                units[cell] = net

    pitch = snap(unit + rule["plate_gap"])
    plate = rule["mim_in_bottom"]
    reach = 2 * plate + rule["plate_space"] + narrow + plate + rule["ring_tie"]
    width = (cols - 1) * pitch + unit
    height = (rows - 1) * pitch + unit
    return MimPlan(rows, cols, pitch, tops, units, columns, width, height,
                   (-reach, -reach, width + reach, height + reach))


def landing_candidates(plan, unit, target):
    """Per bottom net, x ranges and a y for its via2 on row 0, nearest to
    target first: between two units of the net, or above a lone one."""
    candidates = {}
    for (row, col), net in sorted(plan.units.items()):
        if row == 0 and plan.units.get((0, col + 1)) == net:
            x = col * plan.pitch
            candidates.setdefault(net, []).append((x + unit + 0.25, x + plan.pitch - 0.25, 0.3, None))
    for (row, col), net in sorted(plan.units.items()):
        if row == 0 and net not in candidates:
            x = col * plan.pitch
            candidates.setdefault(net, []).append((x + 0.6, x + unit - 0.6, unit + 0.25, (unit, 1)))
    for net, options in candidates.items():
        options.sort(key=lambda option: abs((option[0] + option[1]) / 2 - target))
    return candidates


def draw_plates(drawing, plan, unit, landings):
    """Bottom plates joined by group, one top plate for each capacitor,
    landing via2s."""
    plate = drawing.rules["mim_in_bottom"]
    boxes = {}
    for (row, col), net in plan.units.items():
        x, y = col * plan.pitch, row * plan.pitch
        boxes[row, col] = (x - plate, y - plate, x + unit + plate, y + unit + plate)
        drawing.box("mim_bottom", *boxes[row, col])
    for (row, col), net in plan.units.items():
        for other in ((row, col + 1), (row + 1, col)):
            if plan.units.get(other) == net:
                a, b = boxes[row, col], boxes[other]
                drawing.box("mim_bottom", min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))

    for net, (x, y, tab) in landings.items():
        if tab is not None:
            edge, side = tab
            drawing.box("mim_bottom", x - 0.3, edge - side * plate, x + 0.3, edge + side * 0.6)
        drawing.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        drawing.box("metal2", x - 0.14, y - 0.19, x + 0.14, y + 0.19)

    for top, cols in plan.columns.items():
        drawing.box("mim_top", min(cols) * plan.pitch, 0.0, max(cols) * plan.pitch + unit, plan.height)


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
        self.bottoms = []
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
        self.bottoms.append(n_outer[1])
        self.x = slot(n_outer[2] + GROUP_GAP)
        return n_outer


# ------------------------------------------------------------------------------
# Branch tile
# ------------------------------------------------------------------------------

@dataclass
class Tile:
    drawing:  Drawing
    edge:     float         # lowest y of the tile, on the side of the middle row


def _order(groups, spots):
    """Groups by the mean x of the plates and top plates that they reach."""
    def target(group):
        xs = [spots[net] for device in group.devices for net in device.nets[:3] if net in spots]
        return sum(xs) / len(xs) if xs else float("inf")
    return sorted(groups, key=lambda group: (target(group), group.block, group.kind))


def _width(drawing, groups):
    return sum(device_width(drawing, *size(device)) for group in groups for device in group.devices) + 8.0 * len(groups)


def draw_tile(layout, kit, name, params, plan, groups, crossings, beside, quiet, alone):
    """One branch from its array plan: switch row at the bottom, its
    channel, the array above. The crossing nets enter from below on their
    own slots."""
    tile = Drawing(layout, name, kit)
    unit = params.capacitor.unit
    array_x = slot(-plan.outer[0])
    middle = array_x + plan.width / 2

    # Nets with the fewest places land first, so that a small trim group
    # keeps its one place on row 0
    reserved = {slot_index(pin.x) for pin in crossings} | set(beside)
    landings = {}
    candidates = landing_candidates(plan, unit, plan.width / 2)
    for net in sorted(candidates, key=lambda net: len(candidates[net])):
        landings[net] = _pick(candidates[net], array_x, reserved)

    # top plates leave from the innermost column of each capacitor
    exits = {}
    for top_net in plan.tops:
        x = slot(array_x + plan.columns[top_net][-1] * plan.pitch + unit / 2)
        while any(slot_index(x + step * SLOT) in reserved for step in range(-3, 4)):
            x = snap(x + SLOT)
        reserved.add(slot_index(x))
        exits[top_net] = x
    ring_pin = slot(array_x + plan.outer[0] + 2.0)
    while slot_index(ring_pin) in reserved:
        ring_pin = snap(ring_pin + SLOT)
    reserved.add(slot_index(ring_pin))

    # switch row under the array, each group under the plates it reaches
    spots = {net: array_x + x for net, (x, _, _) in landings.items()}
    spots.update(exits)
    strip = Strip(tile, reserved)
    strip.x = slot(middle - _width(tile, groups) / 2)
    for group in _order(groups, spots):
        strip.group(group)

    # channel
    edge = snap(min(strip.bottoms) - EDGE)
    landing_pins = {net: Pin(net, snap(array_x + x), None) for net, (x, _, _) in landings.items()}
    exit_pins = {net: Pin(net, x, None) for net, x in exits.items()}
    ring = Pin("VSS", ring_pin, None)
    entries = [Pin(pin.net, pin.x, edge) for pin in crossings]
    above = list(landing_pins.values()) + list(exit_pins.values()) + [ring]
    channel = assign(strip.pins + entries + above, wide=WIDE_NETS, quiet=quiet, alone=alone)
    base = snap(max(strip.tops) + 0.6)
    landing_y = snap(base + channel.height + 1.3)
    ring_bottom = snap(landing_y + 1.0)
    array_y = snap(ring_bottom - plan.outer[1])

    # array
    block = Drawing(layout, f"{name}_mim", kit)
    # A place that no unit of the plan takes stays empty. A unit there would
    # have no bottom plate and stand as a device of its own in LVS.
    empty = {(row, col) for row in range(plan.rows) for col in range(plan.cols)} - set(plan.units)
    draw_units(block, plan.rows, plan.cols, unit, plan.pitch, empty)
    draw_plates(block, plan, unit, landings)
    dummy_ring(block, plan.rows, plan.cols, unit, plan.pitch, NARROW)
    tile.place(block, array_x, array_y)

    for net, pin in landing_pins.items():
        pin.y = snap(array_y + landings[net][1])
    for net, pin in exit_pins.items():
        pin.y = _top_exit(tile, pin.x, snap(array_y + unit / 2), landing_y)

    # ring tie on a metal3 tab under the ring, clear of its via3 row
    ring.y = snap(ring_bottom - 0.45)
    tile.box("metal3", ring.x - 0.3, ring_bottom - 0.8, ring.x + 0.3, ring_bottom + 0.2)
    tile.box("via2", ring.x - 0.1, ring.y - 0.1, ring.x + 0.1, ring.y + 0.1)

    draw_channel(tile, channel, strip.pins + entries + above, base)
    return Tile(tile, edge)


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
    """Top plate up through via4, down on metal5 past the ring, to a via stack onto metal2."""
    half = drawing.rules["metal5_width"] / 2
    for y in (row_y, landing_y):
        drawing.box("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    drawing.box("metal5", x - half, landing_y - half, x + half, row_y + half)
    drawing.box("metal4", x - 0.6, landing_y - 0.6, x + 0.6, landing_y + 0.6)
    drawing.metal3_to_metal4(x - 0.5, landing_y - 0.5, x + 0.5, landing_y + 0.5)

    # The via2 sits below the via3s, not under them
    drawing.box("metal3", x - 0.5, landing_y - 1.3, x + 0.5, landing_y)
    drawing.box("via2", x - 0.1, landing_y - 1.0, x + 0.1, landing_y - 0.8)
    return snap(landing_y - 0.9)


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

def _quiet(nets):
    """Quiet families of a channel, the static nets as one, and the
    delay-stage nodes, which each need a shield of their own."""
    static = sorted(net for net in nets if re.fullmatch(r"(TRIM|EN|ENB)_\d+", net) or net.startswith("xshift"))
    delay = sorted(net for net in nets if "delay" in net)
    return ([frozenset(static)] if static else []), delay


def crossing_nets(regions):
    """Nets that a branch tile takes from outside: the supplies in the
    order of their slots round the middle, and the phases and static nets,
    which cross beside their drivers."""
    tile_nets = set()
    for region, groups in regions.items():
        if region == "middle":
            continue
        for group in groups:
            for device in group.devices:
                tile_nets.update(net for net in device.nets if not net.startswith(f"x{region}."))
    phases = [net for net in PROBED if net in tile_nets]
    static = sorted(net for net in tile_nets if net not in WIDE_NETS and net not in PROBED)
    order = ["VSS", "VDD", "VIN", "VIN", "VSS", "VOUT", "VOUT", "VDD"]
    return order, phases + static


def _near_slots(nets, pins, taken):
    """A slot for each crossing next to its own pins in the middle row,
    with no pin on either side."""
    found = []
    for net in nets:
        xs = [pin.x for pin in pins if pin.net == net]
        if not xs:
            raise ValueError(f"converter: crossing net {net} has no pin in the middle row")
        target = slot_index(sum(xs) / len(xs))
        for distance in range(0, 2000):
            key = next((key for key in (target + distance, target - distance)
                        if not {key - 1, key, key + 1} & taken), None)
            if key is not None:
                break
        else:
            raise ValueError(f"converter: no free slot for the crossing of {net}")
        taken.update({key - 1, key, key + 1})
        found.append(Pin(net, snap(key * SLOT), None))
    return found


def draw_tree_pump(top, params, module):
    """The converter from its schematic module; returns the port and probe labels."""
    kit = top.kit
    ports, devices = flat_devices(module)
    regions, mims = device_groups(devices, kit)
    branches = sorted(mims)
    if len(branches) != 2:
        raise ValueError(f"converter: {len(branches)} branches, the floorplan has two tiles")

    # supply crossings round the middle of the tiles
    unit = params.capacitor.unit
    plans = {branch: plan_tile(mims[branch], unit, top.rules, NARROW, params.array_cols, params.cap_rows)
             for branch in branches}
    plan = plans[branches[0]]
    middle = slot(-plan.outer[0] + plan.width / 2)
    order, near = crossing_nets(regions)
    first = snap(middle - (len(order) // 2) * SLOT)
    crossings = [Pin(net, snap(first + index * SLOT), None) for index, net in enumerate(order)]

    # middle row, then a crossing for each phase and static net beside its driver
    # The phase generator ends at the middle, where its phases cross
    strip = Strip(top, {slot_index(pin.x) for pin in crossings})
    groups = sorted(regions["middle"], key=lambda group: not any(
        net in PROBED for device in group.devices for net in device.nets))
    strip.x = slot(middle - _width(top, groups[:1]) + 4.0)
    for group in groups:
        strip.group(group)
    near_slots = _near_slots(near, strip.pins, set(strip.reserved))
    crossings += near_slots

    # VIN and VOUT pass the middle row on their columns alone
    middle_bottom = snap(min(strip.bottoms))
    base = snap(max(strip.tops) + 0.6)
    entries = [Pin(pin.net, pin.x, base) for pin in crossings if pin.net not in ("VIN", "VOUT")]
    nets = {pin.net for pin in strip.pins + entries}
    quiet, alone = _quiet(nets)
    channel = assign(strip.pins + entries, wide=WIDE_NETS, quiet=quiet, alone=alone)
    placed = draw_channel(top, channel, strip.pins + entries, base)
    middle_top = snap(base + channel.height)

    # tiles, B upright above the middle row and A mirrored below it
    tiles = {}
    beside = {slot_index(pin.x) + step for pin in near_slots for step in (-1, 1)}
    for branch in branches:
        tile_nets = {net for group in regions[branch] for device in group.devices for net in device.nets}
        quiet, alone = _quiet(tile_nets)
        tiles[branch] = draw_tile(top.layout, kit, f"{params.name}_{branch}", params, plans[branch],
                                  regions[branch], crossings, beside, quiet, alone)
    low, high = tiles[branches[0]], tiles[branches[1]]
    top.place(high.drawing, 0.0, snap(middle_top + ROW_GAP - high.edge))
    top.place(low.drawing, 0.0, snap(middle_bottom - ROW_GAP + low.edge), mirror=True)

    half = COLUMN / 2
    for pin in crossings:
        top.box("metal2", pin.x - half, middle_bottom - ROW_GAP - 0.2, pin.x + half, middle_top + ROW_GAP + 0.2)

    labels = {}
    for net in list(ports) + list(PROBED):
        if net in placed:
            track = placed[net]
            labels[net] = ("metal3", snap(track.left + 0.2), track.middle)
            continue
        column = next((pin for pin in crossings if pin.net == net), None)
        if column is None:
            raise ValueError(f"{params.name}: net {net} has no track or column in the middle row to label")
        labels[net] = ("metal2", column.x, snap((middle_bottom + middle_top) / 2))
    return labels

# ------------------------------------------------------------------------------
# meksc.studies.area
# Converter area from the drawn pitch and sized devices.
# ------------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..blocks.tree_pump import converter_params, tree_pump
from ..checks.netlist import NetlistError, size
from ..kits import UnknownKit, get_kit
from ..layout.channel import SPACE, TRACK, WIDE
from ..layout.drawing import GRID, read_cell
from ..layout.tree_pump import EDGE, GROUP_GAP, ROW_GAP, _block, _part, flat_devices
from ..primitives.params import cells

ROOT = Path(__file__).resolve().parents[2]

# Budgets of plan 3.5, um2. The row comes from the locked limits.
BUDGETS = {
    "sg13g2": {"devices": 25_000.0, "total": 115_200.0},
}

# Clearances of a strip, um, as the SKY130 tile code draws them
ROW_CLEAR = 0.6         # device row to its channel
LANDING   = 1.3         # channel to the plate landings
RING_STEP = 1.0         # plate landings to the array's ring

SUPPLIES = ("VIN", "VOUT", "VSS", "VDD", "VHI")
TILES    = ("a", "b")
MIDDLE   = ("phases", "shift", "rail")
AGREE    = GRID         # um, drawn ring against the kit's rules


class AreaError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

def outline(path, name):
    """(width, height) in um of a cell's bounding box in a GDS file."""
    _, cell = read_cell(str(path), name, AreaError)
    box = cell.dbbox()
    if box.empty():
        raise AreaError(f"{path}: cell {name} is empty")
    return box.width(), box.height()


def gds_path(folder, name):
    return Path(folder) / f"{name}.gds"


def default_gds(kit):
    return ROOT / "build" / kit.name / "gds"


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

def capacitor_units(params):
    """Units of one flying capacitor, main group and bank."""
    capacitor = params.capacitor
    if not isinstance(capacitor.main_units, int) or capacitor.main_units < 1:
        raise AreaError(f"{params.name}: capacitor.main_units = {capacitor.main_units!r}, "
                        "a main group needs at least one unit")
    return capacitor.main_units + capacitor.trim_units


def capacitor_slots(params):
    """(columns, rows) of one capacitor. Every trim and main group keeps a
    unit on the row next to the switches, so a capacitor is as many slots
    wide as it has groups."""
    units = capacitor_units(params)
    columns = params.capacitor.trim_bits + 1
    return columns, math.ceil(units / columns)


def slot_area(columns, rows, pitch):
    return columns * pitch * rows * pitch


def ring_from_rules(kit):
    """Dummy ring past the edge of the slots on each side, um, as
    meksc.layout.pcell_mim_array draws it: the wide-plate gap, a narrow
    dummy, its plate's enclosure and the tie ring."""
    rule = kit.rules
    enclose = rule["mim_enclose"]
    past_units = 2 * enclose + rule["wide_space"] + kit.mim_dummy + enclose + rule["ring_tie"]
    return past_units - (kit.mim_pitch - kit.mim_unit) / 2


def ring_drawn(kit, folder):
    """Dummy ring past the edge of the slots on each side, um, measured on
    the built test arrays; both arrays and both axes must agree."""
    found = {}
    for name in ("meksc_mim_6x6", "meksc_mim_12x12"):
        array = cells(kit)[name]
        if array.unit != kit.mim_unit:
            raise AreaError(f"{name}: unit {array.unit} um, the kit's unit is {kit.mim_unit} um")
        width, height = outline(gds_path(folder, name), name)
        found[name, "x"] = (width - array.cols * kit.mim_pitch) / 2
        found[name, "y"] = (height - array.rows * kit.mim_pitch) / 2
    low, high = min(found.values()), max(found.values())
    if high - low > AGREE:
        raise AreaError("drawn dummy rings differ: " + ", ".join(f"{name} {axis} {value:.3f} um"
                                                                  for (name, axis), value in found.items()))
    return sum(found.values()) / len(found)


@dataclass(frozen=True)
class Arrays:
    units:          int       # per capacitor
    columns:        int       # per capacitor
    rows:           int
    capacitors:     int
    pitch:          float     # um
    unit:           float     # um
    ring:           float     # um past the slots on each side, drawn
    ring_rule:      float     # um, from the kit's rules
    tile_width:     float     # um, outline of one tile's array
    tile_height:    float

    @property
    def slots(self):
        return self.columns * self.rows * self.capacitors

    @property
    def unit_area(self):
        return self.units * self.capacitors * self.unit ** 2

    @property
    def pitch_area(self):
        return self.units * self.capacitors * (self.pitch ** 2 - self.unit ** 2)

    @property
    def empty_area(self):
        return (self.slots - self.units * self.capacitors) * self.pitch ** 2

    @property
    def slot_area(self):
        return self.slots * self.pitch ** 2

    @property
    def tile_area(self):
        return self.tile_width * self.tile_height

    @property
    def area(self):
        return len(TILES) * self.tile_area

    @property
    def ring_area(self):
        return self.area - self.slot_area


def arrays(kit, params, folder):
    """Slots and rings of the flying arrays, two capacitors side by side in
    one ring in each branch tile."""
    units = capacitor_units(params)
    columns, rows = capacitor_slots(params)
    ring = ring_drawn(kit, folder)
    rule = ring_from_rules(kit)
    if abs(ring - rule) > AGREE:
        raise AreaError(f"drawn dummy ring of {ring:.3f} um against {rule:.3f} um from the kit's rules; "
                        "rebuild the arrays or check meksc.layout.pcell_mim_array")
    per_tile = 2
    width = per_tile * columns * kit.mim_pitch + 2 * ring
    height = rows * kit.mim_pitch + 2 * ring
    return Arrays(units, columns, rows, per_tile * len(TILES), kit.mim_pitch, kit.mim_unit, ring, rule,
                  width, height)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Drawn:
    """Figures of the drawn switch and guard ring cells."""

    density:   dict      # device footprint per um2 of drawn switch, by class
    areas:     dict      # um2 of each drawn cell
    height:    float     # um, drawn switch, the height of a group's devices
    ring_x:    float     # um, guard rings on each side
    ring_y:    float


def footprint(kit, width, length):
    """Device footprint in um2, its width times its length and one contact
    column."""
    return width * (length + kit.rules["gate_space"])


def switch_footprint(kit, switch):
    return footprint(kit, switch.wn, switch.length) + footprint(kit, switch.wp, switch.length)


def drawn(kit, folder):
    """Footprint density of the built switch of each class, its height and
    the guard rings round the built switch, from the cells' outlines."""
    library = cells(kit)
    sizes = {name: outline(gds_path(folder, name), name)
             for name in ("meksc_switch", "meksc_switch_hv", "meksc_guard_ring")}
    density = {}
    for name in ("meksc_switch", "meksc_switch_hv"):
        switch = library[name]
        width, height = sizes[name]
        density[switch.voltage] = switch_footprint(kit, switch) / (width * height)
    ringed, inside = sizes["meksc_guard_ring"], sizes[library["meksc_guard_ring"].group.name]
    return Drawn(density=density,
                 areas={name: width * height for name, (width, height) in sizes.items()},
                 height=sizes["meksc_switch_hv"][1],
                 ring_x=(ringed[0] - inside[0]) / 2,
                 ring_y=(ringed[1] - inside[1]) / 2)


@dataclass(frozen=True)
class Member:
    nets:       tuple
    area:       float            # um2, footprint or MiM outline
    capacitor:  bool             # drawn whole, not at the switch density


@dataclass
class Group:
    region:     str
    name:       str
    voltage:    str              # device class, or mim for MiM capacitors
    members:    list
    length:     float = 0.0      # um, outer, rings included
    height:     float = 0.0
    left:       float = 0.0      # um along its row
    pins:       list  = None     # (net, x) of each member's nets

    @property
    def devices(self):
        return len(self.members)

    @property
    def switches(self):
        return sum(member.area for member in self.members if not member.capacitor)

    @property
    def capacitors(self):
        return sum(member.area for member in self.members if member.capacitor)

    @property
    def footprint(self):
        return self.switches + self.capacitors

    @property
    def nets(self):
        return {net for member in self.members for net in member.nets}

    @property
    def area(self):
        return self.length * self.height


def _region(block):
    if block in TILES:
        return block
    if block in MIDDLE:
        return "middle"
    raise AreaError(f"converter: no region for block {block!r}")


def _voltage(kit, model):
    for voltage in ("low", "high"):
        if model in (kit.model("nmos", voltage), kit.model("pmos", voltage)):
            return voltage
    raise AreaError(f"converter: no device class for model {model}")


def mim_outline(kit, width, length):
    """Outline of a MiM's bottom plate in um2, as the cmim PCell draws it."""
    enclose = kit.rules["mim_enclose"]
    return (width + 2 * enclose) * (length + 2 * enclose)


def rail_capacitors(kit, rail):
    """Footprints of the doubler's capacitors in um2, its MiM pump
    capacitors and its MOS rail capacitors."""
    return {"mim": 2 * (mim_outline(kit, rail.pump_side, rail.pump_side)
                        + mim_outline(kit, rail.clock_load, rail.clock_load)),
            "mos": rail.hold_count * footprint(kit, rail.hold_width, rail.hold_length)}


def groups(kit, params):
    """Device groups of the converter by region, each block part and device
    class in one pair of guard rings; the MiM plates of each tile and the
    converter's ports."""
    try:
        ports, devices = flat_devices(tree_pump(params, kit))
    except NetlistError as error:
        raise AreaError(f"{params.name}: {error}") from None
    found, plates = {}, {}
    rail = {"mim": 0.0, "mos": 0.0}
    for device in devices:
        block = _block(device.path)
        region = _region(block)
        width, length = (value / kit.netlist_unit for value in size(device))
        width *= float(device.params.get("m", 1))
        if device.model == kit.model("mim"):
            if region in TILES:
                plates.setdefault(region, set()).update(device.nets[:2])
                continue
            if block != "rail":
                raise AreaError(f"{device.path}: a MiM outside the tiles and the drive rail")
            voltage, area, capacitor = "mim", mim_outline(kit, width, length), True
        else:
            drain, _, source, _ = device.nets
            voltage, area, capacitor = _voltage(kit, device.model), footprint(kit, width, length), drain == source
        if block == "rail" and capacitor:
            rail["mim" if voltage == "mim" else "mos"] += area
        name = f"{_part(device.path)} {voltage}" if region in TILES else f"{block} {voltage}"
        group = found.setdefault((region, name), Group(region, name, voltage, []))
        group.members.append(Member(tuple(device.nets), area, capacitor))

    for kind, expected in rail_capacitors(kit, params.rail).items():
        if abs(rail[kind] - expected) > 1e-6 * max(expected, 1.0):
            raise AreaError(f"{params.name}: drive rail {kind} capacitors of {rail[kind]:.2f} um2 in the "
                            f"netlist against {expected:.2f} um2 from params.rail")
    regions = {}
    for (region, _), group in found.items():
        regions.setdefault(region, []).append(group)
    for region in (*TILES, "middle"):
        if region not in regions:
            raise AreaError(f"{params.name}: no devices in region {region}")
    return regions, plates, set(ports)


def place_row(groups_of_row, figures):
    """Size of each group and the place of each member's pins, left to
    right in netlist order; returns the row's length. A group's members
    stand at the drawn density and height inside its rings. MiM capacitors
    stand as squares of their own, with no rings."""
    x = 0.0
    for index, group in enumerate(groups_of_row):
        group.left, group.pins = x, []
        if group.voltage == "mim":
            sides = [math.sqrt(member.area) for member in group.members]
            group.height = max(sides)
            position = x
            for member, side in zip(group.members, sides):
                group.pins += [(net, position + side / 2) for net in member.nets]
                position += side + GROUP_GAP
            group.length = position - GROUP_GAP - x
        else:
            position = x + figures.ring_x
            for member in group.members:
                inside = member.area if member.capacitor else member.area / figures.density[group.voltage]
                length = inside / figures.height
                group.pins += [(net, position + length / 2) for net in member.nets]
                position += length
            group.length = position + figures.ring_x - x
            group.height = figures.height + 2 * figures.ring_y
        x += group.length + (GROUP_GAP if index < len(groups_of_row) - 1 else 0.0)
    return x


def _row_order(region, found):
    # C1's trim switches, the power devices and C2's, as the SKY130 tile
    # places them; the middle row in block order
    if region in TILES:
        order = ("c1", "power", "c2")
        return sorted(found, key=lambda group: (order.index(group.name.split()[0]), group.name))
    return sorted(found, key=lambda group: (MIDDLE.index(group.name.split()[0]), group.name))


@dataclass(frozen=True)
class Channel:
    lanes:   int        # signal lanes
    wide:    int        # supply lanes
    nets:    int        # signal nets that take a lane

    @property
    def height(self):
        return self.lanes * (TRACK + SPACE) + self.wide * (WIDE + SPACE)


def channel(region, row, others, plates, ports, length):
    """Lanes of a row's channel. A net takes a lane from its first pin to
    its last where it joins two groups, leaves the row or lands on the
    array; a net inside one group is wired there. The lanes are the most
    nets over any point of the row, which a first-fit channel reaches when
    every pin has a slot of its own."""
    spans, owners = {}, {}
    for group in row:
        for net, x in group.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
            owners.setdefault(net, set()).add(group.name)

    # Nets from other rows enter a tile at its middle, beside the
    # crossings, and leave the middle row beside their drivers
    middle = length / 2
    taken = {}
    for net, (low, high) in spans.items():
        if net in SUPPLIES:
            continue
        leaves = net in ports or net in others
        if len(owners[net]) < 2 and not leaves and net not in plates:
            continue
        if region in TILES and leaves:
            low, high = min(low, middle), max(high, middle)
        taken[net] = (low, high)

    edges = sorted([(low, 1) for low, _ in taken.values()] + [(high, -1) for _, high in taken.values()],
                   key=lambda edge: (edge[0], -edge[1]))
    lanes = most = 0
    for _, step in edges:
        lanes += step
        most = max(most, lanes)
    wide = sum(1 for net in SUPPLIES if net in spans)
    return Channel(most, wide, len(taken))


@dataclass(frozen=True)
class Row:
    region:   str
    groups:   list
    length:   float      # um
    channel:  Channel

    @property
    def height(self):
        return max(group.height for group in self.groups)


def rows(kit, params, figures):
    regions, plates, ports = groups(kit, params)
    found = {}
    for region, members in regions.items():
        row = _row_order(region, members)
        length = place_row(row, figures)
        others = set().union(*(group.nets for other, groups_of in regions.items() if other != region
                               for group in groups_of))
        found[region] = Row(region, row, length, channel(region, row, others, plates.get(region, set()),
                                                          ports, length))
    return found


# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Study:
    kit:       object      # adapter
    params:    object
    arrays:    Arrays
    drawn:     Drawn
    rows:      dict
    width:     float       # um, converter outline
    height:    float
    strips:    dict        # um, height of each tile's strip and the middle row's
    budgets:   dict        # um2
    row_limit: float       # um2, locked area row

    @property
    def area(self):
        return self.width * self.height

    @property
    def devices(self):
        return self.area - self.arrays.area

    @property
    def group_area(self):
        return sum(group.area for row in self.rows.values() for group in row.groups)

    def channel_area(self, region):
        return self.rows[region].channel.height * self.width


def row_limit(kit):
    path = ROOT / "signoff" / f"tree_pump_{kit.name}.limits.toml"
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"{path}: {error}") from None
    for spec in table.get("spec", []):
        if spec.get("name") == "area" and "max" in spec:
            return float(spec["max"])
    raise AreaError(f"{path}: no area row with a max")


def converter_outline(found, placed):
    """(width, height, strips) of the converter in um: two tiles, each its
    array over its strip, round the middle row. The widest of the arrays
    and the rows sets the width, the tallest tile strip both tiles'."""
    tile_strip = max(EDGE + row.height + ROW_CLEAR + row.channel.height + LANDING + RING_STEP
                     for region, row in placed.items() if region in TILES)
    middle = placed["middle"]
    middle_strip = middle.height + ROW_CLEAR + middle.channel.height
    width = max([found.tile_width] + [row.length for row in placed.values()])
    height = len(TILES) * (found.tile_height + tile_strip) + middle_strip + 2 * ROW_GAP
    return width, height, {"tile": tile_strip, "middle": middle_strip}


def study(kit, params=None, folder=None):
    """Area of the converter before its layout."""
    if kit.name not in BUDGETS:
        raise AreaError(f"kit {kit.name}: no area budget in plan 3.5")
    if "gate_space" not in kit.rules:
        raise AreaError(f"kit {kit.name}: no contact column rule gate_space")
    params = (params or converter_params(kit)).resolved(kit)
    folder = Path(folder) if folder else default_gds(kit)

    found = arrays(kit, params, folder)
    figures = drawn(kit, folder)
    placed = rows(kit, params, figures)

    width, height, strips = converter_outline(found, placed)
    return Study(kit, params, found, figures, placed, width, height, strips, BUDGETS[kit.name],
                 row_limit(kit))


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def commit():
    """Short commit of the working tree, marked where meksc/ has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", "meksc"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise AreaError(f"git: {error}") from None
    return f"{head} with uncommitted changes under meksc/" if changes else head


def _um2(value):
    return f"{value:,.0f}"


def _table(header, rows_of, align):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows_of)]

    def line(cells_of):
        return "| " + " | ".join(str(cell).rjust(width) if side == "r" else str(cell).ljust(width)
                                 for cell, width, side in zip(cells_of, widths, align)) + " |"
    rule = "|" + "|".join(("-" * (width + 1) + ":") if side == "r" else ("-" * (width + 2))
                          for width, side in zip(widths, align)) + "|"
    return "\n".join([line(header), rule] + [line(row) for row in rows_of])


def document(found, source):
    arrays_of, figures, params = found.arrays, found.drawn, found.params
    budget, sizes = found.budgets, params.sizes
    capacitor = params.capacitor
    plate = found.kit.roles["mim_bottom"]
    text = [f"<!-- Generated by meksc.studies.area from the parameters of commit {source}. -->",
            "# SG13G2 converter area before layout", ""]

    text += ["## 1 Design", "",
             "This sheet computes the area of `meksc_tree_pump` on SG13G2 from its schematic parameters, as "
             "the meksc architecture, Section 3.5, and finding F4 of the design review of the tree pump plan "
             "ask before the layout starts. The arrays are counted in slots at the drawn pitch with the "
             "dummy ring measured on the built test arrays. The device rows, channels, middle row and drive "
             "rail are an estimate from the sized devices of the generated schematic, drawn at the density "
             "of the built switch cells and ringed like the built guard ring cell. The converter's outline "
             "is the sum of two branch tiles and the middle row, as in the architecture's Section 5.1.", "",
             f"The switches are sized for the kit by `converter_params(kit).resolved(kit)`. The table "
             "below lists the widths that the sizing gave.", "",
             _table(("Switch", "Width (um)", "Length (um)"),
                    [("S0, HV NMOS", f"{sizes.s0:.2f}", f"{params.high_n:.2f}"),
                     ("S1, HV PMOS", f"{sizes.s1:.2f}", f"{params.high_p:.2f}"),
                     ("S2, HV PMOS", f"{sizes.s2:.2f}", f"{params.high_p:.2f}"),
                     ("C1 pull-up, LV NMOS", f"{sizes.up1:.2f}", f"{params.length:.2f}"),
                     ("C1 pull-down, LV NMOS", f"{sizes.down1:.2f}", f"{params.length:.2f}"),
                     ("C2 pull-up, LV NMOS", f"{sizes.up2:.2f}", f"{params.length:.2f}"),
                     ("C2 pull-down, LV NMOS", f"{sizes.down2:.2f}", f"{params.length:.2f}")],
                    "lrr"), ""]

    total_units = arrays_of.units * arrays_of.capacitors
    text += ["## 2 Arrays", "",
             f"Each of the {arrays_of.capacitors} flying capacitors holds its main group and a binary bank "
             "of the same unit. "
             "Every group keeps one unit on the row next to the switches, so a capacitor is as many slots "
             "wide as it has groups. The table below gives one capacitor.", "",
             _table(("Quantity", "Value"),
                    [("Main units", capacitor.main_units),
                     ("Bank units (bits of " + ", ".join(str(capacitor.bank.weight(bit))
                                                          for bit in range(capacitor.trim_bits)) + ")",
                      capacitor.trim_units),
                     ("Units", arrays_of.units),
                     ("Groups, and slots across", arrays_of.columns),
                     ("Slot rows", arrays_of.rows),
                     ("Unit side (um)", f"{arrays_of.unit:.1f}"),
                     ("Pitch (um)", f"{arrays_of.pitch:.1f}"),
                     ("Slot area (um2)", f"{slot_area(arrays_of.columns, arrays_of.rows, arrays_of.pitch):,.1f}")],
                    "lr"), "",
             "The dummy ring takes the wide-plate space from the units, a narrow dummy of the kit's least "
             f"MiM width, that dummy's {plate} enclosure and the 2 um tie ring. The drawn figure is measured "
             "on the built meksc_mim_6x6 and meksc_mim_12x12 cells, which agree with each other on both "
             "axes. The table below compares it with the kit's rules.", "",
             _table(("Ring past the slots on each side", "um"),
                    [("From the kit's rules", f"{arrays_of.ring_rule:.3f}"),
                     ("Measured on the built arrays", f"{arrays_of.ring:.3f}")],
                    "lr"), "",
             f"Each branch tile holds its two capacitors side by side in one ring, "
             f"{2 * arrays_of.columns} by {arrays_of.rows} slots, and the converter has two tiles. The "
             "table below breaks the arrays down like the budget of Section 3.5.", "",
             _table(("Item", "Area (um2)"),
                    [(f"Flying units ({total_units} of {arrays_of.unit:g} um)", _um2(arrays_of.unit_area)),
                     (f"Unit pitch ({arrays_of.pitch:g} um)", _um2(arrays_of.pitch_area)),
                     (f"Empty slots ({arrays_of.slots - total_units})", _um2(arrays_of.empty_area)),
                     ("Dummy rings", _um2(arrays_of.ring_area)),
                     (f"Arrays, two tiles of {arrays_of.tile_width:.1f} x {arrays_of.tile_height:.1f} um",
                      _um2(arrays_of.area))],
                    "lr"), ""]

    text += ["## 3 Devices", "",
             "Each device's footprint is its width times its length and one contact column "
             f"({found_rule(found):.2f} um, the kit's gate_space). A group is drawn at the footprint "
             "density of the built switch cell of its class, at that cell's height, inside guard rings as "
             "wide as those of the built meksc_guard_ring around meksc_switch. A MOS capacitor, whose "
             "drain is its source, is drawn at its own footprint. The table below gives the built cells "
             "that set these figures.", "",
             _table(("Built cell", "Area (um2)", "Figure"),
                    [("meksc_switch", f"{figures.areas['meksc_switch']:.1f}",
                      f"LV density {figures.density['low']:.4f}"),
                     ("meksc_switch_hv", f"{figures.areas['meksc_switch_hv']:.1f}",
                      f"HV density {figures.density['high']:.4f}, height {figures.height:.2f} um"),
                     ("meksc_guard_ring", f"{figures.areas['meksc_guard_ring']:.1f}",
                      f"rings {figures.ring_x:.2f} um a side across, {figures.ring_y:.2f} um along")],
                    "lrl"), "",
             "The groups follow the generated schematic. In each tile the trim switches of C1 and C2 and "
             "the power devices (S0, S1, S2, the bulk switches, the plate drivers and loads, the tile's "
             "level shifters and gate drivers) stand in one row, each part split by device class. The "
             "middle row holds the phase generator, the TRIM level shifters and the drive rail. The rail's "
             f"two MiM pump capacitors and two clock loads ({_um2(rail_capacitors_of(found)['mim'])} um2 of "
             f"{plate} outline) and "
             f"its MOS rail capacitors ({_um2(rail_capacitors_of(found)['mos'])} um2 of footprint) match "
             "params.rail. The "
             "groups stand left to right in that order, their devices in netlist order. The table below "
             "lists the groups of tile A, which equal those of tile B, and of the middle row.", "",
             _table(("Row", "Group", "Devices", "Footprint (um2)", "Length (um)", "Area (um2)"),
                    [(region_name(region), group_name(group), group.devices, f"{group.footprint:,.1f}",
                      f"{group.length:.1f}", _um2(group.area))
                     for region in ("a", "middle") for group in found.rows[region].groups],
                    "llrrrr"), "",
             "A net takes a channel lane where it joins two groups, leaves its row or lands on the array. "
             "The lanes are the most nets over any point of the row, and each supply takes a wide lane. "
             "The table below gives the channels and the height of each strip, clearances included.", "",
             _table(("Row", "Row length (um)", "Lane nets", "Lanes", "Supply lanes", "Channel (um)",
                     "Strip (um)"),
                    [(region_name(region), f"{row.length:.1f}", row.channel.nets, row.channel.lanes,
                      row.channel.wide, f"{row.channel.height:.1f}",
                      f"{found.strips['tile' if region in TILES else 'middle']:.1f}")
                     for region, row in sorted(found.rows.items())],
                    "lrrrrrr"), ""]

    group_area = found.group_area
    channels = sum(found.channel_area(region) for region in found.rows)
    text += ["## 4 Converter", "",
             f"The converter's outline is {found.width:.1f} by {found.height:.1f} um, its width set by "
             f"{'the arrays' if found.width == arrays_of.tile_width else 'the longest device row'}. "
             "The table below sets the parts against the budget of Section 3.5 and the locked area row.", "",
             _table(("Item", "Area (um2)", "Budget (um2)"),
                    [("Arrays, slots and dummy rings", _um2(arrays_of.area),
                      _um2(budget["total"] - budget["devices"])),
                     ("Device groups with their rings", _um2(group_area), ""),
                     ("Channels across the converter width", _um2(channels), ""),
                     ("Clearances and row space beside the groups", _um2(found.devices - group_area - channels),
                      ""),
                     ("Device rows, channels, middle row, drive rail", _um2(found.devices),
                      _um2(budget["devices"])),
                     ("Converter total", _um2(found.area), _um2(budget["total"])),
                     ("Locked area row", "", _um2(found.row_limit))],
                    "lrr"), "",
             verdict(found), "",
             f"Each tile's device row is {found.rows['a'].length:.1f} um long against the "
             f"{arrays_of.tile_width:.1f} um edge of its array, so about "
             f"{_um2((found.width - found.rows['a'].length) * found.rows['a'].height)} um2 of each tile's row "
             f"holds no devices. The middle row is {found.rows['middle'].height:.1f} um high where the drive "
             f"rail's MiM pump capacitors stand, against {found.rows['a'].height:.1f} um for a ringed group.",
             ""]
    return "\n".join(text)


def found_rule(found):
    return found.kit.rules["gate_space"]


def rail_capacitors_of(found):
    return rail_capacitors(found.kit, found.params.rail)


def region_name(region):
    return {"a": "tile A", "b": "tile B", "middle": "middle row"}[region]


PARTS   = {"c1": "C1 trim switches", "c2": "C2 trim switches", "power": "power devices",
           "phases": "phase generator", "shift": "TRIM level shifters", "rail": "drive rail"}
CLASSES = {"low": "LV", "high": "HV", "mim": "MiM"}


def group_name(group):
    part, voltage = group.name.split()
    return f"{PARTS[part]}, {CLASSES[voltage]}"


def verdict(found):
    budget = found.budgets
    parts = []
    for name, value, limit in (("The part outside the arrays", found.devices, budget["devices"]),
                               ("The converter", found.area, budget["total"])):
        side = "over" if value > limit else "under"
        parts.append(f"{name} is {_um2(abs(value - limit))} um2 {side} its budget.")
    side = "over" if found.area > found.row_limit else "under"
    parts.append(f"The converter is {_um2(abs(found.area - found.row_limit))} um2 {side} the locked row.")
    return " ".join(parts)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.studies.area",
                                     description="Converter area from the drawn pitch and the sized devices.")
    parser.add_argument("--kit", default="sg13g2")
    parser.add_argument("--gds", help="folder of the built cells, build/KIT/gds by default")
    parser.add_argument("--out", help="document to write, printed when not given")
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
        found = study(kit, folder=args.gds)
        text = document(found, commit())
    except (UnknownKit, AreaError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(text)
        print(f"wrote {args.out}")
    else:
        print(text)
    print(f"arrays {found.arrays.area:,.0f} um2, devices {found.devices:,.0f} um2, "
          f"total {found.area:,.0f} um2", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# meksc.checks.rings
# Dummy MiM ring and device guard ring check.
# ------------------------------------------------------------------------------

import argparse
import sys
from collections import Counter

import klayout.db as db

from ..kits import KITS, UnknownKit, get_kit
from ..layout.drawing import read_cell


DEFAULT_KIT = "sky130"
GROUND      = "VSS"
SUPPLIES    = ("VDD",)
OPERATORS   = ("&", "-")


class RingCheckError(Exception):
    """The check could not run on the given file or cell."""


# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------

class Connectivity:
    """The kit's ring check description, each role read as the drawn layer
    that holds it."""

    def __init__(self, kit=DEFAULT_KIT):
        if isinstance(kit, str):
            try:
                kit = get_kit(kit)
            except UnknownKit as error:
                raise RingCheckError(str(error)) from None
        description = getattr(kit, "ring_check", None)
        if not description:
            raise RingCheckError(f"kit {kit.name} describes no ring check")
        self.kit = kit

        try:
            self.conductors = tuple(description["conductors"])
            self.implants   = tuple(description["implants"])
            self.gds        = {role: tuple(self._layer(role)) for role in self.conductors + self.implants}
            repeated = [role for role, layer in self.gds.items() if list(self.gds.values()).count(layer) > 1]
            if repeated:
                raise RingCheckError(f"kit {kit.name}: ring check roles {', '.join(repeated)} "
                                     "share a layer")

            self.derived = {}
            for name, text in description["derived"].items():
                self.derived[name] = self._steps(name, text)
            self.gate     = self._steps("gate", description["gate"])
            self.stack    = tuple((self._known(lower), self._known(upper))
                                  for lower, upper in description["stack"])
            self.mim      = self._drawn(description["mim"])
            self.plate    = self._drawn(description["plate"])
            self.labelled = tuple(self._drawn(role) for role in description["labelled"])
            self.texts    = {(role, kind): tuple(self._layer(role, kind))
                             for role in self.labelled for kind in ("label", "pin")}
            self.nwell    = self._drawn("nwell")
            for name in ("ptap", "ntap"):
                if name not in self.derived:
                    raise KeyError(f"no derived layer {name}")
        except KeyError as error:
            raise RingCheckError(f"kit {kit.name}: ring check description incomplete, "
                                 f"{error.args[0]}") from None
        except (TypeError, ValueError) as error:
            raise RingCheckError(f"kit {kit.name}: ring check description garbled, {error}") from None

    def _layer(self, role, purpose="drawing"):
        try:
            return self.kit.layer(role, purpose)
        except KeyError as error:
            raise KeyError(f"no {purpose} layer for {role}") from None

    def _drawn(self, role):
        layer = tuple(self._layer(role))
        for name, drawn in self.gds.items():
            if drawn == layer:
                return name
        raise KeyError(f"{role} is neither a conductor nor an implant")

    def _known(self, name):
        return name if name in self.derived else self._drawn(name)

    def _steps(self, name, text):
        tokens = text.split() if isinstance(text, str) else []
        operators = tokens[1::2]
        if not tokens or len(tokens) % 2 == 0 or any(op not in OPERATORS for op in operators):
            raise RingCheckError(f"kit {self.kit.name}: derived layer {name} reads {text!r}, "
                                 "expected names joined by & or -")
        if name in self.gds or name in self.derived:
            raise RingCheckError(f"kit {self.kit.name}: derived layer {name} repeats a name")
        names = [self._known(operand) for operand in tokens[0::2]]
        return names[0], tuple(zip(operators, names[1:]))

    def name(self, role):
        """The kit's own name of a role's layer."""
        return self.kit.roles.get(role, role)


def _derive(steps, layer):
    first, rest = steps

    # Copied, since LayoutToNetlist takes each layer under one name only
    region = layer(first).dup()
    for operator, name in rest:
        region = region & layer(name) if operator == "&" else region - layer(name)
    return region


# ------------------------------------------------------------------------------
# Layout and nets
# ------------------------------------------------------------------------------

def _flat_copy(gds_path, cell_name):
    source, cell = read_cell(gds_path, cell_name, RingCheckError)
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell(cell_name)
    top.copy_tree(cell)
    top.flatten(True)
    return layout, top


class _Nets:
    """Label names of the nets that a shape is on."""

    def __init__(self, layout, top, connectivity):
        kit = connectivity
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        drawn = {name: l2n.make_layer(layout.layer(*kit.gds[name]), name)
                 for name in kit.conductors + kit.implants}
        derived = {}
        for name, steps in kit.derived.items():
            derived[name] = _derive(steps, lambda key: derived[key] if key in derived else drawn[key])
        for name, region in derived.items():
            l2n.register(region, name)
        self.layers = {**drawn, **derived}

        for name in self.layers:
            if name not in kit.implants:
                l2n.connect(self.layers[name])
        for lower, upper in kit.stack:
            l2n.connect(self.layers[lower], self.layers[upper])

        for metal in kit.labelled:
            for kind in ("label", "pin"):
                texts = l2n.make_text_layer(layout.layer(*kit.texts[metal, kind]), f"{metal}_{kind}")
                l2n.connect(self.layers[metal], texts)

        l2n.extract_netlist()
        self.l2n = l2n
        self.circuit = l2n.netlist().circuit_by_name(top.name)
        self.cache = {}

    def names(self, layer, region):
        if layer not in self.cache:
            nets = self.circuit.each_net() if self.circuit else []
            shapes = ((net, self.l2n.shapes_of_net(net, self.layers[layer], True))
                      for net in nets)
            self.cache[layer] = [(net.name, found) for net, found in shapes
                                 if not found.is_empty()]
        names = set()
        for name, shapes in self.cache[layer]:
            if not shapes.interacting(region).is_empty():
                names.update(name.split(",") if name else ["unnamed net"])
        return names


def _count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def _shown(names):
    return ", ".join(sorted(names)) if names else "no net"


def _um(layout, point):
    def value(v):
        return f"{v * layout.dbu:.3f}".rstrip("0").rstrip(".")
    return f"({value(point.x)}, {value(point.y)})"


class _Flat:
    """Regions of the flat cell, by role or derived name."""

    def __init__(self, layout, top, connectivity):
        self.layout, self.top, self.kit = layout, top, connectivity
        self.cache = {}

    def __call__(self, name):
        if name not in self.cache:
            if name in self.kit.derived:
                self.cache[name] = _derive(self.kit.derived[name], self)
            else:
                layer = self.layout.layer(*self.kit.gds[name])
                self.cache[name] = db.Region(self.top.begin_shapes_rec(layer))
        return self.cache[name]


# ------------------------------------------------------------------------------
# MiM array and its dummy ring
# ------------------------------------------------------------------------------

def _along(lo, hi, ref_lo, ref_hi, side, pitch):
    if side < 0:
        return hi <= ref_lo and ref_lo - lo <= pitch
    if side > 0:
        return lo >= ref_hi and hi - ref_hi <= pitch
    return 2 * lo <= ref_lo + ref_hi <= 2 * hi


def _placed(box, ref, sx, sy, pitch):
    return (_along(box.left, box.right, ref.left, ref.right, sx, pitch[0])
            and _along(box.bottom, box.top, ref.bottom, ref.top, sy, pitch[1]))


def _pitch(starts, fallback):
    steps = [b - a for a, b in zip(starts, starts[1:])]
    return min(steps) if steps else fallback


def _mim(layout, flat, nets):
    kit = flat.kit
    boxes = [polygon.bbox() for polygon in flat(kit.mim).merged().each()]
    narrow = min(min(box.width(), box.height()) for box in boxes)
    full = [box for box in boxes if min(box.width(), box.height()) >= 2 * narrow]
    if not full:
        return ["no dummy ring around the MiM array"], ""
    size = Counter((box.width(), box.height()) for box in full).most_common(1)[0][0]
    units = [box for box in boxes if (box.width(), box.height()) == size]
    dummies = [box for box in boxes if (box.width(), box.height()) != size]

    # unit grid
    cols = sorted({box.left for box in units})
    rows = sorted({box.bottom for box in units})
    pitch_x = _pitch(cols, None)
    pitch_y = _pitch(rows, pitch_x)
    pitch_x = pitch_x or pitch_y or 2 * max(size)
    pitch_y = pitch_y or pitch_x
    pitch = (pitch_x, pitch_y)
    grid = {(rows.index(box.bottom), cols.index(box.left)): box for box in units}

    # Ring positions use the unit grid, row 0 at the bottom, col 0 at the left.
    wanted = []
    for col in range(len(cols)):
        column = sorted(row for row, c in grid if c == col)
        if column:
            wanted.append(((column[0] - 1, col), "bottom side", grid[column[0], col], 0, -1))
            wanted.append(((column[-1] + 1, col), "top side", grid[column[-1], col], 0, 1))
    for row in range(len(rows)):
        line = sorted(c for r, c in grid if r == row)
        if line:
            wanted.append(((row, line[0] - 1), "left side", grid[row, line[0]], -1, 0))
            wanted.append(((row, line[-1] + 1), "right side", grid[row, line[-1]], 1, 0))
    array = db.Box()
    for box in units:
        array += box
    for sy, row, vertical in ((-1, -1, "bottom"), (1, len(rows), "top")):
        for sx, col, horizontal in ((-1, -1, "left"), (1, len(cols), "right")):
            wanted.append(((row, col), f"{vertical}-{horizontal} corner", array, sx, sy))

    # ring units present
    findings = []
    position = {}
    for (row, col), side, ref, sx, sy in wanted:
        found = [box for box in dummies if _placed(box, ref, sx, sy, pitch)]
        if not found:
            findings.append(f"ring unit missing at ({row}, {col}), {side}")
        for box in found:
            position.setdefault(box, f"({row}, {col})")

    # ring units on VSS
    for box in dummies:
        upper = nets.names(kit.mim, db.Region(box))
        plate = nets.names(kit.plate, db.Region(box))
        if GROUND not in upper or GROUND not in plate:
            where = position.get(box, _um(layout, box.p1) + " um")
            findings.append(f"dummy at {where} not tied to {GROUND} "
                            f"({kit.name(kit.mim)} on {_shown(upper)}, "
                            f"{kit.name(kit.plate)} on {_shown(plate)})")
    return findings, f"{_count(len(units), 'unit')}, {len(dummies)} dummies on {GROUND}"


# ------------------------------------------------------------------------------
# Device guard rings
# ------------------------------------------------------------------------------

def _hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def _holes(polygon):
    region = db.Region()
    for index in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region


def _innermost(rings, region):
    around = [ring for ring in rings if not region.inside(_holes(ring)).is_empty()]
    return min(around, key=lambda ring: _hull(ring).area(), default=None)


def _enclosed(rings, region):
    bounds = db.Box()
    for ring in rings:
        bounds += ring.bbox()
    return bounds.contains(region.bbox().p1) and bounds.contains(region.bbox().p2)


def _guards(layout, flat, nets, supplies):
    kit = flat.kit
    gates = _derive(kit.gate, flat).merged()
    ptap = flat("ptap").merged()
    ntap = (flat("ntap") & flat(kit.nwell)).merged()
    p_rings = [polygon for polygon in ptap.each() if polygon.holes()]
    n_rings = [polygon for polygon in ntap.each() if polygon.holes()]
    wanted = " or ".join(supplies)

    # gates and their p+ rings
    findings = []
    groups = {}
    open_gates = []
    bare_gates = []
    for gate in gates.each():
        region = db.Region(gate)
        ring = _innermost(p_rings, region)
        if ring is not None:
            groups.setdefault(ring, []).append(gate)
        elif _enclosed(ptap.each(), region):
            open_gates.append(gate)
        else:
            bare_gates.append(gate)
    for kind, loose in (("p+ ring open (gap)", open_gates), ("no guard ring", bare_gates)):
        if loose:
            first = _um(layout, loose[0].bbox().p1)
            findings.append(f"{kind}, {_count(len(loose), 'gate')} not enclosed, first at {first}")

    # ring nets and n-well rings
    for ring in groups:
        where = _um(layout, ring.bbox().p1)
        names = nets.names("ptap", db.Region(ring))
        if GROUND not in names:
            findings.append(f"p+ ring at {where} not tied to {GROUND} (on {_shown(names)})")

        hull = _hull(ring)
        well = _innermost(n_rings, hull)
        if well is None:
            kind = "n-well ring open (gap)" if _enclosed(ntap.each(), hull) else "no n-well ring"
            findings.append(f"{kind} around the p+ ring at {where}")
            continue
        names = nets.names("ntap", db.Region(well))
        if not names & set(supplies):
            findings.append(f"n-well ring at {_um(layout, well.bbox().p1)} "
                            f"not tied to {wanted} (on {_shown(names)})")

    gate_count = sum(len(members) for members in groups.values())
    summary = (f"{_count(gate_count, 'gate')} in {_count(len(groups), 'p+ ring')} "
               f"on {GROUND}, each inside an n-well ring on {wanted}")
    return findings, summary


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def judge(gds_path, cell_name, supplies=SUPPLIES, kit=DEFAULT_KIT):
    """Findings and a pass summary for one cell. `kit` is a kit name or adapter."""
    connectivity = kit if isinstance(kit, Connectivity) else Connectivity(kit)
    layout, top = _flat_copy(gds_path, cell_name)
    flat = _Flat(layout, top, connectivity)
    has_mim = not flat(connectivity.mim).is_empty()
    has_gates = not _derive(connectivity.gate, flat).is_empty()
    if not has_mim and not has_gates:
        return [f"nothing to judge (no {connectivity.name(connectivity.mim)}, no gates)"], ""

    try:
        nets = _Nets(layout, top, connectivity)
        parts = []
        if has_mim:
            parts.append(_mim(layout, flat, nets))
        if has_gates:
            parts.append(_guards(layout, flat, nets, tuple(supplies)))
    except RuntimeError as error:
        raise RingCheckError(f"{gds_path}: {cell_name}: {error}") from None
    findings = [finding for found, _ in parts for finding in found]
    summary = "; ".join(text for _, text in parts)
    return findings, summary


def check(gds_path, cell_name, supplies=SUPPLIES, kit=DEFAULT_KIT):
    """List of findings, empty when the cell passes."""
    return judge(gds_path, cell_name, supplies, kit)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.checks.rings",
                                     description="Dummy MiM ring and guard ring check.")
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--kit", default=DEFAULT_KIT,
                        help=f"kit of the layout, {' or '.join(KITS)} (default {DEFAULT_KIT})")
    parser.add_argument("--supply", action="append", metavar="NAME",
                        help="n-well ring net, repeatable (default VDD)")
    args = parser.parse_args(argv)
    supplies = tuple(args.supply or SUPPLIES)

    try:
        connectivity = Connectivity(args.kit)
    except RingCheckError as error:
        print(f"rings: error: {error}", file=sys.stderr)
        return 2

    status = 0
    for cell in args.cells:
        try:
            findings, summary = judge(args.gds, cell, supplies, connectivity)
        except RingCheckError as error:
            print(f"rings: error: {error}", file=sys.stderr)
            status = 2
            continue
        for finding in findings:
            print(f"rings: {cell} fail: {finding}")
        if findings:
            status = max(status, 1)
        else:
            print(f"rings: {cell} pass ({summary})")
    return status


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# meksc.studies.shield
# Bottom-plate capacitance to the shield, and its power.
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..blocks.tree_pump import converter_params, tree_pump
from ..checks.netlist import NetlistError, size
from ..kits import UnknownKit, get_kit
from ..layout.tree_pump import _block, flat_devices

EPSILON  = 8.8541878128e-18     # F/um, vacuum
VIN      = 0.6                  # V
CLOCK    = 5e6                  # Hz
FACTOR   = 2.0                  # widest ratio to an extraction that still agrees
BUDGET   = {"sg13g2": 1.5e-6}   # W, bottom-plate line of plan 3.4
BRANCHES = ("a", "b")


class ShieldError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Stack data
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Layer:
    name:         str
    kind:         str       # conductor or dielectric
    thickness:    float     # um
    permittivity: float     # relative, dielectrics only


LINE = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}")


def read_stack(path):
    """Layers of an interconnect stack file, top first, as the file lists them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ShieldError(f"{path}: {error}") from None
    layers = []
    for number, line in enumerate(text.splitlines(), 1):
        found = LINE.match(line)
        if not found:
            continue
        kind, name, body = found.groups()
        values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", body))
        try:
            thickness = float(values["THICKNESS"])
            permittivity = float(values["ER"]) if kind == "DIELECTRIC" else 0.0
        except (KeyError, ValueError):
            raise ShieldError(f"{path}:{number}: {kind.lower()} {name} without its thickness"
                              + (" or permittivity" if kind == "DIELECTRIC" else "")) from None
        if thickness <= 0 or (kind == "DIELECTRIC" and permittivity < 1):
            raise ShieldError(f"{path}:{number}: {name} has thickness {thickness} um "
                              f"and permittivity {permittivity}")
        layers.append(Layer(name, kind.lower(), thickness, permittivity))
    if not layers:
        raise ShieldError(f"{path}: no layers")

    # A conductor lies inside the dielectrics listed above it, up to the
    # next conductor; a dielectric left out shows as a conductor in none
    for index, layer in enumerate(layers):
        if layer.kind != "conductor":
            continue
        room = 0.0
        for above in reversed(layers[:index]):
            if above.kind == "conductor":
                break
            room += above.thickness
        if room < layer.thickness - 1e-9:
            raise ShieldError(f"{path}: conductor {layer.name} of {layer.thickness} um lies in "
                              f"{room:g} um of dielectric")
    return layers


def heights(layers):
    """(bottom, top) of every layer in um. Dielectrics stack up from the
    last listed; a conductor stands on the dielectrics below it and
    inside the one above, so it adds no height."""
    found, level = {}, 0.0
    for layer in reversed(layers):
        found.setdefault(layer.name, []).append((level, level + layer.thickness, layer))
        if layer.kind == "dielectric":
            level += layer.thickness
    return found


def conductor(placed, name):
    spans = [span for span in placed.get(name, []) if span[2].kind == "conductor"]
    if len(spans) != 1:
        raise ShieldError(f"stack: {'no' if not spans else len(spans)} conductor {name}")
    return spans[0]


def area_farad(layers, lower, upper):
    """Parallel-plate capacitance per um2 from the top of `lower` to the
    bottom of `upper`, through every dielectric between them in series."""
    placed = heights(layers)
    bottom = conductor(placed, lower)[1]
    top = conductor(placed, upper)[0]
    if top <= bottom:
        raise ShieldError(f"stack: {upper} does not stand above {lower}")
    covered, series = 0.0, 0.0
    for spans in placed.values():
        for low, high, layer in spans:
            if layer.kind != "dielectric":
                continue
            part = min(high, top) - max(low, bottom)
            if part > 0:
                covered += part
                series += part / layer.permittivity
    if abs(covered - (top - bottom)) > 1e-9:
        raise ShieldError(f"stack: dielectrics cover {covered:.3f} of the {top - bottom:.3f} um "
                          f"between {lower} and {upper}")
    return EPSILON / series


def separation(layers, lower, upper):
    placed = heights(layers)
    return conductor(placed, upper)[0] - conductor(placed, lower)[1]


def read_edge(path, upper, lower, variant):
    """Edge term of `upper` over `lower` in F/um, Magic's sideoverlap of
    one variant of its extraction rules."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ShieldError(f"{path}: {error}") from None
    inside, found = False, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            inside = words[1:] == [variant]
            continue
        if inside and words[:1] == ["defaultsideoverlap"] and len(words) == 6 \
                and words[1] == upper and words[3] == lower:
            found.append(float(words[5]))
    if len(found) != 1:
        raise ShieldError(f"{path}: {len(found)} edge terms of {upper} over {lower} in variant {variant}")
    return found[0] * 1e-18


# ------------------------------------------------------------------------------
# Unit and converter
# ------------------------------------------------------------------------------

def sources(kit, pdk_root=None):
    """Stack file, extraction rules and the adapter's table of them."""
    entry = getattr(kit, "shield_sources", None)
    if not entry:
        raise ShieldError(f"kit {kit.name}: no stack data named for the shield line")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / entry["stack"], root / entry["rules"], entry


def magic_type(kit, entry, role):
    layer = kit.roles[role]
    if layer not in entry["types"]:
        raise ShieldError(f"kit {kit.name}: no Magic type for {layer}, the {role} layer")
    return entry["types"][layer]


@dataclass(frozen=True)
class Unit:
    side:      float     # um, bottom plate
    area:      float     # F/um2
    edge:      float     # F/um
    height:    float     # um, shield to plate

    @property
    def area_part(self):
        return self.side ** 2 * self.area

    @property
    def edge_part(self):
        return 4 * self.side * self.edge

    @property
    def farad(self):
        return self.area_part + self.edge_part


def unit(kit, stack=None, rules=None):
    """Bottom plate of one unit over the shield, drawn past the MiM on
    every side as the cmim PCell draws it."""
    stack_path, rules_path, entry = sources(kit)
    stack_path, rules_path = stack or stack_path, rules or rules_path
    plate, shield = kit.roles["mim_bottom"], kit.roles["shield"]
    layers = read_stack(stack_path)
    upper, lower = magic_type(kit, entry, "mim_bottom"), magic_type(kit, entry, "shield")
    edge = read_edge(rules_path, upper, lower, entry["variant"])
    side = kit.mim_unit + 2 * kit.rules["mim_enclose"]
    return Unit(side, area_farad(layers, shield, plate), edge, separation(layers, shield, plate))


def unit_farad(kit, stack=None, rules=None):
    """Capacitance of one unit's bottom plate to the shield, F."""
    return unit(kit, stack, rules).farad


def flying_units(kit, params):
    """Flying MiM units of the converter's branches, each of the kit's unit."""
    try:
        _, devices = flat_devices(tree_pump(params, kit))
    except NetlistError as error:
        raise ShieldError(f"{params.name}: {error}") from None
    count = 0
    for device in devices:
        if device.model != kit.model("mim") or _block(device.path) not in BRANCHES:
            continue
        width, length = (value / kit.netlist_unit for value in size(device))
        if abs(width - kit.mim_unit) > 1e-6 or abs(length - kit.mim_unit) > 1e-6:
            raise ShieldError(f"{device.path}: {width:g} x {length:g} um, the unit is {kit.mim_unit:g} um")
        count += 1
    if count == 0:
        raise ShieldError(f"{params.name}: no flying units")
    return count


def bottom_plates(kit, params):
    """{net: units} of the flying units' bottom plates in the flattened
    converter, every unit of the kit's side."""
    try:
        _, devices = flat_devices(tree_pump(params, kit))
    except NetlistError as error:
        raise ShieldError(f"{params.name}: {error}") from None
    plates = {}
    for device in devices:
        if device.model == kit.model("mim") and _block(device.path) in BRANCHES:
            plates[device.nets[1]] = plates.get(device.nets[1], 0) + 1
    if not plates:
        raise ShieldError(f"{params.name}: no flying units")
    return plates


def prelayout_lines(kit, params=None, instance="xdut", stack=None, rules=None):
    """Deck lines of a capacitor from each flying bottom plate of `instance`
    to ground, the shield capacitance of its units."""
    params = params or converter_params(kit)
    farad = unit_farad(kit, stack, rules)
    lines = []
    for net, units in sorted(bottom_plates(kit, params).items()):
        label = re.sub(r"\W", "_", net).lower()
        lines.append(f"cshield_{label:<20} {instance}.{net.lower():<24} 0  {units * farad:.6g}")
    return lines


def shield_power(kit, params=None, vin=VIN, frequency=CLOCK, stack=None, rules=None):
    """Power of the shield line in W. Every unit's bottom plate swings by
    VIN each cycle whether its bit is set or not, since a cleared unit
    follows its top plate (plan 3.4)."""
    if vin <= 0 or frequency <= 0:
        raise ShieldError(f"shield line at VIN = {vin} V and {frequency} Hz")
    params = params or converter_params(kit)
    return flying_units(kit, params) * unit_farad(kit, stack, rules) * vin ** 2 * frequency


def agrees(estimate, extracted, factor=FACTOR):
    """Raise unless two capacitances lie within `factor` of each other."""
    if estimate <= 0 or extracted <= 0:
        raise ShieldError(f"capacitances of {estimate:g} and {extracted:g} F cannot be compared")
    ratio = estimate / extracted
    if not 1 / factor <= ratio <= factor:
        raise ShieldError(f"estimate {estimate * 1e15:.3f} fF against {extracted * 1e15:.3f} fF extracted, "
                          f"a ratio of {ratio:.3f} outside 1/{factor:g} to {factor:g}")
    return ratio


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.studies.shield",
                                     description="Bottom-plate capacitance to the shield and its power.")
    parser.add_argument("--kit", default="sg13g2")
    parser.add_argument("--vin", type=float, default=VIN, help="V")
    parser.add_argument("--frequency", type=float, default=CLOCK, help="Hz")
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
        found = unit(kit)
        params = converter_params(kit)
        units = flying_units(kit, params)
        power = shield_power(kit, params, args.vin, args.frequency)
    except (UnknownKit, ShieldError) as error:
        print(f"shield: {error}", file=sys.stderr)
        return 1
    stack, rules, _ = sources(kit)
    per_unit = found.farad * args.vin ** 2 * args.frequency
    lines = [
        ("stack",                 str(stack)),
        ("edge rules",            str(rules)),
        ("shield to plate",       f"{found.height:.3f} um"),
        ("area term",             f"{found.area * 1e18:.3f} aF/um2"),
        ("edge term",             f"{found.edge * 1e18:.3f} aF/um"),
        ("plate side",            f"{found.side:.2f} um"),
        ("area part",             f"{found.area_part * 1e15:.3f} fF"),
        ("edge part",             f"{found.edge_part * 1e15:.3f} fF"),
        ("unit to shield",        f"{found.farad * 1e15:.3f} fF"),
        ("power per unit",        f"{per_unit * 1e9:.3f} nW at {args.vin:g} V, {args.frequency / 1e6:g} MHz"),
        ("flying units",          f"{units}"),
        ("shield line",           f"{power * 1e6:.3f} uW"),
        ("current from VIN",      f"{power / args.vin * 1e6:.3f} uA"),
    ]
    if kit.name in BUDGET:
        lines.append(("plan 3.4 budget", f"{BUDGET[kit.name] * 1e6:.3f} uW"))
    for name, value in lines:
        print(f"{name:<18}{value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

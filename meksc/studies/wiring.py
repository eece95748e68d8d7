# ------------------------------------------------------------------------------
# meksc.studies.wiring
# Trim point with one class of wiring capacitance removed.
# ------------------------------------------------------------------------------

import argparse
import io
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import hdl21 as h

from ..blocks.tree_pump import TreePumpParams, tree_pump
from ..calibrate import LOAD, CalibrationError, ConverterBench
from ..checks.netlist import GROUND, NetlistError, flatten, flatten_with_parasitics, parse_netlist
from ..kits import KITS, UnknownKit, get_kit
from ..primitives.params import ReservoirParams
from .corners import ROOT, CornerError, corner, header, write_init

KIT      = "sky130"
CLASSES  = ("none", "all", "logic", "plates", "trim", "bottom_vss", "bottom_top")
SUPPLIES = ("VIN", "VOUT", "VDD", "VSS")
CODE     = 4

# Plates of the kit's MiM call, p the top plate and n the bottom one
TOP_PLATE    = "p"
BOTTOM_PLATE = "n"

BODY      = ROOT / "benches/converter.sp"
RESERVOIR = ROOT / "build/extracted/meksc_reservoir.spice"
OUT       = ROOT / "build/study/wiring"



class WiringError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Net classes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Nets:
    cell:   str
    names:  frozenset       # every net of the schematic
    tops:   dict            # bottom plate: top plate of its capacitor
    trims:  frozenset
    logic:  frozenset
    ground: str = "VSS"

    @property
    def bottoms(self):
        return frozenset(self.tops)

    def member(self, kind, first, second):
        """Whether a C line between two generator nets is of class `kind`.
        None stands for a piece that names no net, which only all takes."""
        check_class(kind)
        pair = (first, second)
        if kind == "none":
            return False
        if kind == "all":
            return True
        if kind == "logic":
            return any(net in self.logic for net in pair)
        if kind == "plates":
            return any(net in self.bottoms or net in self.trims for net in pair)
        if kind == "trim":
            return any(net in self.trims for net in pair)
        if kind == "bottom_vss":
            return ((first in self.bottoms and second == self.ground)
                    or (second in self.bottoms and first == self.ground))
        return ((first in self.tops and self.tops[first] == second)
                or (second in self.tops and self.tops[second] == first))


def check_class(kind):
    if kind not in CLASSES:
        raise WiringError(f"unknown class {kind!r}, the classes are: {', '.join(CLASSES)}")


def instance_paths(subcircuits, cell, prefix=""):
    """(path, model) of every subcircuit instance under `cell`."""
    for instance in subcircuits[cell].instances:
        if instance.model in subcircuits:
            path = prefix + instance.name
            yield path, instance.model
            yield from instance_paths(subcircuits, instance.model, path + ".")


def schematic_nets(params=None, kit=None):
    """Net classes of the converter, from its generator's own netlist."""
    kit = kit or get_kit(KIT)
    params = (params or TreePumpParams()).resolved(kit)
    module = tree_pump(params, kit)
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    subcircuits = parse_netlist(text.getvalue(), f"{module.name} schematic")
    ports = subcircuits[module.name].ports
    devices = flatten(subcircuits, module.name)

    missing = [name for name in SUPPLIES if name not in ports]
    if missing:
        raise WiringError(f"{module.name} schematic: no supply port {', '.join(missing)}")

    blocks = {}
    for path, model in instance_paths(subcircuits, module.name):
        blocks.setdefault(model, []).append(path)

    def inside(model):
        if model not in blocks:
            raise WiringError(f"{module.name} schematic: no instance of {model}")
        return {path + "." for path in blocks[model]}

    capacitors = inside(params.capacitor.name)
    banks      = inside(params.capacitor.bank.name)
    logic      = inside(params.phases.name) | inside(params.shifter.name)

    # Plate order of the kit's MiM
    unit = kit.mim(w=params.capacitor.unit, l=params.capacitor.unit).module
    order = [port.name for port in unit.port_list]
    top, bottom = order.index(TOP_PLATE), order.index(BOTTOM_PLATE)

    tops, trims, logic_nets = {}, set(), set()
    for device in devices:
        parent = device.path.rpartition(".")[0] + "."
        if device.model == unit.name and parent in capacitors:
            plate = device.nets[bottom]
            if tops.setdefault(plate, device.nets[top]) != device.nets[top]:
                raise WiringError(f"{device.path}: bottom plate {plate} under two top plates, "
                                  f"{tops[plate]} and {device.nets[top]}")
        elif device.model == unit.name and parent in banks:
            trims.add(device.nets[bottom])
        if any(device.path.startswith(path) for path in logic):
            logic_nets.update(device.nets)

    for name, found in (("main MiM unit", tops), ("trim MiM unit", trims), ("logic device", logic_nets)):
        if not found:
            raise WiringError(f"{module.name} schematic: no {name}")

    names = set(ports).union(*(device.nets for device in devices))
    return Nets(module.name, frozenset(names), tops, frozenset(trims),
                frozenset(logic_nets - set(SUPPLIES)))


# ------------------------------------------------------------------------------
# Removal
# ------------------------------------------------------------------------------

@dataclass
class Removal:
    kind:      str
    source:    Path
    total:     int          # C lines of the converter
    total_ff:  float
    removed:   list         # C lines taken out
    unknown:   dict         # piece that names no generator net: its C lines
    text:      str          # the converter without them

    @property
    def removed_ff(self):
        return sum(line.value for line in self.removed) * 1e15

    def unknown_ff(self):
        lines = {line.line: line for group in self.unknown.values() for line in group}
        return len(lines), sum(line.value for line in lines.values()) * 1e15


def piece_lookup(nets):
    """Generator net of each extracted piece name before '__', in lower case."""
    lookup = {}
    for net in nets.names:
        key = net.replace(".", "_").lower()
        if lookup.setdefault(key, net) != net:
            raise WiringError(f"{nets.cell} schematic: nets {lookup[key]} and {net} both read as {key}")

    # ngspice's node 0 is the ground that the benches tie the return to
    lookup.setdefault(GROUND, nets.ground)
    return lookup


def remove(path, kind, nets):
    """The extracted converter at `path` with the C lines of class `kind` removed."""
    check_class(kind)
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    text = path.read_text()
    subcircuits = parse_netlist(text, str(path), parasitics=True)
    if nets.cell not in subcircuits:
        raise WiringError(f"{path}: no subcircuit {nets.cell}")
    _, parasitics = flatten_with_parasitics(subcircuits, nets.cell)

    nested = [line.name for line in parasitics if "." in line.name]
    if nested:
        raise WiringError(f"{path}: {nested[0]} lies in a subcircuit under {nets.cell}, "
                          "and only a flat extraction is read")
    capacitors = [line for line in parasitics if line.kind == "c"]
    if not capacitors:
        raise WiringError(f"{path}: {nets.cell} has no C line, which is no extraction with capacitance")

    lookup = piece_lookup(nets)
    removed, unknown = [], {}
    for line in capacitors:
        first, second = (lookup.get(piece.partition("__")[0].lower()) for piece in line.nets)
        for piece, net in zip(line.nets, (first, second)):
            if net is None:
                unknown.setdefault(piece, []).append(line)
        if nets.member(kind, first, second):
            removed.append(line)

    if kind != "none" and not removed:
        raise WiringError(f"{path}: no C line of class {kind} among the {len(capacitors)} of {nets.cell}")

    return Removal(kind, path, len(capacitors), sum(line.value for line in capacitors) * 1e15, removed,
                   unknown, without(text, {line.line for line in removed}))


def without(text, numbers):
    """Text without the lines numbered, their continuations, and anything from .end on."""
    lines = text.splitlines()
    dropped = set()
    for number in numbers:
        dropped.add(number)
        following = number + 1
        while following <= len(lines):
            stripped = lines[following - 1].strip()
            if stripped.startswith("+"):
                dropped.add(following)
            elif stripped and not stripped.startswith("*"):
                break
            following += 1

    kept = []
    for number, line in enumerate(lines, start=1):
        if line.strip().lower() == ".end":
            break
        if number not in dropped:
            kept.append(line)
    return "\n".join(kept) + "\n"


# ------------------------------------------------------------------------------
# Point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    vout:    float
    iin:     float
    idd:     float
    eta:     float
    blocks:  int
    seconds: float
    folder:  Path


def reservoir_text(path):
    """Reservoir netlist and a note when it carries no extracted wiring."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no reservoir netlist, run signoff extract on {ReservoirParams().name}")
    text = path.read_text()
    subcircuits = parse_netlist(text, str(path), parasitics=True)
    cell = ReservoirParams().name
    if cell not in subcircuits:
        raise WiringError(f"{path}: no subcircuit {cell}")
    _, parasitics = flatten_with_parasitics(subcircuits, cell)
    note = "" if parasitics else f"the reservoir {path} has no R or C line, its wiring is left out"
    return without(text, ()), note


def point(removal, reservoir, code, corner_name, config, body, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    chosen = corner(config, corner_name)

    write_init(folder)
    (folder / "header.spice").write_text(header(chosen))
    (folder / "netlist.spice").write_text(removal.text + reservoir)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ["OMP_NUM_THREADS"] = "1"

    bench = ConverterBench(body=Path(body).resolve(), header=folder / "header.spice",
                           netlist=folder / "netlist.spice", folder=folder, vin=chosen.vin,
                           corner=corner_name)
    start = time.monotonic()
    found = bench.settle(code, LOAD)
    seconds = time.monotonic() - start
    if not (found.iin > 0 and found.idd > 0):
        raise WiringError(f"code {code} at {LOAD * 1e6:g} uA: IIN {found.iin:g} A and IDD {found.idd:g} A, "
                          f"both must be positive, see {found.folder}")
    return Result(found.vout, found.iin, found.idd, bench.efficiency(found), found.blocks, seconds,
                  found.folder)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def notes(removal, limit=5):
    lines = []
    if removal.unknown:
        count, farad = removal.unknown_ff()
        names = ", ".join(sorted(removal.unknown)[:limit])
        more = f" and {len(removal.unknown) - limit} more" if len(removal.unknown) > limit else ""
        lines.append(f"note: {len(removal.unknown)} pieces name no net of the generator ({names}{more}). "
                     f"Their {count} C lines, {farad:.2f} fF, are removed only under all.")
    lines.append(f"note: {removal.source} holds {removal.total} C lines of {removal.total_ff:.1f} fF")
    return lines


def summary(removal, result=None):
    text = f"wiring {removal.kind}: c_lines={len(removal.removed)} c_ff={removal.removed_ff:.2f}"
    if result is not None:
        text += (f" iin_ua={result.iin * 1e6:.3f} idd_ua={result.idd * 1e6:.3f} eta_pct={result.eta:.2f}"
                 f" vout={result.vout:.4f} blocks={result.blocks} seconds={result.seconds:.0f}")
    return text


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.studies.wiring",
                                     description="Trim point of the extracted converter with one class "
                                                 "of wiring capacitance removed.")
    parser.add_argument("netlist", help="Magic's extraction of the converter")
    parser.add_argument("kind", metavar="class", help=", ".join(CLASSES))
    parser.add_argument("--code", type=int, default=CODE, help=f"trim code, {CODE} by default")
    parser.add_argument("--kit", default=KIT, help=f"kit of the converter, {' or '.join(KITS)} (default {KIT})")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", help="configuration that names the corner, "
                                         "signoff/tree_pump_KIT_ci.toml by default")
    parser.add_argument("--reservoir", default=str(RESERVOIR), help="netlist of the reservoir")
    parser.add_argument("--body", default=str(BODY), help="converter deck, benches/converter.sp")
    parser.add_argument("--out", help="run folder, build/study/wiring/CLASS by default")
    parser.add_argument("--count", action="store_true", help="count what is removed, run no point")
    args = parser.parse_args(argv)

    try:
        check_class(args.kind)
        kit = get_kit(args.kit)
        config = args.config or str(ROOT / f"signoff/tree_pump_{kit.name}_ci.toml")
        nets = schematic_nets(kit=kit)
        full = 2 ** TreePumpParams().capacitor.trim_bits - 1
        if not 0 <= args.code <= full:
            raise WiringError(f"code {args.code} is outside 0 to {full}")
        removal = remove(args.netlist, args.kind, nets)
        result = None
        print("\n".join(notes(removal)), flush=True)
        if not args.count:
            reservoir, note = reservoir_text(args.reservoir)
            if note:
                print(f"note: {note}")
            print(f"note: reservoir {args.reservoir}, corner {args.corner}, code {args.code}, "
                  f"{LOAD * 1e6:g} uA", flush=True)
            folder = Path(args.out) if args.out else OUT / args.kind
            result = point(removal, reservoir, args.code, args.corner, config, args.body, folder)
    except (WiringError, UnknownKit, NetlistError, CornerError, CalibrationError, OSError) as error:
        print(f"wiring {args.kind}: {error}", file=sys.stderr)
        return 1

    print(summary(removal, result))
    return 0


if __name__ == "__main__":
    sys.exit(main())

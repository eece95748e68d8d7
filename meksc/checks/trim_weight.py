# ------------------------------------------------------------------------------
# meksc.checks.trim_weight
# Units switched by each TRIM bit, from connectivity.
# ------------------------------------------------------------------------------

import argparse
import numbers
import re
import sys
from collections import Counter
from dataclasses import dataclass, field, replace

from ..blocks.tree_pump import CONVERTERS, converter_params
from ..kits import KITS, as_kit
from ..primitives.params import TrimBankParams
from .netlist import NetlistError, flatten_with_parasitics, joined, number, read_netlist


DEFAULT_KIT = "sky130"
PORT        = re.compile(r"^TRIM_(\d+)$", re.IGNORECASE)
SUPPLIES    = ("VDD", "VSS")
MULTIPLIERS = ("m", "mf", "mult")
WHOLE       = 0.02          # of the nearest whole unit count


class TrimWeightError(Exception):
    """The check could not run on the given netlist or cell."""


@dataclass(frozen=True)
class Models:
    mos: frozenset
    mim: str


def adapter(kit):
    return as_kit(kit, TrimWeightError)


def models(kit=DEFAULT_KIT):
    """MOS and MiM model names of a kit, given by name or adapter."""
    kit = adapter(kit)
    mos = frozenset(kit.model(kind, voltage) for kind in ("nmos", "pmos") for voltage in ("low", "high"))
    return Models(mos, kit.model("mim"))


def bank(kit=DEFAULT_KIT):
    """Trim bank of the converter that the kit builds."""
    try:
        return converter_params(adapter(kit)).capacitor.bank
    except KeyError as error:
        raise TrimWeightError(f"{error.args[0]}, give the unit side and the units of bit 0") from None


@dataclass
class Bit:
    index:    int
    port:     str
    lsb:      int  = TrimBankParams().lsb_units      # units of bit 0
    plates:   dict = field(default_factory=dict)     # plate net to unit count
    findings: list = field(default_factory=list)

    @property
    def weight(self):
        return self.lsb * 2 ** self.index

    @property
    def passed(self):
        return not self.findings


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def _devices(netlist_path, cell_name, known):
    """Ports and devices of the cell, each net named for the whole of it."""
    try:
        subcircuits = read_netlist(netlist_path, parasitics=True)
        if cell_name not in subcircuits:
            raise TrimWeightError(f"{netlist_path}: no cell named {cell_name}")
        devices, parasitics = flatten_with_parasitics(subcircuits, cell_name)
    except NetlistError as error:
        raise TrimWeightError(f"{netlist_path}: garbled netlist ({error})") from None

    # An extracted R line is a piece of wire, so it joins its two nets. A C
    # line is wiring capacitance and never a unit, so it is passed over.
    ports = subcircuits[cell_name].ports
    whole = joined([parasitic for parasitic in parasitics if parasitic.kind == "r"], ports)
    devices = [replace(device, nets=tuple(whole.get(net, net) for net in device.nets)) for device in devices]

    for device in devices:
        if device.model in known.mos and len(device.nets) != 4:
            raise TrimWeightError(f"{device.path}: {device.model} on {len(device.nets)} nets, not 4")
        if device.model == known.mim and len(device.nets) != 2:
            raise TrimWeightError(f"{device.path}: {device.model} on {len(device.nets)} nets, not 2")
    return ports, devices, whole


def _ports(ports, cell_name):
    """TRIM ports by bit and the supply nets, matched without case."""
    trims = {}
    for port in ports:
        match = PORT.match(port)
        if match:
            trims[int(match.group(1))] = port
    if not trims:
        raise TrimWeightError(f"{cell_name} has no TRIM_k port")
    gaps = [f"TRIM_{index}" for index in range(max(trims) + 1) if index not in trims]
    if gaps:
        raise TrimWeightError(f"{cell_name} lacks {', '.join(gaps)} among its TRIM ports")

    by_name = {port.upper(): port for port in ports}
    missing = [name for name in SUPPLIES if name not in by_name]
    if missing:
        raise TrimWeightError(f"{cell_name} has no {' or '.join(missing)} port")
    supplies = {by_name[name] for name in SUPPLIES}
    return dict(sorted(trims.items())), supplies


def _area(device, scale):
    """Area in um2, the netlist giving `scale` for one um."""
    try:
        area = number(device.params["w"]) / scale * number(device.params["l"]) / scale
        for key in MULTIPLIERS:
            area *= number(device.params.get(key, "1"))
    except (KeyError, NetlistError) as error:
        raise TrimWeightError(f"{device.path}: no MiM size ({error})") from None
    return area


# ------------------------------------------------------------------------------
# Tracing
# ------------------------------------------------------------------------------

def _control_nets(port, gated, supplies):
    """Nets driven from `port` through logic with one channel end on a supply."""
    marked, waiting = {port}, [port]
    while waiting:
        net = waiting.pop()
        for device in gated.get(net, ()):
            drain, source = device.nets[0], device.nets[2]
            for near, far in ((drain, source), (source, drain)):
                if near in supplies and far not in supplies and far not in marked:
                    marked.add(far)
                    waiting.append(far)
    return marked


def _plates(switches, touching, outside, mim):
    """Channel nets of the switches that only the switches and MiMs touch."""
    own = {id(device) for device in switches}
    plates = []
    for device in switches:
        for net in (device.nets[0], device.nets[2]):
            if net in outside or net in plates:
                continue
            if all(id(other) in own or other.model == mim for other in touching[net]):
                plates.append(net)
    return plates


def _units(plate, touching, unit_area, mim, scale):
    # A MiM with both plates on the net holds no charge, so it is not counted
    mims = [device for device in touching[plate] if device.model == mim and len(set(device.nets)) == 2]
    return sum(_area(device, scale) for device in mims) / unit_area


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def _whole(count):
    nearest = round(count)
    if nearest == 0:
        return 0 if count == 0 else None
    return nearest if abs(count - nearest) <= WHOLE * nearest else None


def _weigh(bit, bits):
    if not bit.plates:
        bit.findings.append("no trim weight, no switched plate found")
        return

    wrong = {}
    for plate, count in sorted(bit.plates.items()):
        whole = _whole(count)
        if whole is None:
            bit.findings.append(f"trim weight garbled, {plate} holds {count:.3f} units, not a whole number")
        elif whole != bit.weight:
            wrong.setdefault(whole, []).append(plate)

    weights = {other.weight: other.port for other in bits}
    for whole, plates in sorted(wrong.items()):
        text = (f"wrong trim weight, {_count(whole, 'unit')} on {len(plates)} of {len(bit.plates)} plates, "
                f"expected {bit.weight}")
        if whole in weights:
            text += f" (the weight of {weights[whole]})"
        bit.findings.append(text)


def _compare_plates(bits, plates):
    counts = Counter(len(bit.plates) for bit in bits if bit.plates)
    if plates is None:
        ranked = counts.most_common()
        if len(ranked) < 2:
            return

        # With no single most common count every bit is named
        plates = ranked[0][0] if ranked[0][1] > ranked[1][1] else None
    for bit in bits:
        if not bit.plates or len(bit.plates) == plates:
            continue
        expected = f"expected {plates}" if plates is not None else "bits unequal"
        bit.findings.append(f"trim weight on {_count(len(bit.plates), 'plate')}, {expected}")


def judge(netlist_path, cell_name, unit=None, plates=None, lsb=None, kit=DEFAULT_KIT):
    """Bits of `cell_name` with their plates and findings, lowest bit first.
    Bit k must switch lsb * 2^k units on each plate. `kit`, by name or
    adapter, gives the models, the netlist's length unit and, unless given,
    the unit side in um and lsb of its own converter's trim bank."""
    kit = adapter(kit)
    if unit is None or lsb is None:
        own = bank(kit)
        unit = own.unit if unit is None else unit
        lsb = own.lsb_units if lsb is None else lsb
    if unit <= 0:
        raise TrimWeightError(f"unit side {unit:g} um is not positive")
    # NaN and infinity fail is_integer, so they raise here and not in int()
    if not isinstance(lsb, numbers.Real) or not float(lsb).is_integer() or lsb < 1:
        raise TrimWeightError(f"{lsb} units for bit 0 asked for, a whole number of at least 1 needed")
    if plates is not None and plates < 1:
        raise TrimWeightError(f"{plates} plates a bit asked for, at least 1 needed")
    found = models(kit)
    ports, devices, whole = _devices(netlist_path, cell_name, found)
    trims, supplies = _ports(ports, cell_name)

    # A port that a wire joins to another port goes by that port's name
    supplies = {whole.get(net, net) for net in supplies}
    ports = {whole.get(port, port) for port in ports}

    gated, touching = {}, {}
    for device in devices:
        if device.model in found.mos:
            gated.setdefault(device.nets[1], []).append(device)
        for net in set(device.nets):
            touching.setdefault(net, []).append(device)
    outside = set(supplies) | set(ports)

    bits, controls = [], {}
    for index, port in trims.items():
        bit = Bit(index, port, int(lsb))
        controls[index] = _control_nets(whole.get(port, port), gated, supplies)
        switches = [device for net in sorted(controls[index]) for device in gated.get(net, ())
                    if device.nets[0] not in supplies and device.nets[2] not in supplies]
        for plate in _plates(switches, touching, outside, found.mim):
            bit.plates[plate] = _units(plate, touching, unit * unit, found.mim, kit.netlist_unit)
        bits.append(bit)

    for bit in bits:
        shared = [trims[other] for other in trims
                  if other != bit.index and controls[other] & controls[bit.index]]
        if shared:
            bit.findings.append(f"trim weight shared, control nets joined to {', '.join(shared)}")
        _weigh(bit, bits)
    _compare_plates(bits, plates)
    return bits


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def _units_text(count):
    whole = _whole(count)
    return str(whole) if whole is not None else f"{count:.3f}"


def line(bit):
    listed = ", ".join(f"{plate} {_units_text(count)}" for plate, count in sorted(bit.plates.items()))
    if bit.passed:
        return (f"{bit.port} pass, {_count(len(bit.plates), 'plate')} of "
                f"{_count(bit.weight, 'unit')} [{listed}]")
    text = f"{bit.port} fail, " + ", and ".join(bit.findings)
    return text + (f" [{listed}]" if listed else "")


def main(argv=None):
    sides = ", ".join(f"{params.capacitor.unit:g} on {name}" for name, params in CONVERTERS.items())
    lsbs  = ", ".join(f"{params.capacitor.bank.lsb_units} on {name}" for name, params in CONVERTERS.items())
    parser = argparse.ArgumentParser(prog="python -m meksc.checks.trim_weight",
                                     description="Units switched by each TRIM bit of a converter netlist.")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--unit", type=float, metavar="UM",
                        help=f"side of one unit MiM in um (default the kit's converter's, {sides})")
    parser.add_argument("--plates", type=int, metavar="N",
                        help="plates each bit must switch (default the count most bits share)")
    parser.add_argument("--lsb", type=int, metavar="N",
                        help=f"units of bit 0 (default the kit's converter's, {lsbs})")
    parser.add_argument("--kit", default=DEFAULT_KIT,
                        help=f"kit of the netlist's models, {' or '.join(KITS)} (default {DEFAULT_KIT})")
    args = parser.parse_args(argv)

    try:
        bits = judge(args.netlist, args.cell, args.unit, args.plates, args.lsb, args.kit)
    except TrimWeightError as error:
        print(f"trim_weight: error: trim weight check cannot run, {error}", file=sys.stderr)
        return 2

    for bit in bits:
        print(f"trim_weight: {line(bit)}")
    failed = [bit.port for bit in bits if not bit.passed]
    if failed:
        print(f"trim_weight: {args.cell} fail, trim weight of {', '.join(failed)}")
        return 1
    print(f"trim_weight: {args.cell} pass ({_count(len(bits), 'bit')}, "
          f"{_count(len(bits[0].plates), 'plate')} each)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

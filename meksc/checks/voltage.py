# ------------------------------------------------------------------------------
# meksc.checks.voltage
# Device terminal voltages of a bench against their ratings.
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shlex
import sys
from array import array
from dataclasses import dataclass, field
from operator import sub
from pathlib import Path

from ..kits import UnknownKit, get_kit
from .netlist import (Instance, NetlistError, Subcircuit, flatten, logical_lines, read_netlist,
                      split_tokens)


GROUND = "0"
TOP    = "<deck>"

NET    = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.\[\]<>:/#+-]*$")
VOLTS  = re.compile(r"^v\((.+)\)$", re.IGNORECASE)
SPACE  = re.compile(rb"\s*")

HEADER = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points", "option")

DECK   = "run.sp"
CELLS  = "cells.spice"
RAW    = "voltages.raw"


class VoltageError(ValueError):
    """The check could not run on the given files."""


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

@dataclass
class Plot:
    name:   str
    points: int
    names:  list
    kinds:  list
    values: array       # point after point, each point all variables in order

    def column(self, index):
        return self.values[index::len(self.names)]

    def scale(self):
        """Time of each point, or None for a plot over another scale."""
        return self.column(0) if self.kinds[0] == "time" else None

    def voltages(self, source):
        """Column index of each node voltage by lower-case net name."""
        found = {}
        for index, (name, kind) in enumerate(zip(self.names, self.kinds)):
            if kind != "voltage":
                continue
            match = VOLTS.match(name)
            net = (match.group(1) if match else name).lower()
            if net in found:
                raise VoltageError(f"{source}: node {net} appears twice in plot {self.name!r}")
            found[net] = index
        return found


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise VoltageError(f"{path}: no such file")
    return parse_raw(path.read_bytes(), str(path))


def parse_raw(data, source="<raw>"):
    """Plots of an ngspice raw file, binary or ascii. Anything malformed raises VoltageError."""
    plots, position = [], _blank(data, 0)
    while position < len(data):
        plot, position = _plot(data, position, source)
        plots.append(plot)
        position = _blank(data, position)
    if not plots:
        raise VoltageError(f"{source}: no plot")
    return plots


def _blank(data, position):
    """Position of the first byte at or after `position` that is not white space."""
    return SPACE.match(data, position).end()


def _line(data, position, source):
    end = data.find(b"\n", position)
    if end < 0:
        raise VoltageError(f"{source}: header ends without a data section")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _plot(data, position, source):
    header = {}
    while True:
        line, position = _line(data, position, source)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise VoltageError(f"{source}: unexpected header line {line[:40]!r}")
        if key in ("variables", "binary", "values"):
            section = key
            break
        if key not in HEADER:
            raise VoltageError(f"{source}: unknown header field {key!r}")
        if key in header and key != "option":
            raise VoltageError(f"{source}: header field {key!r} given twice")
        header[key] = value.strip()

    if section != "variables":
        raise VoltageError(f"{source}: no variable list before the data")
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise VoltageError(f"{source}: header has no {key!r}")

    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise VoltageError(f"{source}: complex plot {header['plotname']!r}, only real plots are read")
    if flags != ["real"] and sorted(flags) != ["padded", "real"]:
        raise VoltageError(f"{source}: unexpected flags {header['flags']!r}")

    count, points = _count(header["no. variables"], source), _count(header["no. points"], source)
    if count < 1:
        raise VoltageError(f"{source}: plot {header['plotname']!r} has no variables")

    names, kinds = [], []
    for index in range(count):
        line, position = _line(data, position, source)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise VoltageError(f"{source}: bad variable line {line[:60]!r}, expected variable {index}")
        names.append(fields[1])
        kinds.append(fields[2].lower())

    line, position = _line(data, position, source)
    section = line.strip().lower()
    if section == "binary:":
        values, position = _binary(data, position, count, points, source)
    elif section == "values:":
        values, position = _ascii(data, position, count, points, source)
    else:
        raise VoltageError(f"{source}: expected Binary: or Values: after {count} variables, found {line[:40]!r}")

    return Plot(header["plotname"], points, names, kinds, values), position


def _count(text, source):
    if not re.fullmatch(r"\d+", text):
        raise VoltageError(f"{source}: not a count: {text!r}")
    return int(text)


def _binary(data, position, count, points, source):
    size = 8 * count * points
    if len(data) - position < size:
        raise VoltageError(f"{source}: binary data ends after {len(data) - position} of {size} bytes")
    end = position + size
    following = _blank(data, end)
    if following < len(data) and not data.startswith(b"Title:", following):
        raise VoltageError(f"{source}: {len(data) - end} unexpected bytes after the binary data")

    values = array("d")
    values.frombytes(memoryview(data)[position:end])
    if sys.byteorder == "big":
        values.byteswap()
    return values, end


def _ascii(data, position, count, points, source):
    values = array("d")
    for point in range(points):
        for index in range(count):
            line = ""
            while not line.strip():
                if position >= len(data):
                    raise VoltageError(f"{source}: values end at point {point} of {points}")
                line, position = _value_line(data, position)
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise VoltageError(f"{source}: bad first line of point {point}: {line[:60]!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise VoltageError(f"{source}: bad value line at point {point}: {line[:60]!r}")
                text = fields[0]
            try:
                values.append(float(text))
            except ValueError:
                raise VoltageError(f"{source}: not a number at point {point}: {text[:40]!r}") from None

    following = _blank(data, position)
    if following < len(data) and not data.startswith(b"Title:", following):
        raise VoltageError(f"{source}: unexpected text after {points} points")
    return values, following


def _value_line(data, position):
    end = data.find(b"\n", position)
    end = len(data) if end < 0 else end
    return data[position:end].decode("latin-1"), end + 1


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def read_deck(path):
    path = Path(path)
    if not path.is_file():
        raise VoltageError(f"{path}: no such file")
    return parse_deck(path.read_text(errors="replace"), str(path))


def parse_deck(text, source="<deck>"):
    """Top-level x instances of a bench deck. An x line that cannot be read raises VoltageError.

    Lines of .control blocks and of the deck's own subcircuits are passed over,
    and so are included files, which hold the models and cells.
    """
    instances, block, depth = [], None, 0

    for index, line in _deck_lines(text, source):
        head = line.split()[0].lower()

        if block == "control":
            if head == ".endc":
                block = None
            continue
        if block == "subckt":
            if head == ".subckt":
                depth += 1
            elif head == ".ends":
                depth -= 1
                block = None if depth == 0 else block
            continue

        if head == ".control":
            block = "control"
        elif head == ".subckt":
            block, depth = "subckt", 1
        elif head == ".end":
            break
        elif head.startswith("x"):
            instance = _instance(line, source, index)
            if any(other.name.lower() == instance.name.lower() for other in instances):
                raise VoltageError(f"{source}:{index}: instance {instance.name} repeated")
            instances.append(instance)

    if block is not None:
        raise VoltageError(f"{source}: .{block} block has no end")
    return instances


def _deck_lines(text, source):
    try:
        return logical_lines(text, source, title=True)
    except NetlistError as error:
        raise VoltageError(str(error)) from None


def _instance(line, source, index):
    text = re.split(r";|\s\$", line, maxsplit=1)[0]
    try:
        tokens = shlex.split(text, posix=True)
    except ValueError as error:
        raise VoltageError(f"{source}:{index}: {error}") from None

    # A subcircuit call may mark its parameters with 'params:'
    tokens = [token for position, token in enumerate(tokens) if position == 0 or token.lower() != "params:"]
    try:
        positional, params = split_tokens(tokens, source, index, name=NET)
    except NetlistError as error:
        raise VoltageError(str(error)) from None

    if len(positional) < 3:
        raise VoltageError(f"{source}:{index}: instance {positional[0] if positional else line[:20]!r} "
                           f"needs nets and a model")
    return Instance(positional[0], tuple(positional[1:-1]), positional[-1], params, index)


def devices(deck_path, cells_path):
    """Leaf devices of a deck's x instances over the subcircuits of a cells file."""
    instances = read_deck(deck_path)
    if not instances:
        raise VoltageError(f"{deck_path}: no x instance")
    try:
        subcircuits = dict(read_netlist(cells_path, parasitics=True))
        if TOP in subcircuits:
            raise VoltageError(f"{cells_path}: subcircuit named {TOP}")
        subcircuits[TOP] = Subcircuit(TOP, (), instances)
        return flatten(subcircuits, TOP)
    except NetlistError as error:
        raise VoltageError(str(error)) from None


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

@dataclass
class Stress:
    device: str
    model:  str
    pair:   str
    volts:  float
    time:   float       # s, None on a plot over another scale
    rating: float
    plot:   str

    @property
    def over(self):
        return self.volts > self.rating


@dataclass
class Result:
    worst:    Stress
    stresses: dict                                  # device path: its worst Stress
    unrated:  dict = field(default_factory=dict)    # model: device count
    over:     list = field(default_factory=list)    # Stress of each device past its rating, worst first

    @property
    def checked(self):
        return len(self.stresses)

    @property
    def passed(self):
        return not self.over


def _terminals(model, rating):
    terminals = tuple(rating["terminals"])
    pairs = []
    for pair in rating["pairs"]:
        if len(pair) != 2 or pair[0] not in terminals or pair[1] not in terminals or pair[0] == pair[1]:
            raise VoltageError(f"kit rating of {model}: bad terminal pair {pair!r}")
        pairs.append((pair, terminals.index(pair[0]), terminals.index(pair[1])))
    return terminals, pairs


def _rated(devices, kit):
    ratings = {model.lower(): (model, rating) for model, rating in kit.ratings.items()}
    unrated = {model.lower() for model in kit.unrated}
    overlap = set(ratings) & unrated
    if overlap:
        raise VoltageError(f"kit {kit.name}: {', '.join(sorted(overlap))} both rated and unrated")

    rated, skipped, unknown = [], {}, {}
    for device in devices:
        model = device.model.lower()
        if model in ratings:
            name, rating = ratings[model]
            terminals, pairs = _terminals(name, rating)
            if len(device.nets) != len(terminals):
                raise VoltageError(f"{device.path}: {len(device.nets)} nets on {device.model}, "
                                   f"which has the terminals {' '.join(terminals)}")
            rated.append((device, float(rating["volts"]), pairs))
        elif model in unrated:
            skipped[device.model] = skipped.get(device.model, 0) + 1
        else:
            unknown.setdefault(device.model, device.path)

    if unknown:
        listed = ", ".join(f"{model} ({path})" for model, path in sorted(unknown.items()))
        raise VoltageError(f"no rating in kit {kit.name} for {listed}")
    if not rated:
        raise VoltageError("no rated device in the bench")
    return rated, skipped


def _columns(plot, nets, source):
    """Column of each net in a plot, None for ground. Missing or unreadable ones raise."""
    if plot.points == 0:
        raise VoltageError(f"{source}: plot {plot.name!r} has no points")
    voltages = plot.voltages(source)

    missing = sorted(net for net in nets if net != GROUND and net not in voltages)
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        text = f"{source}: no vector for {len(missing)} device nets in plot {plot.name!r}: {shown}"

        # The whole net's vector never stands in for a piece, whose voltage differs by its wires
        pieces = [net for net in missing if _piece_of(net)]
        if pieces:
            path, whole = _piece_of(pieces[0])
            text += (f". Of these, {len(pieces)} are pieces of extracted nets, such as {pieces[0]} of net "
                     f"{whole} in {path or 'the deck'}, which the deck must write as well (write FILE allv)")
        raise VoltageError(text)

    columns = {GROUND: None}
    for net in nets - {GROUND}:
        column = plot.column(voltages[net])

        # A NaN or an infinity anywhere makes the sum one as well
        if not math.isfinite(sum(column)):
            raise VoltageError(f"{source}: net {net} is not a finite number at some point of plot {plot.name!r}")
        columns[net] = column
    return columns


def _piece_of(net):
    """(instance path, net) of which `net` is a piece NET__n in an extracted netlist, or None."""
    path, _, name = net.rpartition(".")
    whole, mark, rest = name.partition("__")
    if not mark or not whole or not rest:
        return None
    return path, whole


def _largest(first, second):
    """Largest |first - second| over the points and the first point that reaches it."""
    if first is None and second is None:
        return 0.0, 0
    if second is None:
        difference = first
    elif first is None:
        difference = [-value for value in second]
    else:
        difference = list(map(sub, first, second))

    high, low = max(difference), min(difference)
    if high >= -low:
        return high, difference.index(high)
    return -low, difference.index(low)


def _from(columns, scale, start, plot, source):
    """Columns and scale from the first point at or after `start` seconds."""
    if scale is None:
        raise VoltageError(f"{source}: plot {plot.name!r} has no time to start at {start:g} s")
    first = next((index for index, time in enumerate(scale) if time >= start), None)
    if first is None:
        raise VoltageError(f"{source}: plot {plot.name!r} ends before {start:g} s")
    return {net: None if column is None else column[first:] for net, column in columns.items()}, scale[first:]


def check(devices, plots, kit, source="<raw>", start=None):
    """Worst terminal pair of every rated device over every point of every plot,
    from `start` seconds on when it is given."""
    rated, skipped = _rated(devices, kit)
    nets = {net.lower() for device, _, _ in rated for net in device.nets}

    stresses = {}
    for plot in plots:
        columns, scale, cache = _columns(plot, nets, source), plot.scale(), {}
        if start is not None:
            columns, scale = _from(columns, scale, start, plot, source)
        for device, volts_rated, pairs in rated:
            names = [net.lower() for net in device.nets]
            for pair, first, second in pairs:
                key = (names[first], names[second])
                if key not in cache:
                    cache[key] = _largest(columns[key[0]], columns[key[1]])
                volts, point = cache[key]
                best = stresses.get(device.path)
                if best is None or volts > best.volts:
                    time = scale[point] if scale is not None else None
                    stresses[device.path] = Stress(device.path, device.model, pair, volts, time,
                                                volts_rated, plot.name)

    ranked = sorted(stresses.values(), key=lambda stress: (-stress.volts, stress.device))
    over = sorted((stress for stress in ranked if stress.over),
                  key=lambda stress: (-(stress.volts - stress.rating), stress.device))
    return Result(ranked[0], stresses, skipped, over)


def check_run(deck_path, cells_path, raw_path, kit, start=None):
    """Check the devices of one bench run on the raw file it wrote."""
    found = devices(deck_path, cells_path)
    return check(found, read_raw(raw_path), kit, str(raw_path), start)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

CLASSES = ("low", "high")


def by_class(result, kit):
    """Worst Stress of each device class of the kit, over its nmos and pmos models."""
    worst = {}
    for name in CLASSES:
        models = {kit.model(kind, name).lower() for kind in ("nmos", "pmos")}
        found = [stress for stress in result.stresses.values() if stress.model.lower() in models]

        # A zero for a class the run lacks would pass its row
        if not found:
            raise VoltageError(f"no device of the {name} class ({', '.join(sorted(models))}) in the run")
        worst[name] = max(found, key=lambda stress: (stress.volts, stress.device))
    return worst


def report(result, kit):
    """Lines for a run log, figures as 'name = number'."""
    worst = result.worst
    classes = by_class(result, kit)
    at = f" at {worst.time * 1e6:.3f} us" if worst.time is not None else f" in plot {worst.plot!r}"
    lines = [
        f"vdevice_max = {worst.volts:.3f}",
        f"vdevice_rating = {worst.rating:.3f}",
        *(f"vdevice_{name} = {stress.volts:.4f}" for name, stress in classes.items()),
        f"devices_checked = {result.checked}",
        f"devices_over = {len(result.over)}",
    ]
    if worst.time is not None:
        lines.append(f"vdevice_at_us = {worst.time * 1e6:.3f}")
    lines.append(f"voltage: worst pair {worst.pair} of {worst.device} ({worst.model}), "
                 f"{worst.volts:.3f} V{at}, rated {worst.rating:.2f} V")
    for model, count in sorted(result.unrated.items()):
        lines.append(f"voltage: {count} devices of {model} not rated")
    for stress in result.over[:10]:
        lines.append(f"voltage: fail, {stress.device} pair {stress.pair} reaches {stress.volts:.3f} V, "
                     f"rated {stress.rating:.2f} V")
    if len(result.over) > 10:
        lines.append(f"voltage: fail, {len(result.over) - 10} more devices past their rating")
    lines.append("voltage: pass" if result.passed else f"voltage: fail, {len(result.over)} devices past their rating")
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.checks.voltage",
                                     description="Device terminal voltages of a bench run against their ratings.")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--deck", default=DECK, help=f"deck in the folder (default {DECK})")
    parser.add_argument("--cells", default=CELLS, help=f"cells in the folder (default {CELLS})")
    parser.add_argument("--raw", default=RAW, help=f"raw file in the folder (default {RAW})")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--remove", action="store_true", help="delete the raw file after a pass")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("voltage: error: no run folder, give --folder or set SIGNOFF_DIR")
        return 2

    try:
        try:
            kit = get_kit(args.kit)
        except UnknownKit as error:
            raise VoltageError(str(error)) from None
        if not hasattr(kit, "ratings") or not hasattr(kit, "unrated"):
            raise VoltageError(f"kit {args.kit} has no voltage ratings")
        folder = Path(folder)
        result = check_run(folder / args.deck, folder / args.cells, folder / args.raw, kit)
        lines = report(result, kit)
    except VoltageError as error:
        print(f"voltage: error: {error}")
        return 2

    # The rating is judged by the device_voltage rows on the vdevice figures,
    # so a run past it keeps its other figures. The raw file stays for a look.
    print("\n".join(lines))
    if result.passed and args.remove:
        (folder / args.raw).unlink()
    return 0


if __name__ == "__main__":
    sys.exit(main())

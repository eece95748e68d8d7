# ------------------------------------------------------------------------------
# meksc.checks.netlist
# Strict reader of meksc's SPICE netlists and of extracted ones.
# ------------------------------------------------------------------------------

import re
import shlex
from dataclasses import dataclass, field
from pathlib import Path


NAME   = re.compile(r"^[A-Za-z_][A-Za-z0-9_.\[\]<>:/#-]*$")
NODE   = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.\[\]<>:/#!-]*$")
KEY    = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
QUOTES = ("'", '"', "\\")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)

SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

GROUND = "0"


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name:   str
    nets:   tuple
    model:  str
    params: dict
    line:   int


@dataclass
class Parasitic:
    name:  str
    nets:  tuple
    value: float        # ohm for an R line, F for a C line
    line:  int

    @property
    def kind(self):
        """'r' or 'c', from the line's own name after any instance path."""
        return self.name.rpartition(".")[2][0].lower()


@dataclass
class Subcircuit:
    name:       str
    ports:      tuple
    instances:  list = field(default_factory=list)
    parasitics: list = field(default_factory=list)


@dataclass
class Device:
    path:   str
    model:  str
    nets:   tuple
    params: dict


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def number(text):
    """SPICE number with an optional scale suffix, quotes allowed."""
    match = NUMBER.match(text.strip().strip("'\""))
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[suffix]


def logical_lines(text, source, title=False):
    """Join continuation lines, drop comments and blank lines, and the first
    line when it is a deck's title."""
    lines = []
    for index, raw in enumerate(text.splitlines(), start=1):
        if title and index == 1:
            continue
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{index}: continuation with no line to continue")
            lines[-1][1] += " " + stripped[1:].strip()
            continue
        lines.append([index, stripped])
    return lines


def _tokens(text, source, index):
    # An extracted netlist has many thousand lines, and few of them quote
    if not any(mark in text for mark in QUOTES):
        return text.split()
    try:
        return shlex.split(text, posix=True)
    except ValueError as error:
        raise NetlistError(f"{source}:{index}: {error}") from None


def split_tokens(tokens, source, index, name=NAME):
    """Positional tokens and key=value parameters, parameters last."""
    positional, params = [], {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not KEY.match(key) or not value:
                raise NetlistError(f"{source}:{index}: bad parameter {token!r}")
            if key.lower() in params:
                raise NetlistError(f"{source}:{index}: parameter {key} given twice")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{source}:{index}: {token!r} after the parameters")
        elif not name.match(token):
            raise NetlistError(f"{source}:{index}: bad name {token!r}")
        else:
            positional.append(token)
    return positional, params


def parse_netlist(text, source="<netlist>", parasitics=False):
    """Subcircuits by name. Anything but subcircuits of x instances raises
    NetlistError. With `parasitics` the R and C lines of an extracted netlist
    are read as well, and its nets may begin with a digit, as ground does."""
    subcircuits, current, names = {}, None, set()
    nodes = NODE if parasitics else NAME

    for index, line in logical_lines(text, source):
        tokens = _tokens(line, source, index)
        head = tokens[0].lower()

        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}:{index}: .SUBCKT inside {current.name}")
            positional, _ = split_tokens(tokens[1:], source, index)
            if not positional:
                raise NetlistError(f"{source}:{index}: .SUBCKT without a name")
            name, ports = positional[0], tuple(positional[1:])
            if name in subcircuits:
                raise NetlistError(f"{source}:{index}: subcircuit {name} defined twice")
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{source}:{index}: repeated port in {name}")
            current, names = Subcircuit(name, ports), set()

        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{source}:{index}: .ENDS outside a subcircuit")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != current.name):
                raise NetlistError(f"{source}:{index}: .ENDS does not match {current.name}")
            subcircuits[current.name] = current
            current = None

        elif head == ".end":
            break

        elif head.startswith("."):
            raise NetlistError(f"{source}:{index}: unexpected directive {tokens[0]}")

        elif head.startswith("x") or (parasitics and head[0] in "rc"):
            if current is None:
                raise NetlistError(f"{source}:{index}: instance {tokens[0]} outside a subcircuit")
            if head in names:
                raise NetlistError(f"{source}:{index}: instance {tokens[0]} repeated in {current.name}")
            names.add(head)
            if head.startswith("x"):
                current.instances.append(_instance(tokens, source, index, nodes))
            else:
                current.parasitics.append(_parasitic(tokens, source, index))

        else:
            raise NetlistError(f"{source}:{index}: unexpected line {line[:40]!r}")

    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current.name} has no .ENDS")
    if not subcircuits:
        raise NetlistError(f"{source}: no subcircuit")
    return subcircuits


def _instance(tokens, source, index, nodes):
    positional, params = split_tokens(tokens, source, index, name=nodes)
    if len(positional) < 3:
        raise NetlistError(f"{source}:{index}: instance {tokens[0]} needs nets and a model")
    name, nets, model = positional[0], tuple(positional[1:-1]), positional[-1]
    if not NAME.match(name) or not NAME.match(model):
        raise NetlistError(f"{source}:{index}: bad name in instance {tokens[0]!r}")
    return Instance(name, nets, model, params, index)


def _parasitic(tokens, source, index):
    """R or C line as Magic's extraction writes it, a name, two nets and a value."""
    if len(tokens) != 4:
        raise NetlistError(f"{source}:{index}: {tokens[0]} is not a name, two nets and a value")
    name, first, second, text = tokens
    for word, pattern in ((name, NAME), (first, NODE), (second, NODE)):
        if not pattern.match(word):
            raise NetlistError(f"{source}:{index}: bad name {word!r}")
    try:
        value = number(text)
    except NetlistError as error:
        raise NetlistError(f"{source}:{index}: {tokens[0]} value, {error}") from None
    if not value > 0:
        raise NetlistError(f"{source}:{index}: {tokens[0]} value {text} is not positive")
    return Parasitic(name, (first, second), value, index)


def read_netlist(path, parasitics=False):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    return parse_netlist(path.read_text(), str(path), parasitics)


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def flatten(subcircuits, cell):
    """Leaf devices of `cell`, nets named as seen from its ports."""
    return flatten_with_parasitics(subcircuits, cell)[0]


def flatten_with_parasitics(subcircuits, cell):
    """Leaf devices and R and C lines of `cell`, nets named as seen from its ports."""
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell}")
    devices, parasitics = [], []
    _descend(subcircuits, subcircuits[cell], {port: port for port in subcircuits[cell].ports}, "",
             devices, parasitics, ())
    return devices, parasitics


def _descend(subcircuits, subcircuit, nets, prefix, devices, parasitics, stack):
    if subcircuit.name in stack:
        raise NetlistError(f"subcircuit {subcircuit.name} instantiates itself")

    # ngspice's node 0 is the same ground inside every subcircuit
    def mapped(names):
        return tuple(net if net == GROUND else nets.get(net, f"{prefix}{net}") for net in names)

    for parasitic in subcircuit.parasitics:
        parasitics.append(Parasitic(prefix + parasitic.name, mapped(parasitic.nets), parasitic.value,
                                    parasitic.line))
    for instance in subcircuit.instances:
        outer = mapped(instance.nets)
        child = subcircuits.get(instance.model)
        if child is None:
            devices.append(Device(prefix + instance.name, instance.model, outer, instance.params))
            continue
        if len(outer) != len(child.ports):
            raise NetlistError(f"{instance.name}: {len(outer)} nets on {child.name} of {len(child.ports)} ports")
        _descend(subcircuits, child, dict(zip(child.ports, outer)), f"{prefix}{instance.name}.",
                 devices, parasitics, stack + (subcircuit.name,))


def joined(resistors, keep=()):
    """Net of each piece that R lines join, as {piece: name of its net}.

    A group of pieces is named by a name in `keep` first, then by one without
    '__', then by the shortest and first in order, so the name does not hang
    on the order of the lines.
    """
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for resistor in resistors:
        first, second = (root(net) for net in resistor.nets)
        if first != second:
            parent[first] = second

    groups = {}
    for net in parent:
        groups.setdefault(root(net), []).append(net)

    kept, named = set(keep), {}
    for members in groups.values():
        name = min(members, key=lambda net: (net not in kept, "__" in net, len(net), net))
        named.update((net, name) for net in members)
    return named


def size(device):
    """(w, l) of a device in um."""
    for key in ("w", "l"):
        if key not in device.params:
            raise NetlistError(f"{device.path}: no {key}")
    return number(device.params["w"]), number(device.params["l"])


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

TOLERANCE = 1e-4    # um, far below the 5 nm grid


def signature(devices):
    """(model, nets, w, l) of each device."""
    return [(device.model, device.nets) + size(device) for device in devices]


def compare(expected, found, tolerance=TOLERANCE):
    """Differences between two lists of (model, nets, w, l); empty when they agree."""
    def groups(entries):
        grouped = {}
        for model, nets, w, l in entries:
            grouped.setdefault((model, tuple(nets)), []).append((w, l))
        return {key: sorted(sizes) for key, sizes in grouped.items()}

    wanted, got = groups(expected), groups(found)
    problems = []
    for key in sorted(set(wanted) | set(got)):
        model, nets = key
        want, have = wanted.get(key, []), got.get(key, [])
        if len(want) != len(have):
            problems.append(f"{model} on {' '.join(nets)}: {len(have)} devices, expected {len(want)}")
            continue
        for (w0, l0), (w1, l1) in zip(want, have):
            if abs(w0 - w1) > tolerance or abs(l0 - l1) > tolerance:
                problems.append(f"{model} on {' '.join(nets)}: w={w1:g} l={l1:g}, expected w={w0:g} l={l0:g}")
    return problems

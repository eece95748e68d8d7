# ------------------------------------------------------------------------------
# meksc.checks.netlist
# Strict reader of the SPICE netlists meksc writes.
# ------------------------------------------------------------------------------

import re
import shlex
from dataclasses import dataclass, field
from pathlib import Path


NAME   = re.compile(r"^[A-Za-z_][A-Za-z0-9_.\[\]<>:/#-]*$")
KEY    = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)

SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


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
class Subcircuit:
    name:      str
    ports:     tuple
    instances: list = field(default_factory=list)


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


def parse_netlist(text, source="<netlist>"):
    """Subcircuits by name. Anything but subcircuits of x instances raises NetlistError."""
    subcircuits, current = {}, None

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
            current = Subcircuit(name, ports)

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

        elif head.startswith("x"):
            if current is None:
                raise NetlistError(f"{source}:{index}: instance {tokens[0]} outside a subcircuit")
            positional, params = split_tokens(tokens, source, index)
            if len(positional) < 3:
                raise NetlistError(f"{source}:{index}: instance {tokens[0]} needs nets and a model")
            name, nets, model = positional[0], tuple(positional[1:-1]), positional[-1]
            if any(other.name.lower() == name.lower() for other in current.instances):
                raise NetlistError(f"{source}:{index}: instance {name} repeated in {current.name}")
            current.instances.append(Instance(name, nets, model, params, index))

        else:
            raise NetlistError(f"{source}:{index}: unexpected line {line[:40]!r}")

    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current.name} has no .ENDS")
    if not subcircuits:
        raise NetlistError(f"{source}: no subcircuit")
    return subcircuits


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    return parse_netlist(path.read_text(), str(path))


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def flatten(subcircuits, cell):
    """Leaf devices of `cell`, nets named as seen from its ports."""
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell}")
    devices = []
    _descend(subcircuits, subcircuits[cell], {port: port for port in subcircuits[cell].ports}, "", devices, ())
    return devices


def _descend(subcircuits, subcircuit, nets, prefix, devices, stack):
    if subcircuit.name in stack:
        raise NetlistError(f"subcircuit {subcircuit.name} instantiates itself")
    for instance in subcircuit.instances:
        mapped = tuple(nets.get(net, f"{prefix}{net}") for net in instance.nets)
        child = subcircuits.get(instance.model)
        if child is None:
            devices.append(Device(prefix + instance.name, instance.model, mapped, instance.params))
            continue
        if len(mapped) != len(child.ports):
            raise NetlistError(f"{instance.name}: {len(mapped)} nets on {child.name} of {len(child.ports)} ports")
        _descend(subcircuits, child, dict(zip(child.ports, mapped)), f"{prefix}{instance.name}.",
                 devices, stack + (subcircuit.name,))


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

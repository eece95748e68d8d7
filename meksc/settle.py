# ------------------------------------------------------------------------------
# meksc.settle
# Settled converter points stepped along one transient.
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .spice import FigureError, RunError, Session

PERIOD   = 200e-9       # s, the benches' 5 MHz clock
OFFSET   = 50e-9        # s, into a cycle, CLK high, where points start and end
PRESET   = 20e-9        # s, presets closed
CHANGE   = 2            # cycles from a change of code or load to the presets
STEP     = 5e-9         # s, transient print step
TIMEOUT  = 900          # s, one command, a block or a start, against the count limit of the rule
SPAN     = 400e-6       # s, transient stop time, never reached
SPREAD   = 5e-3         # V, least output between two points for a fitted slope
STEADY   = 0.1          # most change of the closing ratio for a steady decay

# Nodes that a point presets, as (branch instance, node) of the generator
FLYING = (("xa", "X1"), ("xa", "X2"), ("xb", "X1"), ("xb", "X2"))


class SettleError(RuntimeError):
    pass


class NotSettled(SettleError):
    pass


# ------------------------------------------------------------------------------
# Settling rule
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Rule:
    """A point is taken on the mean VOUT of blocks of whole cycles, once the
    last two differences between successive means are both under `floor`,
    or once they fall with one sign, the last under `threshold`, and read as
    a decaying exponential leave less than `remaining` still to come. A
    point that is not taken within `limit` blocks fails.

    Two differences are needed because one can pass through zero where a
    fast decay meets a slow drift. A point whose steady decay cannot meet
    the rule by the limit fails as soon as that shows."""
    cycles:    int   = 5
    floor:     float = 0.1e-3
    threshold: float = 0.5e-3
    remaining: float = 0.5e-3
    limit:     int   = 16

    @property
    def block(self):
        return self.cycles * PERIOD

    def left(self, means):
        """Movement still to come after the last block, from the last two
        differences, or infinity where they do not decay with one sign."""
        if len(means) < 3:
            return math.inf
        last, before = means[-1] - means[-2], means[-2] - means[-3]
        ratio = last / before if before else math.inf
        if not 0 < ratio < 1:
            return math.inf
        return abs(last) * ratio / (1 - ratio)

    def hopeless(self, means):
        """True where the last three differences close with one steady
        ratio, and even that decay, kept up to the limit, leaves the last
        difference over what the rule can take."""
        if len(means) < 4 or len(means) >= self.limit:
            return False
        last, before, first = (means[-1] - means[-2], means[-2] - means[-3], means[-3] - means[-4])
        if not (before and first):
            return False
        ratio, earlier = last / before, before / first
        if not (0 < ratio < 1 and 0 < earlier < 1) or abs(ratio - earlier) > STEADY:
            return False
        wanted = min(self.threshold, self.remaining * (1 - ratio) / ratio)
        return abs(last) * ratio ** (self.limit - len(means)) > wanted

    def settled(self, means):
        if len(means) < 3:
            return False
        last, before = means[-1] - means[-2], means[-2] - means[-3]
        if abs(last) < self.floor and abs(before) < self.floor:
            return True
        return abs(last) < self.threshold and self.left(means) < self.remaining


RULE = Rule()


# ------------------------------------------------------------------------------
# Points and presets
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    code:     int
    load:     float
    vout:     float
    iin:      float
    idd:      float
    ripple:   float
    blocks:   int
    begun:    float
    start:    float
    end:      float
    means:    tuple
    snapshot: dict
    folder:   Path

    @property
    def time(self):
        return self.end - self.begun


def ideal_levels(vin, vout):
    """Node levels at the point instant of an unloaded pump at `vout`. With
    CLK high, branch A shares C1 into C2 and branch B feeds VOUT from X2.
    The shared node takes half the shortfall from 3 VIN, as the extracted
    converter does at tt between codes 2 and 4 (0.52 V per V)."""
    shared = 2 * vin - (3 * vin - vout) / 2
    return {"vout": vout, "xa.X1": shared, "xa.X2": shared, "xb.X1": vin, "xb.X2": vout}


def predicted_levels(vin, vout, load, points):
    """Levels at the start of a point whose mean output is predicted at
    `vout`. Settled points at the nearest load give each level against the
    mean output, by a straight line through the two nearest in output, or
    with one point by the ideal slope. A point at another load has its
    departure from the ideal levels taken over in proportion to the load."""
    levels = ideal_levels(vin, vout)
    loaded = [point for point in points if point.load > 0]
    if load <= 0 or not loaded:
        return levels

    nearest_load = min(loaded, key=lambda point: abs(point.load - load)).load
    near = sorted((point for point in loaded if point.load == nearest_load), key=lambda point: abs(point.vout - vout))
    first = near[0]
    scale = load / first.load
    ideal = ideal_levels(vin, first.vout)
    predicted = {name: level + scale * (first.snapshot[name] - ideal[name]) for name, level in levels.items()}

    # Two points far enough apart in output give each level its own slope
    second = next((point for point in near[1:] if abs(point.vout - first.vout) > SPREAD), None)
    if second is not None and load == nearest_load:
        span = second.vout - first.vout
        predicted = {name: first.snapshot[name] + (vout - first.vout) * (second.snapshot[name] - first.snapshot[name]) / span
                     for name in levels}
    return predicted


# ------------------------------------------------------------------------------
# Node names
# ------------------------------------------------------------------------------

def netlist_text(path, depth=0):
    """Text of a netlist with its .include files in place."""
    path = Path(path)
    if depth > 8:
        raise SettleError(f"{path}: includes nested deeper than 8")
    try:
        text = path.read_text()
    except OSError as error:
        raise SettleError(f"{path}: {error}") from None
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            included = Path(fields[1].strip("\"'"))
            lines.append(netlist_text(included if included.is_absolute() else path.parent / included, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def flying_nodes(netlist, cell="meksc_tree_pump"):
    """Deck names of the flying nodes: xdut.xa.x1 on a schematic, whose
    branches are instances, and xdut.xa_x1 on Magic's flat extraction."""
    text = netlist_text(netlist).lower()
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise SettleError(f"{netlist}: no subcircuit {cell}")
    names = {}
    for instance, node in FLYING:
        flat = f"{instance}_{node}".lower()
        if re.search(rf"\s{flat}(\s|$)", body.group(1)):
            names[f"{instance}.{node}"] = f"xdut.{flat}"
        elif re.search(rf"^{instance}\s", body.group(1), re.MULTILINE):
            names[f"{instance}.{node}"] = f"xdut.{instance}.{node}".lower()
        else:
            raise SettleError(f"{netlist}: {cell} has no node {instance}.{node} or {flat}")
    return names


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

@dataclass
class Transient:
    """One ngspice run of the converter bench `body`, whose points each
    continue the transient from the last one."""
    body:    Path
    header:  Path
    netlist: Path
    folder:  Path
    logic:   float = 1.8
    damped:  bool  = False
    options: str   = ""
    rule:    Rule  = RULE
    timeout: float = TIMEOUT
    name:    str   = "run"
    now:     float = 0.0
    points:  list  = field(default_factory=list)

    def deck(self):
        lines = Path(self.body).read_text().rstrip().splitlines()
        if not lines or lines[-1].strip().lower() != ".end":
            raise SettleError(f"{self.body} does not end in .end")
        head = [f".include {self.header}",
                f".include {self.netlist}",
                f".param vlogic = {self.logic:g}",
                f".param code   = {self.code}",
                f".param load   = {self.load:g}",
                f".param preset = {self.levels['vout']:.6f}"]

        # The run whose node voltages are checked has the trapezoidal rule
        # damped. Undamped, it rings at the small logic nodes and reads them
        # 0.1 V past the rails. The other runs stay undamped, since damping
        # moved IIN by 1.7 percent.
        if self.damped:
            head.append(".option xmu=0.4")
        if self.options:
            head.append(f".option {self.options}")

        presets = ["* Flying node presets, written by meksc.settle for this netlist"]
        for name, node in self.nodes.items():
            label = name.replace(".", "_").lower()
            presets += [f"spreset_{label} {node} preset_{label} preset_on 0 preset",
                        f"vpreset_{label} preset_{label} 0 dc {self.levels[name]:.6f}"]
        if not self.damped:
            presets.append(".save v(vout) i(vin) i(vlogic) " + " ".join(f"v({node})" for node in self.nodes.values()))
        return "\n".join([lines[0], *head, *lines[1:-1], *presets, lines[-1]]) + "\n"

    def start(self, code, load, levels):
        """Deck written for the first point, ngspice started, and the
        transient run from the operating point to the first point's start."""
        self.code, self.load, self.levels = code, load, levels
        self.nodes = flying_nodes(self.netlist)
        self.folder = Path(self.folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / f"{self.name}.sp"
        path.write_text(self.deck())
        try:
            self.session = Session(path, self.timeout, self.folder / f"{self.name}.log")
        except RunError as error:
            raise SettleError(str(error)) from None
        self.now = OFFSET
        self._command(f"stop when time > {self.now:.12g}\ntran {STEP:g} {SPAN:g}")
        return self

    def close(self):
        if hasattr(self, "session"):
            self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def _command(self, text):
        try:
            return self.session.command(text)
        except RunError as error:
            raise SettleError(str(error)) from None

    def _figures(self, text, names):
        try:
            return self.session.figures(text, names)
        except (RunError, FigureError) as error:
            raise SettleError(str(error)) from None

    def advance(self, until):
        self._command(f"delete all\nstop when time > {until:.12g}\nresume")
        self.now = until

    # --------------------------------------------------------------------------
    # Points
    # --------------------------------------------------------------------------

    def preset(self, code, load, levels):
        """Code and load for the next point, then presets closed for PRESET.
        The first point starts the run, from the operating point that the
        deck's own values and .ic set. A later point changes code and load
        CHANGE cycles before its presets, so that the trim units that it
        switches in have shared their charge before the presets set it."""
        if not hasattr(self, "session"):
            self.start(code, load, levels)
            self.close_presets(None)
            return
        alters = [f"alter vtrim{bit} dc = {self.logic * ((code >> bit) & 1):g}" for bit in range(4)]
        alters.append(f"alter iload dc = {load:g}")
        self._command("\n".join(alters))
        self.advance(self.now + CHANGE * PERIOD)
        self.close_presets(levels)

    def close_presets(self, levels):
        """Presets set to `levels`, or as the deck wrote them, and closed
        for PRESET from now on."""
        if levels is not None:
            alters = [f"alter vpvout dc = {levels['vout']:.6f}"]
            alters += [f"alter vpreset_{name.replace('.', '_').lower()} dc = {levels[name]:.6f}"
                       for name in self.nodes]
            self._command("\n".join(alters))
        self._command("alter vpon dc = 1")
        self.advance(self.now + PRESET)
        self._command("alter vpon dc = 0")

    def point(self, code, load, levels):
        begun = self.now
        self.preset(code, load, levels)
        start = self.now - PRESET

        block = self.rule.block
        means = []
        while not self.rule.settled(means):
            listed = ", ".join(f"{mean:.5f}" for mean in means)
            if len(means) >= self.rule.limit:
                raise NotSettled(f"code {code} at {load * 1e6:g} uA: VOUT not settled within "
                                 f"{self.rule.limit} blocks, means {listed}")
            if self.rule.hopeless(means):
                raise NotSettled(f"code {code} at {load * 1e6:g} uA: VOUT not settled, its decay after "
                                 f"{len(means)} blocks cannot meet the rule within {self.rule.limit}, means {listed}")
            end = start + (len(means) + 1) * block
            self.advance(end)
            found = self._figures(f"meas tran block_vout avg v(vout) from={end - block:.12g} to={end:.12g}\n"
                                  f"print block_vout", ["block_vout"])
            means.append(found["block_vout"])

        found = self._figures(
            f"meas tran block_iin avg i(vin) from={end - block:.12g} to={end:.12g}\n"
            f"meas tran block_idd avg i(vlogic) from={end - block:.12g} to={end:.12g}\n"
            f"meas tran cycle_high max v(vout) from={end - PERIOD:.12g} to={end:.12g}\n"
            f"meas tran cycle_low min v(vout) from={end - PERIOD:.12g} to={end:.12g}\n"
            f"print block_iin block_idd cycle_high cycle_low",
            ["block_iin", "block_idd", "cycle_high", "cycle_low"])

        point = Point(code, load, means[-1], -found["block_iin"], -found["block_idd"],
                      found["cycle_high"] - found["cycle_low"], len(means), begun, start, end, tuple(means),
                      self.snapshot(end), self.folder)
        self.points.append(point)
        return point

    def mean(self, first, last):
        """Mean VOUT between two times of the run."""
        found = self._figures(f"meas tran window_vout avg v(vout) from={first:.12g} to={last:.12g}\n"
                              f"print window_vout", ["window_vout"])
        return found["window_vout"]

    def snapshot(self, time):
        names = {"vout": "vout", **self.nodes}
        lines = []
        for index, node in enumerate(names.values()):
            lines.append(f"meas tran snapshot{index} find v({node}) at={time:.12g}")
        lines.append("print " + " ".join(f"snapshot{index}" for index in range(len(names))))
        found = self._figures("\n".join(lines), [f"snapshot{index}" for index in range(len(names))])
        return {name: found[f"snapshot{index}"] for index, name in enumerate(names)}

    def write(self, raw):
        self._command(f"write {raw}")

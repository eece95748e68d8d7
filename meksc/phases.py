# ------------------------------------------------------------------------------
# meksc.phases
# Phases bench, non-overlap gap at the switch gates.
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .blocks.tree_pump import switch_gates
from .calibrate import CalibrationError, environment
from .checks.netlist import NetlistError, logical_lines
from .kits import get_kit
from .settle import PERIOD, SettleError, netlist_text
from .spice import FigureError, RunError, figures, retried, run

CELL     = "meksc_tree_pump"
INSTANCE = "xdut"
DECK     = "phases.sp"
LOG      = "phases.log"

# The gap belongs to the phase generator and the gate drivers, and the
# deck's .ic starts VOUT near its loaded level, so five cycles of warm-up
# stand in for the settled point and the sixth is read. On the extracted
# SKY130 converter this keeps a run near 1 us of simulated time.
WARMUP   = 5            # cycles before the one that is read
STEP     = 1e-9         # s, transient print step
TIMEOUT  = 1500         # s, one run, under the 30 minutes that signoff allows
LOW      = 0.1          # of the rail, both thresholds of an NMOS gate
HIGH     = 0.9          # of the rail, both thresholds of a PMOS gate

# Bench node of each rail, before resolution against the netlist
RAILS    = {"VDD": "vlogic", "VHI": f"{INSTANCE}.vhi"}


class PhasesError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Edges and pairs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    name:    str
    opening: int        # phase whose gates turn off
    closing: int        # phase whose gates turn on
    start:   float      # s, into the read cycle
    about:   str


# CLK rises at the start of the read cycle and falls half a cycle later
EDGES = (Edge("rise", 2, 1, 0.0,        "CLK rises at the cycle start, phase 2 opens and phase 1 closes"),
         Edge("fall", 1, 2, PERIOD / 2, "CLK falls half a cycle later, phase 1 opens and phase 2 closes"))


@dataclass(frozen=True)
class Pair:
    edge:    str
    opening: str        # gate net that turns off
    closing: str        # gate net that turns on

    @property
    def name(self):
        return f"{self.edge}_{label(self.opening)}_{label(self.closing)}"


def label(net):
    return net.replace(".", "_").lower()


def pairs(gates):
    """Every opening gate of one phase with every closing gate of the other in
    the same branch, on both edges. A gate of both branches pairs with all."""
    check_gates(gates)
    found = [Pair(edge.name, opening.net, closing.net)
             for edge in EDGES
             for opening in gates if opening.phase == edge.opening
             for closing in gates if closing.phase == edge.closing
             if same_branch(opening, closing)]
    names = [pair.name for pair in found]
    if len(set(names)) != len(names):
        raise PhasesError("two gate nets give the same vector name")
    return found


def same_branch(first, second):
    first, second = getattr(first, "branch", ""), getattr(second, "branch", "")
    return not first or not second or first == second


def check_gates(gates):
    nets = [gate.net for gate in gates]
    if len(set(nets)) != len(nets):
        raise PhasesError(f"a gate net is listed twice: {', '.join(nets)}")
    for gate in gates:
        if gate.phase not in (1, 2) or gate.on not in ("high", "low") or gate.rail not in RAILS:
            raise PhasesError(f"gate {gate.net}: phase {gate.phase}, on {gate.on}, rail {gate.rail} "
                              "is not a switch gate of the bench")
    for phase in (1, 2):
        if not any(gate.phase == phase for gate in gates):
            raise PhasesError(f"no gate of phase {phase}")


# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

def probes(gates, netlist, cell=CELL):
    """Deck node of each gate net and rail. A net below a branch is
    xdut.xa.g0 on a schematic, whose branches are instances, and
    xdut.xa_g0 on Magic's flat extraction."""
    try:
        text = netlist_text(netlist)
        lines = logical_lines(text, str(netlist))
    except (SettleError, NetlistError) as error:
        raise PhasesError(str(error)) from None

    body, inside = [], False
    for _, line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            inside = True
        elif tokens[0] == ".ends" and inside:
            break
        elif inside:
            body.append(tokens)
    if not body:
        raise PhasesError(f"{netlist}: no subcircuit {cell}")
    nets = {token for tokens in body for token in tokens[1:]}
    instances = {tokens[0] for tokens in body}

    def node(net):
        net = net.lower()
        instance = net.rpartition(".")[0]
        if not instance and net in nets:
            return f"{INSTANCE}.{net}"
        if instance and label(net) in nets:
            return f"{INSTANCE}.{label(net)}"
        if instance and instance.split(".")[0] in instances:
            return f"{INSTANCE}.{net}"
        raise PhasesError(f"{netlist}: {cell} has no net {net}")

    found = {gate.net: node(gate.net) for gate in gates}
    for gate in gates:
        rail = RAILS[gate.rail]
        if rail.startswith(f"{INSTANCE}.") and rail not in found:
            found[rail] = node(rail.partition(".")[2])
    return found


# ------------------------------------------------------------------------------
# Control block
# ------------------------------------------------------------------------------

def crossing(gate, closing):
    """Threshold side and direction of a gate's crossing. An NMOS gate is
    read at 10 percent of its rail both ways, a PMOS gate at 90 percent, which
    is 90 percent of the swing toward off when it opens and 10 percent toward
    on when it closes."""
    level = "low" if gate.on == "high" else "high"
    rising = (gate.on == "high") == closing
    return level, "rise" if rising else "fall"


def control(gates, nodes=None):
    """Control block that prints each pair's gap in ns, and its pairs.
    `nodes` maps gate nets and rails to deck nodes, xdut.NET where absent."""
    nodes = nodes or {}
    listed = pairs(gates)
    start = WARMUP * PERIOD
    stop = start + PERIOD

    lines = [".control",
             "set num_threads = 1",
             "",
             f"tran {STEP:g} {stop:.6g}",
             ""]

    rails = []
    for gate in gates:
        if gate.rail not in rails:
            rails.append(gate.rail)
    for rail in rails:
        name = rail.lower()
        node = nodes.get(RAILS[rail], RAILS[rail])
        lines += [f"let {name}_rail = v({node})",
                  f"let {name}_low  = {LOW:g} * {name}_rail[length({name}_rail) - 1]",
                  f"let {name}_high = {HIGH:g} * {name}_rail[length({name}_rail) - 1]"]

    width = max(len(f"fall_off_{label(gate.net)}") for gate in gates)
    for edge in EDGES:
        begin = start + edge.start
        end = begin + PERIOD / 2
        lines += ["", f"* {edge.about}"]
        for gate in gates:
            closing = gate.phase == edge.closing
            level, direction = crossing(gate, closing)
            name = f"{edge.name}_{'on' if closing else 'off'}_{label(gate.net)}"
            node = nodes.get(gate.net, f"{INSTANCE}.{gate.net}")
            lines.append(f"meas tran {name:<{width}}  when v({node})=$&{gate.rail.lower()}_{level} "
                         f"{direction}=1 from={begin:.6g} to={end:.6g}")

        # Each pair is taken on vectors and printed, since a time substituted
        # with $& keeps only six digits
        for pair in listed:
            if pair.edge != edge.name:
                continue
            lines += [f"let {pair.name} = ({edge.name}_on_{label(pair.closing)} - "
                      f"{edge.name}_off_{label(pair.opening)}) * 1e9",
                      f"print {pair.name}"]
    lines.append(".endc")
    return "\n".join(lines), listed


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def deck(body, header, netlist, logic, block, options=""):
    """Run deck of the body, with the header, cells, logic supply and any
    further options after its title and the control block before its .end."""
    lines = Path(body).read_text().rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise PhasesError(f"{body} does not end in .end")
    if any(line.strip().lower().startswith(".control") for line in lines):
        raise PhasesError(f"{body} has a control block of its own")
    head = [f".include {header}",
            f".include {netlist}",
            f".param vlogic = {logic:g}"]
    if options:
        head.append(f".option {options}")
    tail = ["* Warm-up and gap, written by meksc.phases for the kit's switch gates", block]
    return "\n".join([lines[0], *head, *lines[1:-1], *tail, lines[-1]]) + "\n"


@dataclass(frozen=True)
class Gap:
    ns:     float
    pair:   Pair
    values: dict        # ns by pair name


def measure(body, header, netlist, folder, gates, logic, timeout=TIMEOUT, options=""):
    """Least gap over every pair of the run, in ns, and the pair that sets it."""
    for path in (body, header, netlist):
        if not Path(path).is_file():
            raise PhasesError(f"{path}: no such file")
    block, listed = control(gates, probes(gates, netlist))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / DECK
    path.write_text(deck(body, header, netlist, logic, block, options))

    try:
        output = run(path, timeout, log=folder / LOG)
        values = figures(output, [pair.name for pair in listed])
    except (RunError, FigureError) as error:
        raise PhasesError(str(error)) from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise PhasesError(f"pair {name} reads {value}")

    least = min(listed, key=lambda pair: values[pair.name])
    return Gap(values[least.name], least, values)


def measure_retried(body, header, netlist, folder, kit, timeout=TIMEOUT):
    """measure() with the kit's switch gates and logic supply, run again with
    each of the kit's retry options after a step too small, each in a folder
    of its own. Returns the gap and the notes of the runs that stopped."""
    def attempt(options, index):
        return measure(body, header, netlist, Path(folder) / f"retry{index}" if index else folder,
                       switch_gates(kit), kit.logic_supply, timeout, options)

    return retried(attempt, getattr(kit, "bench_retries", ()), (PhasesError,))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.phases",
                                     description="Non-overlap gap at the switch gates, at one corner or sample.")
    parser.add_argument("body", help="the phases deck, benches/phases.sp")
    parser.add_argument("--kit", default="sky130", help="kit of the converter, sky130 by default")
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
        gap, notes = measure_retried(body=Path(args.body).resolve(strict=True),
                                     header=Path(environment("SIGNOFF_HEADER")),
                                     netlist=Path(environment("SIGNOFF_NETLIST")),
                                     folder=Path(environment("SIGNOFF_DIR")),
                                     kit=kit)
    except (PhasesError, CalibrationError, OSError, ValueError, KeyError) as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1

    edge = "rising" if gap.pair.edge == "rise" else "falling"
    print(f"gap_ns = {gap.ns:.6g}")
    print(f"note: least gap on the {edge} CLK edge, from {gap.pair.opening} off to {gap.pair.closing} on")
    for line in notes:
        print(f"note: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# meksc.studies.leakage
# Static supply current of the converter, per block and device.
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..build import write_supplies
from ..checks.netlist import NetlistError, flatten, read_netlist
from ..kits import KITS, as_kit
from ..spice import FigureError, RunError, figures, run
from .corners import CornerError, corner, header, write_init

KIT       = "sky130"
CELL      = "meksc_tree_pump"
VOUT      = 1.5         # V, output held at the trimmed level
VHI       = 2.25        # V, SG13G2 drive rail at its loaded running level
LIMIT     = 0.5e-6      # A, each supply with the clock stopped at ff_hot (plan 3.4)
TIMEOUT   = 300         # s, one operating point
CODES     = (0, 15)
CLOCKS    = (0, 1)
PERIOD    = 200e-9      # s, pump clock
SETTLE    = 5           # cycles before the average
AVERAGED  = 5           # cycles averaged
AGREEMENT = 0.01        # share of the supply current the probes may miss
FLOOR     = 1e-12       # A, below which a missed share is not judged

# Parts of a block, from the leaf instance name that holds the device. A
# longer prefix stands before the shorter one that it begins with.
PARTS = (
    ("buffer",  "clock buffer"),
    ("nand",    "NAND latch"),
    ("delay",   "delay chain"),
    ("phase",   "phase drivers"),
    ("shift",   "level shifter"),
    ("driver",  "plate drivers"),
    ("drive_",  "gate drivers"),
    ("load",    "plate loads"),
    ("well",    "bulk switches"),
    ("clock",   "clock inverters"),
    ("refill",  "refill switches"),
    ("start",   "start switches"),
    ("deliver", "delivery switches"),
    ("hold",    "hold capacitors"),
    ("s",       "power switches"),
    ("c",       "trim switches"),
)
RAIL   = "drive rail"
BLOCKS = {"xphases": "phase generator", "xshift": "level shifters", "xa": "branch a", "xb": "branch b",
          "xrail": RAIL}

# Figure of each supply, static and running
FIGURES = {"VDD": ("idd_static_ua", "idd_running_ua"), "VHI": ("ihi_static_ua", "ihi_running_ua")}


class LeakageError(RuntimeError):
    pass


@dataclass(frozen=True)
class Probe:
    name:   str         # figure printed by the deck
    device: str         # flat path of the device
    kind:   str         # nmos or pmos
    block:  str
    part:   str
    gate:   str         # net of the gate
    supply: str = "VDD"


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def block_of(path):
    """(block, part) of a flat device path such as xphases.xdelay1_stage0.xmn."""
    steps = path.split(".")
    top = re.sub(r"\d+$", "", steps[0].lower())
    if top not in BLOCKS:
        raise LeakageError(f"{path}: no block for {steps[0]}")
    if top == "xshift":
        return BLOCKS[top], "level shifter"
    inner = steps[1].lower().lstrip("x") if len(steps) > 2 else steps[-1].lower().lstrip("x")
    for prefix, part in PARTS:
        if inner.startswith(prefix):
            return BLOCKS[top], part
    raise LeakageError(f"{path}: no part for {steps[1] if len(steps) > 2 else steps[-1]}")


def adapter(kit):
    return as_kit(kit, LeakageError)


def supplies(kit=KIT):
    """Supplies whose current the study reports, VHI where the kit has a drive rail of its own."""
    kit = adapter(kit)
    return ("VDD",) if kit.drive_rail == "VDD" else ("VDD", kit.drive_rail)


def levels(kit=KIT):
    """V of each supply while the clock is held."""
    return {"VDD": adapter(kit).logic_supply, "VHI": VHI}


def kind_of(device, kit=KIT):
    """nmos or pmos, from the kit's models of either class."""
    kit = adapter(kit)
    model = device.model.lower()
    for kind in ("nmos", "pmos"):
        if model in {kit.model(kind, voltage).lower() for voltage in ("low", "high")}:
            return kind
    raise LeakageError(f"{device.path}: model {device.model} is not a MOS device")


def probes(devices, kit=KIT, rails=None):
    """A probe on the supply terminals of every MOS device that sits on a
    supply, one probe for each supply that a device touches."""
    kit = adapter(kit)
    mim = kit.model("mim").lower()
    found = []
    for supply in rails or supplies(kit):
        count = len(found)
        for device in devices:
            if device.model.lower() == mim or supply not in device.nets:
                continue
            block, part = block_of(device.path)
            found.append(Probe(f"probe{len(found)}", device.path, kind_of(device, kit), block, part,
                               device.nets[1], supply))
        if len(found) == count:
            raise LeakageError(f"no MOS device on {supply}")
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _node(net, probed):
    if net in probed:
        return f"{probed[net].name}_{net.lower()}"
    if net == "VSS":
        return "0"
    return net.replace(".", "_").lower()


def apart(probe, running):
    """Whether a probe sits on the drive rail's own output, which the held
    clock leaves apart from the loads."""
    return not running and probe.supply == "VHI" and probe.block == RAIL


def supply_node(probe, running):
    return "vhi_rail" if apart(probe, running) else probe.supply.lower()


def deck(devices, found, model_header, clock, code, kit=KIT, bits=4):
    """Deck of the flat converter with TRIM at `code` and each supply pin fed
    through its own probe. With the clock held at 0 or 1 it solves an
    operating point. An ideal source then holds the loads of VHI at its
    running level, and the stopped drive rail's output floats on its own node,
    so that VDD carries the rail's own leakage and none of that source's
    current. With `clock` None the clock runs and the drive rail with it,
    and each probe is averaged over five cycles after five cycles of start."""
    kit = adapter(kit)
    logic = kit.logic_supply
    rails = sorted({probe.supply for probe in found}, key=("VDD", "VHI").index)
    by_device = {}
    for probe in found:
        by_device.setdefault(probe.device, {})[probe.supply] = probe
    running = clock is None
    title = "supply current, clock running" if running else "static supply current"
    lines = [f"* meksc.studies.leakage, {title}", model_header.rstrip(), ""]

    half = PERIOD / 2 - 1e-9
    source = f"pulse(0 {logic:g} 0 1n 1n {half:.4g} {PERIOD:.4g})" if running else f"{logic * clock:g}"
    lines += [f"vvin   vin   0  {{vdd}}",
              f"vvdd   vdd   0  {logic:g}",
              f"vvout  vout  0  {VOUT}",
              f"vclk   clk   0  {source}"]
    if "VHI" in rails:
        lines.append(f".ic v(vhi)={VHI}" if running else f"vvhi   vhi   0  {VHI}")
    for bit in range(bits):
        lines.append(f"vtrim{bit} trim_{bit} 0 {logic * ((code >> bit) & 1):g}")
    lines.append("")

    for probe in found:
        lines.append(f"v{probe.name} {supply_node(probe, running)} {probe.name}_{probe.supply.lower()} 0")
    for device in devices:
        probed = by_device.get(device.path, {})
        nets = " ".join(_node(net, probed) for net in device.nets)
        params = " ".join(f"{key}='{value}'" for key, value in device.params.items())
        lines.append(f"x{device.path.replace('.', '_')} {nets} {device.model} {params}")

    if running:
        start, stop = SETTLE * PERIOD, (SETTLE + AVERAGED) * PERIOD
        lines += ["", ".control", "set num_threads = 1", f"tran 0.2n {stop:.4g}",
                  f"meas tran vdd_drawn avg i(vvdd) from={start:.4g} to={stop:.4g}",
                  "let vdd_current = -vdd_drawn", 'echo "vdd_current = $&vdd_current"']
        if "VHI" in rails:
            lines += [f"meas tran vhi_mean avg v(vhi) from={start:.4g} to={stop:.4g}",
                      'echo "vhi_level = $&vhi_mean"']
        for probe in found:
            lines += [f"meas tran {probe.name}_mean avg i(v{probe.name}) from={start:.4g} to={stop:.4g}",
                      f'echo "{probe.name} = $&{probe.name}_mean"']
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    lines += ["", ".control", "set num_threads = 1", "op"]
    for rail in rails:
        lines += [f"let {rail.lower()}_current = -i(v{rail.lower()})",
                  f'echo "{rail.lower()}_current = $&{rail.lower()}_current"']
    for probe in found:
        lines += [f"let {probe.name} = i(v{probe.name})", f'echo "{probe.name} = $&{probe.name}"']
        gate = _node(probe.gate, {})
        value = "0" if gate == "0" else f"v({gate})"
        lines += [f"let {probe.name}_gate = {value}", f'echo "{probe.name}_gate = $&{probe.name}_gate"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Where the current of a probe leaks. Through a PMOS that is on, it leaks
# in whatever the PMOS feeds, mostly an NMOS that is off.
COLUMNS = ("PMOS off", "PMOS on", "NMOS")


@dataclass(frozen=True)
class State:
    clock:   int
    code:    int
    totals:  dict       # supply: A, all of VDD and the loads of VHI
    devices: dict       # probe name: A
    gates:   dict       # probe name: V
    levels:  dict = field(default_factory=dict)     # supply: V


def _agree(summed, expected, what, clock, code):
    if abs(summed - expected) > max(AGREEMENT * abs(expected), FLOOR):
        raise LeakageError(f"clock {clock}, code {code}: {what}")


def state(output, found, clock, code, kit=KIT):
    """Currents of one run. The probes of each supply must add up to its
    source. On VHI the figure is what the loads draw, the drive rail's own
    devices left out. With the clock running VHI has no source, and the
    loads must draw what the rail delivers."""
    rails = sorted({probe.supply for probe in found}, key=("VDD", "VHI").index)
    running = clock is None
    sourced = ["VDD"] if running else rails
    names = [probe.name for probe in found]
    gated = [f"{name}_gate" for name in names] if not running else []
    level = ["vhi_level"] if running and "VHI" in rails else []
    try:
        values = figures(output, [f"{rail.lower()}_current" for rail in sourced] + level + names + gated)
    except FigureError as error:
        raise LeakageError(f"clock {clock}, code {code}: {error}") from None

    devices = {name: values[name] for name in names}
    gates = {name: values[f"{name}_gate"] for name in names} if gated else {}
    held = levels(kit)
    found_levels = {rail: values["vhi_level"] if running and rail == "VHI" else held[rail] for rail in rails}

    totals = {}
    for rail in rails:
        own = [probe for probe in found if probe.supply == rail]
        fed = sum(devices[probe.name] for probe in own if not apart(probe, running))
        loads = sum(devices[probe.name] for probe in own if probe.block != RAIL)
        if rail in sourced:
            source = values[f"{rail.lower()}_current"]
            _agree(fed, source, f"probes on {rail} add up to {fed:.4g} A, the supply gives {source:.4g} A",
                   clock, code)
            totals[rail] = source if rail == "VDD" else loads
        else:
            delivered = loads - fed
            _agree(loads, delivered, f"loads on {rail} draw {loads:.4g} A, the drive rail delivers "
                   f"{delivered:.4g} A", clock, code)
            totals[rail] = loads
    return State(clock, code, totals, devices, gates, found_levels)


def column(probe, chosen):
    if probe.kind == "nmos":
        return "NMOS"
    if chosen.clock is None:
        return "PMOS"
    level = chosen.levels.get(probe.supply, levels()[probe.supply])
    return "PMOS off" if chosen.gates[probe.name] > level / 2 else "PMOS on"


def worst(states, supply="VDD"):
    """The state that draws most from the supply, the first on a tie."""
    if not states:
        raise LeakageError("no operating point")
    return max(states, key=lambda entry: entry.totals[supply])


def columns(chosen):
    return ("PMOS", "NMOS") if chosen.clock is None else COLUMNS


def table(found, chosen, supply="VDD"):
    """{(block, part): {column: A}} of one supply in one state."""
    rows = {}
    for probe in found:
        if probe.supply != supply:
            continue
        row = rows.setdefault((probe.block, probe.part), dict.fromkeys(columns(chosen), 0.0))
        row[column(probe, chosen)] += chosen.devices[probe.name]
    return rows


def figure(supply, chosen):
    return FIGURES[supply][chosen.clock is None]


def misses(states, limit=LIMIT):
    """Figures of the held clock that draw more than the limit, worst state of each supply."""
    held = [entry for entry in states if entry.clock is not None]
    if not held:
        return []
    found = []
    for supply in held[0].totals:
        chosen = worst(held, supply)
        if chosen.totals[supply] > limit:
            found.append(f"{FIGURES[supply][0]} = {chosen.totals[supply] * 1e6:.4f} uA at {label(chosen)} "
                         f"is over the {limit * 1e6:g} uA line")
    return found


def label(entry):
    clock = "clock running" if entry.clock is None else f"clock {entry.clock}"
    return f"{clock}, code {entry.code}"


def report(found, states, largest=3, limit=LIMIT):
    rails = list(states[0].totals) if states else ["VDD"]
    heads = {"VDD": "IDD (uA)", "VHI": "IHI (uA)"}
    lines = [f"{'state':<26}" + "".join(f"{heads[rail]:>10}" for rail in rails)]
    for entry in states:
        lines.append(f"{label(entry):<26}" + "".join(f"{entry.totals[rail] * 1e6:>10.4f}" for rail in rails))

    for rail in rails:
        chosen = worst(states, rail)
        names = columns(chosen)
        rows = table(found, chosen, rail)
        lines += ["", f"{rail}, worst state {label(chosen)}", "",
                  f"{'block':<18}{'part':<19}" + "".join(f"{name + ' (uA)':>15}" for name in names)
                  + f"{'total (uA)':>12}"]
        for (block, part), row in sorted(rows.items(), key=lambda item: (item[0][0] == RAIL, item[0])):
            lines.append(f"{block:<18}{part:<19}" + "".join(f"{row[name] * 1e6:>15.4f}" for name in names)
                         + f"{sum(row.values()) * 1e6:>12.4f}")
        total = "total" if rail == "VDD" else "loads, drive rail left out"
        lines.append(f"{total:<37}{'':>{15 * len(names)}}{chosen.totals[rail] * 1e6:>12.4f}")

        own = sorted((probe for probe in found if probe.supply == rail),
                     key=lambda probe: -abs(chosen.devices[probe.name]))
        lines += ["", f"largest devices on {rail}"]
        lines += [f"  {probe.device:<40}{chosen.devices[probe.name] * 1e6:>12.4f} uA" for probe in own[:largest]]
        lines.append(f"{figure(rail, chosen)} = {chosen.totals[rail] * 1e6:.6g}")

    if states and states[0].clock is not None:
        lines.append("")
        for rail in rails:
            chosen = worst(states, rail)
            verdict = "over" if chosen.totals[rail] > limit else "within"
            lines.append(f"{figure(rail, chosen)} {chosen.totals[rail] * 1e6:.4f} uA, {verdict} "
                         f"the {limit * 1e6:g} uA line")
    return lines


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def study(netlist, config, corner_name, folder, codes=CODES, clocks=CLOCKS, kit=KIT):
    kit = adapter(kit)
    devices = flatten(read_netlist(netlist), CELL)
    found = probes(devices, kit=kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder, kit)

    # The kit's bench parameters and options, as the sign-off configurations include them
    model_header = header(corner(config, corner_name), kit=kit)
    model_header += f".include {write_supplies(kit, folder).resolve()}\n"

    states = []
    for clock in clocks:
        for code in codes:
            stem = "running" if clock is None else f"clock{clock}"
            path = folder / f"{stem}_code{code}.sp"
            path.write_text(deck(devices, found, model_header, clock, code, kit=kit))
            try:
                output = run(path, TIMEOUT, log=path.with_suffix(".log"))
            except RunError as error:
                raise LeakageError(str(error)) from None
            states.append(state(output, found, clock, code, kit=kit))
    return found, states


def conditions(kit, corner_name, running):
    kit = adapter(kit)
    lines = [f"kit {kit.name}, corner {corner_name}, VDD {kit.logic_supply:g} V, VOUT held at {VOUT} V"]
    if "VHI" in supplies(kit) and running:
        lines.append("VHI from the converter's own drive rail, running")
    elif "VHI" in supplies(kit):
        lines += [f"VHI loads held at {VHI} V by an ideal source in place of the drive rail, so the VHI "
                  "figures are what the loads draw at the rail's running level",
                  "drive rail stopped, its output on a node of its own, so VDD carries the rail's leakage "
                  "and the logic's"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.studies.leakage",
                                     description="Static supply current of the converter, clock stopped.")
    parser.add_argument("netlist", help="schematic netlist of meksc_tree_pump")
    parser.add_argument("--kit", default=KIT, help=f"kit of the netlist, {' or '.join(KITS)} (default {KIT})")
    parser.add_argument("--config", help="configuration that names the corner "
                                         "(default signoff/tree_pump_KIT_ci.toml)")
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--out", default="build/study/leakage")
    parser.add_argument("--running", action="store_true",
                        help="average the supply current with the clock running, at --code")
    parser.add_argument("--code", type=int, default=4)
    args = parser.parse_args(argv)

    try:
        chosen = dict(codes=(args.code,), clocks=(None,)) if args.running else {}
        config = args.config or f"signoff/tree_pump_{args.kit}_ci.toml"
        found, states = study(args.netlist, config, args.corner, Path(args.out) / args.corner,
                              kit=args.kit, **chosen)
    except (LeakageError, NetlistError, CornerError, OSError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    print("\n".join(conditions(args.kit, args.corner, args.running)))
    if states[-1].levels.get("VHI") is not None and args.running:
        print(f"VHI averaged {states[-1].levels['VHI']:.4f} V over the read cycles")
    print("\n".join(report(found, states)))
    missed = misses(states)
    for line in missed:
        print(f"leakage: {line}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# meksc.studies.leakage
# Static VDD current of the converter, per block and device.
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..checks.netlist import NetlistError, flatten, read_netlist
from ..kits import KITS, UnknownKit, get_kit
from ..spice import FigureError, RunError, figures, run
from .corners import CornerError, corner, header, write_init

KIT       = "sky130"
CELL      = "meksc_tree_pump"
VLOGIC    = 1.8         # V, logic supply of the benches
VOUT      = 1.5         # V, output held at the trimmed level
TIMEOUT   = 300         # s, one operating point
CODES     = (0, 15)
CLOCKS    = (0, 1)
PERIOD    = 200e-9      # s, pump clock
SETTLE    = 5           # cycles before the average
AVERAGED  = 5           # cycles averaged
AGREEMENT = 0.01        # share of the supply current the probes may miss
FLOOR     = 1e-12       # A, below which a missed share is not judged

# Parts of a block, from the leaf instance name that holds the device
PARTS = (
    ("buffer",  "clock buffer"),
    ("nand",    "NAND latch"),
    ("delay",   "delay chain"),
    ("phase",   "phase drivers"),
    ("shift",   "level shifter"),
    ("driver",  "plate drivers"),
    ("load",    "plate loads"),
    ("well",    "bulk switches"),
    ("s",       "power switches"),
    ("c",       "trim switches"),
)
BLOCKS = {"xphases": "phase generator", "xshift": "level shifters", "xa": "branch a", "xb": "branch b"}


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
    """The adapter of a kit given by name or adapter."""
    if not isinstance(kit, str):
        return kit
    try:
        return get_kit(kit)
    except UnknownKit as error:
        raise LeakageError(str(error)) from None


def kind_of(device, kit=KIT):
    """nmos or pmos, from the kit's models of either class."""
    kit = adapter(kit)
    model = device.model.lower()
    for kind in ("nmos", "pmos"):
        if model in {kit.model(kind, voltage).lower() for voltage in ("low", "high")}:
            return kind
    raise LeakageError(f"{device.path}: model {device.model} is not a MOS device")


def probes(devices, supply="VDD", kit=KIT):
    """A probe on every terminal of every MOS device that sits on `supply`."""
    kit = adapter(kit)
    mim = kit.model("mim").lower()
    found = []
    for device in devices:
        if device.model.lower() == mim:
            continue
        if supply not in device.nets:
            continue
        block, part = block_of(device.path)
        found.append(Probe(f"probe{len(found)}", device.path, kind_of(device, kit), block, part,
                           device.nets[1]))
    if not found:
        raise LeakageError(f"no MOS device on {supply}")
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _node(net, supply, probe):
    if net == supply and probe is not None:
        return f"{probe.name}_{supply.lower()}"
    if net == "VSS":
        return "0"
    return net.replace(".", "_").lower()


def deck(devices, found, model_header, clock, code, bits=4, supply="VDD"):
    """Deck of the flat converter with TRIM at `code` and each supply pin fed
    through its own probe. With the clock held at 0 or 1 it solves an
    operating point. With `clock` None the clock runs, and each probe is
    averaged over five cycles after five cycles of start."""
    by_device = {probe.device: probe for probe in found}
    running = clock is None
    title = "supply current, clock running" if running else "static supply current"
    lines = [f"* meksc.studies.leakage, {title}", model_header.rstrip(), ""]

    half = PERIOD / 2 - 1e-9
    source = f"pulse(0 {VLOGIC} 0 1n 1n {half:.4g} {PERIOD:.4g})" if running else f"{VLOGIC * clock}"
    lines += [f"vvin   vin   0  {{vdd}}",
              f"vvdd   vdd   0  {VLOGIC}",
              f"vvout  vout  0  {VOUT}",
              f"vclk   clk   0  {source}"]
    for bit in range(bits):
        lines.append(f"vtrim{bit} trim_{bit} 0 {VLOGIC * ((code >> bit) & 1)}")
    lines.append("")

    for probe in found:
        lines.append(f"v{probe.name} vdd {probe.name}_{supply.lower()} 0")
    for device in devices:
        probe = by_device.get(device.path)
        nets = " ".join(_node(net, supply, probe) for net in device.nets)
        params = " ".join(f"{key}='{value}'" for key, value in device.params.items())
        lines.append(f"x{device.path.replace('.', '_')} {nets} {device.model} {params}")

    if running:
        start, stop = SETTLE * PERIOD, (SETTLE + AVERAGED) * PERIOD
        lines += ["", ".control", "set num_threads = 1", f"tran 0.2n {stop:.4g}",
                  f"meas tran drawn avg i(vvdd) from={start:.4g} to={stop:.4g}",
                  "let supply_current = -drawn", 'echo "supply_current = $&supply_current"']
        for probe in found:
            lines += [f"meas tran {probe.name}_mean avg i(v{probe.name}) from={start:.4g} to={stop:.4g}",
                      f'echo "{probe.name} = $&{probe.name}_mean"']
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    lines += ["", ".control", "set num_threads = 1", "op",
              "let supply_current = -i(vvdd)", 'echo "supply_current = $&supply_current"']
    for probe in found:
        lines += [f"let {probe.name} = i(v{probe.name})", f'echo "{probe.name} = $&{probe.name}"']
        gate = _node(probe.gate, supply, None)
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
    total:   float      # A, from the supply source
    devices: dict       # probe name: A
    gates:   dict       # probe name: V


def state(output, found, clock, code):
    """Currents of one run. The probes must add up to the supply."""
    names = [probe.name for probe in found]
    gated = [f"{name}_gate" for name in names] if clock is not None else []
    try:
        values = figures(output, ["supply_current"] + names + gated)
    except FigureError as error:
        raise LeakageError(f"clock {clock}, code {code}: {error}") from None
    total = values.pop("supply_current")
    devices = {name: values[name] for name in names}
    gates = {name: values[f"{name}_gate"] for name in names} if gated else {}
    summed = sum(devices.values())
    if abs(summed - total) > max(AGREEMENT * abs(total), FLOOR):
        raise LeakageError(f"clock {clock}, code {code}: probes add up to {summed:.4g} A, "
                           f"the supply gives {total:.4g} A")
    return State(clock, code, total, devices, gates)


def column(probe, chosen):
    if probe.kind == "nmos":
        return "NMOS"
    if chosen.clock is None:
        return "PMOS"
    return "PMOS off" if chosen.gates[probe.name] > VLOGIC / 2 else "PMOS on"


def worst(states):
    """The state that draws most from the supply, the first on a tie."""
    if not states:
        raise LeakageError("no operating point")
    return max(states, key=lambda entry: entry.total)


def columns(chosen):
    return ("PMOS", "NMOS") if chosen.clock is None else COLUMNS


def table(found, chosen):
    """{(block, part): {column: A}} of one state."""
    rows = {}
    for probe in found:
        row = rows.setdefault((probe.block, probe.part), dict.fromkeys(columns(chosen), 0.0))
        row[column(probe, chosen)] += chosen.devices[probe.name]
    return rows


def label(entry):
    clock = "clock running" if entry.clock is None else f"clock {entry.clock}"
    return f"{clock}, code {entry.code}"


def report(found, states):
    chosen = worst(states)
    names = columns(chosen)
    lines = [f"{'state':<26}{'IDD (uA)':>10}"]
    for entry in states:
        lines.append(f"{label(entry):<26}{entry.total * 1e6:>10.4f}")
    lines += ["", f"worst state {label(chosen)}", "",
              f"{'block':<18}{'part':<16}" + "".join(f"{name + ' (uA)':>15}" for name in names)
              + f"{'total (uA)':>12}"]
    for (block, part), row in sorted(table(found, chosen).items()):
        lines.append(f"{block:<18}{part:<16}" + "".join(f"{row[name] * 1e6:>15.4f}" for name in names)
                     + f"{sum(row.values()) * 1e6:>12.4f}")
    lines.append(f"{'total':<34}{'':>{15 * len(names)}}{chosen.total * 1e6:>12.4f}")
    figure = "idd_running_ua" if chosen.clock is None else "idd_static_ua"
    lines.append(f"{figure} = {chosen.total * 1e6:.6g}")
    return lines


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def study(netlist, config, corner_name, folder, codes=CODES, clocks=CLOCKS, kit=KIT):
    devices = flatten(read_netlist(netlist), CELL)
    found = probes(devices, kit=kit)
    model_header = header(corner(config, corner_name))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)

    states = []
    for clock in clocks:
        for code in codes:
            stem = "running" if clock is None else f"clock{clock}"
            path = folder / f"{stem}_code{code}.sp"
            path.write_text(deck(devices, found, model_header, clock, code))
            try:
                output = run(path, TIMEOUT, log=path.with_suffix(".log"))
            except RunError as error:
                raise LeakageError(str(error)) from None
            states.append(state(output, found, clock, code))
    return found, states


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.studies.leakage",
                                     description="Static VDD current of the converter, clock stopped.")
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
    except (LeakageError, NetlistError, CornerError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    print(f"corner {args.corner}, VDD {VLOGIC} V, VOUT held at {VOUT} V")
    print("\n".join(report(found, states)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# meksc.primitives.drive_rail
# Cross-coupled doubler for the drive rail VHI.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module, ported_module
from .logic import gate_module
from .params import DriveRailParams, gate


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

DriveRailBuild = build_params(DriveRailParams)


@h.generator
def DriveRail(build: DriveRailBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = ported_module(params)
    supply = dict(VDD=module.VDD, VSS=module.VSS)

    def node(name):
        return module.add(h.Signal(), name=name)

    clock_bar, clock = node("clock_bar"), node("clock")
    left, right = node("LEFT"), node("RIGHT")

    # Clock for the two pump capacitors, in the VDD domain
    inverter = gate_module(gate(1, params.clock_wn, params.clock_wp, params.length), kit)
    module.add(inverter(A=module.CLK, Y=clock_bar, **supply), name="clock0")
    module.add(inverter(A=clock_bar, Y=clock, **supply), name="clock1")

    # Pump capacitors of MiM, bottom plates on the clock. A MOS capacitor
    # here stays in depletion from a threshold under VDD at start and never
    # lifts the pumped nodes.
    pump = kit.mim(w=params.pump_side, l=params.pump_side)
    module.add(pump(p=left, n=clock), name="pump_left")
    module.add(pump(p=right, n=clock_bar), name="pump_right")

    # The kit's MiM model has no bottom-plate capacitance, so each pump
    # clock and its pumped node float together on a few fF. A 10 fF MiM to
    # VSS on each clock stands in for the plate's own until extraction, and
    # costs 0.08 uW a side. Five bench runs that stopped on a step too small
    # at a clock edge without it ran through with it.
    load = kit.mim(w=params.clock_load, l=params.clock_load)
    module.add(load(p=clock, n=module.VSS), name="load_left")
    module.add(load(p=clock_bar, n=module.VSS), name="load_right")

    # Cross-coupled NMOS refill each pumped node from VDD while it is low.
    # Their gates reach 2 VDD: HV.
    refill = kit.nmos(w=params.switch_n, l=params.high_n, voltage="high")
    module.add(refill(d=module.VDD, g=right, s=left, b=module.VSS), name="refill_left")
    module.add(refill(d=module.VDD, g=left, s=right, b=module.VSS), name="refill_right")

    # Diodes from VDD hold each pumped node at least a threshold under VDD.
    # Without them both nodes start at 0 V, the clock kicks them under VSS
    # with the refill devices off, and the rail pumps negative.
    start = kit.nmos(w=params.start_width, l=params.high_n, voltage="high")
    module.add(start(d=module.VDD, g=module.VDD, s=left, b=module.VSS), name="start_left")
    module.add(start(d=module.VDD, g=module.VDD, s=right, b=module.VSS), name="start_right")

    # Cross-coupled PMOS pass the high node to VHI, wells on VHI: HV
    deliver = kit.pmos(w=params.switch_p, l=params.high_p, voltage="high")
    module.add(deliver(d=module.VHI, g=right, s=left, b=module.VHI), name="deliver_left")
    module.add(deliver(d=module.VHI, g=left, s=right, b=module.VHI), name="deliver_right")

    # Rail capacitor, which carries the gate charge of each switch edge: HV,
    # since its gate sits at 2 VDD
    hold = kit.nmos(w=params.hold_width, l=params.hold_length, voltage="high")
    for index in range(params.hold_count):
        module.add(hold(d=module.VSS, g=module.VHI, s=module.VSS, b=module.VSS), name=f"hold{index}")

    return module


def drive_rail(params: DriveRailParams, kit) -> h.Module:
    return named_module(DriveRail, DriveRailBuild, params, kit)

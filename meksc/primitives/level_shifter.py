# ------------------------------------------------------------------------------
# meksc.primitives.level_shifter
# Static level shifter from VDD to the drive rail.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module, ported_module
from .logic import gate_module
from .params import LevelShifterParams, gate


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

LevelShifterBuild = build_params(LevelShifterParams)


@h.generator
def LevelShifter(build: LevelShifterBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = ported_module(params)

    def node(name):
        return module.add(h.Signal(), name=name)

    low_bar, high_node, high_bar = node("INB"), node("HIGH"), node("HIGHB")

    # Input inverter in the VDD domain
    inverter = gate_module(gate(1, params.buffer_wn, params.buffer_wp, params.length,
                                length_p=params.length_p), kit)
    module.add(inverter(A=module.IN, Y=low_bar, VDD=module.VDD, VSS=module.VSS), name="input")

    # Cross-coupled pair on VHI
    high      = params.voltage
    pull_down = kit.nmos(w=params.pull_down, l=params.high_n, voltage=high)
    load      = kit.pmos(w=params.load, l=params.load_length, voltage=high)
    module.add(pull_down(d=high_bar, g=module.IN, s=module.VSS, b=module.VSS), name="mn_set")
    module.add(pull_down(d=high_node, g=low_bar, s=module.VSS, b=module.VSS), name="mn_reset")
    module.add(load(d=high_bar, g=high_node, s=module.VHI, b=module.VHI), name="mp_set")
    module.add(load(d=high_node, g=high_bar, s=module.VHI, b=module.VHI), name="mp_reset")

    # Output inverters on VHI
    output = gate_module(gate(1, params.buffer_wn, params.buffer_wp, params.high_n,
                              length_p=params.high_p, voltage=high), kit)
    module.add(output(A=high_bar, Y=module.OUT, VDD=module.VHI, VSS=module.VSS), name="out")
    module.add(output(A=high_node, Y=module.OUTB, VDD=module.VHI, VSS=module.VSS), name="outb")

    return module


def level_shifter(params: LevelShifterParams, kit) -> h.Module:
    return named_module(LevelShifter, LevelShifterBuild, params, kit)

# ------------------------------------------------------------------------------
# meksc.primitives.logic
# Static CMOS inverter and NAND generators.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module, ported_module
from .params import GateParams


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

GateBuild = build_params(GateParams)


@h.generator
def Gate(build: GateBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = ported_module(params)
    inputs = [getattr(module, name) for name in params.ports[:params.inputs]]

    nmos = kit.nmos(w=params.wn, l=params.length, voltage=params.voltage)
    pmos = kit.pmos(w=params.wp, l=params.length_p, voltage=params.voltage)

    # Pull-ups in parallel
    for index, node in enumerate(inputs):
        module.add(pmos(d=module.Y, g=node, s=module.VDD, b=module.VDD), name=f"mp{index}")

    # Pull-downs in series, A next to the output
    drain = module.Y
    for index, node in enumerate(inputs):
        last = index == len(inputs) - 1
        source = module.VSS if last else module.add(h.Signal(), name=f"stack{index}")
        module.add(nmos(d=drain, g=node, s=source, b=module.VSS), name=f"mn{index}")
        drain = source

    # A stack node floats while both its devices are off, and a gate edge
    # then lifts it past VDD. Its load cuts that step.
    if params.stack and params.inputs > 1:
        load = kit.nmos(w=params.stack, l=params.stack, voltage=params.voltage)
        for index in range(params.inputs - 1):
            stack = module.get(f"stack{index}")
            module.add(load(d=module.VSS, g=stack, s=module.VSS, b=module.VSS), name=f"mload{index}")

    return module


def gate_module(params: GateParams, kit) -> h.Module:
    return named_module(Gate, GateBuild, params, kit)

# ------------------------------------------------------------------------------
# meksc.primitives.delay_stage
# Current-limited inverter with MOS load capacitors.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module, ported_module
from .params import DelayStageParams


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

DelayStageBuild = build_params(DelayStageParams)


@h.generator
def DelayStage(build: DelayStageBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = ported_module(params)
    limited = module.add(h.Signal(), name="limited")

    nmos = kit.nmos(w=params.width, l=params.length)
    pmos = kit.pmos(w=params.width, l=params.length_p)

    # The slow edge runs through a long device whose gate sits on a rail.
    # A long device switched by the input instead couples its channel charge
    # into the output and drives the node 0.2 V past the rails.
    if params.slow == "fall":
        limiter = kit.nmos(w=params.width, l=params.limiter)
        module.add(pmos(d=module.Y, g=module.A, s=module.VDD, b=module.VDD), name="mp")
        module.add(nmos(d=module.Y, g=module.A, s=limited, b=module.VSS), name="mn")
        module.add(limiter(d=limited, g=module.VDD, s=module.VSS, b=module.VSS), name="mlimit")
    else:
        limiter = kit.pmos(w=params.width, l=params.limiter)
        module.add(limiter(d=limited, g=module.VSS, s=module.VDD, b=module.VDD), name="mlimit")
        module.add(pmos(d=module.Y, g=module.A, s=limited, b=module.VDD), name="mp")
        module.add(nmos(d=module.Y, g=module.A, s=module.VSS, b=module.VSS), name="mn")

    # Load capacitors, an NMOS for the high level and a PMOS for the low one
    load_n = kit.nmos(w=params.load, l=params.load)
    load_p = kit.pmos(w=params.load, l=params.load)
    module.add(load_n(d=module.VSS, g=module.Y, s=module.VSS, b=module.VSS), name="mload_n")
    module.add(load_p(d=module.VDD, g=module.Y, s=module.VDD, b=module.VDD), name="mload_p")

    return module


def delay_stage(params: DelayStageParams, kit) -> h.Module:
    return named_module(DelayStage, DelayStageBuild, params, kit)

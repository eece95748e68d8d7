# ------------------------------------------------------------------------------
# meksc.primitives.reservoir
# Output reservoir, MOS gate capacitance under unit MiMs.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module, ported_module
from .params import ReservoirParams
from .taps import add_taps, bulk_nets, drawn_taps


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

ReservoirBuild = build_params(ReservoirParams)


@h.generator
def Reservoir(build: ReservoirBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = ported_module(params)

    found = drawn_taps(params, kit)
    substrate, _ = bulk_nets(module, found, supply=None)
    add_taps(module, kit, found, {"ptap": substrate})
    mos = kit.nmos(w=params.mos_width, l=params.mos_length, voltage=params.voltage)
    for index in range(params.mos_units):
        module.add(mos(d=module.VSS, g=module.VOUT, s=module.VSS, b=substrate), name=f"mos{index}")

    # MiM top plate on VOUT, bottom plate on VSS
    unit = kit.mim(w=params.unit, l=params.unit)
    for index in range(params.mim_units):
        module.add(unit(p=module.VOUT, n=module.VSS), name=f"mim{index}")

    return module


def reservoir(params: ReservoirParams, kit) -> h.Module:
    return named_module(Reservoir, ReservoirBuild, params, kit)

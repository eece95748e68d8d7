# ------------------------------------------------------------------------------
# meksc.primitives.flying_cap
# Flying capacitor of unit MiMs with its trim bank.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module
from .params import FlyingCapParams
from .trim_bank import trim_bank


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

FlyingCapBuild = build_params(FlyingCapParams)


@h.generator
def FlyingCap(build: FlyingCapBuild) -> h.Module:
    params, kit = build.params, build.kit
    bits = params.trim_bits

    module = h.Module(name=params.name)
    module.TOP = h.Port()
    module.BOT = h.Port()
    module.EN  = h.Port(width=bits)
    module.ENB = h.Port(width=bits)
    module.VHI = h.Port()
    module.VSS = h.Port()

    # Main array
    unit = kit.mim(w=params.unit, l=params.unit)
    for index in range(params.main_units):
        module.add(unit(p=module.TOP, n=module.BOT), name=f"main{index}")

    # Trim bank
    bank = trim_bank(params.bank, kit)
    module.add(bank(TOP=module.TOP, BOT=module.BOT, EN=module.EN, ENB=module.ENB,
                    VHI=module.VHI, VSS=module.VSS), name="bank")

    return module


def flying_cap(params: FlyingCapParams, kit) -> h.Module:
    return named_module(FlyingCap, FlyingCapBuild, params, kit)

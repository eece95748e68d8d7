# ------------------------------------------------------------------------------
# meksc.primitives.flying_cap
# Flying capacitor of unit MiMs with its trim bank.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module
from .params import FlyingCapParams


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

FlyingCapBuild = build_params(FlyingCapParams)


@h.generator
def FlyingCap(build: FlyingCapBuild) -> h.Module:
    params, kit = build.params, build.kit

    module = h.Module(name=params.name)
    module.TOP  = h.Port()
    module.BOT  = h.Port()
    module.TRIM = h.Port(width=params.trim_bits)
    module.VDD  = h.Port()
    module.VSS  = h.Port()

    unit = kit.mim(w=params.unit, l=params.unit)

    # Main array
    for index in range(params.main_units):
        module.add(unit(p=module.TOP, n=module.BOT), name=f"main{index}")

    # Trim bank, bit k holds 2^k units. An enabled bit joins the bottom plate;
    # a cleared bit ties its switched plate to TOP, so it stores no charge.
    tie = kit.pmos(w=params.tie_width, l=params.length)
    for bit in range(params.trim_bits):
        plate = module.add(h.Signal(), name=f"plate{bit}")
        for index in range(2 ** bit):
            module.add(unit(p=module.TOP, n=plate), name=f"trim{bit}_{index}")

        width  = max(kit.min_width, params.enable_per_unit * 2 ** bit)
        enable = kit.nmos(w=round(width, 3), l=params.length)
        code   = module.TRIM[bit]
        module.add(enable(d=plate, g=code, s=module.BOT, b=module.VSS), name=f"enable{bit}")
        module.add(tie(d=plate, g=code, s=module.TOP, b=module.VDD), name=f"tie{bit}")

    return module


def flying_cap(params: FlyingCapParams, kit) -> h.Module:
    return named_module(FlyingCap, FlyingCapBuild, params, kit)

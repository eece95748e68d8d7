# ------------------------------------------------------------------------------
# meksc.primitives.trim_bank
# Binary trim bank of unit MiMs for one flying capacitor.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module
from .params import TrimBankParams


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

TrimBankBuild = build_params(TrimBankParams)


@h.generator
def TrimBank(build: TrimBankBuild) -> h.Module:
    params, kit = build.params, build.kit

    module = h.Module(name=params.name)
    module.TOP = h.Port()
    module.BOT = h.Port()
    module.EN  = h.Port(width=params.bits)
    module.ENB = h.Port(width=params.bits)
    module.VHI = h.Port()
    module.VSS = h.Port()

    unit     = kit.mim(w=params.unit, l=params.unit)
    voltage  = params.voltage
    length_p = params.length if params.length_p is None else params.length_p
    tie      = kit.pmos(w=params.tie_width, l=length_p, voltage=voltage)

    # Bit k holds lsb_units * 2^k units between TOP and its own plate. An enabled bit
    # joins the plate to BOT through a complementary switch. A cleared bit
    # ties the plate to TOP, so the units hold no charge. The PMOS wells sit
    # on VHI, since a cleared plate follows TOP up to X2.
    for bit in range(params.bits):
        plate = module.add(h.Signal(), name=f"plate{bit}")
        for index in range(params.weight(bit)):
            module.add(unit(p=module.TOP, n=plate), name=f"unit{bit}_{index}")

        width  = round(max(kit.min_width, params.enable_per_unit * params.weight(bit)), 3)
        enable, enable_bar = module.EN[bit], module.ENB[bit]
        module.add(kit.nmos(w=width, l=params.length, voltage=voltage)(d=plate, g=enable, s=module.BOT,
                                                                         b=module.VSS),
                   name=f"enable_n{bit}")
        module.add(kit.pmos(w=width, l=length_p, voltage=voltage)(d=plate, g=enable_bar, s=module.BOT,
                                                                  b=module.VHI),
                   name=f"enable_p{bit}")
        module.add(tie(d=plate, g=enable, s=module.TOP, b=module.VHI), name=f"tie{bit}")

    return module


def trim_bank(params: TrimBankParams, kit) -> h.Module:
    return named_module(TrimBank, TrimBankBuild, params, kit)

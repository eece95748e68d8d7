# ------------------------------------------------------------------------------
# meksc.primitives.switch
# Complementary switch schematic generator.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module, ported_module
from .params import SwitchParams
from .taps import add_taps, bulk_nets, drawn_taps


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

SwitchBuild = build_params(SwitchParams)


@h.generator
def Switch(build: SwitchBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = ported_module(params)
    found = drawn_taps(params, kit)
    substrate, well = bulk_nets(module, found)
    add_switch(module, params, kit, substrate, well)
    add_taps(module, kit, found, {"ptap": substrate, "ntap": well})
    return module


def add_switch(module, params, kit, substrate, well, prefix=""):
    for finger in range(params.fingers_n):
        device = kit.nmos(w=params.finger_n, l=params.length, voltage=params.voltage)
        module.add(device(d=module.A, g=module.EN, s=module.B, b=substrate), name=f"{prefix}mn{finger}")

    for finger in range(params.fingers_p):
        device = kit.pmos(w=params.finger_p, l=params.length, voltage=params.voltage)
        module.add(device(d=module.A, g=module.ENB, s=module.B, b=well), name=f"{prefix}mp{finger}")


def switch(params: SwitchParams, kit) -> h.Module:
    return named_module(Switch, SwitchBuild, params, kit)

# ------------------------------------------------------------------------------
# meksc.primitives.switch
# Complementary switch schematic generator.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module, ported_module
from .params import SwitchParams


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

SwitchBuild = build_params(SwitchParams)


@h.generator
def Switch(build: SwitchBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = ported_module(params)

    for finger in range(params.fingers_n):
        device = kit.nmos(w=params.finger_n, l=params.length, voltage=params.voltage)
        module.add(device(d=module.A, g=module.EN, s=module.B, b=module.VSS), name=f"mn{finger}")

    for finger in range(params.fingers_p):
        device = kit.pmos(w=params.finger_p, l=params.length, voltage=params.voltage)
        module.add(device(d=module.A, g=module.ENB, s=module.B, b=module.VDD), name=f"mp{finger}")

    return module


def switch(params: SwitchParams, kit) -> h.Module:
    return named_module(Switch, SwitchBuild, params, kit)

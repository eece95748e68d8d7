# ------------------------------------------------------------------------------
# meksc.primitives.switch
# Complementary switch schematic generator.
# ------------------------------------------------------------------------------

from typing import Any

import hdl21 as h

from .params import SwitchParams


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

# Hdl21 generators take a single paramclass, so the cell parameters and the
# kit travel together in this one.
@h.paramclass
class SwitchBuild:
    params = h.Param(dtype=SwitchParams, desc="Cell parameters")
    kit    = h.Param(dtype=Any,          desc="Kit adapter")


@h.generator
def Switch(build: SwitchBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = h.Module(name=params.name)
    for port in params.ports:
        module.add(h.Port(), name=port)

    for finger in range(params.fingers_n):
        device = kit.nmos(w=params.finger_n, l=params.length)
        module.add(device(d=module.A, g=module.EN, s=module.B, b=module.VSS), name=f"mn{finger}")

    for finger in range(params.fingers_p):
        device = kit.pmos(w=params.finger_p, l=params.length)
        module.add(device(d=module.A, g=module.ENB, s=module.B, b=module.VDD), name=f"mp{finger}")

    return module


def switch(params: SwitchParams, kit) -> h.Module:
    """Switch module named `params.name`, ports in `params.ports` order."""
    module = Switch(SwitchBuild(params=params, kit=kit))

    # Hdl21 appends a parameter digest to generated names
    module.name = params.name
    return module

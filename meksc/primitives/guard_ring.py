# ------------------------------------------------------------------------------
# meksc.primitives.guard_ring
# Guard-ringed switch schematic generator.
# ------------------------------------------------------------------------------

from typing import Any

import hdl21 as h

from .params import GuardRingParams
from .switch import switch


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

# Hdl21 generators take a single paramclass, so the cell parameters and the
# kit travel together in this one.
@h.paramclass
class GuardRingBuild:
    params = h.Param(dtype=GuardRingParams, desc="Cell parameters")
    kit    = h.Param(dtype=Any,             desc="Kit adapter")


@h.generator
def GuardRing(build: GuardRingBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = h.Module(name=params.name)
    for port in params.ports:
        module.add(h.Port(), name=port)

    # The rings are taps only and carry no devices
    group = switch(params.group, kit)
    connections = {port: getattr(module, port) for port in params.group.ports}
    module.add(group(**connections), name="switch")

    return module


def guard_ring(params: GuardRingParams, kit) -> h.Module:
    """Guard-ring module named `params.name`, ports in `params.ports` order."""
    module = GuardRing(GuardRingBuild(params=params, kit=kit))

    # Hdl21 appends a parameter digest to generated names
    module.name = params.name
    return module

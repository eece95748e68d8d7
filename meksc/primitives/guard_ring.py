# ------------------------------------------------------------------------------
# meksc.primitives.guard_ring
# Guard-ringed switch schematic generator.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module, ported_module
from .params import GuardRingParams
from .switch import switch


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

GuardRingBuild = build_params(GuardRingParams)


@h.generator
def GuardRing(build: GuardRingBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = ported_module(params)

    # The rings are taps only and carry no devices
    group = switch(params.group, kit)
    connections = {port: getattr(module, port) for port in params.group.ports}
    module.add(group(**connections), name="switch")

    return module


def guard_ring(params: GuardRingParams, kit) -> h.Module:
    return named_module(GuardRing, GuardRingBuild, params, kit)

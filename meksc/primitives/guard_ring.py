# ------------------------------------------------------------------------------
# meksc.primitives.guard_ring
# Guard-ringed switch schematic generator.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module, ported_module
from .params import GuardRingParams
from .switch import add_switch
from .taps import add_taps, bulk_nets, drawn_taps, drawn_ring_taps


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

GuardRingBuild = build_params(GuardRingParams)


@h.generator
def GuardRing(build: GuardRingBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = ported_module(params)

    # The switch's devices stand in the ring's own module, where taps are
    # devices, since the p+ ring ties the same substrate as the switch's
    # own tap strip and the layout has one substrate
    group_taps = drawn_taps(params.group, kit)
    substrate, well = bulk_nets(module, group_taps)
    add_switch(module, params.group, kit, substrate, well, prefix="switch_")
    add_taps(module, kit, group_taps, {"ptap": substrate, "ntap": well}, prefix="switch_")

    ring_taps = drawn_ring_taps(params, kit)
    ring_well = module.add(h.Signal(), name="ring_well") if ring_taps else None
    add_taps(module, kit, ring_taps, {"ptap": substrate, "ntap": ring_well}, prefix="ring_")

    return module


def guard_ring(params: GuardRingParams, kit) -> h.Module:
    return named_module(GuardRing, GuardRingBuild, params, kit)

# ------------------------------------------------------------------------------
# meksc.primitives.mim_array
# Unit-MiM array schematic generator.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module, ported_module
from .params import MimArrayParams


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

MimArrayBuild = build_params(MimArrayParams)


@h.generator
def MimArray(build: MimArrayBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = ported_module(params)

    unit, dummy = params.unit, params.dummy

    # Units
    for row in range(params.rows):
        for col in range(params.cols):
            device = kit.mim(w=unit, l=unit)
            module.add(device(p=module.TOP, n=module.BOT), name=f"unit_{row}_{col}")

    # Dummy ring, w across the array (along a row), l along a column
    ring = []
    for col in range(params.cols):
        ring.append((f"dummy_bottom_{col}", unit, dummy))
        ring.append((f"dummy_top_{col}", unit, dummy))
    for row in range(params.rows):
        ring.append((f"dummy_left_{row}", dummy, unit))
        ring.append((f"dummy_right_{row}", dummy, unit))
    for corner in ("bottom_left", "bottom_right", "top_left", "top_right"):
        ring.append((f"dummy_{corner}", dummy, dummy))

    for name, w, l in ring:
        device = kit.mim(w=w, l=l)
        module.add(device(p=module.VSS, n=module.VSS), name=name)

    return module


def mim_array(params: MimArrayParams, kit) -> h.Module:
    return named_module(MimArray, MimArrayBuild, params, kit)

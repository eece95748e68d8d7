# ------------------------------------------------------------------------------
# meksc.primitives.mim_array
# Unit-MiM array schematic generator.
# ------------------------------------------------------------------------------

from typing import Any

import hdl21 as h

from .params import MimArrayParams


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

# Hdl21 generators take a single paramclass, so the cell parameters and the
# kit travel together in this one.
@h.paramclass
class MimArrayBuild:
    params = h.Param(dtype=MimArrayParams, desc="Cell parameters")
    kit    = h.Param(dtype=Any,            desc="Kit adapter")


@h.generator
def MimArray(build: MimArrayBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = h.Module(name=params.name)
    for port in params.ports:
        module.add(h.Port(), name=port)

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
    """MiM array module named `params.name`, ports in `params.ports` order."""
    module = MimArray(MimArrayBuild(params=params, kit=kit))

    # Hdl21 appends a parameter digest to generated names
    module.name = params.name
    return module

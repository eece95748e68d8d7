# ------------------------------------------------------------------------------
# meksc.primitives.cell
# Shared parts of the cell generators.
# ------------------------------------------------------------------------------

from typing import Any

import hdl21 as h


# Hdl21 generators take a single paramclass, so the cell parameters and the
# kit travel together in one made for each parameter type.
def build_params(params_type):
    @h.paramclass
    class CellBuild:
        params = h.Param(dtype=params_type, desc="Cell parameters")
        kit    = h.Param(dtype=Any,         desc="Kit adapter")

    CellBuild.__name__ = CellBuild.__qualname__ = f"{params_type.__name__}Build"
    return CellBuild


def ported_module(params):
    module = h.Module(name=params.name)
    for port in params.ports:
        module.add(h.Port(), name=port)
    return module


def named_module(generator, build_type, params, kit):
    module = generator(build_type(params=params, kit=kit))

    # Hdl21 appends a parameter digest to generated names
    module.name = params.name
    return module

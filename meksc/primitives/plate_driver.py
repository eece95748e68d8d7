# ------------------------------------------------------------------------------
# meksc.primitives.plate_driver
# Bottom-plate driver generator, VSS to VIN.
# ------------------------------------------------------------------------------

import hdl21 as h

from .cell import build_params, named_module, ported_module
from .params import PlateDriverParams


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

PlateDriverBuild = build_params(PlateDriverParams)


@h.generator
def PlateDriver(build: PlateDriverBuild) -> h.Module:
    params, kit = build.params, build.kit
    module = ported_module(params)

    # An NMOS pull-up, since 0.6 V of PMOS gate drive is below the SKY130
    # PMOS threshold at the slow cold corner. Its gate swings to VDD.
    up   = kit.nmos(w=params.up, l=params.length)
    down = kit.nmos(w=params.down, l=params.length)

    module.add(up(d=module.VIN, g=module.UP, s=module.OUT, b=module.VSS), name="mup")
    module.add(down(d=module.OUT, g=module.DOWN, s=module.VSS, b=module.VSS), name="mdown")

    return module


def plate_driver(params: PlateDriverParams, kit) -> h.Module:
    return named_module(PlateDriver, PlateDriverBuild, params, kit)

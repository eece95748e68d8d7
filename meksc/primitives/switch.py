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


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def drawn_taps(params, kit):
    # imported here, since the layout package imports the generators
    from ..layout.taps import taps
    return taps(params, kit)


def bulk_nets(module, found, ground="VSS", supply="VDD"):
    """The ground and the supply as bulks, or, where taps are devices, a
    substrate and a well net that they tie."""
    kinds = {tap.kind for tap in found}
    substrate = module.add(h.Signal(), name="substrate") if "ptap" in kinds else getattr(module, ground)
    well = module.add(h.Signal(), name="well") if "ntap" in kinds else (getattr(module, supply) if supply else None)
    return substrate, well


def add_taps(module, kit, found, nets, prefix=""):
    """One tap device of the drawn size for each tap, from its tied port to
    the net of its kind."""
    for index, tap in enumerate(found):
        width, length = tap.size()
        device = kit.tap(tap.kind, width, length)
        module.add(device(tie=getattr(module, tap.tie), well=nets[tap.kind]), name=f"{prefix}{tap.kind}{index}")


def switch(params: SwitchParams, kit) -> h.Module:
    return named_module(Switch, SwitchBuild, params, kit)

# ------------------------------------------------------------------------------
# meksc.primitives.taps
# Tap devices of the schematics, as the drawings place them.
# ------------------------------------------------------------------------------

import hdl21 as h


# The layout package imports the generators, so its tap plan is imported
# when a generator runs
def drawn_taps(params, kit):
    from ..layout.taps import taps
    return taps(params, kit)


def drawn_ring_taps(params, kit):
    from ..layout.taps import ring_taps
    return ring_taps(params, kit)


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

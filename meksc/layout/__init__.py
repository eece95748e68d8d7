# ------------------------------------------------------------------------------
# meksc.layout
# klayout.db drawings of the primitives.
# ------------------------------------------------------------------------------

import os

import klayout.db as db

from ..blocks.tree_pump import TreePumpParams
from ..blocks.tree_pump import tree_pump as converter_schematic
from ..primitives.params import GuardRingParams, MimArrayParams, ReservoirParams, SwitchParams
from .drawing import Drawing


def draw_own(top, params, kit):
    """A cell drawn with the project's own device drawings; returns its port labels."""
    from .guard_ring import draw_guard_ring
    from .mim_array import draw_mim_array
    from .reservoir import draw_reservoir
    from .switch import draw_switch
    from .tree_pump import draw_tree_pump

    if isinstance(params, SwitchParams):
        return draw_switch(top, params).labels
    if isinstance(params, MimArrayParams):
        return draw_mim_array(top, params)[0]
    if isinstance(params, GuardRingParams):
        return draw_guard_ring(top, params, Drawing(top.layout, params.group.name, kit))
    if isinstance(params, ReservoirParams):
        return draw_reservoir(top, params)
    if isinstance(params, TreePumpParams):
        params.check_drawable(kit)
        return draw_tree_pump(top, params, converter_schematic(params, kit))
    raise TypeError(f"no drawing for {type(params).__name__}")


def draw_with_pcells(top, params):
    """A cell drawn with the kit's PCells; returns its port labels."""
    if isinstance(params, SwitchParams):
        from .pcell_switch import draw_switch
        return draw_switch(top, params).labels
    if isinstance(params, MimArrayParams):
        from .pcell_mim_array import draw_mim_array
        return draw_mim_array(top, params)[0]
    if isinstance(params, GuardRingParams):
        from .pcell_guard_ring import draw_guard_ring
        return draw_guard_ring(top, params, Drawing(top.layout, params.group.name, top.kit))
    if isinstance(params, ReservoirParams):
        from .pcell_reservoir import draw_reservoir
        return draw_reservoir(top, params)
    raise TypeError(f"no drawing with the kit's PCells for {type(params).__name__}")


def draw(kit, params, path):
    """Write the cell params.name, with its ports labelled on metal, to the GDS at path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = Drawing(layout, params.name, kit)

    if kit.drawing == "pcell":
        labels = draw_with_pcells(top, params)
    else:
        labels = draw_own(top, params, kit)

    for port, (layer, x, y) in labels.items():
        top.label(layer, port, x, y)

    temporary = f"{path}.part.gds"
    layout.write(temporary)
    os.replace(temporary, path)
    return layout

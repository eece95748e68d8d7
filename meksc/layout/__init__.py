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
from .guard_ring import draw_guard_ring
from .mim_array import draw_mim_array
from .reservoir import draw_reservoir
from .switch import draw_switch
from .tree_pump import draw_tree_pump


def draw(kit, params, path):
    """Write the cell params.name, with its ports labelled on metal, to the GDS at path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = Drawing(layout, params.name, kit)

    if isinstance(params, SwitchParams):
        labels = draw_switch(top, params).labels
    elif isinstance(params, MimArrayParams):
        labels = draw_mim_array(top, params)[0]
    elif isinstance(params, GuardRingParams):
        labels = draw_guard_ring(top, params, Drawing(layout, params.group.name, kit))
    elif isinstance(params, ReservoirParams):
        labels = draw_reservoir(top, params)
    elif isinstance(params, TreePumpParams):
        params.check_drawable(kit)
        labels = draw_tree_pump(top, params, converter_schematic(params, kit))
    else:
        raise TypeError(f"no drawing for {type(params).__name__}")

    for port, (layer, x, y) in labels.items():
        top.label(layer, port, x, y)

    temporary = f"{path}.part.gds"
    layout.write(temporary)
    os.replace(temporary, path)
    return layout

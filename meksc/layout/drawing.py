# ------------------------------------------------------------------------------
# meksc.layout.drawing
# Boxes, labels and contact stacks in klayout.db.
# ------------------------------------------------------------------------------

import math
import os

import klayout.db as db

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def read_cell(path, name, error):
    """A GDS file's layout and its cell name; raises error when the file
    is missing or unreadable or holds no such cell."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as failure:
        raise error(f"{path}: unreadable GDS ({failure})") from None
    cell = layout.cell(name)
    if cell is None:
        raise error(f"{path}: no cell named {name}")
    return layout, cell


def down(value):
    return math.floor(value / GRID + 1e-6) * GRID


class Drawing:
    """One cell of a layout, drawn in um on the kit's layers."""

    def __init__(self, layout, name, kit):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.kit = kit
        self.rules = kit.rules
        self._layers = {}

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._layers:
            number, datatype = self.kit.layer(name)
            if purpose != "drawing":
                datatype = self.kit.purposes[purpose]
            self._layers[key] = self.layout.layer(number, datatype)
        return self._layers[key]

    def box(self, name, left, bottom, right, top):
        left, right = sorted((snap(left), snap(right)))
        bottom, top = sorted((snap(bottom), snap(top)))
        self.cell.shapes(self.layer(name)).insert(db.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name, "label")).insert(db.DText(text, snap(x), snap(y)))

    def place(self, other, x=0.0, y=0.0, mirror=False):
        """An instance of other at (x, y), mirrored about the x axis first when asked."""
        rotation = db.DTrans.M0 if mirror else db.DTrans.R0
        self.cell.insert(db.DCellInstArray(other.cell.cell_index(), db.DTrans(rotation, snap(x), snap(y))))

    # --------------------------------------------------------------------------
    # Cut rows
    # --------------------------------------------------------------------------

    def cuts(self, name, size, space, left, bottom, right, top, margin=0.0):
        """As many square cuts as fit in the box less margin, centred; returns their count."""
        pitch = size + space
        width, height = right - left - 2 * margin, top - bottom - 2 * margin
        across = max(0, int((width - size) / pitch + 1e-6) + 1) if width >= size - 1e-6 else 0
        up = max(0, int((height - size) / pitch + 1e-6) + 1) if height >= size - 1e-6 else 0
        x0 = snap((left + right) / 2 - ((across - 1) * pitch + size) / 2)
        y0 = snap((bottom + top) / 2 - ((up - 1) * pitch + size) / 2)
        for i in range(across):
            for j in range(up):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(name, x, y, x + size, y + size)
        return across * up

    def licons(self, left, bottom, right, top, margin):
        rule = self.rules
        return self.cuts("licon1", rule["licon"], rule["licon_space"], left, bottom, right, top, margin)

    def mcons(self, left, bottom, right, top, margin=0.0):
        rule = self.rules
        return self.cuts("mcon", rule["mcon"], rule["mcon_space"], left, bottom, right, top, margin)

    def vias(self, left, bottom, right, top, margin):
        rule = self.rules
        return self.cuts("via", rule["via"], rule["via_space"], left, bottom, right, top, margin)

    def via2s(self, left, bottom, right, top, margin):
        rule = self.rules
        return self.cuts("via2", rule["via2"], rule["via2_space"], left, bottom, right, top, margin)

    def via3s(self, left, bottom, right, top, margin):
        rule = self.rules
        return self.cuts("via3", rule["via3"], rule["via3_space"], left, bottom, right, top, margin)

    # --------------------------------------------------------------------------
    # Stacks
    # --------------------------------------------------------------------------

    def li_to_met1(self, left, bottom, right, top):
        """mcons over an li box, with met1 over them."""
        self.box("li1", left, bottom, right, top)
        if not self.mcons(left, bottom, right, top, 0.0):
            raise ValueError(f"no mcon fits in li box {left, bottom, right, top}")
        self.box("met1", left - 0.03, bottom - 0.06, right + 0.03, top + 0.06)

    def met1_to_met2(self, left, bottom, right, top):
        """vias in a met1 box, with met2 over them."""
        if not self.vias(left, bottom, right, top, 0.085):
            raise ValueError(f"no via fits in met1 box {left, bottom, right, top}")
        self.box("met1", left, bottom, right, top)
        self.box("met2", left, bottom, right, top)

    def met2_to_met3(self, left, bottom, right, top):
        if not self.via2s(left, bottom, right, top, 0.085):
            raise ValueError(f"no via2 fits in met2 box {left, bottom, right, top}")
        self.box("met2", left, bottom, right, top)
        self.box("met3", left, bottom, right, top)

    def met3_to_met4(self, left, bottom, right, top):
        if not self.via3s(left, bottom, right, top, 0.09):
            raise ValueError(f"no via3 fits in met3 box {left, bottom, right, top}")
        self.box("met3", left, bottom, right, top)
        self.box("met4", left, bottom, right, top)

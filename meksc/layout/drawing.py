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


def ring_sides(outer, inner):
    """The four boxes of a closed ring between the box outer and the box inner."""
    left, bottom, right, top = outer
    return [(left, bottom, right, inner[1]), (left, inner[3], right, top),
            (left, inner[1], inner[0], inner[3]), (inner[2], inner[1], right, inner[3])]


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

    def contacts(self, left, bottom, right, top, margin):
        rule = self.rules
        return self.cuts("contact", rule["contact"], rule["contact_space"], left, bottom, right, top, margin)

    def local_contacts(self, left, bottom, right, top, margin=0.0):
        rule = self.rules
        return self.cuts("local_contact", rule["local_contact"], rule["local_contact_space"],
                         left, bottom, right, top, margin)

    def via1s(self, left, bottom, right, top, margin):
        rule = self.rules
        return self.cuts("via1", rule["via1"], rule["via1_space"], left, bottom, right, top, margin)

    def via2s(self, left, bottom, right, top, margin):
        rule = self.rules
        return self.cuts("via2", rule["via2"], rule["via2_space"], left, bottom, right, top, margin)

    def via3s(self, left, bottom, right, top, margin):
        rule = self.rules
        return self.cuts("via3", rule["via3"], rule["via3_space"], left, bottom, right, top, margin)

    def mim_vias(self, left, bottom, right, top, margin):
        """Cuts from a MiM to its top plate, at the via3 size and space."""
        rule = self.rules
        return self.cuts("mim_via", rule["via3"], rule["via3_space"], left, bottom, right, top, margin)

    # --------------------------------------------------------------------------
    # Stacks
    # --------------------------------------------------------------------------

    def local_to_metal1(self, left, bottom, right, top):
        """Local contacts over a local interconnect box, with metal1 over them."""
        self.box("local", left, bottom, right, top)
        if not self.local_contacts(left, bottom, right, top, 0.0):
            raise ValueError(f"no local contact fits in local box {left, bottom, right, top}")
        self.box("metal1", left - 0.03, bottom - 0.06, right + 0.03, top + 0.06)

    def metal1_to_metal2(self, left, bottom, right, top):
        """via1 cuts in a metal1 box, with metal2 over them."""
        if not self.via1s(left, bottom, right, top, 0.085):
            raise ValueError(f"no via1 fits in metal1 box {left, bottom, right, top}")
        self.box("metal1", left, bottom, right, top)
        self.box("metal2", left, bottom, right, top)

    def metal2_to_metal3(self, left, bottom, right, top):
        if not self.via2s(left, bottom, right, top, 0.085):
            raise ValueError(f"no via2 fits in metal2 box {left, bottom, right, top}")
        self.box("metal2", left, bottom, right, top)
        self.box("metal3", left, bottom, right, top)

    def metal3_to_metal4(self, left, bottom, right, top):
        if not self.via3s(left, bottom, right, top, 0.09):
            raise ValueError(f"no via3 fits in metal3 box {left, bottom, right, top}")
        self.box("metal3", left, bottom, right, top)
        self.box("metal4", left, bottom, right, top)

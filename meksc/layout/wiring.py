# ------------------------------------------------------------------------------
# meksc.layout.wiring
# Cut arrays and via stacks from the adapter's cut rules.
# ------------------------------------------------------------------------------

import klayout.db as db

from .drawing import snap

# Metal below and above each cut role
STACK = {
    "contact": (None,     "metal1"),
    "via1":    ("metal1", "metal2"),
    "via2":    ("metal2", "metal3"),
    "via3":    ("metal3", "metal4"),
    "via4":    ("metal4", "metal5"),
    "top_via": ("metal5", "top_metal"),
}

LEVELS = ("metal1", "metal2", "metal3", "metal4", "metal5", "top_metal")
CUT_ABOVE = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4", "metal5": "top_via"}


def cuts(drawing, role, box):
    """As many cuts of `role` as fit in box inside both metals' enclosure,
    centred; returns their count."""
    rule = drawing.kit.cuts[role]
    margin = max(rule["below"], rule["above"])
    left, bottom, right, top = box
    return drawing.cuts(role, rule["size"], rule["space"], left, bottom, right, top, margin)


def stack(drawing, lower, upper, box):
    """Metal on every level from lower to upper over box, with a full cut
    array between each pair; raises when no cut fits."""
    first, last = LEVELS.index(lower), LEVELS.index(upper)
    if first > last:
        raise ValueError(f"stack from {lower} up to {upper}")
    drawing.box(lower, *box)
    for level in LEVELS[first:last]:
        role = CUT_ABOVE[level]
        if not cuts(drawing, role, box):
            raise ValueError(f"no {role} fits in {box}")
        drawing.box(LEVELS[LEVELS.index(level) + 1], *box)
    return box


def place(drawing, cell, x=0.0, y=0.0, rotation=0):
    """An instance of a kit cell at (x, y), turned by a multiple of 90 degrees."""
    drawing.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation // 90, False, snap(x), snap(y))))


def boxes(layout, cell, role, kit, dx=0.0, dy=0.0):
    """Boxes of a cell's merged shapes on one role, moved by (dx, dy), in um."""
    index = layout.find_layer(*kit.layer(role))
    if index is None:
        return []
    found = []
    for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append((snap(box.left + dx), snap(box.bottom + dy), snap(box.right + dx), snap(box.top + dy)))
    return sorted(found)


def bounds(found):
    """The box round a list of boxes."""
    return (min(box[0] for box in found), min(box[1] for box in found),
            max(box[2] for box in found), max(box[3] for box in found))


def extent(cell, layout, role, kit):
    """Bounding box of a cell's shapes on one role, in um."""
    index = layout.find_layer(*kit.layer(role))
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        return None
    box = region.bbox().to_dtype(layout.dbu)
    return (box.left, box.bottom, box.right, box.top)

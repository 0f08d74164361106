"""Generator of altered copies of a GDS for the layout checker's tests, such as the library's built cells.

A copy has the gate poly of one finger or of one row moved, its top cell turned, mirrored or placed under a new top
cell, or the left straps of a block's ring cut, their vias or their spine removed. The tests write every copy to a
temporary folder, so no GDS of these cases is committed.
"""
import klayout.db as db

from pieplace.kit import layer

TURNS = {"r0": db.Trans.R0, "r90": db.Trans.R90, "r180": db.Trans.R180, "r270": db.Trans.R270, "m0": db.Trans.M0,
         "m90": db.Trans.M90}


def read(source):
    layout = db.Layout()
    layout.read(str(source))
    return layout


def database_units(layout, nanometres):
    units = nanometres / 1000 / layout.dbu
    if units != round(units):
        raise ValueError(f"{nanometres} nm is off the grid of {layout.dbu} um")
    return round(units)


def shapes_on(layout, cell, name):
    return layout.cell(cell).shapes(layout.layer(*layer(name)))


def gate_strips(layout, cell):
    """Merged gate poly of a one-row cell, one polygon a finger, from the left."""
    poly = cell.shapes(layout.layer(*layer("GatPoly.drawing")))
    return sorted(db.Region(poly).merged().each(), key=lambda polygon: polygon.bbox().center().x)


def move_gate(source, target, subcell, finger, dx=0, dy=0):
    """Copy with every poly shape of one finger moved by (dx, dy) nm, fingers counted from 0 at the left."""
    layout = read(source)
    cell = layout.cell(subcell)
    strip = gate_strips(layout, cell)[finger].bbox()
    poly = cell.shapes(layout.layer(*layer("GatPoly.drawing")))
    step = db.Trans(database_units(layout, dx), database_units(layout, dy))
    for shape in list(poly.each()):
        if shape.bbox().inside(strip):
            shape.transform(step)
    layout.write(str(target))
    return target


def poly_rows(layout, subcell):
    """Gate poly shapes of a subcell in rows of fingers along x, bottom row first."""
    rows = []
    for shape in sorted(shapes_on(layout, subcell, "GatPoly.drawing").each(), key=lambda shape: shape.bbox().bottom):
        box = shape.bbox()
        if rows and box.bottom < rows[-1][0]:
            rows[-1][0] = max(rows[-1][0], box.top)
            rows[-1][1].append(shape)
        else:
            rows.append([box.top, [shape]])
    return [shapes for _, shapes in rows]


def move_row(source, target, subcell, row, dx=0, dy=0):
    """Copy with every poly shape of one row of fingers moved by (dx, dy) nm, rows counted from 0 at the bottom."""
    layout = read(source)
    step = db.Trans(database_units(layout, dx), database_units(layout, dy))
    for shape in poly_rows(layout, subcell)[row]:
        shape.transform(step)
    layout.write(str(target))
    return target


def turn(source, target, top, name):
    """Copy with the instances and shapes of the top cell rotated or mirrored about the origin."""
    layout = read(source)
    layout.cell(top).transform(TURNS[name])
    layout.write(str(target))
    return target


def wrap(source, target, top, inner, name="r0"):
    """Copy with the top cell renamed inner and placed alone, turned by name, in a new top cell of the old name."""
    layout = read(source)
    block = layout.cell(top)
    block.name = inner
    layout.create_cell(top).insert(db.CellInstArray(block.cell_index(), TURNS[name]))
    layout.write(str(target))
    return target


# straps of a block's ring, found in the GDS alone

def ring_box(layout, top, subcell):
    """Outer edge of a group's ring in the top cell, the bounding box of the subcell's Metal1 where it is placed."""
    cell = layout.cell(subcell)
    (placed,) = [instance for instance in layout.cell(top).each_inst() if instance.cell_index == cell.cell_index()]
    return cell.bbox_per_layer(layout.layer(*layer("Metal1.drawing"))).transformed(placed.trans)


def left_straps(layout, top, subcell):
    """Top-cell Metal1 that crosses the left edge of a group's ring."""
    ring = ring_box(layout, top, subcell)
    straps = []
    for shape in shapes_on(layout, top, "Metal1.drawing").each():
        box = shape.bbox()
        if box.left < ring.left < box.right and ring.bottom <= box.bottom and box.top <= ring.top:
            # the cut below redraws a strap as two boxes, so anything but one rectangle is refused
            if not shape.is_box():
                raise ValueError(f"{top}: the strap at {box} on the ring of {subcell} is not one rectangle")
            straps.append(shape)
    return straps


def spine_vias(layout, top, subcell):
    """Top-cell Via1 on the left straps of a group's ring, outside the ring."""
    ring = ring_box(layout, top, subcell)
    straps = [strap.bbox() for strap in left_straps(layout, top, subcell)]
    return [via for via in shapes_on(layout, top, "Via1.drawing").each()
            if via.bbox().right < ring.left and any(via.bbox().overlaps(strap) for strap in straps)]


def cut_straps(source, target, top, subcell, gap=1000):
    """Copy with each left strap of a group's ring cut in its middle by a gap of gap nm."""
    layout = read(source)
    metal = shapes_on(layout, top, "Metal1.drawing")
    width = database_units(layout, gap)
    straps = left_straps(layout, top, subcell)
    boxes = [strap.box for strap in straps]
    for strap in straps:
        strap.delete()
    for box in boxes:
        start = (box.left + box.right - width) // 2
        metal.insert(db.Box(box.left, box.bottom, start, box.top))
        metal.insert(db.Box(start + width, box.bottom, box.right, box.top))
    layout.write(str(target))
    return target


def strap_vias(layout, top, subcell):
    """The spine's Via1 cuts of each left strap of a group's ring, strap by strap from the bottom up."""
    straps = sorted((strap.bbox() for strap in left_straps(layout, top, subcell)), key=lambda box: box.bottom)
    vias = spine_vias(layout, top, subcell)
    return [[via for via in vias if via.bbox().overlaps(strap)] for strap in straps]


def remove_spine_vias(source, target, top, subcell, count=None):
    """Copy without the Via1 cuts where the left straps of a group's ring meet their spine, or only those of the
    lowest count of straps."""
    layout = read(source)
    for cuts in strap_vias(layout, top, subcell)[:count]:
        for via in cuts:
            via.delete()
    layout.write(str(target))
    return target


def remove_spine(source, target, top, subcell):
    """Copy without the top-cell Metal2 over the vias of the left straps of a group's ring."""
    layout = read(source)
    vias = [via.bbox() for via in spine_vias(layout, top, subcell)]
    for shape in list(shapes_on(layout, top, "Metal2.drawing").each()):
        if any(shape.bbox().overlaps(via) for via in vias):
            shape.delete()
    layout.write(str(target))
    return target

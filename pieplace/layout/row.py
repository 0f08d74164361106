import math
from dataclasses import dataclass, field, replace

from ..kit import (ACT_B, ACT_C, CNT_A, CNT_C, CNT_D, CNT_E, CNT_F, GAT_C, GRID, HV_ACTIVE, M1_C1, M1_D, M1_E, MN_C,
                    MN_E, V1_A, V1_C, V1_C1, nm)
from .shapes import Box, LayoutError, Shape

STEP = round(GRID * 1000)

# derived sizes
END = nm(max(CNT_C + CNT_A + CNT_F, ACT_C))
SHARED = nm(CNT_F + CNT_A + CNT_F)
BREAK = nm(ACT_B)
CONTACT = nm(CNT_A)
COLUMN = nm(V1_A + 2 * V1_C)
STRAP = nm(CNT_A + 2 * M1_C1)
NARROWEST = nm(HV_ACTIVE)

# Magic draws a via as its cut grown by the upper metal's enclosure, and cuts it back when it writes GDS.
VIA1 = nm(V1_A + 2 * MN_C)


def snap_down(value):
    return STEP * math.floor(value / STEP)


def snap_up(value):
    return STEP * math.ceil(value / STEP)


@dataclass
class RowDrawing:
    """A row in its own coordinates: diffusion from y = 0 to the finger width, gate straps below it."""

    shapes: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    straps: dict = field(default_factory=dict)
    top_straps: dict = field(default_factory=dict)
    buses: dict = field(default_factory=dict)
    ties: list = field(default_factory=list)
    width: int = 0
    extent: int = 0

    def paint(self, layer, box, net=""):
        self.shapes.append(Shape(layer, box, net))
        return box

    def mapped(self, change):
        return replace(self, shapes=[Shape(s.layer, change(s.box), s.net) for s in self.shapes],
                       gates=[change(box) for box in self.gates],
                       straps={net: change(box) for net, box in self.straps.items()},
                       top_straps={net: change(box) for net, box in self.top_straps.items()},
                       buses={net: [change(box) for box in boxes] for net, boxes in self.buses.items()},
                       ties=[change(box) for box in self.ties])


def finger_positions(count, length, breaks):
    """x of each gate's left edge and the diffusion spans, from x = 0 at the left diffusion edge."""
    gates, spans = [], []
    start = x = 0
    for index in range(count):
        if index == 0:
            x += END
        elif index in breaks:
            x += END
            spans.append((start, x))
            start = x = x + BREAK
            x += END
        else:
            x += SHARED
        gates.append(x)
        x += length
    x += END
    spans.append((start, x))
    return gates, spans


def strap_span(level):
    """y span of the gate strap on a level, counted from the diffusion outwards."""
    top = nm(CNT_C - M1_C1 - M1_E) - level * (STRAP + nm(M1_E))
    return top - STRAP, top


def top_strap_span(level, high):
    """y span of a gate strap above the row, mirroring strap_span about the contact columns."""
    cap = nm(max(M1_C1, V1_C1))
    bottom = high + cap + nm(M1_E) + level * (STRAP + nm(M1_E))
    return bottom, bottom + STRAP


def bus_band(width, count):
    """y span that holds the row's buses; it grows past the diffusion when the fingers are too narrow."""
    low = nm(CNT_C)
    need = count * VIA1 + (count - 1) * nm(MN_E)
    shortest = snap_up(round(M1_D * 1e6) / COLUMN) - 2 * nm(M1_C1)
    return low, max(width - nm(CNT_C), low + need, low + shortest)


def source_drain_strips(row, gates, length, breaks):
    """x of each source or drain contact column, left to right, with the net of its diffusion."""
    strips = []
    last = len(row.fingers) - 1
    for index, (finger, x) in enumerate(zip(row.fingers, gates)):
        if index == 0 or index in breaks:
            strips.append((x - nm(CNT_F) - CONTACT, finger.left))
        if index == last or index + 1 in breaks:
            strips.append((x + length + nm(CNT_F), finger.right))
        else:
            strips.append((x + length + (SHARED - CONTACT) // 2, finger.right))
    return strips


def outer_ties(row, strips, ring):
    """Indexes of the two outermost contact columns where an end dummy puts its outer side on the ring net."""
    ends = ((0, row.fingers[0]), (len(strips) - 1, row.fingers[-1]))
    return {index for index, finger in ends if finger.dummy and strips[index][1] == ring and ring}


def draw_row(row, polarity, levels, bus_order, breaks, top_levels=None, ring=""):
    """levels maps each gate net to its strap level below the row, and top_levels, where given, to a second strap
    above it; bus_order orders the source and drain buses, and a net named twice in it gets a bus at each place.
    An end dummy's outer column on the ring net takes a bus only where the row's members have one, and otherwise is
    left in ties for the group to join to its ring."""
    length, width = nm(row.length), nm(row.finger_width)
    if width < NARROWEST:
        raise LayoutError(f"row {row.index}: fingers of {row.finger_width} um are narrower than "
                          f"{NARROWEST / 1000} um, which a contact and the thick-oxide width need")
    gates, spans = finger_positions(len(row.fingers), length, breaks)
    drawing = RowDrawing(width=width, extent=spans[-1][1])
    for x0, x1 in spans:
        drawing.paint(polarity.diffusion, Box(x0, 0, x1, width))
    left, right = spans[0][0], spans[-1][1]

    # buses over the diffusion
    strips = source_drain_strips(row, gates, length, breaks)
    ties = outer_ties(row, strips, ring)
    bused = {net for index, (_, net) in enumerate(strips) if index not in ties}
    nets = [net for net in bus_order if net in bused]
    low, high = bus_band(width, len(nets))
    height = snap_down((high - low - (len(nets) - 1) * nm(MN_E)) // len(nets))
    for number, net in enumerate(nets):
        y0 = low + number * (height + nm(MN_E))
        drawing.buses.setdefault(net, []).append(drawing.paint("m2", Box(left, y0, right, y0 + height), net))

    # contact columns, each with Via1 up to the buses of its net
    grow = (COLUMN - CONTACT) // 2
    inset = (COLUMN - VIA1) // 2
    cap = nm(max(M1_C1, V1_C1))
    for index, (x, net) in enumerate(strips):
        drawing.paint(polarity.contact, Box(x, nm(CNT_C), x + CONTACT, width - nm(CNT_C)), net)
        column = drawing.paint("m1", Box(x - grow, low - cap, x + CONTACT + grow, high + cap), net)
        if net not in drawing.buses:
            if index not in ties:
                raise LayoutError(f"row {row.index}: net {net} has a contact column and no bus")
            drawing.ties.append(column)
            continue
        for bus in drawing.buses[net]:
            drawing.paint("via1", Box(column.x0 + inset, bus.y0, column.x1 - inset, bus.y1), net)

    # gates, each down to a poly contact on its net's strap, and up to a second one where the net has it
    top_levels = top_levels or {}
    offset = snap_down((length - CONTACT) // 2)
    for finger, x in zip(row.fingers, gates):
        spans = [strap_span(levels[finger.gate])]
        if finger.gate in top_levels:
            spans.append(top_strap_span(top_levels[finger.gate], high))
        contacts = []
        for y0, y1 in spans:
            middle = (y0 + y1) // 2
            contact = Box(x + offset, middle - CONTACT // 2, x + offset + CONTACT, middle + CONTACT // 2)
            if contact.y1 > -nm(CNT_E) and contact.y0 < width + nm(CNT_E):
                raise LayoutError(f"row {row.index}: a poly contact lies nearer the diffusion than Cnt.e allows")
            contacts.append(contact)
        pads = [contact.grown(nm(CNT_D)) for contact in contacts]
        top = pads[1].y1 if len(pads) > 1 else width + nm(GAT_C)
        drawing.paint("poly", Box(x, pads[0].y0, x + length, top), finger.gate)
        for contact, pad in zip(contacts, pads):
            drawing.paint("poly", Box(min(pad.x0, x), pad.y0, max(pad.x1, x + length), pad.y1), finger.gate)
            drawing.paint("pc", contact, finger.gate)
        drawing.gates.append(Box(x, 0, x + length, width))
    for net, level in levels.items():
        if any(finger.gate == net for finger in row.fingers):
            y0, y1 = strap_span(level)
            drawing.straps[net] = drawing.paint("m1", Box(left, y0, right, y1), net)
    for net, level in top_levels.items():
        y0, y1 = top_strap_span(level, high)
        drawing.top_straps[net] = drawing.paint("m1", Box(left, y0, right, y1), net)
    return drawing

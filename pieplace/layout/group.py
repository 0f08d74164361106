from dataclasses import dataclass

from ..intent import plan_group
from .row import CONTACT, STRAP, VIA1, draw_row, snap_down
from ..kit import (ACT_B, CNT_A, CNT_B, CNT_E, GAT_A3, GAT_A4, GAT_B, GAT_D, HV_ACTIVE, LU_A, LU_B, M1_C1, M1_E,
                    MN_C1, MN_E, NW_E1, PSD_C, PSD_C1, PSD_D, PSD_D1, PSD_I1, PSD_J1, VN_A, VN_B, VN_C, nm)
from .shapes import Box, Drawing, LayoutError


@dataclass(frozen=True)
class Polarity:
    diffusion: str
    contact: str
    tie: str
    tie_contact: str
    well: str
    shortest: float
    latchup: float
    diffusion_to_tie: int
    gate_to_tie: int


MODELS = {
    "sg13_hv_nmos": Polarity("hvndiff", "hvndc", "hvpsd", "hvpsc", "", GAT_A3, LU_B,
                             nm(max(ACT_B, PSD_D + PSD_C1)), nm(PSD_J1 + PSD_C1)),
    "sg13_hv_pmos": Polarity("hvpdiff", "hvpdc", "hvnsd", "hvnsc", "nwell", GAT_A4, LU_A,
                             nm(max(ACT_B, PSD_C + PSD_D1)), nm(PSD_I1 + PSD_D1)),
}

# derived sizes
# Magic grows ThickGateOx by exactly TGO.a round hv diffusion, so the tie is as wide as the narrowest finger.
RING = nm(HV_ACTIVE)
RING_METAL = nm(CNT_A + 2 * M1_C1)
RING_INSET = (RING - RING_METAL) // 2
GATE_RISER = VIA1 + 2 * nm(MN_C1)
VIA2 = nm(VN_A + 2 * VN_C)
SD_RISER = nm(2 * VN_A + VN_B + 2 * VN_C)
LANDING = nm(VN_B) + VIA1 + nm(MN_C1)

# spacing between neighbouring rows, by kind of shape
SPACE = {("diff", "diff"): nm(ACT_B), ("poly", "poly"): nm(GAT_B), ("poly", "diff"): nm(GAT_D),
         ("pc", "diff"): nm(CNT_E), ("pc", "pc"): nm(CNT_B), ("m1", "m1"): nm(M1_E), ("m2", "m2"): nm(MN_E),
         ("m3", "m3"): nm(MN_E)}


def spacing(a, b):
    return SPACE.get((a, b), SPACE.get((b, a)))


def polarity_of(cell, group):
    names = group.members + group.dummies
    models = {cell.devices[name].model for name in names}
    if len(models) != 1:
        raise LayoutError(f"group {group.name} mixes the models {', '.join(sorted(models))}")
    model = models.pop()
    if model not in MODELS:
        raise LayoutError(f"group {group.name}: no layout for model {model}; known are {', '.join(MODELS)}")
    polarity = MODELS[model]
    for name in names:
        device = cell.devices[name]
        if device.bulk != group.ring:
            raise LayoutError(f"device {name} has its bulk on {device.bulk}, not on the ring net {group.ring}")
        if device.length < polarity.shortest:
            raise LayoutError(f"device {name} is {device.length} um long, under the {polarity.shortest} um of {model}")
    return polarity


def aligned_breaks(rows):
    """Rows of equal finger count and length take the union of their breaks, so their gates line up."""
    union = {}
    for row in rows:
        union.setdefault((len(row.fingers), row.length), set()).update(row.breaks)
    return [union[(len(row.fingers), row.length)] for row in rows]


def free_places(count, low, high, taken, from_left):
    """x0 of count Metal3 risers between low and high, clear of the taken spans, packed from one end."""
    found = []
    x = low if from_left else high - SD_RISER
    while len(found) < count:
        if x < low or x + SD_RISER > high:
            return None
        near = [(x0, x1) for x0, x1 in taken + [(f, f + SD_RISER) for f in found]
                if x0 < x + SD_RISER + nm(MN_E) and x - nm(MN_E) < x1]
        if near:
            x = max(x1 for _, x1 in near) + nm(MN_E) if from_left else min(x0 for x0, _ in near) - nm(MN_E) - SD_RISER
            continue
        found.append(x)
        x += (SD_RISER + nm(MN_E)) * (1 if from_left else -1)
    return found


def first_seen(values):
    return list(dict.fromkeys(values))


def mirrored(values, row):
    """Every second row takes the order backwards, so that partners trade places from row to row."""
    return list(reversed(values)) if row.index % 2 else list(values)


def riser_places(nets, partners):
    """Net, side and distance out of each gate riser. Partner nets face each other, the first on the left and the
    last on the right, and so on; any other net rises on both sides, so that it loads both halves alike."""
    places = []
    paired = [net for net in nets if net in partners]
    for step in range((len(paired) + 1) // 2):
        places += [(paired[step], "left", step), (paired[-1 - step], "right", step)]
    for step, net in enumerate((net for net in nets if net not in partners), len(places) // 2):
        places += [(net, "left", step), (net, "right", step)]
    return places


class GroupLayout:
    """The drawn group, and a piece of each net's metal where the top cell can label it."""

    def __init__(self, cell, group):
        self.cell = cell
        self.group = group
        self.rows = plan_group(cell, group)
        self.polarity = polarity_of(cell, group)
        self.drawing = Drawing(f"{cell.name}_{group.name}")
        fingers = [finger for row in self.rows for finger in row.fingers]
        self.gate_nets = first_seen(finger.gate for finger in fingers if finger.gate != group.ring)
        # an end dummy's outer side on the ring net joins the ring, and gets a bus only where members have one
        self.bus_nets = first_seen(net for finger in fingers for net in (finger.left, finger.right)
                                   if not finger.dummy or net != group.ring)
        self.placed = self.place_rows()
        buses = [box for row in self.placed for boxes in row.buses.values() for box in boxes]
        self.left = min(box.x0 for box in buses)
        self.right = max(box.x1 for box in buses)
        self.links = []
        self.draw_links()
        self.draw_gate_risers()
        self.inner = self.ring_box()
        self.ring_metal = self.draw_ring()
        self.draw_bus_risers()
        self.join_dummy_straps()
        self.join_dummy_sides()
        self.check_latchup()
        self.spots = self.find_spots()

    def paint(self, layer, box, net=""):
        return self.drawing.paint(layer, box, net)

    def kind(self, layer):
        if layer in (self.polarity.diffusion, self.polarity.contact):
            return "diff"
        return layer if layer in ("poly", "pc", "m1", "m2", "m3") else None

    def reach(self, row):
        """Lowest and highest y of each kind of shape in a row."""
        found = {}
        for shape in row.shapes:
            name = self.kind(shape.layer)
            if name:
                low, high = found.get(name, (shape.box.y0, shape.box.y1))
                found[name] = (min(low, shape.box.y0), max(high, shape.box.y1))
        return found

    def levels(self, row):
        """Gate strap levels of a row, members mirrored from row to row and the dummies' strap outermost."""
        nets = mirrored([net for net in self.gate_nets if any(finger.gate == net for finger in row.fingers)], row)
        return {net: level for level, net in enumerate(nets)} | {self.group.ring: len(nets)}

    def unpaired(self, row):
        """The last row of a set with an odd number of rows has no row of its own set to mirror it."""
        own = [other for other in self.rows if other.set_index == row.set_index]
        return len(own) % 2 == 1 and row is own[-1]

    def top_levels(self, row):
        """An unpaired row of two or more members repeats its member straps above the diffusion in reverse order, so
        that the buses at both edges of the row see a strap alike, and in a pair with a gate net for each member
        each gate net neighbours the other once and the ring once."""
        nets = mirrored([net for net in self.gate_nets if any(finger.gate == net for finger in row.fingers)], row)
        members = {finger.device for finger in row.fingers if not finger.dummy}
        if not self.unpaired(row) or len(members) < 2:
            return {}
        return {net: level for level, net in enumerate(reversed(nets))}

    def bus_order(self, row):
        """Source and drain buses of a row, mirrored like the straps.

        An unpaired row has no partner row to trade places with, so there partners' buses are placed at mirrored
        places about the middle, each between buses of the net that all members share where there is one.
        """
        nets = mirrored(self.bus_nets, row)
        matched = self.group.sets[row.set_index]
        if not self.unpaired(row) or len(matched.members) < 2:
            return nets
        devices = [self.cell.devices[name] for name in matched.devices]
        common = set.intersection(*({device.drain, device.source} for device in devices))
        outer, inner = [], []
        paired = set()
        for first, second in matched.partners:
            if first in paired or second in paired:
                continue
            paired |= {first, second}
            for terminal in ("drain", "source"):
                one, two = (getattr(self.cell.devices[name], terminal) for name in (first, second))
                if one != two and one not in common:
                    outer.append(one)
                    inner.insert(0, two)
        middle = [net for device in devices if device.name not in paired
                  for net in (device.drain, device.source) if net not in common]
        own = first_seen(outer + middle + inner)
        if len(common) != 1:
            return own + [net for net in nets if net in common]
        (shared,) = common
        return [shared] + [net for private in own for net in (private, shared)]

    # rows bottom up, every second one upside down, so that neighbours face gate side to gate side or bus to bus
    def place_rows(self):
        local = []
        for row, breaks in zip(self.rows, aligned_breaks(self.rows)):
            drawn = draw_row(row, self.polarity, self.levels(row), self.bus_order(row), breaks, self.top_levels(row),
                             self.group.ring)
            local.append(drawn.mapped(lambda box, axis=drawn.width: box.flipped(axis)) if row.index % 2 else drawn)
        widest = max(row.extent for row in local)
        placed, below = [], None
        for row in local:
            dx = snap_down((widest - row.extent) // 2)
            reach = self.reach(row)
            dy = 0 if below is None else max(below[a][1] + spacing(a, b) - reach[b][0]
                                             for a in below for b in reach if spacing(a, b) is not None)
            row = row.mapped(lambda box: box.moved(dx, dy))
            self.drawing.shapes += row.shapes
            placed.append(row)
            below = {name: (low + dy, high + dy) for name, (low, high) in reach.items()}
        return placed

    # a net that is both a gate and a source or drain: Metal3 from each of its straps to its nearest bus
    def draw_links(self):
        ring = self.group.ring
        middle = (self.left + self.right) // 2
        for net in (net for net in self.gate_nets if net in self.bus_nets and net != ring):
            for number, row in enumerate(self.placed):
                if net not in row.straps:
                    continue
                target = min((abs(other - number), other) for other, found in enumerate(self.placed)
                             if net in found.buses)[1]
                bus = min(self.placed[target].buses[net], key=lambda box: abs(box.y0 - row.straps[net].y0))
                places = [snap_down((gate.x0 + gate.x1) // 2) for gate in row.gates]
                places = [x for x in places if bus.x0 + nm(MN_C1) + VIA2 // 2 <= x <= bus.x1 - nm(MN_C1) - VIA2 // 2]
                self.draw_link(net, row.straps[net], bus, sorted(places, key=lambda x: (abs(x - middle), x)))

    def draw_link(self, net, strap, bus, places):
        """The link stands over a gate, so that its Via2 never lands on a column's Via1."""
        for x in places:
            pad = Box(x - VIA2 // 2 - nm(VN_B) - VIA1 - nm(MN_C1), strap.y0, x + VIA2 // 2 + nm(MN_C1), strap.y1)
            if all(pad.x1 + nm(MN_E) <= other.x0 or other.x1 + nm(MN_E) <= pad.x0 for other in self.links):
                break
        else:
            raise LayoutError(f"group {self.group.name}: no room for the link from the gates of {net} to its bus")
        middle = (strap.y0 + strap.y1) // 2
        via1 = Box(pad.x0 + nm(MN_C1), middle - VIA1 // 2, pad.x0 + nm(MN_C1) + VIA1, middle + VIA1 // 2)
        via2 = Box(x - VIA2 // 2, middle - VIA2 // 2, x + VIA2 // 2, middle + VIA2 // 2)
        self.paint("m2", pad, net)
        self.paint("via1", via1, net)
        self.paint("via2", via2, net)
        self.paint("via2", Box(via2.x0, bus.y0, via2.x1, bus.y1), net)
        low, high = min(via2.y0, bus.y0) - nm(MN_C1), max(via2.y1, bus.y1) + nm(MN_C1)
        self.paint("m3", Box(via2.x0, low, via2.x1, high), net)
        self.links.append(pad)

    # a gate net with several straps joins them in a Metal2 riser beside the rows, partners on opposite sides
    def draw_gate_risers(self):
        def straps(net):
            return [found[net] for row in self.placed for found in (row.straps, row.top_straps) if net in found]

        partners = set()
        for pair in (pair for matched in self.group.sets for pair in matched.partners):
            gates = {self.cell.devices[name].gate for name in pair}
            if len(gates) == 2:
                partners |= gates
        shared = [net for net in self.gate_nets if len(straps(net)) > 1]
        for net, side, number in riser_places(shared, partners):
            step = number * (GATE_RISER + nm(MN_E))
            if side == "left":
                x1 = self.left - nm(MN_E) - step
                x0 = x1 - GATE_RISER
            else:
                x0 = self.right + nm(MN_E) + step
                x1 = x0 + GATE_RISER
            vias = []
            for strap in straps(net):
                middle = (strap.y0 + strap.y1) // 2
                vias.append(self.paint("via1", Box(x0 + nm(MN_C1), middle - VIA1 // 2, x1 - nm(MN_C1),
                                                   middle + VIA1 // 2), net))
                if side == "left":
                    self.paint("m1", Box(x0, strap.y0, strap.x0, strap.y1), net)
                else:
                    self.paint("m1", Box(strap.x1, strap.y0, x1, strap.y1), net)
            low, high = min(via.y0 for via in vias), max(via.y1 for via in vias)
            self.paint("m2", Box(x0, low - nm(MN_C1), x1, high + nm(MN_C1)), net)

    # inner edge of the tie, each side far enough from every kind of shape inside
    def ring_box(self):
        distance = {"diff": self.polarity.diffusion_to_tie, "poly": nm(GAT_D), "pc": nm(CNT_E),
                    "m1": nm(M1_E) - RING_INSET, "gate": self.polarity.gate_to_tie}
        boxes = {"gate": [box for row in self.placed for box in row.gates]}
        for shape in self.drawing.shapes:
            name = self.kind(shape.layer)
            if name in distance:
                boxes.setdefault(name, []).append(shape.box)
        return Box(min(min(b.x0 for b in found) - distance[name] for name, found in boxes.items()),
                   min(min(b.y0 for b in found) - distance[name] for name, found in boxes.items()),
                   max(max(b.x1 for b in found) + distance[name] for name, found in boxes.items()),
                   max(max(b.y1 for b in found) + distance[name] for name, found in boxes.items()))

    def draw_ring(self):
        inner, net = self.inner, self.group.ring
        outer = inner.grown(RING)
        tie, contact = self.polarity.tie, self.polarity.tie_contact
        self.paint(tie, Box(outer.x0, outer.y0, outer.x1, inner.y0), net)
        self.paint(tie, Box(outer.x0, inner.y1, outer.x1, outer.y1), net)
        self.paint(tie, Box(outer.x0, inner.y0, inner.x0, inner.y1), net)
        self.paint(tie, Box(inner.x1, inner.y0, outer.x1, inner.y1), net)

        # contacts all round; the side columns stop short of the rows of contacts at top and bottom
        edge = (RING - CONTACT) // 2
        bottom = Box(outer.x0 + edge, outer.y0 + edge, outer.x1 - edge, outer.y0 + edge + CONTACT)
        top = Box(outer.x0 + edge, outer.y1 - edge - CONTACT, outer.x1 - edge, outer.y1 - edge)
        self.paint(contact, bottom, net)
        self.paint(contact, top, net)
        for x in (outer.x0 + edge, outer.x1 - edge - CONTACT):
            self.paint(contact, Box(x, bottom.y1 + nm(CNT_B), x + CONTACT, top.y0 - nm(CNT_B)), net)

        metal = outer.grown(-RING_INSET)
        sides = {"bottom": Box(metal.x0, metal.y0, metal.x1, metal.y0 + RING_METAL),
                 "top": Box(metal.x0, metal.y1 - RING_METAL, metal.x1, metal.y1),
                 "left": Box(metal.x0, metal.y0, metal.x0 + RING_METAL, metal.y1),
                 "right": Box(metal.x1 - RING_METAL, metal.y0, metal.x1, metal.y1)}
        for box in sides.values():
            self.paint("m1", box, net)
        if self.polarity.well:
            self.paint(self.polarity.well, outer.grown(nm(NW_E1)))
        return sides

    # the dummies' strap runs out to both sides of the ring
    def join_dummy_straps(self):
        net = self.group.ring
        for strap in (row.straps[net] for row in self.placed if net in row.straps):
            self.paint("m1", Box(self.ring_metal["left"].x0, strap.y0, strap.x0, strap.y1), net)
            self.paint("m1", Box(strap.x1, strap.y0, self.ring_metal["right"].x1, strap.y1), net)

    # an end dummy's outer column on the ring net runs out in Metal1 to the side of the ring beside it
    def join_dummy_sides(self):
        net = self.group.ring
        middle = (self.ring_metal["left"].x0 + self.ring_metal["right"].x1) // 2
        for column in (column for row in self.placed for column in row.ties):
            if (column.x0 + column.x1) // 2 < middle:
                self.paint("m1", Box(self.ring_metal["left"].x0, column.y0, column.x1, column.y1), net)
            else:
                self.paint("m1", Box(column.x0, column.y0, self.ring_metal["right"].x1, column.y1), net)

    def partner_nets(self):
        """Source and drain nets that partners hold alike, each mapped to its partner's, as A to B in the input pair."""
        found = {}
        for matched in self.group.sets:
            for pair in matched.partners:
                one, two = (self.cell.devices[name] for name in pair)
                for terminal in ("drain", "source"):
                    first, second = getattr(one, terminal), getattr(two, terminal)
                    if first != second and first not in found and second not in found:
                        found[first], found[second] = second, first
        return found

    # bus nets in several rows, and the ring net, rise in Metal3 near both ends of the rows
    # the right end takes the shared nets in reverse, so that partners trade neighbours between the ends
    def draw_bus_risers(self):
        ring = self.group.ring
        shared = [net for net in self.bus_nets if net != ring and sum(net in row.buses for row in self.placed) > 1]
        first = [ring] if ring in self.bus_nets else []
        nets = first + shared
        if not nets:
            return
        buses = [bus for net in nets for row in self.placed for bus in row.buses.get(net, [])]
        left = max(bus.x0 for bus in buses) + nm(MN_C1)
        right = min(bus.x1 for bus in buses) - nm(MN_C1)
        links = [(box.x0, box.x1) for box in self.links]
        starts = free_places(len(nets), left, right, links, True)
        if starts is None:
            raise LayoutError(f"group {self.group.name}: the rows are too short for the Metal3 risers of "
                              f"{', '.join(nets)}")
        taken = links + [(x, x + SD_RISER + LANDING) for x in starts]
        ends = free_places(len(nets), left, right, taken, False)
        if ends and nets[0] == ring and ends[0] - LANDING < starts[0] + SD_RISER + LANDING + nm(MN_E):
            ends = None
        places = [("left", x, net) for x, net in zip(starts, nets)]
        places += [("right", x, net) for x, net in zip(ends or [], first + shared[::-1])]

        # partner risers span the same heights, so that they cross the same buses and carry as much metal
        spans = {}
        for net in shared:
            crossed = [bus for row in self.placed for bus in row.buses.get(net, [])]
            spans[net] = (min(bus.y0 for bus in crossed) - nm(MN_C1), max(bus.y1 for bus in crossed) + nm(MN_C1))
        for net, partner in self.partner_nets().items():
            if net in spans and partner in spans:
                spans[net] = spans[partner] = (min(spans[net][0], spans[partner][0]),
                                               max(spans[net][1], spans[partner][1]))
        for side, x0, net in places:
            x1 = x0 + SD_RISER
            crossed = [bus for row in self.placed for bus in row.buses.get(net, [])]
            for bus in crossed:
                self.paint("via2", Box(x0, bus.y0, x1, bus.y1), net)
            low, high = spans.get(net, (min(bus.y0 for bus in crossed) - nm(MN_C1),
                                        max(bus.y1 for bus in crossed) + nm(MN_C1)))
            if net == ring:
                for edge in ("bottom", "top"):
                    landing = self.land_on_ring(self.ring_metal[edge], x0, x1, side, net)
                    low, high = min(low, landing.y0 - nm(MN_C1)), max(high, landing.y1 + nm(MN_C1))
            self.paint("m3", Box(x0, low, x1, high), net)

    def land_on_ring(self, metal, x0, x1, side, net):
        """Via2 from the riser and Via1 beside it, towards the middle, on a Metal2 pad over the ring's Metal1."""
        middle = (metal.y0 + metal.y1) // 2
        via2 = Box(x0, middle - VIA2 // 2, x1, middle + VIA2 // 2)
        start = x1 + nm(VN_B) if side == "left" else x0 - nm(VN_B) - VIA1
        via1 = Box(start, middle - VIA1 // 2, start + VIA1, middle + VIA1 // 2)
        pad = Box(min(via1.x0, via2.x0) - nm(MN_C1), metal.y0, max(via1.x1, via2.x1) + nm(MN_C1), metal.y1)
        self.paint("m2", pad, net)
        self.paint("via2", via2, net)
        self.paint("via1", via1, net)
        return via2

    def check_latchup(self):
        deepest = min(self.inner.width, self.inner.height) / 2000
        if deepest > self.polarity.latchup:
            raise LayoutError(f"group {self.group.name}: its middle lies {deepest:.2f} um from the ring, "
                              f"over the {self.polarity.latchup} um of LU.a and LU.b")

    def find_spots(self):
        ring = self.ring_metal["bottom"]
        middle = snap_down((ring.x0 + ring.x1) // 2)
        spots = {self.group.ring: ("m1", Box(middle - RING_METAL // 2, ring.y0, middle + RING_METAL // 2, ring.y1))}
        for row in self.placed:
            for net, (bus, *_) in row.buses.items():
                spots.setdefault(net, ("m2", Box(bus.x0, bus.y0, bus.x0 + bus.height, bus.y1)))
            for net, strap in row.straps.items():
                spots.setdefault(net, ("m1", Box(strap.x0, strap.y0, strap.x0 + STRAP, strap.y1)))
        return spots

from dataclasses import dataclass, field

from ..intent import flat_nets, read_block
from ..kit import M1_E, MN_C1, MN_E, SIDE_HALO, VN_A, VN_B, VN_C, nm
from .group import RING_METAL, VIA2, GroupLayout
from .row import VIA1, snap_down, snap_up
from .shapes import Box, Drawing, Label, LayoutError, Shape
from .tcl import write_tcl

# groups from the top of the column down, PMOS stack first and the bias groups last
COLUMN = ("p_stack", "input_pair", "n_stack", "tail", "n_bias", "n_casc", "p_casc")

# derived sizes
# a wire is a via and its end caps wide, and a landing as wide and long enough for the Mn.d area of 0.144 um2
WIRE = VIA2 + 2 * nm(MN_C1)
PAD = 500
# a pad's vias are arrays of up to CUTS by CUTS cuts, fewer where the group's metal leaves no room; the kit's Magic
# extraction gives each cut of Via1 to Via4 9 ohm, so that a stack of single cuts adds 36 ohm to a net
CUTS = 3
# Via1 on a gate strap is one row, as the strap is one cut high, and so twice as long
STRAP_CUTS = 2
# a ring strap meets its spine in a row of as many cuts as the spine's width holds
SPINE_CUTS = 4
TRUNK_MIN = 2000
SPACE = nm(MN_E)
GROUP_GAP = 4000
CHANNEL_GAP = 2000
TRUNK_PITCH = 1500
SPINE = 2000
STRAPS_PER_SIDE = 3
STEP = 100
CLEAR = 5000
STRAP_CLEAR = 1500
MIDDLE = 3000


@dataclass
class Placed:
    layout: GroupLayout
    pins: dict
    dx: int = 0
    dy: int = 0
    pads: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    cuts: dict = field(default_factory=dict)
    hosts: dict = field(default_factory=dict)

    @property
    def name(self):
        return self.layout.group.name

    def outline(self):
        """Extent of every shape of the group, in the block's coordinates."""
        boxes = [shape.box for shape in self.layout.drawing.shapes]
        return Box(min(b.x0 for b in boxes) + self.dx, min(b.y0 for b in boxes) + self.dy,
                   max(b.x1 for b in boxes) + self.dx, max(b.y1 for b in boxes) + self.dy)

    def block_net(self, net):
        return self.pins.get(net, "")


def _clear(box, shapes, layer, space):
    """No shape of the layer within space of box, whatever its net."""
    return all(box.apart(shape.box, space) for shape in shapes if shape.layer == layer)


def _landing(x, y, cuts=1, across=None):
    """Metal round a via array of cuts by cuts (across wide, where given), with its end caps, and no smaller than a
    single via's landing."""
    width, height = max(PAD, via_side(across or cuts) + 2 * nm(MN_C1)), wire(cuts)
    return Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def via_side(cuts):
    """Side of a via box that Magic fills with cuts in a row: each cut Vn.a, Vn.b apart, Vn.c inside the box."""
    return nm(cuts * VN_A + (cuts - 1) * VN_B + 2 * VN_C)


def wire(cuts):
    """Width of a wire that lands on a via array of cuts by cuts."""
    return via_side(cuts) + 2 * nm(MN_C1)


def _array(x, y, cuts, rows=None):
    """A via box of cuts across and rows (cuts unless given) high, centred on x and y."""
    width, height = via_side(cuts), via_side(cuts if rows is None else rows)
    return Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


# trunks are as wide as the widest pad's wire, so that any via array lands on them
TRUNK = wire(CUTS)


class BlockLayout:
    """Every group of a rendered block as its own subcell, in one column about the input pair's axis, with the
    groups' nets joined by Metal4 branches to Metal5 trunks at both sides and the rings strapped to the rails."""

    def __init__(self, block):
        self.block = block
        self.top = Drawing(block.name)
        self.groups = self.lay_out_groups()
        self.partners = {}
        self.axis = self.find_axis()
        self.sides = self.choose_sides()
        self.stack_groups()
        # the channels stand at equal distances from the axis, so that partner trunks mirror each other
        half = max(max(self.axis - placed.outline().x0, placed.outline().x1 - self.axis) for placed in self.groups)
        self.left_edge, self.right_edge = self.axis - half, self.axis + half
        self.branches = []
        self.route_signals()
        self.draw_supplies()
        self.label_inner_nets()

    def lay_out_groups(self):
        found = {}
        names = flat_nets(self.block)
        for instance in self.block.instances:
            cell = self.block.cells[instance.cell]
            if len(cell.groups) != 1:
                raise LayoutError(f"cell {cell.name} has {len(cell.groups)} matched groups; the writer draws exactly one")
            group = cell.groups[0]
            if group.name not in COLUMN:
                raise LayoutError(f"block {self.block.name}: the column has no place for group {group.name} "
                                  f"(known are {', '.join(COLUMN)})")
            if group.name in found:
                raise LayoutError(f"block {self.block.name}: group {group.name} is placed twice")
            layout = GroupLayout(cell, group)
            layout.drawing.name = f"{self.block.name}_{group.name}"
            found[group.name] = Placed(layout, names[instance.name])
        return [found[name] for name in COLUMN if name in found]

    def find_axis(self):
        pair = next((placed for placed in self.groups if placed.name == "input_pair"), self.groups[0])
        inner = pair.layout.inner
        return snap_down((inner.x0 + inner.x1) // 2)

    # each group centred on the axis, from the top down
    def stack_groups(self):
        y = 0
        for above, placed in zip([None] + self.groups, self.groups):
            inner = placed.layout.inner
            placed.dx = self.axis - snap_down((inner.x0 + inner.x1) // 2)
            placed.dy = 0
            outline = placed.outline()
            if above is not None:
                y -= self.gap(above, placed)
            placed.dy = y - outline.y1
            y = placed.outline().y0
            self.top.uses.append((placed.layout.drawing.name, placed.dx, placed.dy))

    def gap(self, above, below):
        """GROUP_GAP, or more where a group holds fold-node metal: that metal keeps the neighbour beyond the
        extraction's side halo, so that the neighbour shields neither partner more than the other."""
        inset = []
        for placed, facing in ((above, "y0"), (below, "y1")):
            outline = placed.outline()
            local = {name for name, net in placed.pins.items() if net in self.middle_nets()}
            boxes = [shape.box for shape in placed.layout.drawing.shapes if shape.net in local]
            if boxes:
                inset.append(min(box.y0 for box in boxes) - outline.y0 + placed.dy if facing == "y0"
                             else outline.y1 - max(box.y1 for box in boxes) - placed.dy)
        return max(GROUP_GAP, snap_up(nm(SIDE_HALO) - min(inset))) if inset else GROUP_GAP

    def middle_nets(self):
        return {net for net, (side, _) in self.sides.items() if side == "middle"}

    def choose_sides(self):
        """Partner nets on opposite sides at mirrored places, the first member's on the left, and the other nets
        alternating. Partner nets inside the block (the fold nodes A and B) run instead over the column at mirrored
        places near the axis, where the groups beneath them are alike and no other trunk runs beside them. A mirror's
        input and output (partner nets of which only one is a gate net, as C and OUT) are not alike, so they run side
        by side instead, outermost on the side of the output, the output outside."""
        sides = {}
        routed = self.nets_to_route()
        gates = {placed.block_net(device.gate) for placed in self.groups
                 for device in placed.layout.cell.devices.values()}
        beside = []
        for placed in self.groups:
            cell = placed.layout.cell
            for matched in placed.layout.group.sets:
                for first, second in matched.partners:
                    one, two = cell.devices[first], cell.devices[second]
                    for terminal in ("gate", "drain", "source"):
                        a, b = placed.block_net(getattr(one, terminal)), placed.block_net(getattr(two, terminal))
                        if a not in routed or b not in routed or a == b or a in sides or b in sides:
                            continue
                        if any({a, b} & set(pair) for pair in beside):
                            continue
                        if (a in gates) != (b in gates):
                            beside.append((a, b) if a in gates else (b, a))
                            continue
                        where = ("middle", "middle") if {a, b}.isdisjoint(self.block.ports) else ("left", "right")
                        index = len([net for net, (side, _) in sides.items() if side == where[0]])
                        sides[a], sides[b] = (where[0], index), (where[1], index)
                        self.partners[a] = b
        count = {"left": len({k for s, k in sides.values() if s == "left"}),
                 "right": len({k for s, k in sides.values() if s == "right"})}
        rings = {placed.block_net(placed.layout.group.ring) for placed in self.groups}
        taken = {net for pair in beside for net in pair}
        for net in routed:
            if net in sides or net in rings or net in taken:
                continue
            side = "left" if count["left"] <= count["right"] else "right"
            sides[net] = (side, count[side])
            count[side] += 1
        self.beside = beside
        for gate, output in beside:
            for net in (gate, output):
                sides[net] = ("right", count["right"])
                count["right"] += 1
        return sides

    def nets_to_route(self):
        seen = {}
        for placed in self.groups:
            for local, net in placed.pins.items():
                seen.setdefault(net, []).append(placed)
        return [net for net, where in seen.items() if len(where) > 1 or net in self.block.ports]

    # a net inside one group is labelled on the group's own metal, as in a cell's top cell
    def label_inner_nets(self):
        routed = set(self.sides) | {placed.block_net(placed.layout.group.ring) for placed in self.groups}
        for placed in self.groups:
            for local, net in placed.pins.items():
                if net in routed or local not in placed.layout.spots:
                    continue
                layer, box = placed.layout.spots[local]
                box = self.top.paint(layer, box.moved(placed.dx, placed.dy), net)
                self.top.labels.append(Label(net, layer, box, 0))

    def trunk_x(self, net):
        side, index = self.sides[net]
        if side == "middle":
            offset = self.offsets[index]
            return self.axis - offset if net in self.partners else self.axis + offset
        distance = 2 * CHANNEL_GAP + 2 * SPINE + CHANNEL_GAP // 2 + SPINE + index * TRUNK_PITCH
        return self.left_edge - distance if side == "left" else self.right_edge + distance

    # a pad on each group for each routed net, and a Metal4 branch from it out to the net's trunk
    def route_signals(self):
        self.offsets = {}
        for net, partner in self.partners.items():
            side, index = self.sides[net]
            if side == "middle":
                self.offsets[index] = self.middle_offset(net, partner)
        reach = {}
        for placed in self.groups:
            local = {net: name for name, net in placed.pins.items()}
            done = set()
            for net in self.sides:
                if net not in local or net in done:
                    continue
                partner = self.partners.get(net)
                if partner in local and partner not in done:
                    before = (reach[net][-1][1] - reach[partner][-1][1]) if net in reach and partner in reach else 0
                    at = self.trunk_x(net) if self.sides[net][0] == "middle" else None
                    ys = self.pad_pair(placed, (local[net], net), (local[partner], partner), before, at)
                    for name, y in zip((net, partner), ys):
                        reach.setdefault(name, []).append((placed, y))
                    done |= {net, partner}
                    continue
                reach.setdefault(net, []).append((placed, self.pad(placed, local[net], net)))
                done.add(net)
        for net, found in reach.items():
            for placed, y in found:
                placed.vias[net] = y
        self.match_stretches(reach)

        # the gates of partner devices are fed at every strap they have, so that no strap hangs on a group's riser
        self.further = []
        for placed in self.groups:
            local = {net: name for name, net in placed.pins.items()}
            for net, partner in self.partners.items():
                if net in local and partner in local and self.sides[net][0] != "middle":
                    self.pad_straps(placed, (local[net], net), (local[partner], partner))

        # partner trunks span the same heights, so that they mirror each other whole
        spans = {}
        for net, found in reach.items():
            ys = [y for placed, y in found] + [placed.vias[net] for placed, _ in found]
            ys += [y for name, y, _ in self.further if name == net]
            low, high = min(ys) - TRUNK // 2, max(ys) + TRUNK // 2
            if high - low < TRUNK_MIN:
                low, high = (low + high) // 2 - TRUNK_MIN // 2, (low + high) // 2 + TRUNK_MIN // 2
            spans[net] = (low, high)
        for net, partner in self.partners.items():
            if net in spans and partner in spans:
                both = (min(spans[net][0], spans[partner][0]), max(spans[net][1], spans[partner][1]))
                spans[net] = spans[partner] = both
        for net, found in reach.items():
            x = self.trunk_x(net)
            low, high = spans[net]
            trunk = Box(x - TRUNK // 2, low, x - TRUNK // 2 + TRUNK, high)
            self.top.paint("m5", trunk, net)
            for placed, _ in found:
                self.top.paint("via4", _array(x, placed.vias[net], placed.cuts[net]), net)
            for name, y, cuts in self.further:
                if name == net:
                    self.top.paint("via4", _array(x, y, cuts), net)
            port = self.block.ports.index(net) + 1 if net in self.block.ports else 0
            self.top.labels.append(Label(net, "m5", trunk, port))

    def middle_offset(self, net, partner):
        """The least distance from the axis, from MIDDLE up, at which both partners find a pad in every group that
        carries them, so that each trunk runs straight down over the column."""
        groups = [placed for placed in self.groups if {net, partner} & set(placed.pins.values())]
        widest = max(max(self.axis - placed.outline().x0, placed.outline().x1 - self.axis) for placed in groups)
        for offset in range(MIDDLE, widest, STEP):
            self.offsets[self.sides[net][1]] = offset
            if all(next(self.choices(placed, local, name, at=self.trunk_x(name)), None) is not None
                   for placed in groups for local, name in placed.pins.items() if name in (net, partner)):
                return offset
        raise LayoutError(f"block {self.block.name}: no two places at mirrored distances from the axis take pads of "
                          f"{net} and {partner} in every group that carries them")

    def match_stretches(self, reach):
        """The shorter of two partner trunks between two groups takes a hairpin at one end: its branch runs on in
        Metal4 under the trunk, away from the other group, and lands there, so that the path from pad to pad is as
        long as its partner's."""
        for net, partner in self.partners.items():
            if net not in reach or partner not in reach:
                continue
            ours = {placed.name: y for placed, y in reach[net]}
            theirs = {placed.name: y for placed, y in reach[partner]}
            groups = [placed for placed, _ in reach[net] if placed.name in theirs]
            for upper, lower in zip(groups, groups[1:]):
                lengths = {net: ours[upper.name] - ours[lower.name], partner: theirs[upper.name] - theirs[lower.name]}
                short = min(lengths, key=lengths.get)
                depth = snap_down((max(lengths.values()) - lengths[short]) // 2)
                if depth and not self.hairpin(short, lower, -depth) and not self.hairpin(short, upper, depth):
                    raise LayoutError(f"block {self.block.name}: no room for a hairpin of {depth / 1000} um on "
                                      f"the trunk of {short} beside group {lower.name} or {upper.name}")

    def hairpin(self, net, placed, depth):
        y = placed.vias[net]
        x = self.trunk_x(net)
        width = wire(placed.cuts[net])
        piece = Box(x - width // 2, min(y, y + depth) - width // 2, x - width // 2 + width,
                    max(y, y + depth) + width // 2)
        if not all(other == net or piece.apart(taken, SPACE) for other, taken in self.branches):
            return False
        self.top.paint("m4", piece, net)
        self.branches.append((net, piece))
        placed.vias[net] = y + depth
        return True

    def choices(self, placed, local, net, at=None, sizes=None, hosts=None):
        """Every place for a pad of the net on the group, in the block's coordinates, with vias of CUTS by CUTS cuts
        where they fit and of fewer only where none does (or of the sizes given), nearest the trunk's side first,
        or only those at the block's x given as at, or on the buses and straps given as hosts."""
        side, _ = self.sides[net]
        layout = placed.layout
        shapes = layout.drawing.shapes
        candidates = [("m2", bus, -1) for row in layout.placed for bus in row.buses.get(local, [])]
        candidates += [("m1", found[local], -1 if found[local].y1 <= row.gates[0].y0 else 1)
                       for row in layout.placed for found in (row.straps, row.top_straps) if local in found]
        if not candidates:
            raise LayoutError(f"group {placed.name}: net {local} ({net}) has no bus or gate strap to take a pad")
        if hosts is not None:
            candidates = [(layer, box, away) for layer, box, away in candidates if box in hosts]

        # a branch keeps clear of other partners' branches on its side where it can, so that neither partner has a
        # neighbour that the other lacks
        paired = {one: two for one, two in self.partners.items()} | {two: one for one, two in self.partners.items()}
        clear = [taken for other, taken in self.branches if other in paired and other not in (net, paired.get(net))
                 and self.sides[other][0] == side]

        def distance(candidate):
            y = (candidate[1].y0 + candidate[1].y1) // 2 + placed.dy
            return min([abs(y - (taken.y0 + taken.y1) // 2) for taken in clear] + [CLEAR])

        candidates.sort(key=lambda candidate: -distance(candidate))

        trunk = self.trunk_x(net)
        for cuts in sizes or self.sizes(net):
            for layer, box, away in candidates:
                y = snap_down((box.y0 + box.y1) // 2)
                margin = max(via_side(cuts * (STRAP_CUTS if layer == "m1" else 1)), PAD) // 2 + nm(MN_C1)
                xs = range(box.x0 + margin, box.x1 - margin + 1, STEP)
                if at is not None:
                    xs = [at - placed.dx] if box.x0 + margin <= at - placed.dx <= box.x1 - margin else []
                for x in (xs if side == "left" else reversed(xs)):
                    x = snap_down(x)
                    stack, top = self.stack(layer, x, y, local, cuts, box.height, away)
                    if stack is None:
                        break
                    # clear of the group's own metal of the same net too, so that no notch is left
                    if not all(_clear(shape.box, shapes, shape.layer, SPACE) for shape in stack
                               if shape.layer in ("m2", "m3")):
                        continue
                    if not all(_clear(shape.box, shapes, shape.layer, nm(VN_B)) for shape in stack
                               if shape.layer in ("via1", "via2")):
                        continue
                    bx, by = x + placed.dx, top + placed.dy
                    width = wire(cuts)
                    branch = Box(min(bx, trunk) - width // 2, by - width // 2, max(bx, trunk) + width // 2,
                                 by - width // 2 + width)
                    if abs(bx - trunk) < PAD:
                        branch = _landing(bx, by, cuts)
                    if all(other == net or branch.apart(taken, SPACE) for other, taken in self.branches):
                        yield bx, by, stack, branch, cuts, y + placed.dy

    def sizes(self, net):
        """Cuts across a pad's vias, most first: arrays on the nets that carry the signal (the block's ports and the
        partner nets, as the fold nodes and the mirror's input and output), where the wire's resistance costs phase
        margin, and single cuts on the bias nets, which carry no signal and leave the arrays room."""
        signal = set(self.block.ports) | set(self.partners) | set(self.partners.values())
        signal |= {net for pair in self.beside for net in pair}
        return range(CUTS, 0, -1) if net in signal else [1]

    def lay_pad(self, placed, local, net, choice, further=False):
        bx, by, stack, branch, cuts, host = choice
        for shape in stack:
            self.top.paint(shape.layer, shape.box.moved(placed.dx, placed.dy), net)
        self.top.paint("m4", branch, net)
        self.branches.append((net, branch))
        if further:
            self.further.append((net, by, cuts))
        else:
            placed.pads[local] = (bx, by)
            placed.cuts[net] = cuts
            placed.hosts[local] = host
        return by

    def pad_straps(self, placed, first, second):
        """Further pads of two partner gate nets, one on each strap of the group that holds no pad yet, at mirrored
        places, each pair as mirrored picks it; none where the two have unequal numbers of such straps (as a gate net
        partnered with a drain net, which has none)."""
        def unpadded(local, net):
            y = placed.hosts[local] - placed.dy
            return [found[local] for row in placed.layout.placed for found in (row.straps, row.top_straps)
                    if local in found and not found[local].y0 <= y <= found[local].y1]

        if len(unpadded(*first)) != len(unpadded(*second)):
            return
        for strap in unpadded(*first):
            best = self.mirrored(placed, first, second, hosts=([strap], unpadded(*second)))
            if best is None:
                raise LayoutError(f"group {placed.name}: no mirrored places for further pads of {first[1]} and "
                                  f"{second[1]} on their gate straps")
            choice, other = best
            self.lay_pad(placed, *first, choice, further=True)
            self.lay_pad(placed, *second, other, further=True)

    def pad(self, placed, local, net):
        for choice in self.choices(placed, local, net):
            return self.lay_pad(placed, local, net, choice)
        side, _ = self.sides[net]
        raise LayoutError(f"group {placed.name}: no room for a pad on net {local} ({net}) towards the {side}")

    def pad_pair(self, placed, first, second, before=0, at=None):
        """Pads of two partner nets at the mirrored places that mirrored picks, so that their branches are alike, or
        each where it fits when no mirrored pair of places is free. Symmetry about the middle of the rows answers a
        pair whose rows are turned half round from each other, and keeping the pads as far apart in height as in the
        group before (before, in nm) leaves the trunks the shortest hairpin."""
        best = self.mirrored(placed, first, second, at=at, before=before)
        if best is not None:
            choice, other = best
            return self.lay_pad(placed, *first, choice), self.lay_pad(placed, *second, other)
        if at is not None:
            raise LayoutError(f"group {placed.name}: no mirrored places for pads of {first[1]} and {second[1]} at "
                              f"{abs(at - self.axis) / 1000} um from the axis")
        return self.pad(placed, *first), self.pad(placed, *second)

    def mirrored(self, placed, first, second, at=None, hosts=(None, None), before=None):
        """The best pair of places for pads of two partner nets at mirrored places about the axis, with vias of as
        many cuts, or None: first the pair that stands symmetric about the middle of the rows it takes, then the one
        with the most cuts, then, where before is given, the one that keeps the first pad as far above the second as
        before (in nm)."""
        found = []
        for choice in self.choices(placed, *first, at=at, hosts=hosts[0]):
            for other in self.choices(placed, *second, at=2 * self.axis - choice[0], sizes=[choice[4]],
                                      hosts=hosts[1]):
                low, high = self.rows_between(placed, choice[5], other[5])
                kept = 0 if before is None else abs(choice[1] - other[1] - before)
                found.append((abs(choice[5] + other[5] - low - high), -choice[4], kept, len(found), choice, other))
        return tuple(min(found)[-2:]) if found else None

    @staticmethod
    def rows_between(placed, one, two):
        """Lowest and highest y of the rows that hold the two heights, in the block's coordinates."""
        spans = []
        for row in placed.layout.placed:
            low = min(shape.box.y0 for shape in row.shapes) + placed.dy
            high = max(shape.box.y1 for shape in row.shapes) + placed.dy
            if low <= one <= high or low <= two <= high:
                spans.append((low, high))
        return min(low for low, _ in spans), max(high for _, high in spans)

    @staticmethod
    def stack(layer, x, y, net, cuts=1, height=None, away=-1):
        """Vias and landings from a bus on Metal2, or a strap on Metal1, up to Metal4, in the group's coordinates,
        and the height of the upper vias: Via1 a row of cuts along the strap under a Metal2 landing that reaches
        away from the row (away is -1 below it, 1 above), Via2 as many rows as the bus holds (None where it holds
        none of that width), and Via3 an array of cuts by cuts."""
        shapes = []
        if layer == "m1":
            across = cuts * STRAP_CUTS
            via1 = _array(x, y, across, 1)
            # the landing's edge towards the row lies an end cap beyond the via, and the rest reaches away
            edge = y - away * (VIA1 // 2 + nm(MN_C1))
            y = edge + away * (wire(cuts) // 2)
            shapes += [Shape("via1", via1, net), Shape("m2", _landing(x, y, cuts, across), net)]
            rows = cuts
        else:
            fits = [count for count in range(cuts, 0, -1) if height is None or via_side(count) <= height]
            if not fits:
                return None, y
            rows = fits[0]
        shapes += [Shape("via2", _array(x, y, cuts, rows), net), Shape("m3", _landing(x, y, cuts), net),
                   Shape("via3", _array(x, y, cuts), net)]
        return shapes, y

    # VSS on Metal2 spines and a rail below the column, VDD on Metal3 spines and a rail above it
    def draw_supplies(self):
        rings = {}
        for placed in self.groups:
            rings.setdefault(placed.block_net(placed.layout.group.ring), []).append(placed)
        inner_x = (self.left_edge - CHANNEL_GAP // 2 - SPINE // 2, self.right_edge + CHANNEL_GAP // 2 + SPINE // 2)
        outer_x = (inner_x[0] - SPINE - CHANNEL_GAP, inner_x[1] + SPINE + CHANNEL_GAP)
        top = max(placed.outline().y1 for placed in self.groups) + GROUP_GAP
        bottom = min(placed.outline().y0 for placed in self.groups) - GROUP_GAP
        plan = {"VSS": ("m2", inner_x, bottom - SPINE), "VDD": ("m3", outer_x, top)}
        for net, groups in rings.items():
            if net not in plan:
                raise LayoutError(f"block {self.block.name}: no rail for ring net {net}")
            layer, (left, right), rail_y = plan[net]
            ys = []
            for placed in groups:
                ys += self.strap_ring(placed, net, layer, left, right)
            low = min(ys + [rail_y]) - SPINE // 2
            high = max(ys + [rail_y + SPINE]) + SPINE // 2
            for x in (left, right):
                self.top.paint(layer, Box(x - SPINE // 2, low, x + SPINE // 2, high), net)
            rail = self.top.paint(layer, Box(left - SPINE // 2, rail_y, right + SPINE // 2, rail_y + SPINE), net)
            self.top.labels.append(Label(net, layer, rail, self.block.ports.index(net) + 1
                                         if net in self.block.ports else 0))

    def strap_ring(self, placed, net, layer, left, right):
        """Metal1 straps from both sides of the ring out to the spines, at even spacing along each side."""
        metal = placed.layout.ring_metal
        ys = []
        low, high = metal["left"].y0 + placed.dy, metal["left"].y1 + placed.dy
        for x, edge in ((left, metal["left"].x0 + placed.dx), (right, metal["right"].x1 + placed.dx)):
            reach = via_side(SPINE_CUTS) // 2 + nm(MN_C1)
            x0, x1 = (x - reach, edge + RING_METAL) if x < edge else (edge - RING_METAL, x + reach)
            for y in self.strap_heights(low, high, x0, x1):
                self.top.paint("m1", Box(x0, y - RING_METAL // 2, x1, y - RING_METAL // 2 + RING_METAL), net)
                self.top.paint("via1", _array(x, y, SPINE_CUTS, 1), net)
                if layer == "m3":
                    self.top.paint("m2", _landing(x, y, 1, SPINE_CUTS), net)
                    self.top.paint("via2", _array(x, y, SPINE_CUTS, 1), net)
                ys.append(y)
        return ys

    def strap_heights(self, low, high, x0, x1):
        """Even spacing along a ring side, each strap moved off the partners' branches that pass over it, so that
        no partner runs along a strap that its partner lacks."""
        paired = set(self.partners) | set(self.partners.values())
        over = [(taken.y0 + taken.y1) // 2 for other, taken in self.branches
                if other in paired and taken.x0 < x1 and x0 < taken.x1]
        ys = []
        for number in range(STRAPS_PER_SIDE):
            nominal = snap_down(low + (high - low) * (2 * number + 1) // (2 * STRAPS_PER_SIDE))
            places = [nominal + step * sign for step in range(0, high - low, STEP) for sign in (1, -1)]
            for y in places:
                if not low + RING_METAL <= y <= high - RING_METAL:
                    continue
                if all(abs(y - branch) >= STRAP_CLEAR for branch in over) and \
                        all(abs(y - taken) >= RING_METAL + nm(M1_E) for taken in ys):
                    ys.append(y)
                    break
            else:
                ys.append(nominal)
        return ys


def draw_block(block):
    layout = BlockLayout(block)
    return [placed.layout.drawing for placed in layout.groups] + [layout.top]


def block_tcl(spice):
    block = read_block(spice)
    return write_tcl(draw_block(block), block.name)

from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from itertools import combinations
from pathlib import Path

import klayout.db as db

from .. import intent
from . import Outcome
from .extract import ExtractionError, extract, rail_reach

TIES = {"sg13_hv_nmos": "ptap", "sg13_lv_nmos": "ptap", "sg13_hv_pmos": "ntap", "sg13_lv_pmos": "ntap"}


@dataclass(frozen=True)
class Placed:
    """A finger mapped to its schematic device, or to the declared dummies it could be."""

    finger: object
    group: str
    devices: tuple
    dummy: bool

    @property
    def device(self):
        return self.devices[0]

    @property
    def named(self):
        return " or ".join(self.devices)


def check_layout(spice, gds):
    """The four invariants of every group, read from the GDS and held to the rendered netlist."""
    try:
        cell = intent.read_cell(spice)
    except intent.IntentError as error:
        return [Outcome(Path(spice).stem, "layout", failures=[str(error)])]
    return check_drawn(cell, gds)[0]


def check_block_layout(spice, gds):
    """The four invariants of every group subcell of a block, and the straps from each ring to its rail."""
    try:
        cell = intent.flatten(intent.read_block(spice))
    except intent.IntentError as error:
        return [Outcome(Path(spice).stem, "layout", failures=[str(error)])]
    outcomes, found, placed = check_drawn(cell, gds)
    if found is None:
        return outcomes
    rings = {group.name: ring_of(cell, group, [item for item in placed if item.group == group.name], found)
             for group in cell.groups}
    rails = rail_reach(found, [ring.metal for ring in rings.values() if ring])
    return outcomes + [check_straps(cell, group, rings[group.name], rails)
                       for group in cell.groups]


def check_drawn(cell, gds):
    try:
        found = extract(gds, cell.name)
    except ExtractionError as error:
        return [Outcome(cell.name, "layout", failures=[str(error)])], None, []

    where = Path(gds).name
    reading = Outcome(cell.name, "layout", note=f"{len(found.fingers)} fingers")
    if not found.fingers:
        reading.failures.append(f"{where}: no MOS device found in cell {cell.name}")
    placed = map_fingers(cell, found, where, reading.failures)
    outcomes = [reading, check_groups(cell, found, where)]
    for group in cell.groups:
        mine = [finger for finger in placed if finger.group == group.name]
        outcomes += [check_centroid(cell, group, mine, found.dbu), check_dummies(cell, group, mine, found.dbu),
                     check_ring(cell, group, mine, found), check_fingers(cell, group, mine)]
    return outcomes + [junction_areas(cell, found, where)], found, placed


def junction_areas(cell, found, where):
    """Drawn source and drain diffusion of every net, a count from the drawing beside the extracted junction area."""
    outcome = Outcome(cell.name, "junction")
    areas = {}
    for names, area in found.junctions.items():
        if len(names) != 1:
            outcome.failures.append(f"{where}: diffusion of {area * found.dbu ** 2:.3f} um2 is on a net "
                                    f"{'labelled ' + ', '.join(names) if names else 'that no label names'}")
            continue
        areas[names[0]] = area * found.dbu ** 2
    if not areas and not outcome.failures:
        outcome.failures.append(f"{where}: no source or drain diffusion found in cell {cell.name}")
    outcome.note = ", ".join(f"{net} {area:.3f} um2" for net, area in sorted(areas.items()))
    return outcome


def _at(finger, dbu):
    x, y = finger.centre
    return f"({x * dbu:.3f}, {y * dbu:.3f}) um"


def map_fingers(cell, found, where, failures):
    """Each finger to the schematic device of its model, gate net and diffusion nets."""
    group_of = {name: group.name for group in cell.groups for name in group.members + group.dummies}
    dummies = {name for group in cell.groups for name in group.dummies}
    placed = []
    for finger in found.fingers:
        at = f"finger at {_at(finger, found.dbu)} in {finger.subcell}"
        terminals = [finger.gate] + [terminal.names for terminal in finger.diffusion]
        if any(not names for names in terminals):
            failures.append(f"{where}: {at} touches a net that no label names")
            continue
        joined = [names for names in terminals if len(names) > 1]
        if joined:
            failures.append(f"{where}: {at} touches one net labelled with several schematic nets "
                            f"({', '.join(joined[0])})")
            continue
        gate, one, two = (names[0] for names in terminals)
        candidates = sorted(name for name, device in cell.devices.items()
                            if device.model == finger.model and device.gate == gate
                            and sorted((device.drain, device.source)) == sorted((one, two)))
        described = f"{at} ({finger.model}, gate {gate}, diffusion {one} and {two})"
        if not candidates:
            failures.append(f"{where}: {described} maps to no schematic device")
            continue

        # a finger in a group's subcell is one of that group's devices where it can be
        own = [name for name in candidates if f"{cell.name}_{group_of.get(name, '')}" == finger.subcell]
        candidates = own or candidates
        groups = {group_of.get(name, "") for name in candidates}
        if len(candidates) > 1 and not (set(candidates) <= dummies and len(groups) == 1):
            failures.append(f"{where}: {described} could be any of {', '.join(candidates)}")
            continue
        group = groups.pop()
        if not group:
            failures.append(f"{where}: {described} maps to {candidates[0]}, which is in no matched group")
            continue
        if finger.subcell != f"{cell.name}_{group}":
            failures.append(f"{where}: {described} maps to {', '.join(candidates)} of group {group}, "
                            f"but lies outside the subcell {cell.name}_{group}")
            continue
        placed.append(Placed(finger, group, tuple(candidates), candidates[0] in dummies))
    return placed


def check_groups(cell, found, where):
    outcome = Outcome(cell.name, "groups", note=", ".join(group.name for group in cell.groups))
    drawn = {name[len(cell.name) + 1:] for name in found.subcells if name.startswith(cell.name + "_")}
    named = {group.name for group in cell.groups}
    for name in sorted(named - drawn):
        outcome.failures.append(f"{where}: group {name} of the netlist has no subcell {cell.name}_{name}")
    for name in sorted(drawn - named):
        outcome.failures.append(f"{where}: subcell {cell.name}_{name} is no group of the netlist")
    return outcome


def centroid(fingers):
    """Mean gate centre, exact, in database units."""
    count = len(fingers)
    return (sum(Fraction(finger.box[0] + finger.box[2], 2) for finger in fingers) / count,
            sum(Fraction(finger.box[1] + finger.box[3], 2) for finger in fingers) / count)


def doubled_sums(fingers):
    """Sums of the gate centres in x and y, doubled so that they stay whole database units."""
    return (sum(finger.box[0] + finger.box[2] for finger in fingers),
            sum(finger.box[1] + finger.box[3] for finger in fingers))


def centroid_offset(one, two):
    """How far the mean gate centre of fingers two lies from that of fingers one, in database units, from whole
    sums each scaled by the other device's finger count, so that an offset of any size shows."""
    first, second = doubled_sums(one), doubled_sums(two)
    scaled = [(first[axis] * len(two), second[axis] * len(one)) for axis in (0, 1)]
    return tuple(Fraction(b - a, 2 * len(one) * len(two)) for a, b in scaled)


def _units(value):
    text = f"{float(value):.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def check_centroid(cell, group, placed, dbu):
    outcome = Outcome(cell.name, "centroid", group.name)
    centres = []
    for number, matched in enumerate(group.sets):
        drawn = {}
        for name in matched.devices:
            fingers = [item.finger for item in placed if not item.dummy and item.device == name]
            if not fingers:
                outcome.failures.append(f"set {number}: {name} has no finger in the layout")
                continue
            drawn[name] = fingers
        for first, second in combinations(drawn, 2):
            dx, dy = centroid_offset(drawn[first], drawn[second])
            if dx or dy:
                one, two = centroid(drawn[first]), centroid(drawn[second])
                outcome.failures.append(
                    f"set {number}: {first} at ({_units(one[0])}, {_units(one[1])}) and {second} at "
                    f"({_units(two[0])}, {_units(two[1])}) database units differ by ({_units(dx)}, {_units(dy)})")
        fingers = [item.finger for item in placed if not item.dummy and item.device in matched.devices]
        if fingers:
            centres.append((number, fingers))
    if group.primitive == "cascode_stack":
        for (first, one), (second, two) in zip(centres, centres[1:]):
            directions = {finger.vertical for finger in one + two}
            if len(directions) > 1:
                outcome.failures.append(f"rows of set {first} and set {second} run in different directions")
                continue

            # gates that run in y stand in rows along x
            axis = 0 if directions.pop() else 1
            if centroid_offset(one, two)[axis]:
                outcome.failures.append(f"rows of set {first} and set {second} are centred at {'xy'[axis]} = "
                                        f"{_units(centroid(one)[axis])} and {_units(centroid(two)[axis])} "
                                        "database units")
    if centres and outcome.passed:
        x, y = centroid(centres[0][1])
        outcome.note = f"at ({float(x) * dbu:.4f}, {float(y) * dbu:.4f}) um"
    return outcome


def rows_of(placed):
    """Fingers side by side along their rows, rows in order across them."""
    rows = []
    for vertical in (True, False):
        fingers = sorted((item for item in placed if item.finger.vertical == vertical),
                         key=lambda item: _span(item.finger, vertical))
        for item in fingers:
            low, high = _span(item.finger, vertical)
            if rows and rows[-1][0] == vertical and low < rows[-1][2]:
                rows[-1][2] = max(rows[-1][2], high)
                rows[-1][3].append(item)
            else:
                rows.append([vertical, low, high, [item]])
    return [sorted(items, key=lambda item: item.finger.centre[0 if vertical else 1])
            for vertical, _, _, items in rows]


def _span(finger, vertical):
    x0, y0, x1, y1 = finger.box
    return (y0, y1) if vertical else (x0, x1)


def check_dummies(cell, group, placed, dbu):
    outcome = Outcome(cell.name, "dummies", group.name)
    rows = rows_of(placed)
    if not rows:
        outcome.failures.append("no finger of the group was found in the layout")
    for number, row in enumerate(rows):
        ends = [("first", row[0], row[1:2]), ("last", row[-1], row[-2:-1])]
        for side, item, inner in ends:
            if not item.dummy:
                outcome.failures.append(f"row {number}: the {side} finger, at {_at(item.finger, dbu)}, "
                                        f"is {item.device}, not a dummy")
            elif item.finger.gate[0] != group.ring:
                outcome.failures.append(f"row {number}: the {side} finger, dummy {item.named}, has its gate on "
                                        f"{item.finger.gate[0]}, not on the off rail {group.ring}")
            elif inner and not _share(item.finger, inner[0].finger):
                outcome.failures.append(f"row {number}: the {side} finger, dummy {item.named}, shares no "
                                        f"diffusion with its neighbour {inner[0].device}")
        if outcome.passed:
            outcome.failures += _ends_alike(cell, group, row, number)
    outcome.note = f"{len(rows)} row{'s' if len(rows) > 1 else ''}"
    return outcome


def _share(one, two):
    """Two fingers on one piece of diffusion between them."""
    return any(a.box == b.box for a in one.diffusion for b in two.diffusion)


def _loaded(row):
    """The first member from one end of a row and the net of the diffusion that the dummy beside it shares."""
    for index, item in enumerate(row):
        if not item.dummy:
            if index == 0:
                return None
            dummy = row[index - 1].finger
            shared = [a.names for a in item.finger.diffusion for b in dummy.diffusion if a.box == b.box]
            return (item.device, shared[0][0]) if shared else None
    return None


def _ends_alike(cell, group, row, number):
    """The dummies at the two ends of a row load the members of their set alike."""
    left, right = _loaded(row), _loaded(row[::-1])
    if left is None or right is None:
        return []
    sets = [matched for matched in group.sets if left[0] in matched.devices]
    if not sets or right[0] not in sets[0].devices:
        return [f"row {number}: the end dummies sit beside {left[0]} and {right[0]}, which are in no one matched set"]
    if intent.ends_alike(left[1], right[1], sets[0], cell.devices):
        return []
    return [f"row {number}: the end dummies share diffusion on {left[1]} (beside {left[0]}) and {right[1]} (beside "
            f"{right[0]}), which load the members of the set unequally"]


def check_ring(cell, group, placed, found):
    outcome = Outcome(cell.name, "ring", group.name)
    members = [item for item in placed if not item.dummy]
    models = {cell.devices[item.device].model for item in members}
    kinds = {TIES[model] for model in models if model in TIES}
    if len(kinds) != 1:
        outcome.failures.append(f"no single tie kind for the models {', '.join(sorted(models)) or 'none'}")
        return outcome
    kind = kinds.pop()
    word = "substrate tie" if kind == "ptap" else "well tie"
    ring = ring_of(cell, group, placed, found)
    if ring is None:
        outcome.failures.append(f"no {word} in subcell {cell.name}_{group.name}")
        return outcome
    gates = _gates(placed)
    for layer, region in ((word, ring.diffusion), (f"Metal1 over the {word}", ring.metal)):
        if not encircling(region, gates):
            outcome.failures.append(f"the {layer} does not close a loop around every gate of the group")
    if ring.hole:
        contacts = db.Region()
        for tie in ring.ties:
            contacts += tie.contacts
        counts = side_counts(ring.hole.bbox(), contacts)
        bare = [side for side, count in counts.items() if not count]
        if bare:
            outcome.failures.append(f"the {word} has no contact on its {' and '.join(bare)} "
                                    f"side{'s' if len(bare) > 1 else ''} "
                                    f"({', '.join(f'{side} {count}' for side, count in counts.items())})")
        else:
            outcome.note = "contacts " + ", ".join(f"{side} {count}" for side, count in counts.items())
    for tie in ring.ties:
        if tie.names != (group.ring,):
            text = ", ".join(tie.names) if tie.names else "no labelled net"
            outcome.failures.append(f"a piece of the {word} reaches {text} through contacts and metal, "
                                    f"not the ring net {group.ring}")
            break
    return outcome


@dataclass(frozen=True)
class Ring:
    """A group's tie in its subcell, the Metal1 of the tie's net over it and the hole that holds every gate, in
    database units of the named cell."""

    ties: tuple
    diffusion: object
    metal: object
    hole: object


def _gates(placed):
    gates = db.Region()
    for item in placed:
        gates.insert(db.Box(*item.finger.box))
    return gates


def ring_of(cell, group, placed, found):
    """The ring of a group subcell, or None where the subcell has no tie of its members' polarity."""
    kinds = {TIES.get(cell.devices[item.device].model) for item in placed if not item.dummy}
    ties = [tie for tie in found.taps.get(f"{cell.name}_{group.name}", []) if tie.kind in kinds]
    if not ties:
        return None
    diffusion, metal = db.Region(), db.Region()
    for tie in ties:
        diffusion += tie.shapes
        metal += tie.metal
    diffusion.merge()

    # the ring's Metal1 is the part that lies over the tie, which leaves out straps that cross the group
    return Ring(tuple(ties), diffusion, metal & diffusion, encircling(diffusion, _gates(placed)))


def encircling(region, gates):
    """The hole of the merged region that holds every gate, or None."""
    for polygon in region.merged().each():
        for hole in range(polygon.holes()):
            inside = db.Polygon(list(polygon.each_point_hole(hole)))
            if gates.not_inside(db.Region(inside)).is_empty():
                return inside
    return None


def side_of(inner, centre):
    """The side of a ring around the box inner on which a point lies, or None beyond a corner of inner."""
    across = inner.bottom <= centre.y <= inner.top
    along = inner.left <= centre.x <= inner.right
    if across and centre.x < inner.left:
        return "left"
    if across and centre.x > inner.right:
        return "right"
    if along and centre.y < inner.bottom:
        return "bottom"
    if along and centre.y > inner.top:
        return "top"
    return None


def side_counts(inner, contacts):
    """Contacts on each side of a ring around the box inner. A contact beyond a corner of inner is on no side."""
    counts = {"left": 0, "right": 0, "bottom": 0, "top": 0}
    for contact in contacts.each():
        side = side_of(inner, contact.bbox().center())
        if side:
            counts[side] += 1
    return counts


STRAPS_PER_SIDE = 2
OPPOSITE = (("left", "right"), ("bottom", "top"))


def check_straps(cell, group, ring, rails):
    """Straps from the ring to the label of its rail, counted on each side of the ring.

    A strap is Metal1 that leaves the ring's own metal and reaches the rail's label through metal and vias with
    no ring conducting, so a strap that stops short, loses a via or ends on a spine that reaches no label does not
    count. Two opposite sides must have STRAPS_PER_SIDE straps each, whichever way the block is turned. Metal1
    that leaves the ring outwards and reaches neither the rail's label nor another ring is an open strap.
    """
    outcome = Outcome(cell.name, "straps", group.name)
    if ring is None:
        outcome.failures.append(f"no tie found in subcell {cell.name}_{group.name}")
        return outcome
    if ring.hole is None:
        outcome.failures.append("the tie does not close a loop around the group, so its sides can't be told")
        return outcome
    inner = ring.hole.bbox()
    pieces = rails.metal.interacting(ring.metal)
    reach = rails.reach.get(group.ring, db.Region())

    junctions = db.Region()
    for strap in pieces.overlapping(reach).each():
        junctions += db.Region(strap).sized(1) & ring.metal
    counts = side_counts(inner, junctions)
    found_text = ", ".join(f"{side} {count}" for side, count in counts.items())
    if not any(all(counts[side] >= STRAPS_PER_SIDE for side in pair) for pair in OPPOSITE):
        nearest = max(OPPOSITE, key=lambda pair: sum(counts[side] for side in pair))
        for side in (side for side in nearest if counts[side] < STRAPS_PER_SIDE):
            outcome.failures.append(f"the ring has {counts[side]} straps to its rail {group.ring} on its {side} side, "
                                    f"under {STRAPS_PER_SIDE} ({found_text})")

    # metal inside the ring's outer edge is the group's own
    others = rails.rings - ring.metal
    open_straps = pieces.not_overlapping(reach).not_interacting(others).not_inside(db.Region(ring.diffusion.bbox()))
    places = []
    for strap in open_straps.each():
        centre = (db.Region(strap).sized(1) & ring.metal).bbox().center()
        side = side_of(inner, centre)
        along = centre.y if side in ("left", "right") else centre.x
        places.append((side or "", along, centre))
    for side, along, centre in sorted(places, key=lambda place: place[:2]):
        where = f"on its {side} side at {'y' if side in ('left', 'right') else 'x'} = {along * rails.dbu:.3f} um" \
            if side else f"at a corner, at ({centre.x * rails.dbu:.3f}, {centre.y * rails.dbu:.3f}) um"
        outcome.failures.append(f"a strap leaves the ring {where} and reaches no label {group.ring}")
    if outcome.passed:
        outcome.note = found_text
    return outcome


def orientation(item, device):
    """Gate direction and the side of the source, or 'both' where source and drain are one net."""
    finger = item.finger
    direction = "vertical" if finger.vertical else "horizontal"
    if device.source == device.drain:
        return direction, "both"
    terminal = next(terminal for terminal in finger.diffusion if terminal.names == (device.source,))
    axis = 0 if finger.vertical else 1
    middle = finger.box[axis] + finger.box[axis + 2]
    before = terminal.box[axis] + terminal.box[axis + 2] < middle
    return direction, ("left" if before else "right") if finger.vertical else ("below" if before else "above")


def check_fingers(cell, group, placed):
    outcome = Outcome(cell.name, "fingers", group.name)

    # each device, or each like set of dummies, has its schematic finger count
    drawn = Counter(item.devices for item in placed)
    expected = Counter()
    for devices in drawn:
        expected[devices] = sum(cell.devices[name].fingers for name in devices)
    pooled = {name for devices in expected for name in devices}
    for name in group.members + group.dummies:
        if name in cell.devices and name not in pooled:
            expected[(name,)] = cell.devices[name].fingers
    for devices in sorted(expected):
        if drawn[devices] != expected[devices]:
            outcome.failures.append(f"{' or '.join(devices)}: {drawn[devices]} fingers drawn, "
                                    f"{expected[devices]} in the schematic")

    # each finger at the length and finger width of its device, or of one of the dummies it could be
    wrong_sizes = {}
    for item in placed:
        size = (round(item.finger.length, 4), round(item.finger.width, 4))
        wanted = [(round(cell.devices[name].length, 4), round(cell.devices[name].finger_width, 4))
                  for name in item.devices]
        if size not in wanted:
            wrong_sizes.setdefault((item.named, wanted[0]), set()).add(size)
    for (named, wanted), sizes in sorted(wrong_sizes.items()):
        found = ", ".join(f"{length:g} by {width:g} um" for length, width in sorted(sizes))
        outcome.failures.append(f"{named}: fingers drawn {found}, against {wanted[0]:g} by {wanted[1]:g} um "
                                "in the schematic")

    for number, matched in enumerate(group.sets):
        members = [(name, ratio) for name, ratio in matched.members if name in cell.devices]
        counts = {name: drawn[(name,)] for name, _ in members}
        units = {name: Fraction(counts[name], ratio) for name, ratio in members}
        if len(set(units.values())) > 1:
            found = ", ".join(f"{name} {counts[name]} for ratio {ratio}" for name, ratio in members)
            outcome.failures.append(f"set {number}: drawn finger counts are not in the stated ratio ({found})")
        classes = {}
        for name, ratio in members:
            tally = Counter(orientation(item, cell.devices[name]) for item in placed
                            if not item.dummy and item.device == name)
            classes[name] = {key: Fraction(value, ratio) for key, value in tally.items()}
        names = list(classes)
        for first, second in zip(names, names[1:]):
            if classes[first] != classes[second]:
                outcome.failures.append(f"set {number}: orientation classes differ after dividing by the ratio "
                                        f"({first} {_classes(classes[first])}; {second} {_classes(classes[second])})")
        shapes = {(item.finger.length, item.finger.width) for item in placed
                  if not item.dummy and item.device in matched.devices}
        if len(shapes) > 1:
            found = ", ".join(f"{length:g} by {width:g} um" for length, width in sorted(shapes))
            outcome.failures.append(f"set {number}: fingers of more than one length or width ({found})")
    return outcome


def _classes(tally):
    return ", ".join(f"{direction} source {side} {float(count):g}" for (direction, side), count in sorted(tally.items()))

"""Random layout faults, planted one at a time in a copy of the built cells and blocks: a score, no gate."""
import argparse
import os
import random
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import pieplace.layout.group as writer
from pieplace.check.layout import check_block_layout, check_layout
from pieplace.check.schematic import check_block, check_schematic
from pieplace.intent import IntentError, flat_nets, read_block, read_cell
from pieplace.layout import LayoutError, draw_cell
from pieplace.layout.block import SPINE, BlockLayout
from pieplace.layout.shapes import Box, Shape
from pieplace.layout.tcl import write_tcl

KINDS = ("dummy_removed", "off_centroid", "flipped_finger", "ring_gap")
STRAP_KINDS = ("straps_cut", "spine_via_removed", "spine_removed")
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# a cut strap keeps this much Metal1, measured from the ring's inner edge
STUB = 1000


@dataclass(frozen=True)
class Place:
    """Where a fault can go: a group of a cell or block, or for spine_removed the rail net of a block."""

    spice: Path
    name: str
    part: str
    kind: str
    block: bool = False


def kinds_for(group):
    """A group whose sets hold one device each has no partner to be off-centre or unlike."""
    partnered = any(len(matched.members) > 1 for matched in group.sets)
    return [kind for kind in KINDS if partnered or kind in ("dummy_removed", "ring_gap")]


def cell_places(spice, name):
    return [Place(spice, name, group.name, kind) for group in read_cell(spice).groups for kind in kinds_for(group)]


def block_places(spice, name):
    block = read_block(spice)
    nets = flat_nets(block)
    places, rails = [], []
    for instance in block.instances:
        for group in block.cells[instance.cell].groups:
            places += [Place(spice, name, group.name, kind, True) for kind in kinds_for(group) + list(STRAP_KINDS[:2])]
            rails.append(nets[instance.name][group.ring])
    return places + [Place(spice, name, net, "spine_removed", True) for net in dict.fromkeys(rails)]


def remove_dummy(rows, random_draw):
    number = random_draw.randrange(len(rows))
    row = rows[number]
    end = random_draw.choice((0, -1))
    fingers = list(row.fingers)
    removed = fingers.pop(end)
    rows[number] = replace(row, fingers=tuple(fingers))
    return f"row {number}, {'left' if end == 0 else 'right'} end dummy {removed.device} removed"


def swap_fingers(rows, random_draw):
    choices = [(number, i, j) for number, row in enumerate(rows) for i, one in enumerate(row.fingers)
               for j, two in enumerate(row.fingers)
               if i < j and not one.dummy and not two.dummy and one.device != two.device]
    if not choices:
        return None
    number, i, j = random_draw.choice(choices)
    fingers = list(rows[number].fingers)
    fingers[i], fingers[j] = fingers[j], fingers[i]
    rows[number] = replace(rows[number], fingers=tuple(fingers))
    return f"row {number}, {fingers[j].device} at place {i} and {fingers[i].device} at place {j} swapped"


def flip_finger(rows, random_draw):
    choices = [(number, i) for number, row in enumerate(rows) for i, finger in enumerate(row.fingers)
               if not finger.dummy]
    number, i = random_draw.choice(choices)
    fingers = list(rows[number].fingers)
    finger = fingers[i]
    fingers[i] = replace(finger, left=finger.right, right=finger.left, source_left=not finger.source_left)
    rows[number] = replace(rows[number], fingers=tuple(fingers))
    return f"row {number}, {finger.device} at place {i} flipped"


def cut(box, gap):
    """The parts of box outside gap."""
    if gap.x1 <= box.x0 or box.x1 <= gap.x0 or gap.y1 <= box.y0 or box.y1 <= gap.y0:
        return [box]
    parts = [(box.x0, box.y0, gap.x0, box.y1), (gap.x1, box.y0, box.x1, box.y1),
             (max(box.x0, gap.x0), box.y0, min(box.x1, gap.x1), gap.y0),
             (max(box.x0, gap.x0), gap.y1, min(box.x1, gap.x1), box.y1)]
    return [Box(*part) for part in parts if part[0] < part[2] and part[1] < part[3]]


def cut_ring(drawing, polarity, random_draw):
    sides = [shape.box for shape in drawing.shapes if shape.layer == polarity.tie]
    side = random_draw.choice(sides)
    along = side.width >= side.height
    low, high = (side.x0, side.x1) if along else (side.y0, side.y1)
    spot = writer.snap_down(random_draw.randrange(low, high))
    if along:
        gap = Box(spot - writer.RING, side.y0, spot + writer.RING, side.y1)
    else:
        gap = Box(side.x0, spot - writer.RING, side.x1, spot + writer.RING)
    kept = []
    for shape in drawing.shapes:
        if shape.layer in (polarity.tie, polarity.tie_contact):
            kept += [Shape(shape.layer, part, shape.net) for part in cut(shape.box, gap)]
        else:
            kept.append(shape)
    drawing.shapes = kept
    return f"gap at ({spot / 1000:.3f} um) in the {'horizontal' if along else 'vertical'} side at " \
           f"{(side.y0 if along else side.x0) / 1000:.3f} um"


def plant(cell, group, kind, random_draw, draw, subcell):
    """The faulty drawings that draw() returns and what was done, or None where the group offers no such place."""
    said = []
    original = writer.plan_group

    def planted(whole, chosen):
        rows = original(whole, chosen)
        if chosen.name == group.name and kind != "ring_gap":
            action = {"dummy_removed": remove_dummy, "off_centroid": swap_fingers,
                      "flipped_finger": flip_finger}[kind]
            said.append(action(rows, random_draw))
        return rows

    writer.plan_group = planted
    try:
        drawings = draw()
    finally:
        writer.plan_group = original
    if kind == "ring_gap":
        drawing = next(drawing for drawing in drawings if drawing.name == subcell)
        polarity = writer.MODELS[cell.devices[group.members[0]].model]
        said.append(cut_ring(drawing, polarity, random_draw))
    return (drawings, said[0]) if said and said[0] else None


# straps and spines of a block's top drawing

def um(value):
    return f"{value / 1000:.3f}"


def centre(box):
    return (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2


def ring_net(placed):
    return placed.block_net(placed.layout.group.ring)


def ring_side(placed, side):
    return placed.layout.ring_metal[side].moved(placed.dx, placed.dy)


def straps(layout, placed, side):
    """Metal1 straps of the top drawing that leave one side of a group's ring, from the bottom up."""
    edge = ring_side(placed, side)
    x = edge.x0 if side == "left" else edge.x1
    found = [shape for shape in layout.top.shapes if shape.layer == "m1" and shape.net == ring_net(placed)
             and shape.box.x0 < x < shape.box.x1 and edge.y0 <= shape.box.y0 and shape.box.y1 <= edge.y1]
    return sorted(found, key=lambda shape: shape.box.y0)


def spine_stack(layout, strap):
    """Via1 at the spine end of a strap, and on a Metal3 spine the Metal2 landing and Via2 above it."""
    box = strap.box
    via = next(shape for shape in layout.top.shapes if shape.layer == "via1" and shape.net == strap.net
               and box.x0 <= shape.box.x0 and shape.box.x1 <= box.x1 and box.y0 <= shape.box.y0
               and shape.box.y1 <= box.y1)
    # spines and rails are left out by their width, because the middle of one may fall on a via
    return [shape for shape in layout.top.shapes if shape.net == strap.net and centre(shape.box) == centre(via.box)
            and shape.layer in ("via1", "m2", "via2") and shape.box.width < SPINE]


def spine(layout, net, side):
    found = [shape for shape in layout.top.shapes if shape.net == net and shape.layer in ("m2", "m3")
             and shape.box.width == SPINE and shape.box.height > SPINE]
    return min(found, key=lambda shape: shape.box.x0) if side == "left" else max(found, key=lambda shape: shape.box.x0)


def rail(layout, net):
    return next(shape for shape in layout.top.shapes if shape.net == net and shape.layer in ("m2", "m3")
                and shape.box.height == SPINE and shape.box.width > SPINE)


def without(shapes, removed, changed=None):
    """shapes less those in removed, and each shape whose id is a key of changed swapped for the shapes it maps to."""
    gone = {id(shape) for shape in removed}
    changed = changed or {}
    kept = []
    for shape in shapes:
        if id(shape) in gone:
            continue
        kept += changed.get(id(shape), [shape])
    return kept


def cut_straps(layout, placed, random_draw):
    side = random_draw.choice(("left", "right"))
    chosen = straps(layout, placed, side)
    if not chosen:
        return None
    edge = ring_side(placed, side)
    stacks = [shape for strap in chosen for shape in spine_stack(layout, strap)]
    stubs = {}
    for strap in chosen:
        box = strap.box
        if side == "left":
            stub = Box(edge.x1 - STUB, box.y0, box.x1, box.y1)
        else:
            stub = Box(box.x0, box.y0, edge.x0 + STUB, box.y1)
        stubs[id(strap)] = [Shape("m1", stub, strap.net)]
    layout.top.shapes = without(layout.top.shapes, stacks, stubs)
    heights = ", ".join(um(centre(strap.box)[1]) for strap in chosen)
    return f"{side} straps at y = {heights} um cut to {STUB / 1000:g} um stubs, their vias at the {ring_net(placed)} " \
           f"spine removed"


def remove_spine_via(layout, placed, random_draw):
    side = random_draw.choice(("left", "right"))
    chosen = straps(layout, placed, side)
    if not chosen:
        return None
    number = random_draw.randrange(len(chosen))
    stack = spine_stack(layout, chosen[number])
    via = random_draw.choice(sorted((shape for shape in stack if shape.layer.startswith("via")),
                                    key=lambda shape: shape.layer))
    layout.top.shapes = without(layout.top.shapes, [via])
    x, y = centre(via.box)
    return f"{side} strap {number + 1} of {len(chosen)} at y = {um(y)} um: its {via.layer.capitalize()} at the " \
           f"{ring_net(placed)} spine (x = {um(x)} um) removed"


def remove_spine(layout, net, random_draw):
    side = random_draw.choice(("left", "right"))
    found, bar = spine(layout, net, side), rail(layout, net).box
    box = found.box
    above = box.y1 - bar.y1 > bar.y0 - box.y0
    gap = Box(box.x0, bar.y1, box.x1, box.y1) if above else Box(box.x0, box.y0, box.x1, bar.y0)
    parts = [Shape(found.layer, part, net) for part in cut(box, gap)]
    layout.top.shapes = without(layout.top.shapes, [], {id(found): parts})
    groups = ", ".join(placed.name for placed in layout.groups if ring_net(placed) == net)
    return f"{side} {net} spine {'above' if above else 'below'} the rail removed (x = {um(centre(box)[0])} um, " \
           f"y = {um(gap.y0)} to {um(gap.y1)} um), so the {side} straps of {groups} end on nothing"


def drawings_of(layout):
    return [placed.layout.drawing for placed in layout.groups] + [layout.top]


def plant_in_block(block, place, random_draw):
    """The faulty drawings of a block and what was done, or None where it offers no such place."""
    if place.kind in STRAP_KINDS:
        layout = BlockLayout(block)
        if place.kind == "spine_removed":
            said = remove_spine(layout, place.part, random_draw)
        else:
            placed = next(placed for placed in layout.groups if placed.name == place.part)
            action = {"straps_cut": cut_straps, "spine_via_removed": remove_spine_via}[place.kind]
            said = action(layout, placed, random_draw)
        return (drawings_of(layout), said) if said else None
    cell = next(cell for cell in block.cells.values() if any(group.name == place.part for group in cell.groups))
    return plant(cell, cell.group(place.part), place.kind, random_draw, lambda: drawings_of(BlockLayout(block)),
                 f"{block.name}_{place.part}")


# one trial

def draw_gds(folder, drawings, top):
    script = folder / "build" / "tcl" / f"{top}.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(write_tcl(drawings, top))
    gds = folder / "build" / "gds" / f"{top}.gds"
    if gds.exists():
        gds.unlink()
    magicrc = Path(os.environ["PDK_ROOT"]) / MAGICRC
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)], cwd=folder,
                   stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    return gds if gds.exists() else None


def trial(folder, place, random_draw):
    try:
        if place.block:
            design = read_block(place.spice)
            planted = plant_in_block(design, place, random_draw)
        else:
            design = read_cell(place.spice)
            group = design.group(place.part)
            planted = plant(design, group, place.kind, random_draw, lambda: draw_cell(design),
                            f"{design.name}_{group.name}")
    except (LayoutError, IntentError) as error:
        return "refused", f"the writer refused it ({error})"
    if planted is None:
        return "refused", "no place for such a fault"
    drawings, said = planted

    gds = draw_gds(folder, drawings, design.name)
    if gds is None:
        return "refused", f"{said}: magic wrote no GDS"
    if place.block:
        outcomes = [check_block(place.spice)] + check_block_layout(place.spice, gds)
    else:
        outcomes = check_schematic(place.spice) + check_layout(place.spice, gds)
    failed = sorted({f"{outcome.group} {outcome.check}".strip() for outcome in outcomes if not outcome.passed})
    if failed:
        return "caught", f"{said}: caught by {', '.join(failed)}"
    return "survived", f"{said}: SURVIVED"


def main(argv=None):
    parser = argparse.ArgumentParser(description="plant random layout faults and count the checkers' catches")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--spice", default="build/spice")
    parser.add_argument("--blocks", nargs="+", default=[], help="blocks, whose groups, straps and spines take faults")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args(argv)
    if not arguments.cells and not arguments.blocks:
        parser.error("name at least one cell or block")
    if "PDK_ROOT" not in os.environ:
        parser.error("PDK_ROOT is not set")
    for name in arguments.cells + arguments.blocks:
        if not Path(arguments.spice, f"{name}.spice").is_file():
            parser.error(f"{Path(arguments.spice, f'{name}.spice')}: no rendered netlist for {name}")

    random_draw = random.Random(arguments.seed)
    tally = {"caught": 0, "survived": 0, "refused": 0}
    survivors = []
    with tempfile.TemporaryDirectory(prefix="fault-draw-") as temporary:
        folder = Path(temporary)
        places = []
        for names, read in ((arguments.cells, cell_places), (arguments.blocks, block_places)):
            for name in names:
                copy = folder / "build" / "spice" / f"{name}.spice"
                copy.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(Path(arguments.spice, f"{name}.spice"), copy)
                places += read(copy, name)

        for number in range(1, arguments.count + 1):
            place = random_draw.choice(places)
            verdict, text = trial(folder, place, random_draw)
            tally[verdict] += 1
            if verdict == "survived":
                survivors.append(f"{number} {place.name} {place.part} {place.kind}")
            print(f"{number:3d} {place.name} {place.part} {place.kind}: {text}", flush=True)

    planted = tally["caught"] + tally["survived"]
    print(f"seed {arguments.seed}: the checkers caught {tally['caught']} of {planted} planted faults; "
          f"{tally['refused']} drawn faults could not be planted")
    print(f"survivors: {'; '.join(survivors)}" if survivors else "survivors: none")
    return 0


if __name__ == "__main__":
    sys.exit(main())

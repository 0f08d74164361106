"""Random layout faults, planted one at a time in a copy of the built cells: a score of the checkers, no gate."""
import argparse
import os
import random
import shutil
import subprocess
import sys
import tempfile
from dataclasses import replace
from pathlib import Path

import pieplace.layout.group as writer
from pieplace.check.layout import check_layout
from pieplace.check.schematic import check_schematic
from pieplace.intent import IntentError, read_cell
from pieplace.layout import LayoutError, draw_cell
from pieplace.layout.shapes import Box, Shape
from pieplace.layout.tcl import write_tcl

KINDS = ("dummy_removed", "off_centroid", "flipped_finger", "ring_gap")
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def kinds_for(group):
    """A group whose sets hold one device each has no partner to be off-centre or unlike."""
    partnered = any(len(matched.members) > 1 for matched in group.sets)
    return [kind for kind in KINDS if partnered or kind in ("dummy_removed", "ring_gap")]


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


def plant(cell, group, kind, random_draw):
    """The faulty drawings and what was done, or None where the group offers no such place."""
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
        drawings = draw_cell(cell)
    finally:
        writer.plan_group = original
    if kind == "ring_gap":
        subcell = next(drawing for drawing in drawings if drawing.name == f"{cell.name}_{group.name}")
        polarity = writer.MODELS[cell.devices[group.members[0]].model]
        said.append(cut_ring(subcell, polarity, random_draw))
    return (drawings, said[0]) if said and said[0] else None


def trial(folder, spice, cell_name, group_name, kind, random_draw):
    cell = read_cell(spice)
    group = cell.group(group_name)
    try:
        planted = plant(cell, group, kind, random_draw)
    except (LayoutError, IntentError) as error:
        return "refused", f"the writer refused it ({error})"
    if planted is None:
        return "refused", "no place for such a fault"
    drawings, said = planted
    script = folder / "build" / "tcl" / f"{cell.name}.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(write_tcl(drawings, cell.name))
    gds = folder / "build" / "gds" / f"{cell.name}.gds"
    if gds.exists():
        gds.unlink()
    magicrc = Path(os.environ["PDK_ROOT"]) / MAGICRC
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)], cwd=folder,
                   stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    if not gds.exists():
        return "refused", f"{said}: magic wrote no GDS"
    outcomes = check_schematic(spice) + check_layout(spice, gds)
    failed = sorted({f"{outcome.group} {outcome.check}".strip() for outcome in outcomes if not outcome.passed})
    if failed:
        return "caught", f"{said}: caught by {', '.join(failed)}"
    return "survived", f"{said}: SURVIVED"


def main(argv=None):
    parser = argparse.ArgumentParser(description="plant random layout faults and count the checkers' catches")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--spice", default="build/spice")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        parser.error("PDK_ROOT is not set")

    random_draw = random.Random(arguments.seed)
    folder = Path(tempfile.mkdtemp(prefix="fault-draw-"))
    places = []
    for name in arguments.cells:
        source = Path(arguments.spice, f"{name}.spice")
        copy = folder / "build" / "spice" / source.name
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, copy)
        for group in read_cell(copy).groups:
            places += [(copy, name, group.name, kind) for kind in kinds_for(group)]

    tally = {"caught": 0, "survived": 0, "refused": 0}
    try:
        for number in range(1, arguments.count + 1):
            spice, cell, group, kind = random_draw.choice(places)
            verdict, text = trial(folder, spice, cell, group, kind, random_draw)
            tally[verdict] += 1
            print(f"{number:3d} {cell} {group} {kind}: {text}")
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    planted = tally["caught"] + tally["survived"]
    print(f"seed {arguments.seed}: the checkers caught {tally['caught']} of {planted} planted faults; "
          f"{tally['refused']} drawn faults could not be planted")
    return 0


if __name__ == "__main__":
    sys.exit(main())

from types import SimpleNamespace

import klayout.db as db
import pytest

from pieplace.check.extract import rail_reach
from pieplace.check.layout import Ring, check_straps
from pieplace.kit import layer

# a ring 10 um square and 0.5 um wide on Metal1, straps out to a Metal2 frame 3 um away, labelled VSS
OUTER, WIDTH, FRAME, SPINE, STRAP, VIA = 10000, 500, 3000, 1000, 260, 190
BLOCK = SimpleNamespace(name="block")
GROUP = SimpleNamespace(name="pair", ring="VSS")


def places(count):
    return [OUTER * (2 * number + 1) // (2 * count) for number in range(count)]


def strap(side, at):
    """Metal1 from the ring's middle out to the frame, and the Via1 at its outer end."""
    reach, half = FRAME + VIA // 2, STRAP // 2
    if side == "left":
        return db.Box(-reach, at - half, WIDTH // 2, at + half), db.Point(-FRAME, at)
    if side == "right":
        return db.Box(OUTER - WIDTH // 2, at - half, OUTER + reach, at + half), db.Point(OUTER + FRAME, at)
    if side == "bottom":
        return db.Box(at - half, -reach, at + half, WIDTH // 2), db.Point(at, -FRAME)
    return db.Box(at - half, OUTER - WIDTH // 2, at + half, OUTER + reach), db.Point(at, OUTER + FRAME)


def drawn(counts, cut=(), unvia=(), unspined=(), label="VSS", other=None, rising=None, inside=None):
    """Straps on each side as counted, with the first strap of a side in cut split in its middle, the via of the
    first strap of a side in unvia left out, the frame's sides in unspined taken away, and the box other drawn as
    Metal1 of a second ring, and rising as a side and a count of straps that leave the ring on Via1 and Metal2, and the box inside as Metal1
    of the group within the ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    metal1, via1, metal2 = (layout.layer(*layer(f"{name}.drawing")) for name in ("Metal1", "Via1", "Metal2"))
    ring = db.Region(db.Box(0, 0, OUTER, OUTER)) - db.Region(db.Box(WIDTH, WIDTH, OUTER - WIDTH, OUTER - WIDTH))
    top.shapes(metal1).insert(ring)

    for side, count in counts.items():
        for number, at in enumerate(places(count)):
            box, end = strap(side, at)
            if number == 0 and side in cut:
                piece = db.Region(box) - db.Region(db.Box(box.center(), box.center()).enlarged(500, 500))
                top.shapes(metal1).insert(piece)
            else:
                top.shapes(metal1).insert(box)
            if not (number == 0 and side in unvia):
                top.shapes(via1).insert(db.Box(end, end).enlarged(VIA // 2, VIA // 2))

    if rising:
        side, count = rising
        for at in places(count):
            box, end = strap(side, at)
            middle = db.Point(WIDTH // 2, at) if side == "left" else db.Point(OUTER - WIDTH // 2, at)
            top.shapes(via1).insert(db.Box(middle, middle).enlarged(VIA // 2, VIA // 2))
            top.shapes(metal2).insert(box)

    outer = db.Box(-FRAME, -FRAME, OUTER + FRAME, OUTER + FRAME)
    frame = db.Region(outer.enlarged(SPINE // 2, SPINE // 2)) - db.Region(outer.enlarged(-SPINE // 2, -SPINE // 2))
    sides = {"left": db.Box(outer.left - SPINE, outer.bottom + SPINE, outer.left + SPINE, outer.top - SPINE),
             "right": db.Box(outer.right - SPINE, outer.bottom + SPINE, outer.right + SPINE, outer.top - SPINE),
             "bottom": db.Box(outer.left + SPINE, outer.bottom - SPINE, outer.right - SPINE, outer.bottom + SPINE),
             "top": db.Box(outer.left + SPINE, outer.top - SPINE, outer.right - SPINE, outer.top + SPINE)}
    for side in unspined:
        frame -= db.Region(sides[side])
    top.shapes(metal2).insert(frame)
    if label:
        text = layout.layer(*layer("Metal2.text"))
        top.shapes(text).insert(db.Text(label, db.Trans(outer.right, outer.bottom)))

    if inside:
        top.shapes(metal1).insert(inside)
    rings = [ring]
    if other:
        top.shapes(metal1).insert(other)
        rings.append(db.Region(other))

    found = SimpleNamespace(layout=layout, top=top.cell_index())
    hole = db.Polygon(db.Box(WIDTH, WIDTH, OUTER - WIDTH, OUTER - WIDTH))
    return Ring((), ring, ring, hole), rail_reach(found, rings)


def counted(counts, **options):
    ring, rails = drawn(counts, **options)
    return check_straps(BLOCK, GROUP, ring, rails)


def short_sides(outcome):
    return [failure.split(" side")[0].rsplit(" ", 1)[1] for failure in outcome.failures
            if failure.startswith("the ring has")]


def open_straps(outcome):
    return [failure for failure in outcome.failures if failure.startswith("a strap leaves")]


def open_strap(side, at):
    axis = "y" if side in ("left", "right") else "x"
    return f"a strap leaves the ring on its {side} side at {axis} = {at:.3f} um and reaches no label VSS"


# the rule at two straps a side, on either pair of opposite sides

@pytest.mark.parametrize("counts", [{"left": 2, "right": 2}, {"bottom": 2, "top": 2}], ids=["sideways", "upright"])
def test_two_straps_on_two_opposite_sides_pass(counts):
    outcome = counted(counts)
    assert outcome.passed, outcome.failures
    assert outcome.note == ", ".join(f"{side} {counts.get(side, 0)}" for side in ("left", "right", "bottom", "top"))


@pytest.mark.parametrize("counts, short", [({"left": 1, "right": 2}, "left"), ({"left": 2, "right": 1}, "right"),
                                           ({"bottom": 1, "top": 2}, "bottom"), ({"bottom": 2, "top": 1}, "top")])
def test_one_strap_short_on_a_side_fails(counts, short):
    outcome = counted(counts)
    assert short_sides(outcome) == [short]
    assert outcome.failures[0].startswith(f"the ring has 1 straps to its rail VSS on its {short} side, under 2 (")


def test_two_straps_on_two_sides_that_face_each_other_only_at_a_corner_fail():
    outcome = counted({"left": 2, "top": 2})
    assert short_sides(outcome) == ["right"]


# the failure names the short sides of the pair with more straps

@pytest.mark.parametrize("counts, short", [
    ({"left": 1, "right": 3, "bottom": 1, "top": 1}, ["left"]),
    ({"left": 1, "right": 1, "bottom": 1, "top": 3}, ["bottom"]),
    ({"left": 3, "right": 1, "bottom": 1, "top": 1}, ["right"]),
    ({"left": 1, "right": 1, "bottom": 3, "top": 1}, ["top"]),
    ({"left": 1, "right": 1, "bottom": 1, "top": 1}, ["left", "right"]),
])
def test_failure_names_the_fuller_pair(counts, short):
    assert short_sides(counted(counts)) == short


# straps that do not reach the rail's label

@pytest.mark.parametrize("fault", [{"cut": ("left",)}, {"unvia": ("left",)}], ids=["cut", "no via"])
def test_strap_that_stops_short_of_its_rail_is_not_counted(fault):
    outcome = counted({"left": 2, "right": 2}, **fault)
    assert outcome.failures == ["the ring has 1 straps to its rail VSS on its left side, under 2 "
                                "(left 1, right 2, bottom 0, top 0)", open_strap("left", 2.5)]


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_one_open_strap_fails_where_the_count_still_holds(side):
    # three straps a side at 1.666, 5.0 and 8.333 um, the first without its via
    counts = {"left": 3, "right": 3} if side in ("left", "right") else {"bottom": 3, "top": 3}
    outcome = counted(counts, unvia=(side,))
    assert outcome.failures == [open_strap(side, 1.666)]


def test_straps_to_a_removed_spine_are_not_counted():
    outcome = counted({"left": 3, "right": 3}, unspined=("left",))
    bare = "the ring has 0 straps to its rail VSS on its left side, under 2 (left 0, right 3, bottom 0, top 0)"
    assert outcome.failures == [bare] + [open_strap("left", y) for y in (1.666, 5.0, 8.333)]


@pytest.mark.parametrize("label", [None, "VDD"], ids=["no label", "another rail"])
def test_straps_to_a_rail_without_its_label_are_not_counted(label):
    outcome = counted({"left": 3, "right": 3}, label=label)
    assert short_sides(outcome) == ["left", "right"]
    assert len(open_straps(outcome)) == 6


def test_metal_inside_the_ring_is_no_open_strap():
    outcome = counted({"left": 2, "right": 2}, inside=db.Box(WIDTH, 4000, 3000, 4260))
    assert outcome.passed, outcome.failures


def test_strap_through_another_ring_is_not_counted():
    # the left straps cross a bar of another ring's metal on their way out, which is no path of their own
    ring, rails = drawn({"left": 3, "right": 3}, other=db.Box(-1500, -FRAME, -1200, OUTER + FRAME))
    outcome = check_straps(BLOCK, GROUP, ring, rails)
    assert outcome.failures == ["the ring has 0 straps to its rail VSS on its left side, under 2 "
                                "(left 0, right 3, bottom 0, top 0)"]


def test_ring_without_a_tie_or_a_loop_fails():
    ring, rails = drawn({"left": 3, "right": 3})
    assert check_straps(BLOCK, GROUP, None, rails).failures == ["no tie found in subcell block_pair"]
    open_ring = Ring((), ring.diffusion, ring.metal, None)
    (failure,) = check_straps(BLOCK, GROUP, open_ring, rails).failures
    assert "does not close a loop" in failure


@pytest.mark.xfail(strict=True, reason="a strap is counted only where it leaves the ring in Metal1, not by a via on "
                                       "the ring's own Metal1")
def test_straps_that_rise_from_the_ring_on_vias_count():
    ring, rails = drawn({"right": 2}, rising=("left", 2))
    outcome = check_straps(BLOCK, GROUP, ring, rails)
    assert outcome.passed, outcome.failures

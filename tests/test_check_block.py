from pathlib import Path

import pytest

from pieplace.check.layout import check_block_layout, check_layout
from pieplace.layout.block import SPINE_CUTS

from cases.layout_copies import (cut_straps, left_straps, move_row, poly_rows, read, remove_spine, remove_spine_vias,
                                 shapes_on, spine_vias, strap_vias, turn, wrap)

BUILD = Path(__file__).resolve().parents[1] / "build"
SPICE = BUILD / "spice" / "opamp.spice"
GDS = BUILD / "gds" / "opamp.gds"
GROUPS = ("p_stack", "input_pair", "n_stack", "n_bias", "n_casc", "p_casc")
VSS_GROUPS = ("input_pair", "n_stack", "n_bias", "n_casc")
STACKS = ("n_stack", "p_stack", "n_casc")
UPRIGHT = "left 3, right 3, bottom 0, top 0"
LEFT_BARE = "the ring has 0 straps to its rail VSS on its left side, under 2 (left 0, right 3, bottom 0, top 0)"
OPEN_LEFT = "a strap leaves the ring on its left side at y = "


def keyed(outcomes):
    return {(outcome.group, outcome.check): outcome for outcome in outcomes}


def failing(outcomes):
    return sorted(key for key, outcome in outcomes.items() if not outcome.passed)


def failures(outcomes):
    return [failure for outcome in outcomes.values() for failure in outcome.failures]


def block(gds):
    return keyed(check_block_layout(SPICE, gds))


def straps(outcomes):
    return {group: outcomes[(group, "straps")] for group in GROUPS}


def boxes(layout, name, top="opamp"):
    return [shape.bbox() for shape in shapes_on(layout, top, name).each()]


# the block placed or turned as a whole

def test_block_as_built_passes():
    outcomes = block(GDS)
    assert failing(outcomes) == [], failures(outcomes)
    assert {group: outcome.note for group, outcome in straps(outcomes).items()} == dict.fromkeys(GROUPS, UPRIGHT)


@pytest.mark.parametrize("name", ["r0", "m90"])
def test_wrapped_block_passes(tmp_path, name):
    outcomes = block(wrap(GDS, tmp_path / "opamp.gds", "opamp", "wrapped_opamp", name))
    assert failing(outcomes) == [], failures(outcomes)
    assert {group: outcome.note for group, outcome in straps(outcomes).items()} == dict.fromkeys(GROUPS, UPRIGHT)


@pytest.mark.parametrize("name", ["r90", "r270"])
def test_turned_block_passes(tmp_path, name):
    outcomes = block(turn(GDS, tmp_path / "opamp.gds", "opamp", name))
    assert failing(outcomes) == [], failures(outcomes)
    turned = "left 0, right 0, bottom 3, top 3"
    assert {group: outcome.note for group, outcome in straps(outcomes).items()} == dict.fromkeys(GROUPS, turned)


@pytest.mark.xfail(strict=True, reason="the groups rule takes every subcell named opamp_SOMETHING for a group, so "
                                       "a wrapper's inner cell of such a name fails it")
def test_block_wrapped_in_a_cell_named_after_it_passes(tmp_path):
    outcomes = block(wrap(GDS, tmp_path / "opamp.gds", "opamp", "opamp_core", "r0"))
    assert failing(outcomes) == [], failures(outcomes)


@pytest.mark.parametrize("name, trans", [("r0", "r0 0,0"), ("m90", "m90 0,0")])
def test_wrapped_copy_places_the_block_once_under_a_new_top(tmp_path, name, trans):
    layout = read(wrap(GDS, tmp_path / "opamp.gds", "opamp", "wrapped_opamp", name))
    assert [cell.name for cell in layout.top_cells()] == ["opamp"]
    (placed,) = layout.cell("opamp").each_inst()
    assert (placed.cell.name, str(placed.trans)) == ("wrapped_opamp", trans)
    assert len(boxes(layout, "Metal1.drawing", "wrapped_opamp")) == len(boxes(read(GDS), "Metal1.drawing"))


# straps that no longer reach the rail

@pytest.mark.parametrize("alter", [cut_straps, remove_spine_vias], ids=["cut to stubs", "spine vias removed"])
def test_straps_cut_from_the_spine_fail(tmp_path, alter):
    outcomes = block(alter(GDS, tmp_path / "opamp.gds", "opamp", "opamp_input_pair"))
    assert failing(outcomes) == [("input_pair", "straps")], failures(outcomes)
    first, *rest = outcomes[("input_pair", "straps")].failures
    assert first == LEFT_BARE
    assert len(rest) == 3 and all(line.startswith(OPEN_LEFT) for line in rest), rest


def test_one_spine_via_removed_leaves_an_open_strap(tmp_path):
    # two straps still reach the spine, which the count allows, but the third hangs open
    outcomes = block(remove_spine_vias(GDS, tmp_path / "opamp.gds", "opamp", "opamp_input_pair", count=1))
    assert failing(outcomes) == [("input_pair", "straps")], failures(outcomes)
    (line,) = outcomes[("input_pair", "straps")].failures
    assert line.startswith(OPEN_LEFT) and line.endswith("um and reaches no label VSS")


def test_left_vss_spine_removed_fails_every_vss_ring(tmp_path):
    outcomes = block(remove_spine(GDS, tmp_path / "opamp.gds", "opamp", "opamp_input_pair"))
    assert failing(outcomes) == sorted((group, "straps") for group in VSS_GROUPS), failures(outcomes)
    for group in VSS_GROUPS:
        first, *rest = outcomes[(group, "straps")].failures
        assert first == LEFT_BARE, group
        assert len(rest) == 3 and all(line.startswith(OPEN_LEFT) for line in rest), rest
    for group in ("p_stack", "p_casc"):
        assert outcomes[(group, "straps")].note == UPRIGHT


# the generator alters what it says

def test_cut_leaves_a_stub_on_the_ring_and_the_rest_on_the_spine(tmp_path):
    before = read(GDS)
    whole = [strap.bbox() for strap in left_straps(before, "opamp", "opamp_input_pair")]
    assert len(whole) == 3

    after = read(cut_straps(GDS, tmp_path / "opamp.gds", "opamp", "opamp_input_pair"))
    pieces = [box for box in boxes(after, "Metal1.drawing") if any(box.overlaps(strap) for strap in whole)]
    assert len(pieces) == 6
    assert len(left_straps(after, "opamp", "opamp_input_pair")) == 3
    for strap in whole:
        outer, stub = sorted((piece for piece in pieces if piece.overlaps(strap)), key=lambda piece: piece.left)
        assert (outer.left, stub.right) == (strap.left, strap.right)
        assert stub.left - outer.right == 1000
        # the cut is centred to the database unit below, as a strap may span an odd number of them
        assert strap.left + strap.right - 1 <= outer.right + stub.left <= strap.left + strap.right
    vias = [via.bbox() for via in spine_vias(before, "opamp", "opamp_input_pair")]
    assert [len(cuts) for cuts in strap_vias(before, "opamp", "opamp_input_pair")] == [SPINE_CUTS] * 3
    assert all(any(via.inside(piece) for piece in pieces) for via in vias)


def test_spine_vias_removed_are_the_cuts_of_the_three_straps(tmp_path):
    before = read(GDS)
    vias = {via.bbox() for via in spine_vias(before, "opamp", "opamp_input_pair")}
    after = read(remove_spine_vias(GDS, tmp_path / "opamp.gds", "opamp", "opamp_input_pair"))
    assert len(vias) == 3 * SPINE_CUTS
    assert set(boxes(before, "Via1.drawing")) - set(boxes(after, "Via1.drawing")) == vias
    assert len(boxes(before, "Via1.drawing")) - len(boxes(after, "Via1.drawing")) == 3 * SPINE_CUTS


def test_one_strap_loses_all_its_cuts(tmp_path):
    after = read(remove_spine_vias(GDS, tmp_path / "opamp.gds", "opamp", "opamp_input_pair", count=1))
    assert [len(cuts) for cuts in strap_vias(after, "opamp", "opamp_input_pair")] == [0] + [SPINE_CUTS] * 2


def test_spine_removed_above_the_rail_only(tmp_path):
    before = read(GDS)
    after = read(remove_spine(GDS, tmp_path / "opamp.gds", "opamp", "opamp_input_pair"))
    (spine,) = set(boxes(before, "Metal2.drawing")) - set(boxes(after, "Metal2.drawing"))
    assert len(boxes(after, "Metal2.drawing")) == len(boxes(before, "Metal2.drawing")) - 1

    # the rail is the Metal2 under the VSS label, and the spine stood on it
    (label,) = [text.text for text in shapes_on(after, "opamp", "Metal2.text").each()
                if text.is_text() and text.text.string == "VSS"]
    (rail,) = [box for box in boxes(after, "Metal2.drawing") if box.contains(label.x, label.y)]
    assert spine.bottom == rail.top and rail.left <= spine.left
    assert all(via.bbox().inside(spine) for via in spine_vias(before, "opamp", "opamp_input_pair"))


# stack cells with a row moved along itself

def stack(cell, gds):
    return keyed(check_layout(BUILD / "spice" / f"{cell}.spice", gds))


def moved_row(tmp_path, cell):
    return move_row(BUILD / "gds" / f"{cell}.gds", tmp_path / "moved.gds", f"{cell}_{cell}", 1, dx=5)


def row_boxes(layout, subcell):
    return [[shape.bbox() for shape in row] for row in poly_rows(layout, subcell)]


@pytest.mark.parametrize("cell", STACKS)
def test_stack_turned_passes(tmp_path, cell):
    outcomes = stack(cell, turn(BUILD / "gds" / f"{cell}.gds", tmp_path / f"{cell}.gds", cell, "r90"))
    assert failing(outcomes) == [], failures(outcomes)


@pytest.mark.parametrize("cell", STACKS)
@pytest.mark.parametrize("name, axis", [(None, "x"), ("r90", "y")], ids=["upright", "r90"])
def test_stack_with_its_upper_row_moved_one_grid_step_fails(tmp_path, cell, name, axis):
    # the row is moved along x before the turn, so it lies off along its own row either way
    gds = moved_row(tmp_path, cell)
    if name:
        gds = turn(gds, tmp_path / f"{cell}.gds", cell, name)
    outcomes = stack(cell, gds)
    assert failing(outcomes) == [(cell, "centroid")], failures(outcomes)
    (failure,) = outcomes[(cell, "centroid")].failures
    assert failure.startswith(f"rows of set 0 and set 1 are centred at {axis} = "), failure


@pytest.mark.parametrize("cell", STACKS)
def test_moved_row_is_read_back_five_nanometres_along(tmp_path, cell):
    before, after = (row_boxes(read(gds), f"{cell}_{cell}")
                     for gds in (BUILD / "gds" / f"{cell}.gds", moved_row(tmp_path, cell)))
    assert len(before) == 2
    assert sorted(after[0], key=str) == sorted(before[0], key=str)
    assert sorted(after[1], key=str) == sorted((box.moved(5, 0) for box in before[1]), key=str)


# inputs that can't be checked

def test_missing_gds_fails(tmp_path):
    outcomes = block(tmp_path / "opamp.gds")
    assert failing(outcomes) == [("", "layout")]
    assert "does not exist" in outcomes[("", "layout")].failures[0]


def test_gds_of_another_top_cell_fails(tmp_path):
    layout = read(GDS)
    layout.cell("opamp").name = "amplifier"
    layout.write(str(tmp_path / "opamp.gds"))
    outcomes = block(tmp_path / "opamp.gds")
    assert failing(outcomes) == [("", "layout")]
    assert "has no cell opamp (top cells: amplifier)" in outcomes[("", "layout")].failures[0]

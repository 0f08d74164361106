import random
import tempfile
from collections import Counter
from pathlib import Path

import pytest

from faults import draw
from pieplace import intent
from pieplace.layout.block import BlockLayout

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "build" / "spice" / "opamp.spice"
GROUPS = ("p_stack", "input_pair", "n_stack", "n_bias", "n_casc", "p_casc")
SEED = 1


@pytest.fixture(scope="module")
def block():
    return intent.read_block(SPICE)


def planted(block, kind, part):
    """The op-amp's layout with one strap fault planted, its top shapes before, and what the plant said."""
    layout = BlockLayout(block)
    before = list(layout.top.shapes)
    random_draw = random.Random(SEED)
    if kind == "spine_removed":
        said = draw.remove_spine(layout, part, random_draw)
    else:
        placed = next(placed for placed in layout.groups if placed.name == part)
        said = {"straps_cut": draw.cut_straps, "spine_via_removed": draw.remove_spine_via}[kind](layout, placed,
                                                                                                random_draw)
    return layout, before, said


def changes(before, after):
    """Shapes gone from the top drawing and shapes new to it, by identity."""
    old, new = {id(shape) for shape in before}, {id(shape) for shape in after}
    return [shape for shape in before if id(shape) not in new], [shape for shape in after if id(shape) not in old]


def group(layout, name):
    return next(placed for placed in layout.groups if placed.name == name)


# places

def test_block_places_cover_every_group_and_strap_kind():
    places = draw.block_places(SPICE, "opamp")
    assert all(place.block and place.name == "opamp" for place in places)
    assert {place.part for place in places if place.kind in draw.KINDS} == set(GROUPS)
    assert {place.kind for place in places} >= set(draw.STRAP_KINDS)
    for kind in ("straps_cut", "spine_via_removed"):
        assert sorted(place.part for place in places if place.kind == kind) == sorted(GROUPS)
    assert sorted(place.part for place in places if place.kind == "spine_removed") == ["VDD", "VSS"]


# strap plants on the op-amp's top drawing

@pytest.mark.parametrize("name, net", [("n_stack", "VSS"), ("p_casc", "VDD")])
def test_straps_cut_end_short_of_their_spine(block, name, net):
    layout, before, said = planted(block, "straps_cut", name)
    placed = group(layout, name)
    side = said.split()[0]
    other = "right" if side == "left" else "left"
    cut = draw.straps(layout, placed, side)
    assert len(cut) == 3
    assert all(strap.box.width == draw.STUB for strap in cut)
    spine = draw.spine(layout, net, side).box
    if side == "left":
        assert all(strap.box.x0 > spine.x1 for strap in cut)
    else:
        assert all(strap.box.x1 < spine.x0 for strap in cut)
    middle = draw.centre(draw.spine(layout, net, other).box)[0]
    kept = draw.straps(layout, placed, other)
    assert len(kept) == 3 and all(strap.box.x0 < middle < strap.box.x1 for strap in kept)

    # the spine end of each strap loses its Metal1 and its whole via stack
    gone, added = changes(before, layout.top.shapes)
    stack = {"VSS": {"m1": 3, "via1": 3}, "VDD": {"m1": 3, "via1": 3, "m2": 3, "via2": 3}}[net]
    assert Counter(shape.layer for shape in gone) == stack
    assert [shape.layer for shape in added] == ["m1"] * 3
    assert all(draw.centre(shape.box)[0] == draw.centre(spine)[0] for shape in gone if shape.layer != "m1")


@pytest.mark.parametrize("name, net, layers", [("n_bias", "VSS", ("via1",)), ("p_stack", "VDD", ("via1", "via2"))])
def test_spine_via_removed_takes_one_via_only(block, name, net, layers):
    layout, before, said = planted(block, "spine_via_removed", name)
    gone, added = changes(before, layout.top.shapes)
    assert not added and len(gone) == 1
    (via,) = gone
    assert via.layer in layers and via.net == net
    assert f"its {via.layer.capitalize()} at the {net} spine" in said
    side = said.split()[0]
    x, y = draw.centre(via.box)
    assert x == draw.centre(draw.spine(layout, net, side).box)[0]
    straps = draw.straps(layout, group(layout, name), side)
    assert len(straps) == 3 and any(strap.box.x0 < x < strap.box.x1 and strap.box.y0 < y < strap.box.y1
                                    for strap in straps)


@pytest.mark.parametrize("net", ["VSS", "VDD"])
def test_spine_removed_leaves_its_straps_on_nothing(block, net):
    layout, before, said = planted(block, "spine_removed", net)
    side = said.split()[0]
    other = "right" if side == "left" else "left"
    gone, added = changes(before, layout.top.shapes)
    assert len(gone) == 1 and len(added) == 1
    (spine,), (rest,) = gone, added
    assert spine.box.width == draw.SPINE and rest.layer == spine.layer
    assert rest.box.height < spine.box.height

    # the VSS rail lies below the column and the VDD rail above it, and what is left of the spine stops at the rail
    rail = draw.rail(layout, net).box
    if net == "VSS":
        assert " spine above the rail removed " in said and rest.box.y1 <= rail.y1
    else:
        assert " spine below the rail removed " in said and rest.box.y0 >= rail.y0
    for placed in layout.groups:
        if draw.ring_net(placed) == net:
            assert all(not rest.box.y0 <= draw.centre(strap.box)[1] <= rest.box.y1
                       for strap in draw.straps(layout, placed, side)), placed.name
    assert any(shape is draw.spine(layout, net, other) for shape in before)


# block trials through Magic and the checkers

@pytest.mark.parametrize("kind, part", [("straps_cut", "n_stack"), ("spine_via_removed", "p_stack"),
                                        ("spine_removed", "VSS")])
def test_block_trial_reports_its_verdict(block, tmp_path, kind, part):
    _, _, said = planted(block, kind, part)
    verdict, text = draw.trial(tmp_path, draw.Place(SPICE, "opamp", part, kind, True), random.Random(SEED))
    assert (tmp_path / "build" / "gds" / "opamp.gds").is_file()
    assert verdict in ("caught", "survived"), text
    assert text.startswith(f"{said}: ")
    assert text.endswith(": SURVIVED") if verdict == "survived" else ": caught by " in text


def test_draw_over_the_block_lists_its_trials_and_survivors(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    assert draw.main(["--seed", "3", "--count", "2", "--spice", str(SPICE.parent), "--blocks", "opamp"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line[:10] for line in lines[:2]] == ["  1 opamp ", "  2 opamp "]
    assert lines[2].startswith("seed 3: the checkers caught ")
    assert lines[3].startswith("survivors: ") and len(lines) == 4
    assert not list(tmp_path.glob("fault-draw-*"))


# the temporary folder and bad input

@pytest.mark.parametrize("target, names", [("plant", ["pair_nmos"]), ("plant_in_block", ["--blocks", "opamp"])])
def test_temporary_folder_goes_on_a_crash(tmp_path, monkeypatch, target, names):
    def crash(*arguments):
        raise RuntimeError("plant crashed")

    monkeypatch.setattr(draw, target, crash)
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    with pytest.raises(RuntimeError, match="plant crashed"):
        draw.main(["--seed", "1", "--count", "3", "--spice", str(SPICE.parent)] + names)
    assert not list(tmp_path.glob("fault-draw-*"))


def test_temporary_folder_goes_when_a_netlist_is_unreadable(tmp_path, monkeypatch):
    # the op-amp named as a cell holds a subcircuit for each placed cell, which read_cell refuses
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    with pytest.raises(intent.IntentError, match="second .subckt"):
        draw.main(["--seed", "1", "--count", "1", "--spice", str(SPICE.parent), "opamp"])
    assert not list(tmp_path.glob("fault-draw-*"))


def test_missing_netlist_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit):
        draw.main(["--seed", "1", "--count", "1", "--spice", str(tmp_path), "--blocks", "opamp"])
    assert f"{tmp_path / 'opamp.spice'}: no rendered netlist for opamp" in capsys.readouterr().err

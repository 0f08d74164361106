import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pieplace import intent, sizing
from pieplace.check.layout import check_block_layout
from pieplace.layout import LayoutError
from pieplace.layout import block as block_module
from pieplace.layout.block import BlockLayout, draw_block

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "build" / "spice" / "opamp.spice"
FAULTS = ROOT / "tests" / "faults"
BLOCK_FAULTS = ("short_b_out", "narrow_m2", "opamp_ring_straps", "opamp_straps_short")


@pytest.fixture(scope="module")
def block():
    return intent.read_block(SPICE)


@pytest.fixture(scope="module")
def drawn(block):
    return BlockLayout(block)


# floorplan

def test_groups_stand_in_one_column_from_p_stack_down(drawn):
    names = [placed.name for placed in drawn.groups]
    assert names == ["p_stack", "input_pair", "n_stack", "n_bias", "n_casc", "p_casc"]
    tops = [placed.outline().y1 for placed in drawn.groups]
    bottoms = [placed.outline().y0 for placed in drawn.groups]
    assert all(below < above for below, above in zip(tops[1:], bottoms))


def test_groups_are_centred_on_the_pair_axis(drawn):
    for placed in drawn.groups:
        inner = placed.layout.inner.moved(placed.dx, placed.dy)
        assert abs((inner.x0 + inner.x1) / 2 - drawn.axis) <= 5, placed.name


def test_subcells_carry_the_block_and_group_names(block):
    names = [drawing.name for drawing in draw_block(block)]
    assert names == ["opamp_p_stack", "opamp_input_pair", "opamp_n_stack", "opamp_n_bias", "opamp_n_casc",
                     "opamp_p_casc", "opamp"]


# routing

def test_ports_among_partners_run_on_opposite_sides(drawn):
    assert drawn.sides["INP"][0] == "left" and drawn.sides["INN"][0] == "right"
    assert drawn.trunk_x("INP") + drawn.trunk_x("INN") == 2 * drawn.axis


def test_fold_nodes_run_over_the_column_at_mirrored_places(drawn, block):
    assert drawn.sides["A"][0] == drawn.sides["B"][0] == "middle"
    assert drawn.trunk_x("A") + drawn.trunk_x("B") == 2 * drawn.axis
    assert drawn.trunk_x("A") < drawn.axis
    top = draw_block(block)[-1]
    branches = [shape.box for shape in top.shapes if shape.layer == "m4" and shape.net in ("A", "B")]
    # no branch runs across the column: each is a landing under its trunk
    assert all(box.width <= block_module.wire(block_module.CUTS) for box in branches)
    for placed in drawn.groups:
        if "A" in placed.pads:
            assert placed.pads["A"][0] == drawn.trunk_x("A") and placed.pads["B"][0] == drawn.trunk_x("B")


@pytest.mark.parametrize("first, second", [("A", "B"), ("INP", "INN")])
def test_partner_pads_and_trunks_mirror_each_other(drawn, block, first, second):
    for placed in drawn.groups:
        local = {net: name for name, net in placed.pins.items()}
        if first in local and second in local:
            assert placed.pads[local[first]][0] + placed.pads[local[second]][0] == 2 * drawn.axis, placed.name
    top = draw_block(block)[-1]
    trunks = {shape.net: shape.box for shape in top.shapes if shape.layer == "m5"}
    assert (trunks[first].y0, trunks[first].y1) == (trunks[second].y0, trunks[second].y1)
    assert trunks[first].x0 + trunks[second].x1 == 2 * drawn.axis


def test_partner_pads_stand_half_round_from_each_other_on_the_pair(drawn):
    # the pair's second row is its first turned half round, so A's pad on one row answers B's on the other
    (pair,) = [placed for placed in drawn.groups if placed.name == "input_pair"]
    low, high = drawn.rows_between(pair, pair.pads["A"][1], pair.pads["B"][1])
    assert pair.pads["A"][1] + pair.pads["B"][1] == low + high


def stretches(drawn, upper, lower):
    """Path from pad to pad along each fold node: the trunk between its landings, and a hairpin at either end."""
    groups = {placed.name: placed for placed in drawn.groups}
    up, down = groups[upper], groups[lower]
    return {net: up.vias[net] - down.vias[net] + abs(up.pads[net][1] - up.vias[net])
            + abs(down.pads[net][1] - down.vias[net]) for net in ("A", "B")}


def test_partner_stretches_between_the_pair_and_p_stack_are_alike(drawn):
    found = stretches(drawn, "p_stack", "input_pair")
    assert abs(found["A"] - found["B"]) <= 100, found
    groups = {placed.name: placed for placed in drawn.groups}
    # without the hairpin the pads alone leave them several um apart
    pads = {net: groups["p_stack"].pads[net][1] - groups["input_pair"].pads[net][1] for net in ("A", "B")}
    assert abs(pads["A"] - pads["B"]) > 1000, pads


def test_hairpin_is_drawn_under_the_shorter_trunk(drawn, block):
    top = draw_block(block)[-1]
    groups = {placed.name: placed for placed in drawn.groups}
    for net in ("A", "B"):
        for name in ("p_stack", "input_pair"):
            pad, via = groups[name].pads[net][1], groups[name].vias[net]
            pieces = [shape.box for shape in top.shapes if shape.layer == "m4" and shape.net == net
                      and shape.box.x0 <= drawn.trunk_x(net) <= shape.box.x1]
            assert any(box.y0 <= min(pad, via) and box.y1 >= max(pad, via) for box in pieces), (net, name)
            assert any(shape.layer == "via4" and shape.net == net and shape.box.y0 < via < shape.box.y1
                       for shape in top.shapes), (net, name)


# resistance of the signal paths

def vias_at(top, layer, net, x, y):
    """Via boxes of the net on the layer that hold the point."""
    return [shape.box for shape in top.shapes if shape.layer == layer and shape.net == net
            and shape.box.x0 <= x <= shape.box.x1 and shape.box.y0 <= y <= shape.box.y1]


def cuts_across(box):
    """Cuts that Magic's squares rule puts in a row across the box: Vn.a wide, Vn.b apart, Vn.c inside."""
    return (box.width - 2 * 5 + 220) // (190 + 220)


def test_via_side_holds_the_cuts_it_is_drawn_for():
    for count in (1, 2, 3, 4):
        box = block_module._array(0, 0, count)
        assert cuts_across(box) == count
        # one nm less and Magic fits one cut fewer
        assert (box.width - 1 - 2 * 5 + 220) // (190 + 220) == count - 1


def test_signal_pads_stand_on_via_arrays_and_bias_pads_on_single_cuts(drawn, block):
    top = draw_block(block)[-1]
    pair = next(placed for placed in drawn.groups if placed.name == "input_pair")
    for net in ("A", "B", "INP", "INN"):
        assert pair.cuts[net] == block_module.CUTS, net
        x, y = pair.pads[net]
        (via3,) = vias_at(top, "via3", net, x, y)
        assert cuts_across(via3) == block_module.CUTS and via3.width == via3.height, net
        (via4,) = vias_at(top, "via4", net, drawn.trunk_x(net), pair.vias[net])
        assert cuts_across(via4) == block_module.CUTS, net
    assert pair.cuts["TAIL"] == 1
    assert list(drawn.sizes("PC")) == [1] and list(drawn.sizes("INN")) == [3, 2, 1]


def test_trunks_are_wide_enough_for_any_via_array(block):
    top = draw_block(block)[-1]
    trunks = [shape.box for shape in top.shapes if shape.layer == "m5"]
    assert trunks and all(box.width == block_module.wire(block_module.CUTS) for box in trunks)


def test_strap_pads_take_a_row_of_via1_along_the_strap(drawn, block):
    top = draw_block(block)[-1]
    pair = next(placed for placed in drawn.groups if placed.name == "input_pair")
    for net in ("INP", "INN"):
        x, host = pair.pads[net][0], pair.hosts[net]
        (via1,) = vias_at(top, "via1", net, x, host)
        assert cuts_across(via1) == block_module.CUTS * block_module.STRAP_CUTS
        assert via1.height == block_module.via_side(1)
        # the upper vias stand off the strap, on the side away from the row
        assert pair.pads[net][1] != host


def test_input_gates_are_fed_at_both_straps_at_mirrored_places(drawn, block):
    pair = next(placed for placed in drawn.groups if placed.name == "input_pair")
    straps = {net: sorted((box.y0 + box.y1) // 2 + pair.dy for row in pair.layout.placed
                          for found in (row.straps, row.top_straps) for name, box in found.items() if name == net)
              for net in ("INP", "INN")}
    assert all(len(found) == 2 for found in straps.values())
    further = {net: [y for name, y, cuts in drawn.further if name == net] for net in ("INP", "INN")}
    assert all(len(found) == 1 for found in further.values())
    assert all(cuts == block_module.CUTS for _, _, cuts in drawn.further)
    top = draw_block(block)[-1]
    for net in ("INP", "INN"):
        # a via4 on the trunk for each pad, and the trunk over both
        ys = [pair.vias[net]] + further[net]
        for y in ys:
            assert vias_at(top, "via4", net, drawn.trunk_x(net), y), (net, y)
    # the pads of the two nets answer each other about the pair's middle, as its rows do
    low, high = drawn.rows_between(pair, pair.hosts["INP"], pair.hosts["INN"])
    assert pair.hosts["INP"] + pair.hosts["INN"] == low + high
    assert further["INP"][0] + further["INN"][0] == pair.pads["INP"][1] + pair.pads["INN"][1]


@pytest.mark.parametrize("height, rows", [(None, 3), (block_module.via_side(3), 3), (block_module.via_side(3) - 1, 2),
                                          (block_module.via_side(1), 1)])
def test_via2_on_a_bus_takes_the_rows_that_the_bus_holds(height, rows):
    shapes, y = BlockLayout.stack("m2", 0, 0, "N", 3, height)
    (via2,) = [shape.box for shape in shapes if shape.layer == "via2"]
    assert via2.height == block_module.via_side(rows) and via2.width == block_module.via_side(3) and y == 0


def test_bus_too_narrow_for_a_via_takes_no_pad():
    assert BlockLayout.stack("m2", 0, 0, "N", 3, block_module.via_side(1) - 1) == (None, 0)


@pytest.mark.parametrize("away", [-1, 1])
def test_strap_landing_reaches_away_from_the_row(away):
    shapes, y = BlockLayout.stack("m1", 0, 0, "N", 3, None, away)
    (landing,) = [shape.box for shape in shapes if shape.layer == "m2"]
    (via1,) = [shape.box for shape in shapes if shape.layer == "via1"]
    assert via1.y0 < 0 < via1.y1
    if away < 0:
        assert landing.y1 == via1.y1 + 50 and y < 0
    else:
        assert landing.y0 == via1.y0 - 50 and y > 0


class Hairpins:
    """Stand-in for the block: two partners P and Q over two groups, and the hairpins asked of it."""

    def __init__(self, upper, lower, room=("lower", "upper")):
        self.block = type("Block", (), {"name": "stand_in"})
        self.partners = {"P": "Q"}
        self.groups = [type("Group", (), {"name": "upper"}), type("Group", (), {"name": "lower"})]
        self.reach = {net: [(self.groups[0], upper[net]), (self.groups[1], lower[net])] for net in ("P", "Q")}
        self.room = room
        self.asked = []

    def hairpin(self, net, placed, depth):
        self.asked.append((net, placed.name, depth))
        return placed.name in self.room


@pytest.mark.parametrize("upper, lower, asked", [
    ({"P": 20000, "Q": 20000}, {"P": 0, "Q": 3000}, [("Q", "lower", -1500)]),
    ({"P": 20000, "Q": 20000}, {"P": 3000, "Q": 0}, [("P", "lower", -1500)]),
    ({"P": 20000, "Q": 23000}, {"P": 0, "Q": 0}, [("P", "lower", -1500)]),
    ({"P": 20000, "Q": 20000}, {"P": 0, "Q": 0}, []),
])
def test_shorter_partner_takes_the_hairpin_in_either_order(upper, lower, asked):
    stand_in = Hairpins(upper, lower)
    BlockLayout.match_stretches(stand_in, stand_in.reach)
    assert stand_in.asked == asked


def test_hairpin_goes_to_the_upper_group_where_the_lower_has_no_room():
    stand_in = Hairpins({"P": 20000, "Q": 20000}, {"P": 0, "Q": 3000}, room=("upper",))
    BlockLayout.match_stretches(stand_in, stand_in.reach)
    assert stand_in.asked == [("Q", "lower", -1500), ("Q", "upper", 1500)]


def test_no_room_for_a_hairpin_is_refused():
    stand_in = Hairpins({"P": 20000, "Q": 20000}, {"P": 0, "Q": 3000}, room=())
    with pytest.raises(LayoutError, match="no room for a hairpin of 1.5 um on the trunk of Q"):
        BlockLayout.match_stretches(stand_in, stand_in.reach)


def test_mirror_input_and_output_run_side_by_side(drawn, block):
    # C and OUT are not alike, so they run side by side down from p_stack to n_stack, with OUT outermost, so that
    # C is the only trunk beside it
    (side, c), (other, out) = drawn.sides["C"], drawn.sides["OUT"]
    assert side == other and out == c + 1
    assert out == max(index for where, index in drawn.sides.values() if where == side)
    assert "C" not in drawn.partners and "OUT" not in drawn.partners
    top = draw_block(block)[-1]
    trunks = {shape.net: shape.box for shape in top.shapes if shape.layer == "m5"}
    pads = {placed.name: placed.pads for placed in drawn.groups}
    for net in ("C", "OUT"):
        assert trunks[net].y1 >= pads["p_stack"][net][1] and trunks[net].y0 <= pads["n_stack"][net][1]


def test_nets_inside_one_group_are_not_routed(drawn):
    assert "X3" not in drawn.sides and "X4" not in drawn.sides and "NY" not in drawn.sides
    assert {"VDD", "VSS"}.isdisjoint(drawn.sides)


def test_every_port_is_labelled_in_the_top_cell(block):
    top = draw_block(block)[-1]
    ports = {label.net: label for label in top.labels if label.port}
    assert sorted(ports) == sorted(block.ports)
    assert [ports[net].port for net in block.ports] == list(range(1, len(block.ports) + 1))
    assert ports["VDD"].layer == "m3" and ports["VSS"].layer == "m2"


def test_rail_labels_sit_on_the_rails_only(block):
    top = draw_block(block)[-1]
    for net in ("VDD", "VSS"):
        (label,) = [label for label in top.labels if label.net == net]
        assert label.box.width > 50000, f"{net} is labelled on a piece of {label.box.width} nm"


def test_each_ring_has_straps_on_both_sides(block):
    top = draw_block(block)[-1]
    drawn = BlockLayout(block)
    for placed in drawn.groups:
        ring = placed.layout.ring_metal
        left, right = ring["left"].x0 + placed.dx, ring["right"].x1 + placed.dx
        low, high = ring["left"].y0 + placed.dy, ring["left"].y1 + placed.dy
        straps = [shape.box for shape in top.shapes if shape.layer == "m1" and low <= shape.box.y0 <= high]
        assert sum(box.x0 < left and box.x1 > left for box in straps) == 3, placed.name
        assert sum(box.x0 < right and box.x1 > right for box in straps) == 3, placed.name


# bad input

def test_unknown_group_is_refused(tmp_path):
    text = SPICE.read_text().replace("group=n_casc ", "group=n_extra ")
    path = tmp_path / "opamp.spice"
    path.write_text(text)
    with pytest.raises(LayoutError, match="the column has no place for group n_extra"):
        BlockLayout(intent.read_block(path))


def test_garbled_block_is_refused(tmp_path):
    path = tmp_path / "opamp.spice"
    path.write_text(SPICE.read_text().replace(".ends opamp", ""))
    with pytest.raises(intent.IntentError):
        intent.read_block(path)


# planted faults of the block

@pytest.mark.parametrize("name", BLOCK_FAULTS)
def test_fault_patch_says_it_is_a_test_bug(name):
    assert (FAULTS / f"{name}.patch").read_text().startswith("deliberate test bug:")


def copy_project(folder):
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for name in filter(None, files.split("\0")):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / name).is_file():
            shutil.copy(ROOT / name, target)
    return folder


@pytest.fixture(scope="module")
def sources(tmp_path_factory):
    return copy_project(tmp_path_factory.mktemp("sources"))


# a patch that lands only with fuzz or at an offset may plant its bug elsewhere once the sources change again
@pytest.mark.parametrize("name", sorted(path.stem for path in FAULTS.glob("*.patch")))
def test_fault_patch_applies_exactly(sources, name):
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULTS / f"{name}.patch")], cwd=sources,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"fuzz|offset", done.stdout, re.I), done.stdout
    assert (FAULTS / f"{name}.patch").read_text().startswith("deliberate test bug:")


@pytest.mark.parametrize("name", BLOCK_FAULTS)
def test_patched_copy_renders_and_writes_its_block(tmp_path, name):
    # the patched copy must build, so that sign-off and not the writer catches the fault
    copy = copy_project(tmp_path / "copy")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / f"{name}.patch")], cwd=copy, check=True)
    python = str(ROOT / ".venv" / "bin" / "python")
    subprocess.run([python, "-m", "pieplace", "render", "cells/opamp.yaml", "build/spice", "opamp"], cwd=copy,
                   check=True, capture_output=True)
    done = subprocess.run([python, "-m", "pieplace.layout", "--block", "build/spice/opamp.spice",
                           "build/tcl/opamp.tcl"], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    rendered = (copy / "build" / "spice" / "opamp.spice").read_text()
    widths = {name: float(width) for name, width in
              re.findall(r"^X(M[12]) \S+ \S+ \S+ \S+ \S+ w=(\S+)u", rendered, re.M)}
    pair = sizing.load(ROOT / "cells" / "primitives.yaml").cells["pair_nmos"].groups[0].sets[0]
    width = pair.finger_width * pair.fingers
    assert widths == pytest.approx({"M1": width, "M2": 0.8 * width if name == "narrow_m2" else width})


# strap count of the block's layout check, at the rule's two straps a side and one short of it

def draw_with_straps(tmp_path, monkeypatch, count):
    monkeypatch.setattr(block_module, "STRAPS_PER_SIDE", count)
    tcl = tmp_path / "opamp.tcl"
    tcl.write_text(block_module.block_tcl(SPICE))
    rc = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)], cwd=tmp_path,
                   stdin=subprocess.DEVNULL, capture_output=True, check=True)
    return {(outcome.group, outcome.check): outcome
            for outcome in check_block_layout(SPICE, tmp_path / "build" / "gds" / "opamp.gds")}


@pytest.mark.parametrize("count, passes", [(2, True), (1, False)])
def test_ring_straps_against_the_rule(tmp_path, monkeypatch, count, passes):
    outcomes = draw_with_straps(tmp_path, monkeypatch, count)
    straps = [outcome for (group, check), outcome in outcomes.items() if check == "straps"]
    assert len(straps) == 6
    assert all(outcome.passed == passes for outcome in straps), [outcome.failures for outcome in straps]
    if not passes:
        assert ("the ring has 1 straps to its rail VSS on its left side, under 2 (left 1, right 1, bottom 0, top 0)"
                in outcomes[("n_stack", "straps")].failures)

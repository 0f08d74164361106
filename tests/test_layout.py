import os
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from pieplace import render, sizing
from pieplace.intent import IntentError, parse_cell, plan_group, read_cell
from pieplace.layout import cell_tcl, draw_cell
from pieplace.layout.__main__ import main
from pieplace.layout.group import MODELS, GroupLayout
from pieplace.kit import ACT_B
from pieplace.layout.row import STRAP
from pieplace.layout.shapes import Box, LayoutError

CASES = Path(__file__).parent / "cases"


def painted(tcl, layer):
    """Boxes painted on a layer, in um, in the order of the Tcl."""
    return [tuple(float(word) for word in line.split()[2:]) for line in tcl.splitlines()
            if line.split()[:2] == ["p", layer]]


def nets_of(cell):
    return {net for device in cell.devices.values() for net in device.nets}


def touching(a, b):
    """Boxes that overlap or share a stretch of edge."""
    across, up = min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])
    return across >= 0 and up >= 0 and across + up > 0


def subcell_metal(tcl, subcell):
    """Metal of the group subcell, each box with the net of its label in the top cell, by connectivity."""
    lines = [line.split() for line in tcl.splitlines()]
    start = lines.index(["load", subcell, "-silent"])
    body = lines[start:lines.index(["save", subcell])]
    boxes = [(words[1], tuple(round(float(word), 3) for word in words[2:])) for words in body
             if words[:1] == ["p"] and words[1] in ("m1", "m2", "m3", "via1", "via2")]
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    joins = {("m1", "m1"), ("m2", "m2"), ("m3", "m3"), ("via1", "m1"), ("via1", "m2"), ("via2", "m2"), ("via2", "m3")}
    for i, (layer, box) in enumerate(boxes):
        for j, (other, found) in enumerate(boxes[:i]):
            if ((layer, other) in joins or (other, layer) in joins) and touching(box, found):
                parent[root(i)] = root(j)

    named = {}
    for words, after in zip(lines, lines[1:]):
        if words[:1] == ["box"] and after[:1] == ["label"]:
            label = tuple(round(float(word.removesuffix("um")), 3) for word in words[1:])
            place = next(i for i, (layer, box) in enumerate(boxes) if layer == after[3] and touching(box, label))
            named[root(place)] = after[1]
    return [(layer, box, named.get(root(i), "")) for i, (layer, box) in enumerate(boxes)]


def strap_profile(metal, net, partner, ring):
    """Each horizontal Metal1 piece of a gate net: its length and the nearest other Metal1 above and below."""
    kind = {partner: "partner", ring: "ring"}
    pieces = [(box, owner) for layer, box, owner in metal if layer == "m1"]
    profile = []
    for box, owner in pieces:
        if owner != net or box[2] - box[0] <= box[3] - box[1]:
            continue
        across = [(found, kind.get(other, "other")) for found, other in pieces
                  if other != net and found[0] < box[2] and box[0] < found[2]]
        below = min((round(box[1] - found[3], 3), name) for found, name in across if found[3] <= box[1])
        above = min((round(found[1] - box[3], 3), name) for found, name in across if found[1] >= box[3])
        profile.append((round(box[2] - box[0], 3), *sorted([below, above])))
    return sorted(profile)


def test_unlike_neighbours_break_the_diffusion():
    cell = read_cell(CASES / "layout_breaks.spice")
    (row,) = plan_group(cell, cell.groups[0])
    assert row.breaks == (3, 5, 7)
    diffusions = sorted(painted(cell_tcl(CASES / "layout_breaks.spice"), "hvndiff"))
    assert len(diffusions) == len(row.breaks) + 1
    for left, right in zip(diffusions, diffusions[1:]):
        assert right[0] - left[2] >= ACT_B - 1e-9


def test_shared_diffusion_is_one_shape_between_breaks():
    cell = read_cell(CASES / "layout_pair.spice")
    assert [row.breaks for row in plan_group(cell, cell.groups[0])] == [(5,), (5,)]
    diffusions = painted(cell_tcl(CASES / "layout_pair.spice"), "hvndiff")
    assert len(diffusions) == 4


def test_declared_dummies_are_the_only_ones():
    cell = read_cell(CASES / "layout_pair.spice")
    group = cell.groups[0]
    subcell = draw_cell(cell)[0]
    gates = [shape.net for shape in subcell.shapes if shape.layer == "pc"]
    assert gates.count(group.ring) == len(group.dummies)
    assert len(gates) == sum(cell.devices[name].fingers for name in group.members + group.dummies)


def test_match_line_without_dummies_fails(capsys, tmp_path):
    with pytest.raises(IntentError, match="0 dummies declared for 1 rows; each row needs one at each end"):
        draw_cell(read_cell(CASES / "layout_no_dummy.spice"))
    assert main([str(CASES / "layout_no_dummy.spice"), str(tmp_path / "no_dummy.tcl")]) == 1
    assert "0 dummies declared" in capsys.readouterr().err
    assert not (tmp_path / "no_dummy.tcl").exists()


def test_top_cell_labels_every_net_and_numbers_the_ports():
    cell = read_cell(CASES / "layout_pair.spice")
    top = draw_cell(cell)[-1]
    assert top.name == "layout_pair"
    assert {label.net for label in top.labels} == nets_of(cell)
    assert all(label.layer in ("m1", "m2") for label in top.labels)
    ports = {label.net: label.port for label in top.labels if label.port}
    assert ports == {port: number for number, port in enumerate(cell.ports, 1)}
    tcl = cell_tcl(CASES / "layout_pair.spice")
    for net in nets_of(cell):
        assert f"label {net} c " in tcl


def test_group_subcell_is_named_cell_group():
    drawings = draw_cell(read_cell(CASES / "layout_pair.spice"))
    assert [drawing.name for drawing in drawings] == ["layout_pair_input_pair", "layout_pair"]
    assert drawings[-1].uses == [("layout_pair_input_pair", 0, 0)]
    assert "getcell layout_pair_input_pair child 0 0 parent 0um 0um" in cell_tcl(CASES / "layout_pair.spice")


def test_same_input_same_tcl():
    assert cell_tcl(CASES / "layout_pair.spice") == cell_tcl(CASES / "layout_pair.spice")


def test_magic_writes_the_subcell_and_labels(tmp_path):
    magic = shutil.which("magic")
    assert magic, "magic is not on the PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    startup = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    assert startup.is_file(), f"{startup} is missing"
    script = tmp_path / "build/tcl/layout_pair.tcl"
    assert main([str(CASES / "layout_pair.spice"), str(script)]) == 0
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(startup), str(script)], cwd=tmp_path,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr[-2000:]
    for path in ("build/mag/layout_pair.mag", "build/mag/layout_pair_input_pair.mag", "build/lef/layout_pair.lef"):
        assert (tmp_path / path).is_file(), path

    layout = db.Layout()
    layout.read(str(tmp_path / "build/gds/layout_pair.gds"))
    top = layout.cell("layout_pair")
    assert [layout.cell(index).name for index in top.each_child_cell()] == ["layout_pair_input_pair"]
    texts = {shape.text_string for layer in layout.layer_indexes()
             for shape in top.shapes(layer).each(db.Shapes.STexts)}
    assert texts == nets_of(read_cell(CASES / "layout_pair.spice"))


@pytest.mark.parametrize("case", ["layout_pair", "layout_row_two_gates"])
def test_partners_have_mirrored_straps_and_equal_wiring(case):
    cell = read_cell(CASES / f"{case}.spice")
    group = cell.groups[0]
    first, second = (cell.devices[name] for name in group.sets[0].devices)
    metal = subcell_metal(cell_tcl(CASES / f"{case}.spice"), f"{case}_input_pair")
    straps = [strap_profile(metal, gate, partner, group.ring)
              for gate, partner in ((first.gate, second.gate), (second.gate, first.gate))]
    assert straps[0] == straps[1]
    assert len([piece for piece in straps[0] if piece[0] > 10 * STRAP / 1000]) == 2
    assert {kind for piece in straps[0] for _, kind in piece[1:]} >= {"partner", "ring"}
    for pair in ((first.gate, second.gate), (first.drain, second.drain)):
        for layer in ("m1", "m2", "m3"):
            areas = [round(sum((box[2] - box[0]) * (box[3] - box[1]) for drawn, box, owner in metal
                               if (drawn, owner) == (layer, net)), 4) for net in pair]
            assert areas[0] == areas[1], (layer, pair, areas)


def test_one_row_pair_keeps_each_drain_bus_between_shared_buses():
    cell = read_cell(CASES / "layout_row_pair.spice")
    subcell = draw_cell(cell)[0]
    buses = sorted((shape.box.y0, shape.net) for shape in subcell.shapes
                   if shape.layer == "m2" and shape.box.width > 10 * shape.box.height)
    assert [net for _, net in buses] == ["VDD", "A", "VDD", "B", "VDD"]


def test_missing_netlist_fails_with_its_name(capsys, tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "absent.tcl")]) == 1
    assert "absent.spice: can't be read" in capsys.readouterr().err
    assert not (tmp_path / "absent.tcl").exists()


@pytest.mark.parametrize("side_nm, passes", [(40000, True), (40010, False)])
def test_middle_of_a_group_against_the_latchup_distance(side_nm, passes):
    group = SimpleNamespace(inner=Box(0, 0, side_nm, side_nm + 5000), polarity=MODELS["sg13_hv_nmos"],
                            group=SimpleNamespace(name="wide"))
    if passes:
        GroupLayout.check_latchup(group)
    else:
        with pytest.raises(LayoutError, match="over the 20.0 um of LU.a and LU.b"):
            GroupLayout.check_latchup(group)


def test_stack_rows_share_one_ring_and_their_centre(tmp_path):
    spec = sizing.load(CASES / "sizing_stack.yaml").cells["small_stack"]
    path = tmp_path / "small_stack.spice"
    path.write_text(render.render_cell(spec))
    cell = read_cell(path)
    layout = GroupLayout(cell, cell.groups[0])
    bottom, top = layout.placed
    assert layout.rows[0].length == 2.0 and layout.rows[1].length == 0.7

    # every gate of both rows inside the one ring
    gates = bottom.gates + top.gates
    inner = layout.inner
    assert all(inner.x0 < gate.x0 and gate.x1 < inner.x1 and inner.y0 < gate.y0 and gate.y1 < inner.y1 for gate in gates)
    ties = [shape for shape in layout.drawing.shapes if shape.layer == "hvpsd"]
    assert len(ties) == 4

    # the members' gates of each row centred on one x
    def middle(row, placed):
        members = [gate for finger, gate in zip(row.fingers, placed.gates) if not finger.dummy]
        return sum(gate.x0 + gate.x1 for gate in members) / (2 * len(members))
    assert middle(layout.rows[0], bottom) == middle(layout.rows[1], top)


def test_one_row_of_members_on_the_same_two_nets_keeps_both_buses():
    text = (".subckt twins A G H VSS\n"
            "* pieplace:match group=twins primitive=common_centroid_pair set=M1:1,M2:1 pattern=ABBA dummies=MD1,MD2 "
            "ring=VSS\n"
            "XM1 A G VSS VSS sg13_hv_nmos w=4u l=0.5u ng=2\nXM2 A H VSS VSS sg13_hv_nmos w=4u l=0.5u ng=2\n"
            "XMD1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1\nXMD2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1\n"
            ".ends twins\n")
    cell = parse_cell(text, "twins.spice")
    (row,) = GroupLayout(cell, cell.groups[0]).placed
    assert set(row.buses) == {"A", "VSS"}


# a box 100 to the right of another, and one overlapping it in x but 100 above, in both orders
@pytest.mark.parametrize("one, two", [(Box(0, 0, 100, 100), Box(200, 0, 300, 100)),
                                      (Box(0, 0, 100, 100), Box(50, 200, 150, 300))])
@pytest.mark.parametrize("space, apart", [(100, True), (101, False)])
def test_box_apart_at_the_space_and_just_under_it(one, two, space, apart):
    assert one.apart(two, space) is apart
    assert two.apart(one, space) is apart


def test_overlapping_boxes_are_not_apart():
    assert not Box(0, 0, 100, 100).apart(Box(50, 50, 150, 150), 0)

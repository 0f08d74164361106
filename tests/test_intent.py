from pathlib import Path

import pytest
import yaml

from pieplace import intent, render, sizing

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def test_garbled_match_line_fails_with_file_and_line():
    with pytest.raises(intent.IntentError) as caught:
        intent.read_cell(CASES / "match_garbled.spice")
    assert caught.value.where.endswith("match_garbled.spice:3")
    assert "'M1' is not DEVICE:RATIO" in caught.value.reason


def test_device_in_two_groups_fails():
    with pytest.raises(intent.IntentError, match="device M10 is in group p_sources and in group p_stack"):
        intent.read_cell(CASES / "match_two_groups.spice")


@pytest.mark.parametrize("line, reason", [
    ("* pieplace:match group=g primitive=array set=M1:1 pattern=A dummies=- ring=VSS colour=red", "unknown key 'colour'"),
    ("* pieplace:match group=g primitive=array set=M1:1 pattern=A dummies=-", "missing key ring"),
    ("* pieplace:match group=g primitive=array set=M1:0 pattern=A dummies=- ring=VSS", "whole ratio of 1 or more"),
    ("* pieplace:match group=g primitive=array set=M1:1 pattern=AB dummies=- ring=VSS", "names a letter with no member"),
    ("* pieplace:match group=g primitive=spiral set=M1:1 pattern=A dummies=- ring=VSS", "unknown primitive 'spiral'"),
    ("* pieplace:match group=g group=h primitive=array set=M1:1 pattern=A dummies=- ring=VSS", "given twice"),
    ("* pieplace:match group=g primitive=array set=M1:1,M1:1 pattern=AB dummies=- ring=VSS", "M1 named twice"),
    ("* pieplace:match group=g primitive=array set=M1:1 pattern=A dummies=M1 ring=VSS", "M1 named twice"),
    ("* pieplace:match group=g primitive=array set=M1:1 pattern=A dummies=- ring", "not of the form key=value"),
])
def test_strict_match_line(line, reason):
    with pytest.raises(intent.IntentError, match=reason):
        intent.parse_match_line(line, "case")


def test_stray_pieplace_comment_is_garbled():
    text = ".subckt c A VSS\n* pieplace:mach group=g\nXM1 A VSS VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n"
    with pytest.raises(intent.IntentError, match="<netlist>:2: a match line starts with"):
        intent.parse_cell(text)


def test_m_multiplier_is_refused():
    text = ".subckt c A VSS\nXM1 A VSS VSS VSS sg13_hv_nmos w=1u l=1u m=2\n.ends\n"
    with pytest.raises(intent.IntentError, match="uses m="):
        intent.parse_cell(text)


def test_match_line_round_trip():
    group = intent.Group("p_stack", "cascode_stack",
                         (intent.MatchedSet((("M10", 1), ("M11", 1))), intent.MatchedSet((("M7", 1), ("M8", 1)))),
                         ("ABBA", "CDDC"), ("MD1_p_stack", "MD2_p_stack", "MD3_p_stack", "MD4_p_stack"), "VDD")
    assert intent.parse_match_line(group.match_line(), "case") == group


def test_rendered_pair_carries_its_match_line():
    cell = intent.parse_cell(render.render_cell(sizing.load(CASES / "sizing_good.yaml").cells["small_pair"]))
    group = cell.group("input_pair")
    assert group.primitive == "common_centroid_pair"
    assert group.sets[0].members == (("M1", 1), ("M2", 1))
    assert group.pattern == ("ABBABAAB",) and group.ring == "VSS"
    assert group.dummies == ("MD1_input_pair", "MD2_input_pair")
    assert cell.devices["M1"].fingers == 4 and cell.devices["M1"].width == 8.0


def test_member_named_as_a_dummy_is_refused():
    path = CASES / "sizing_good.yaml"
    data = yaml.safe_load(path.read_text())
    devices = data["cells"]["small_pair"]["groups"]["input_pair"]["devices"]
    devices["MD2_input_pair"] = devices.pop("M2")
    with pytest.raises(sizing.SizingError) as caught:
        render.render_cell(sizing.parse(data, path).cells["small_pair"], path)
    assert caught.value.key == "cells.small_pair.groups.input_pair.devices.MD2_input_pair"
    assert caught.value.reason == "the name is kept for a dummy"


def test_dummies_are_declared_schematic_devices():
    cell = intent.parse_cell(render.render_cell(sizing.load(ROOT / "cells" / "primitives.yaml").cells["pair_nmos"]))
    group = cell.group("input_pair")
    for name in group.dummies:
        dummy = cell.devices[name]
        # the gate and the outer side on the ring net, the inner side on the net it shares with its neighbour
        assert dummy.gate == "VSS" and dummy.bulk == "VSS" and dummy.source == "VSS" and dummy.drain in ("A", "B")
    rows = intent.plan_group(cell, group)
    for row in rows:
        assert row.fingers[0].dummy and row.fingers[-1].dummy
        assert not any(finger.dummy for finger in row.fingers[1:-1])
        assert {row.fingers[0].device, row.fingers[-1].device} <= set(group.dummies)
        assert (row.fingers[0].left, row.fingers[-1].right) == ("VSS", "VSS")
        assert row.fingers[0].right == row.fingers[1].left and row.fingers[-1].left == row.fingers[-2].right


def _pair_with_dummies(drains, sources):
    """The rendered pair_nmos with its four dummies' drains and sources rewritten."""
    text = render.render_cell(sizing.load(ROOT / "cells" / "primitives.yaml").cells["pair_nmos"])
    cell = intent.parse_cell(text)
    group = cell.group("input_pair")
    lines = text.splitlines()
    for name, drain, source in zip(group.dummies, drains, sources):
        lines = [f"X{name} {drain} VSS {source} VSS" + line.split("VSS VSS VSS", 1)[1]
                 if line.startswith(f"X{name} ") else line for line in lines]
    return "\n".join(lines) + "\n"


def test_dummy_with_both_sides_on_its_neighbours_net_is_read():
    cell = intent.parse_cell(_pair_with_dummies(("A", "B", "B", "A"), ("A", "B", "B", "A")))
    rows = intent.plan_group(cell, cell.group("input_pair"))
    assert [(row.fingers[0].left, row.fingers[-1].right) for row in rows] == [("A", "B"), ("B", "A")]


def test_dummy_with_its_outer_side_on_a_signal_net_is_refused():
    with pytest.raises(intent.IntentError, match="MD1_input_pair at the left end of row 0 must be"):
        intent.plan_group(*_cell_and_group(_pair_with_dummies(("A", "B", "B", "A"), ("B", "VSS", "VSS", "VSS"))))


def test_dummy_of_two_fingers_with_its_outer_side_on_the_ring_is_refused():
    text = _pair_with_dummies(("A", "B", "B", "A"), ("VSS", "VSS", "VSS", "VSS"))
    width = intent.parse_cell(text).devices["MD1_input_pair"].width
    old = f"XMD1_input_pair A VSS VSS VSS sg13_hv_nmos w={width:g}u l=1.25u ng=1"
    assert old in text
    text = text.replace(old, f"XMD1_input_pair A VSS VSS VSS sg13_hv_nmos w={2 * width:g}u l=1.25u ng=2")
    with pytest.raises(intent.IntentError, match="MD1_input_pair has 2 fingers"):
        intent.plan_group(*_cell_and_group(text))


def _cell_and_group(text):
    cell = intent.parse_cell(text)
    return cell, cell.group("input_pair")


def test_undeclared_dummy_is_refused():
    text = render.render_cell(sizing.load(CASES / "sizing_good.yaml").cells["small_pair"])
    text = text.replace("dummies=MD1_input_pair,MD2_input_pair", "dummies=MD1_input_pair")
    text = text.replace("XMD2_input_pair ", "XMX2 ")
    with pytest.raises(intent.IntentError, match="1 dummies declared for 1 rows"):
        cell = intent.parse_cell(text)
        intent.plan_group(cell, cell.groups[0])


def test_dummy_on_the_wrong_net_is_refused():
    text = render.render_cell(sizing.load(CASES / "sizing_good.yaml").cells["small_pair"])
    text = text.replace("XMD2_input_pair B VSS VSS VSS", "XMD2_input_pair A VSS VSS VSS")
    cell = intent.parse_cell(text)
    with pytest.raises(intent.IntentError, match="dummy MD2_input_pair at the right end of row 0 must be d=B"):
        intent.plan_group(cell, cell.groups[0])


def test_one_row_pair_ends_one_dummy_on_each_drain():
    cell = intent.parse_cell(render.render_cell(sizing.load(CASES / "sizing_good.yaml").cells["small_pair"]))
    (row,) = intent.plan_group(cell, cell.groups[0])
    order = ["MD1_input_pair", "M1", "M2", "M2", "M1", "M2", "M1", "M1", "M2", "MD2_input_pair"]
    assert [finger.device for finger in row.fingers] == order
    assert row.breaks == (5,)
    # the end dummies share diffusion with A and with B, and put their outer sides on VSS
    assert (row.fingers[0].right, row.fingers[-1].left) == ("A", "B")
    assert (row.fingers[0].left, row.fingers[-1].right) == ("VSS", "VSS")
    for number, (before, after) in enumerate(zip(row.fingers, row.fingers[1:]), 1):
        assert (before.right == after.left) == (number not in row.breaks)


def test_one_row_of_abba_is_refused_with_file_key_and_reason(tmp_path):
    path = CASES / "sizing_abba_row.yaml"
    with pytest.raises(sizing.SizingError) as caught:
        render.write_cells(path, tmp_path / "never_written")
    assert caught.value.path == str(path)
    assert caught.value.key == "cells.small_pair.groups.input_pair.pattern"
    assert "pattern row 0 (ABBA) can't end alike" in caught.value.reason
    assert "it ends on A and A" in caught.value.reason and "ending alike takes 2 more" in caught.value.reason
    assert not (tmp_path / "never_written").exists()


def test_drawn_netlist_with_a_row_that_cannot_end_alike_is_refused():
    cell = intent.read_cell(CASES / "layout_row_abba.spice")
    with pytest.raises(intent.IntentError) as caught:
        intent.plan_group(cell, cell.groups[0])
    assert caught.value.where.endswith("layout_row_abba.spice: group input_pair")
    assert "pattern row 0 (ABBA) can't end alike" in caught.value.reason


def test_cascode_row_of_abba_is_refused():
    path = CASES / "sizing_stack.yaml"
    data = yaml.safe_load(path.read_text())
    data["cells"]["small_stack"]["groups"]["n_stack"]["cascode_pattern"] = ["ABBA"]
    with pytest.raises(sizing.SizingError) as caught:
        render.render_cell(sizing.parse(data, path).cells["small_stack"], path)
    assert caught.value.key == "cells.small_stack.groups.n_stack.cascode_pattern"
    assert "it ends on X3 and X3" in caught.value.reason and "no turn of its fingers ends alike" in caught.value.reason


def test_unlike_neighbours_get_a_break():
    text = (".subckt stack A B C OUT VSS\n"
            "* pieplace:match group=top primitive=array set=M5:1,M6:1 pattern=AB dummies=- ring=VSS\n"
            "XM5 C VSS A VSS sg13_hv_nmos w=2u l=1u ng=1\nXM6 OUT VSS B VSS sg13_hv_nmos w=2u l=1u ng=1\n.ends\n")
    cell = intent.parse_cell(text)
    (row,) = intent.plan_rows(cell.groups[0], cell.devices)
    assert row.breaks == (1,)


def test_failed_render_keeps_earlier_output(tmp_path):
    kept = tmp_path / "small_pair.spice"
    kept.write_text("earlier\n")
    with pytest.raises(sizing.SizingError):
        render.write_cells(CASES / "sizing_off_grid.yaml", tmp_path)
    assert kept.read_text() == "earlier\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["small_pair.spice"]


def test_fingers_that_do_not_fill_the_pattern_name_file_and_key():
    path = CASES / "sizing_unfilled.yaml"
    with pytest.raises(sizing.SizingError) as caught:
        render.write_cells(path, CASES / "never_written")
    assert caught.value.key == "cells.small_pair.groups.input_pair.pattern"
    assert "M1 has 3 fingers, not a whole number of pattern repeats of 2" in str(caught.value)
    assert str(path) in str(caught.value)
    assert not (CASES / "never_written").exists()


@pytest.mark.parametrize("longer", ["M1", "M2"])
def test_set_of_unlike_lengths_is_refused(longer):
    text = render.render_cell(sizing.load(CASES / "sizing_good.yaml").cells["small_pair"])
    lines = [line.replace("l=0.5u", "l=0.6u") if line.startswith(f"X{longer} ") else line for line in text.split("\n")]
    cell = intent.parse_cell("\n".join(lines), "case.spice")
    with pytest.raises(intent.IntentError, match=rf"case.spice: group input_pair: set 0 mixes models, lengths"):
        intent.plan_group(cell, cell.groups[0])


BUILT = sizing.load(ROOT / "cells" / "primitives.yaml").cells


@pytest.mark.parametrize("cell", sorted(BUILT))
def test_end_dummies_load_both_partners_alike(cell):
    rendered = intent.parse_cell(render.render_cell(BUILT[cell]))
    group = rendered.groups[0]
    for row in intent.plan_group(rendered, group):
        members = group.sets[row.set_index].members
        left, right = (rendered.devices[finger.device] for finger in (row.fingers[0], row.fingers[-1]))
        # each end dummy's inner side is its drain, on the net it shares, and its outer side is on the ring net
        assert left.source == right.source == group.ring
        assert (left.drain, right.drain) == (row.fingers[0].right, row.fingers[-1].left)
        terminals = {name: (rendered.devices[name].drain, rendered.devices[name].source) for name, _ in members}
        common = set.intersection(*(set(nets) for nets in terminals.values()))
        partners = {(terminals[a][side], terminals[b][side]) for a, ratio in members for b, other in members
                    for side in (0, 1) if a != b and ratio == other}
        assert (left.drain == right.drain and left.drain in common) or (left.drain, right.drain) in partners, \
            (row.index, left.drain, right.drain)


def device(name, drain, source):
    return intent.Device(name, drain, "G", source, "VSS", "sg13_hv_nmos", 1.0, 1.0, 1)


MIRROR = {"MN0": device("MN0", "NB", "VSS"), "MN1": device("MN1", "PB", "VSS"), "MN2": device("MN2", "PC", "VSS")}
CASCODES = {"M5": device("M5", "C", "X3"), "M6": device("M6", "OUT", "X4")}


@pytest.mark.parametrize("devices, members, left, right, alike", [
    (MIRROR, (("MN0", 2), ("MN1", 2), ("MN2", 1)), "VSS", "VSS", True),
    (MIRROR, (("MN0", 2), ("MN1", 2), ("MN2", 1)), "NB", "PB", True),
    (MIRROR, (("MN0", 2), ("MN1", 2), ("MN2", 1)), "PB", "NB", True),
    (MIRROR, (("MN0", 2), ("MN1", 2), ("MN2", 1)), "NB", "PC", False),
    (MIRROR, (("MN0", 2), ("MN1", 2), ("MN2", 1)), "PC", "NB", False),
    (MIRROR, (("MN0", 2), ("MN1", 2), ("MN2", 1)), "NB", "NB", False),
    (MIRROR, (("MN0", 2), ("MN1", 2), ("MN2", 1)), "VSS", "PB", False),
    (CASCODES, (("M5", 1), ("M6", 1)), "X3", "X4", True),
    (CASCODES, (("M5", 1), ("M6", 1)), "OUT", "C", True),
    (CASCODES, (("M5", 1), ("M6", 1)), "X3", "OUT", False),
    (CASCODES, (("M5", 1), ("M6", 1)), "OUT", "X3", False),
    (CASCODES, (("M5", 1), ("M6", 1)), "C", "X3", False),
])
def test_ends_alike(devices, members, left, right, alike):
    assert intent.ends_alike(left, right, intent.MatchedSet(members), devices) is alike


def rendered(name):
    return intent.parse_cell(render.render_cell(sizing.load(CASES / "sizing_stack.yaml").cells[name]))


def test_stack_renders_each_row_at_its_own_length_and_width():
    cell = rendered("small_stack")
    (group,) = cell.groups
    assert [matched.devices for matched in group.sets] == [("M3", "M4"), ("M5", "M6")]
    assert group.pattern == ("ABBABAAB", "CDDCDCCD")
    sizes = {name: (cell.devices[name].length, cell.devices[name].finger_width, cell.devices[name].fingers)
             for name in group.members}
    assert sizes == {"M3": (2.0, 4.0, 4), "M4": (2.0, 4.0, 4), "M5": (0.7, 2.0, 4), "M6": (0.7, 2.0, 4)}
    bottom, top = intent.plan_group(cell, group)
    for row in (bottom, top):
        for finger in (row.fingers[0], row.fingers[-1]):
            dummy = cell.devices[finger.device]
            assert finger.dummy and (dummy.length, dummy.finger_width) == (row.length, row.finger_width)
    assert {"X3", "X4"} <= {net for device in cell.devices.values() for net in device.nets}
    assert cell.ports == ("C", "OUT", "NC", "VSS")


def test_mirror_renders_fingers_in_the_stated_ratio():
    cell = rendered("small_mirror")
    (group,) = cell.groups
    assert group.sets[0].members == (("MA", 1), ("MB", 2), ("MC", 2))
    assert [cell.devices[name].fingers for name in ("MA", "MB", "MC")] == [2, 4, 4]
    assert [cell.devices[name].width for name in ("MA", "MB", "MC")] == [4.0, 8.0, 8.0]


@pytest.mark.parametrize("fingers, pattern, key", [
    (3, "cascode_pattern", "cascode_fingers"),
    (5, "pattern", "fingers"),
])
def test_fingers_that_do_not_fill_a_stack_row_name_its_pattern(fingers, pattern, key):
    spec = sizing.load(CASES / "sizing_stack.yaml").cells["small_stack"]
    (group,) = spec.groups
    index = 1 if key.startswith("cascode") else 0
    changed = list(group.sets)
    changed[index] = sizing.SetSpec(changed[index].length, changed[index].finger_width, fingers,
                                    changed[index].pattern, changed[index].devices)
    group = sizing.GroupSpec(group.name, group.primitive, group.model, group.ring, tuple(changed))
    with pytest.raises(sizing.SizingError) as caught:
        render.render_cell(sizing.CellSpec(spec.name, spec.template, spec.about, spec.ports, (group,), spec.nets),
                           "stack.yaml")
    assert caught.value.key == f"cells.small_stack.groups.n_stack.{pattern}"
    assert f"has {fingers} fingers, not a whole number of pattern repeats of 4" in caught.value.reason

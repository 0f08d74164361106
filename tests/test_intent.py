from pathlib import Path

import pytest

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
                         ("ABBA", "CDDC"), ("MD1", "MD2", "MD3", "MD4"), "VDD")
    assert intent.parse_match_line(group.match_line(), "case") == group


def test_rendered_pair_carries_its_match_line():
    cell = intent.parse_cell(render.render_cell(sizing.load(CASES / "sizing_good.yaml").cells["small_pair"]))
    group = cell.group("input_pair")
    assert group.primitive == "common_centroid_pair"
    assert group.sets[0].members == (("M1", 1), ("M2", 1))
    assert group.pattern == ("ABBA",) and group.ring == "VSS"
    assert group.dummies == ("MD1", "MD2")
    assert cell.devices["M1"].fingers == 4 and cell.devices["M1"].width == 8.0


def test_dummies_are_declared_schematic_devices():
    cell = intent.parse_cell(render.render_cell(sizing.load(ROOT / "cells" / "primitives.yaml").cells["pair_nmos"]))
    group = cell.group("input_pair")
    for name in group.dummies:
        dummy = cell.devices[name]
        assert dummy.gate == "VSS" and dummy.bulk == "VSS" and dummy.drain == dummy.source
    rows = intent.plan_group(cell, group)
    for row in rows:
        assert row.fingers[0].dummy and row.fingers[-1].dummy
        assert not any(finger.dummy for finger in row.fingers[1:-1])
        assert {row.fingers[0].device, row.fingers[-1].device} <= set(group.dummies)


def test_undeclared_dummy_is_refused():
    text = render.render_cell(sizing.load(CASES / "sizing_good.yaml").cells["small_pair"])
    text = text.replace("dummies=MD1,MD2", "dummies=MD1").replace("XMD2 ", "XMX2 ")
    with pytest.raises(intent.IntentError, match="1 dummies declared for 1 rows"):
        cell = intent.parse_cell(text)
        intent.plan_group(cell, cell.groups[0])


def test_dummy_on_the_wrong_net_is_refused():
    text = render.render_cell(sizing.load(CASES / "sizing_good.yaml").cells["small_pair"])
    text = text.replace("XMD2 A VSS A VSS", "XMD2 B VSS B VSS")
    cell = intent.parse_cell(text)
    with pytest.raises(intent.IntentError, match="dummy MD2 at the right end of row 0 must be d=A"):
        intent.plan_group(cell, cell.groups[0])


def test_abba_shares_source_and_drains_only():
    cell = intent.parse_cell(render.render_cell(sizing.load(CASES / "sizing_good.yaml").cells["small_pair"]))
    (row,) = intent.plan_group(cell, cell.groups[0])
    assert [finger.device for finger in row.fingers] == ["MD1", "M1", "M2", "M2", "M1", "M1", "M2", "M2", "M1", "MD2"]
    assert row.breaks == ()
    for before, after in zip(row.fingers, row.fingers[1:]):
        assert before.right == after.left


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


@pytest.mark.parametrize("cell", [
    "pair_nmos",
    pytest.param("pair_pmos", marks=pytest.mark.xfail(
        reason="listed miss: one row of ABBA ends on M10 at both ends, so both dummies load fold node A", strict=False)),
])
def test_end_dummies_load_both_partners_alike(cell):
    spec = sizing.load(ROOT / "cells" / "primitives.yaml").cells[cell]
    rendered = intent.parse_cell(render.render_cell(spec))
    group = rendered.groups[0]
    drains = [rendered.devices[name].drain for name in group.sets[0].devices]
    ends = [rendered.devices[name].drain for name in group.dummies]
    assert [ends.count(drain) for drain in drains] == [len(ends) // 2] * 2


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

from pathlib import Path

import pytest
import yaml

from pieplace import sizing

CASES = Path(__file__).parent / "cases"


def test_good_file_reads_into_typed_objects():
    data = sizing.load(CASES / "sizing_good.yaml")
    group = data.cells["small_pair"].groups[0]
    assert data.kit == "ihp-sg13g2"
    (matched,) = group.sets
    assert (group.model, matched.finger_width, matched.length, matched.fingers) == ("sg13_hv_nmos", 2.0, 0.5, 4)
    assert [device.name for device in group.devices] == ["M1", "M2"]
    assert group.devices[0].ratio == 1


@pytest.mark.parametrize("case, key, reason", [
    ("missing_key", "cells.small_pair.groups.input_pair.length", "missing key"),
    ("unknown_key", "cells.small_pair.groups.input_pair.lenght", "unknown key"),
    ("wrong_type", "cells.small_pair.groups.input_pair.fingers", "must be a whole number, not a string"),
    ("unknown_model", "cells.small_pair.groups.input_pair.model", "unknown device model 'sg13_hv_nmoss'"),
    ("nokit", "kit", "'nokit' is not on this machine"),
    ("ratio", "cells.small_pair.groups.input_pair.devices.M1.ratio", "must be a whole number, not 1.5"),
    ("off_grid", "cells.small_pair.groups.input_pair.finger_width", "2.003 um is off the 5 nm grid"),
    ("under_minimum", "cells.small_pair.groups.input_pair.length", "0.4 um is under the kit's minimum length of 0.45 um"),
    ("narrow", "cells.small_pair.groups.input_pair.finger_width", "under the kit's minimum finger width of 0.32 um"),
    ("repeated_key", "length", "is given twice (lines 11 and 12)"),
    ("off_centroid", "cells.small_pair.groups.input_pair.pattern", "M1 at (-0.5, +0), M2 at (+0.5, +0)"),
    ("ragged_rows", "cells.small_pair.groups.input_pair.pattern", "rows of a common centroid must be of one length"),
])
def test_bad_file_names_file_key_and_reason(case, key, reason):
    path = CASES / f"sizing_{case}.yaml"
    with pytest.raises(sizing.SizingError) as caught:
        sizing.load(path)
    assert caught.value.path == str(path)
    assert caught.value.key == key
    assert reason in caught.value.reason
    assert str(path) in str(caught.value) and key in str(caught.value)


def test_missing_file_fails_with_its_name(tmp_path):
    with pytest.raises(sizing.SizingError, match="absent.yaml: can't be read"):
        sizing.load(tmp_path / "absent.yaml")


def test_garbled_yaml_fails_with_its_line(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("kit: ihp-sg13g2\ncells: [unclosed\n")
    with pytest.raises(sizing.SizingError, match="is not valid YAML at line"):
        sizing.load(path)


def test_project_sizing_file_reads():
    data = sizing.load(Path(__file__).parents[1] / "cells" / "primitives.yaml")
    assert set(data.cells) == {"pair_nmos", "pair_pmos", "array_nmos", "n_bias", "n_stack", "p_stack", "p_casc", "n_casc"}


def _good_with(**changes):
    data = yaml.safe_load((CASES / "sizing_good.yaml").read_text())
    data["cells"]["small_pair"]["groups"]["input_pair"].update(changes)
    return data


@pytest.mark.parametrize("changes, passes", [
    ({"length": 0.45}, True),
    ({"length": 0.445}, False),
    ({"finger_width": 0.32}, True),
    ({"finger_width": 0.315}, False),
    ({"finger_width": 10.0}, True),
    ({"finger_width": 10.005}, False),
    ({"length": 2.005}, True),
    ({"length": 2.004}, False),
    ({"model": "sg13_hv_pmos", "length": 0.40}, True),
    ({"model": "sg13_hv_pmos", "length": 0.395}, False),
    ({"length": 10.0}, True),
    ({"length": 10.005}, False),
])
def test_limits_just_inside_and_just_past(changes, passes):
    if passes:
        sizing.parse(_good_with(**changes), "case")
    else:
        with pytest.raises(sizing.SizingError):
            sizing.parse(_good_with(**changes), "case")


@pytest.mark.parametrize("pattern, passes", [
    (["ABBA"], True),
    (["ABBA", "BAAB"], True),
    (["AB", "BA"], True),
    (["AB"], False),
    (["BA"], False),
    (["ABAB"], False),
    (["BABA"], False),
    (["ABBA", "ABBA"], True),
    (["AABB", "BBAA"], True),
    (["AABB", "AABB"], False),
])
def test_pair_pattern_must_share_a_centroid(pattern, passes):
    if passes:
        sizing.parse(_good_with(pattern=pattern), "case")
    else:
        with pytest.raises(sizing.SizingError, match="centroids differ"):
            sizing.parse(_good_with(pattern=pattern), "case")


def stack_case(change):
    """The good stack and mirror file, changed in place by change(cells), read as if from its own path."""
    path = CASES / "sizing_stack.yaml"
    data = yaml.safe_load(path.read_text())
    change(data["cells"])
    return lambda: sizing.parse(data, path)


def test_stack_reads_one_set_per_row():
    data = sizing.load(CASES / "sizing_stack.yaml")
    group = data.cells["small_stack"].groups[0]
    bottom, top = group.sets
    assert (bottom.length, bottom.finger_width, bottom.fingers) == (2.0, 4.0, 4)
    assert (top.length, top.finger_width, top.fingers) == (0.7, 2.0, 4)
    assert [device.name for device in top.devices] == ["M5", "M6"]
    assert data.cells["small_stack"].nets == ("X3", "X4")


def test_cascode_finger_width_defaults_to_the_bottom_row():
    def drop(cells):
        del cells["small_stack"]["groups"]["n_stack"]["cascode_finger_width"]
    group = stack_case(drop)().cells["small_stack"].groups[0]
    assert group.sets[1].finger_width == 4.0


STACK = "cells.small_stack.groups.n_stack"


@pytest.mark.parametrize("change, key, reason", [
    (lambda group: group.pop("cascode_length"), f"{STACK}.cascode_length", "missing key"),
    (lambda group: group.update(cascode_length=0.4), f"{STACK}.cascode_length", "0.4 um is under the kit's minimum"),
    (lambda group: group.update(cascode_pattern=["ABAB"]), f"{STACK}.cascode_pattern",
     "M5 at (-0.5, +0), M6 at (+0.5, +0)"),
    (lambda group: group.update(cascode_pattern=["ABBC"]), f"{STACK}.cascode_pattern[0]", "letter C names no device"),
    (lambda group: group.update(cascodes={"M5": group["cascodes"]["M5"], "M3": group["cascodes"]["M6"]}),
     f"{STACK}.cascodes", "M3 is named in both rows of the stack"),
    (lambda group: group["cascodes"]["M6"].update(drain="Y"), "cells.small_stack.ports",
     "net Y of group n_stack is neither a port nor an inner net"),
])
def test_bad_stack_names_file_key_and_reason(change, key, reason):
    read = stack_case(lambda cells: change(cells["small_stack"]["groups"]["n_stack"]))
    with pytest.raises(sizing.SizingError) as caught:
        read()
    assert (caught.value.path, caught.value.key) == (str(CASES / "sizing_stack.yaml"), key)
    assert reason in caught.value.reason


def test_cascode_keys_belong_to_a_stack_only():
    read = stack_case(lambda cells: cells["small_mirror"]["groups"]["bias"].update(cascode_length=0.7))
    with pytest.raises(sizing.SizingError) as caught:
        read()
    assert caught.value.key == "cells.small_mirror.groups.bias.cascode_length"
    assert "unknown key" in caught.value.reason


@pytest.mark.parametrize("nets, key, reason", [
    (["X3", "X4", "X5"], "cells.small_stack.nets[2]", "inner net X5 reaches no device"),
    (["X3", "X4", "C"], "cells.small_stack.nets[2]", "net C is named twice"),
    (["X3", "X4", "X3"], "cells.small_stack.nets[2]", "net X3 is named twice"),
    (["X3", "x-4"], "cells.small_stack.nets[1]", "'x-4' is not a plain net name"),
    (["X3"], "cells.small_stack.ports", "net X4 of group n_stack is neither a port nor an inner net"),
])
def test_bad_inner_nets_name_file_key_and_reason(nets, key, reason):
    read = stack_case(lambda cells: cells["small_stack"].update(nets=nets))
    with pytest.raises(sizing.SizingError) as caught:
        read()
    assert caught.value.key == key
    assert reason in caught.value.reason


def test_pair_without_a_pattern_gets_the_row_that_ends_alike():
    data = yaml.safe_load((CASES / "sizing_good.yaml").read_text())
    del data["cells"]["small_pair"]["groups"]["input_pair"]["pattern"]
    (matched,) = sizing.parse(data, "case").cells["small_pair"].groups[0].sets
    assert matched.pattern == ("ABBABAAB",)


@pytest.mark.parametrize("change, key", [
    (lambda cells: cells["small_mirror"]["groups"]["bias"].pop("pattern"),
     "cells.small_mirror.groups.bias.pattern"),
    (lambda cells: cells["small_stack"]["groups"]["n_stack"]["devices"]["M4"].update(ratio=2)
     or cells["small_stack"]["groups"]["n_stack"].pop("pattern"), "cells.small_stack.groups.n_stack.pattern"),
])
def test_pattern_is_picked_only_for_two_devices_of_equal_ratio(change, key):
    with pytest.raises(sizing.SizingError) as caught:
        stack_case(change)()
    assert caught.value.key == key
    assert "a pattern is picked only for two devices of equal ratio" in caught.value.reason


def test_roles_read_in_port_order():
    data = sizing.load(Path(__file__).parents[1] / "cells" / "primitives.yaml")
    pair = data.cells["pair_nmos"]
    assert [port for port, _ in pair.roles] == list(pair.ports)
    assert pair.role("TAIL") == "inout" and pair.role("VSS") == "ground"


@pytest.mark.parametrize("roles, key, reason", [
    ({"M1": "input"}, "cells.small_pair.roles.M1", "M1 is not a port"),
    ({"A": "drain"}, "cells.small_pair.roles.A", "unknown role 'drain'; known are input, output"),
    (["A"], "cells.small_pair.roles", "must be a mapping, not a list"),
])
def test_bad_role_names_file_key_and_reason(roles, key, reason):
    data = yaml.safe_load((CASES / "sizing_good.yaml").read_text())
    data["cells"]["small_pair"]["roles"] = roles
    with pytest.raises(sizing.SizingError) as caught:
        sizing.parse(data, "roles.yaml")
    assert (caught.value.path, caught.value.key) == ("roles.yaml", key)
    assert reason in caught.value.reason


def test_port_without_a_role_reads_without_one():
    data = yaml.safe_load((CASES / "sizing_good.yaml").read_text())
    data["cells"]["small_pair"]["roles"] = {"A": "output"}
    cell = sizing.parse(data, "roles.yaml").cells["small_pair"]
    assert cell.role("A") == "output" and cell.role("B") is None

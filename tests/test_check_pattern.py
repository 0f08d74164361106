from pathlib import Path

import pytest

from pieplace import intent, sizing
from pieplace.check.schematic import check_block, check_schematic

from cases.match_copies import refinger, repattern, swap_sets

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "build" / "spice"
CELLS = list(sizing.load(ROOT / "cells" / "primitives.yaml").cells)
BOTTOM = "BCCBCCBBBBAACCCCBBCBBC"


def failures(path):
    return [failure for outcome in check_schematic(path) for failure in outcome.failures]


def refusal(path):
    """The layout writer's refusal of the first group that it can't plan, or an empty string."""
    cell = intent.read_cell(path)
    try:
        for group in cell.groups:
            intent.plan_group(cell, group)
    except intent.IntentError as error:
        return str(error)
    return ""


@pytest.mark.parametrize("cell", CELLS)
def test_built_cells_pass(cell):
    path = SPICE / f"{cell}.spice"
    assert failures(path) == []
    assert refusal(path) == ""


def test_built_opamp_passes():
    outcome = check_block(SPICE / "opamp.spice")
    assert outcome.passed, outcome.failures


def test_sets_in_the_other_order_mix_the_bottom_row(tmp_path):
    path = swap_sets(SPICE / "p_stack.spice", tmp_path / "p_stack.spice", "p_stack")
    assert " set=M7:1,M8:1 set=MP0:1,M10:5,M11:5 " in path.read_text()
    message = f"{path}: group p_stack: pattern row 0 ({BOTTOM}) mixes matched sets"
    assert failures(path) == [message]
    assert refusal(path) == message


def test_sets_in_the_other_order_fail_the_opamp(tmp_path):
    path = swap_sets(SPICE / "opamp.spice", tmp_path / "opamp.spice", "p_stack")
    outcome = check_block(path)
    assert outcome.failures == [f"cell p_stack: {path}: group p_stack: pattern row 0 ({BOTTOM}) mixes matched sets"]


@pytest.mark.parametrize("cell, pattern, message", [
    ("n_bias", "DDDDDBBDDDDDCCDDDDDBBDDDDD", "member MN0 appears in no pattern row of set 0"),
    ("n_bias", "DDDAADDDBBDDDDDDDDBBDDDAADDD", "member MN2 appears in no pattern row of set 0"),
    ("p_stack", f"{BOTTOM}/DDDDDDDD", "member M8 appears in no pattern row of set 1"),
])
def test_member_in_no_row_fails(tmp_path, cell, pattern, message):
    path = repattern(SPICE / f"{cell}.spice", tmp_path / f"{cell}.spice", cell, pattern)
    assert failures(path) == [f"{path}: group {cell}: {message}"]
    assert refusal(path) == f"{path}: group {cell}: {message}"


# p_stack's cascodes fill DEEDEDDE twice (4 letters each, 8 fingers each), and n_bias fills its row once
# (4, 4, 2 and 20 letters and fingers); a changed ratio keeps the ratio rule met, so only the pattern rule fails
@pytest.mark.parametrize("cell, changes, messages", [
    ("p_stack", [("M7", 12, None), ("M8", 12, None)], []),
    ("p_stack", [("M7", 4, None), ("M8", 4, None)], []),
    ("p_stack", [("M7", 9, 9), ("M8", 8, 8)], ["M7 has 9 fingers, not a whole number of pattern repeats of 4"]),
    ("p_stack", [("M7", 8, 8), ("M8", 9, 9)], ["M8 has 9 fingers, not a whole number of pattern repeats of 4"]),
    ("p_stack", [("M7", 12, 3), ("M8", 8, 2)], ["the fingers of set 1 do not fill its pattern equally"]),
    ("p_stack", [("M7", 8, 2), ("M8", 12, 3)], ["the fingers of set 1 do not fill its pattern equally"]),
    ("n_bias", [("MN0", 8, None), ("MN1", 8, None), ("MN2", 4, None), ("M9", 40, None)], []),
    ("n_bias", [("MN0", 8, 4)], ["the fingers of set 0 do not fill its pattern equally"]),
    ("n_bias", [("MN2", 4, 2)], ["the fingers of set 0 do not fill its pattern equally"]),
    ("n_bias", [("MN0", 5, None)], [
        "set 0 (MN0,MN1,MN2,M9) has finger counts out of the stated ratio (MN0 5 for ratio 2, MN1 4 for ratio 2, "
        "MN2 2 for ratio 1, M9 20 for ratio 10)",
        "MN0 has 5 fingers, not a whole number of pattern repeats of 4"]),
    ("n_bias", [("MN2", 3, None)], [
        "set 0 (MN0,MN1,MN2,M9) has finger counts out of the stated ratio (MN0 4 for ratio 2, MN1 4 for ratio 2, "
        "MN2 3 for ratio 1, M9 20 for ratio 10)",
        "MN2 has 3 fingers, not a whole number of pattern repeats of 2"]),
])
def test_finger_counts_must_fill_the_pattern_alike(tmp_path, cell, changes, messages):
    path = tmp_path / f"{cell}.spice"
    source = SPICE / f"{cell}.spice"
    for device, fingers, ratio in changes:
        source = refinger(source, path, device, fingers, ratio)
    where = f"{path}: group {cell}"
    assert failures(path) == [f"{where}: {message}" for message in messages]
    assert refusal(path) == (f"{where}: {messages[-1]}" if messages else "")


def test_refingered_copy_keeps_the_finger_width(tmp_path):
    path = refinger(SPICE / "p_stack.spice", tmp_path / "p_stack.spice", "M7", 12, 3)
    cell = intent.read_cell(path)
    assert (cell.devices["M7"].width, cell.devices["M7"].fingers, cell.devices["M7"].finger_width) == (96.0, 12, 8.0)
    assert cell.group("p_stack").sets[1].members == (("M7", 3), ("M8", 1))


@pytest.mark.parametrize("pattern, row", [
    (f"{BOTTOM[:-1]}F/DEEDEDDE", f"{BOTTOM[:-1]}F"),
    (f"{BOTTOM}/deededde", "deededde"),
])
def test_garbled_pattern_fails(tmp_path, pattern, row):
    path = repattern(SPICE / "p_stack.spice", tmp_path / "p_stack.spice", "p_stack", pattern)
    assert failures(path) == [f"{path}:3: pattern row {row!r} names a letter with no member (members A..E)"]

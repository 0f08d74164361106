import ast
from fractions import Fraction
from pathlib import Path

import pytest

from pieplace import intent, kit
from pieplace.check.__main__ import main
from pieplace.check.extract import Finger, Terminal, extract
from pieplace.check.layout import Placed, centroid, check_centroid, check_layout, map_fingers
from pieplace.check.schematic import check_schematic

from cases.checker_layouts import (A_IN, A_OUT, ABBA, ABBA_ALIKE, B_IN, B_OUT, BREAK, DIFFUSION, DUMMY_A, LENGTH,
                                   PITCH, GroupDrawing, draw, pair)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
DUMMY_S = ("VSS", "S", "S")


def layout(tmp_path, netlist, groups):
    gds = draw(tmp_path / f"{netlist}.gds", netlist, groups)
    return {(outcome.group, outcome.check): outcome for outcome in check_layout(CASES / f"{netlist}.spice", gds)}


def failures(outcomes, check, group="input_pair"):
    return " | ".join(outcomes[(group, check)].failures)


def test_clean_pair_passes_every_check(tmp_path):
    outcomes = layout(tmp_path, "check_ends_s", pair([ABBA_ALIKE]))
    assert all(outcome.passed for outcome in outcomes.values()), [o.failures for o in outcomes.values()]
    assert set(outcomes) == {("", "layout"), ("", "groups"), ("input_pair", "centroid"), ("input_pair", "dummies"),
                             ("input_pair", "ring"), ("input_pair", "fingers"), ("", "junction")}


def test_junction_areas_against_hand_count(tmp_path):
    # ABBA ends on A: four diffusion pieces on A, two on S and one on B, each DIFFUSION by the 2 um width
    piece = DIFFUSION * 2000 * 1e-6
    hand = {"A": 4 * piece, "S": 2 * piece, "B": piece}
    assert hand["A"] == pytest.approx(3.2)
    outcome = layout(tmp_path, "check_pair", pair([ABBA]))[("", "junction")]
    assert outcome.passed
    assert outcome.note == ", ".join(f"{net} {area:.3f} um2" for net, area in sorted(hand.items()))


def test_junction_on_an_unlabelled_net_fails(tmp_path):
    outcome = layout(tmp_path, "check_pair", pair([ABBA], unlabelled=("B",)))[("", "junction")]
    assert "diffusion of 0.800 um2 is on a net that no label names" in " | ".join(outcome.failures)


def drawn_centroids(tmp_path, netlist, groups, devices):
    """Exact centroid of each named device in a drawn case, with every finger mapped."""
    gds = draw(tmp_path / f"{netlist}.gds", netlist, groups)
    problems = []
    placed = map_fingers(intent.read_cell(CASES / f"{netlist}.spice"), extract(gds, netlist), "case", problems)
    assert problems == []
    return {device: centroid([item.finger for item in placed if item.devices == (device,)]) for device in devices}


def test_abba_centroid_against_hand_calculation(tmp_path):
    # A on fingers 1 and 4, B on 2 and 3, each gate L wide after a diffusion of its own
    hand = DIFFUSION + LENGTH / 2 + PITCH * (1 + 4) / 2
    assert hand == 2900
    found = drawn_centroids(tmp_path, "check_pair", pair([ABBA]), ("M1", "M2"))
    assert set(found.values()) == {(Fraction(hand), Fraction(1000))}


@pytest.mark.parametrize("shift, passes, offset", [(0, True, ""), (1, False, "-0.5"), (2, False, "-1.0")])
def test_centroid_offset_of_one_database_unit_fails(tmp_path, shift, passes, offset):
    # one of two A fingers moved by 2 units moves the centroid of M1 by exactly 1, and by 1 unit half as far
    row = [DUMMY_A, A_OUT + (shift,), B_IN, B_OUT, A_IN, DUMMY_A]
    outcome = layout(tmp_path, "check_pair", pair([row]))[("input_pair", "centroid")]
    assert outcome.passed == passes
    if not passes:
        assert f"differ by ({offset}, 0.0)" in failures({("input_pair", "centroid"): outcome}, "centroid")


@pytest.mark.parametrize("row, moved", [
    ([DUMMY_S, A_IN, A_OUT, B_IN, B_OUT, DUMMY_S], -2 * PITCH),
    ([DUMMY_S, B_IN, B_OUT, A_IN, A_OUT, DUMMY_S], 2 * PITCH),
])
def test_unequal_centroids_fail_in_both_orders(tmp_path, row, moved):
    outcomes = layout(tmp_path, "check_ends_s", pair([row]))
    assert f"differ by ({float(-moved):.1f}, 0.0)" in failures(outcomes, "centroid")
    assert outcomes[("input_pair", "dummies")].passed and outcomes[("input_pair", "fingers")].passed


@pytest.mark.parametrize("row, counts", [
    ([DUMMY_S, A_IN, A_OUT, B_IN, B_OUT, A_IN, A_OUT, DUMMY_S], "M1 4 for ratio 1, M2 2 for ratio 1"),
    ([DUMMY_S, B_IN, B_OUT, A_IN, A_OUT, B_IN, B_OUT, DUMMY_S], "M1 2 for ratio 1, M2 4 for ratio 1"),
])
def test_unequal_finger_counts_fail_in_both_orders(tmp_path, row, counts):
    outcomes = layout(tmp_path, "check_ends_s", pair([row]))
    assert f"not in the stated ratio ({counts})" in failures(outcomes, "fingers")
    assert outcomes[("input_pair", "centroid")].passed


def test_flipped_finger_fails_orientation(tmp_path):
    row = [DUMMY_A, ("INP", "S", "A"), B_IN, B_OUT, A_IN, DUMMY_A]
    outcomes = layout(tmp_path, "check_pair", pair([row]))
    found = failures(outcomes, "fingers")
    assert "orientation classes differ" in found
    assert "M1 vertical source left 2" in found and "M2 vertical source left 1, vertical source right 1" in found


def test_missing_end_dummy_fails(tmp_path):
    outcomes = layout(tmp_path, "check_pair", pair([ABBA[1:]]))
    assert "row 0: the first finger" in failures(outcomes, "dummies")
    assert "is M1, not a dummy" in failures(outcomes, "dummies")
    assert "MD1 or MD2: 1 fingers drawn, 2 in the schematic" in failures(outcomes, "fingers")


def test_end_dummy_beyond_a_diffusion_break_fails(tmp_path):
    # both ends of A_OUT ... A_IN face A, so a dummy on S stands on a diffusion of its own
    outcomes = layout(tmp_path, "check_ends_s", pair([[DUMMY_S, A_OUT, B_IN, B_OUT, A_IN, DUMMY_S]]))
    found = failures(outcomes, "dummies")
    assert "row 0: the first finger, dummy MD1 or MD2, shares no diffusion with its neighbour M1" in found
    assert "row 0: the last finger, dummy MD1 or MD2, shares no diffusion with its neighbour M1" in found


def test_dummy_with_its_gate_off_the_rail_fails(tmp_path):
    row = ABBA[:-1] + [("INN", "A", "A")]
    outcomes = layout(tmp_path, "check_live_dummy", pair([row]))
    assert "the last finger, dummy MD2, has its gate on INN, not on the off rail VSS" in failures(outcomes, "dummies")


def test_layout_only_finger_with_its_gate_on_vss_fails(tmp_path):
    row = ABBA[:2] + [("VSS", "S", "S")] + ABBA[2:]
    outcomes = layout(tmp_path, "check_pair", pair([row]))
    assert "(sg13_hv_nmos, gate VSS, diffusion S and S) maps to no schematic device" in failures(outcomes, "layout", "")


def test_shared_diffusion_on_two_schematic_nets_fails(tmp_path):
    row = [("VSS", "X3", "X3"), ("VB", "X3", "C"), ("VB", "C", "X4"), ("VSS", "X4", "X4")]
    groups = [GroupDrawing("cascodes", [row], extra_labels={"C": ("OUT",)})]
    outcomes = layout(tmp_path, "check_cascodes", groups)
    assert "one net labelled with several schematic nets (C, OUT)" in failures(outcomes, "layout", "")


def test_ring_with_a_gap_fails(tmp_path):
    outcomes = layout(tmp_path, "check_pair", pair([ABBA], ring_gap=True))
    assert "the substrate tie does not close a loop around every gate" in failures(outcomes, "ring")


def test_ring_metal_with_a_gap_fails(tmp_path):
    outcomes = layout(tmp_path, "check_pair", pair([ABBA], metal_gap=True))
    assert failures(outcomes, "ring") == ("the Metal1 over the substrate tie does not close a loop around every "
                                          "gate of the group")


def test_ring_without_contacts_fails(tmp_path):
    outcomes = layout(tmp_path, "check_pair", pair([ABBA], ring_contacts=0))
    assert "a piece of the substrate tie reaches no labelled net" in failures(outcomes, "ring")


def test_ring_contacted_at_one_place_fails(tmp_path):
    outcomes = layout(tmp_path, "check_pair", pair([ABBA], ring_contacts=1))
    assert ("the substrate tie has no contact on its right and bottom and top sides (left 1, right 0, bottom 0, top 0)"
            == failures(outcomes, "ring"))


def test_ring_reaching_no_label_fails(tmp_path):
    outcomes = layout(tmp_path, "check_pair", pair([ABBA], ring_label=False))
    assert "reaches no labelled net through contacts and metal, not the ring net VSS" in failures(outcomes, "ring")


def test_well_tie_ring_of_a_pmos_pair_passes(tmp_path):
    text = (CASES / "check_ends_s.spice").read_text().replace("sg13_hv_nmos", "sg13_hv_pmos").replace("VSS", "VDD")
    (tmp_path / "check_ends_s.spice").write_text(text)
    rows = [[(gate.replace("VSS", "VDD"), left, right) for gate, left, right in ABBA_ALIKE]]
    gds = draw(tmp_path / "check_ends_s.gds", "check_ends_s", pair(rows, model="sg13_hv_pmos", ring="VDD"))
    outcomes = check_layout(tmp_path / "check_ends_s.spice", gds)
    assert all(outcome.passed for outcome in outcomes), [outcome.failures for outcome in outcomes]


def test_group_names_differ_between_netlist_and_layout(tmp_path):
    groups = [GroupDrawing("pair", [ABBA])]
    outcomes = layout(tmp_path, "check_pair", groups)
    found = failures(outcomes, "groups", "")
    assert "group input_pair of the netlist has no subcell check_pair_input_pair" in found
    assert "subcell check_pair_pair is no group of the netlist" in found


# ABBABAAB in both rows, each finger of the right half the mirror image of its partner in the left half,
# so that the rows end on the partners' drains
STACK = [
    [("VSS", "X3", "X3"), ("C", "X3", "VSS"), ("C", "VSS", "X4"), ("C", "X4", "VSS"), ("C", "VSS", "X3"),
     ("C", "X4", "VSS"), ("C", "VSS", "X3"), ("C", "X3", "VSS"), ("C", "VSS", "X4"), ("VSS", "X4", "X4")],
    [("VSS", "C", "C"), ("VB", "C", "X3"), ("VB", "X4", "OUT"), ("VB", "OUT", "X4"), ("VB", "X3", "C"),
     ("VB", "OUT", "X4"), ("VB", "X3", "C"), ("VB", "C", "X3"), ("VB", "X4", "OUT"), ("VSS", "OUT", "OUT")],
]


@pytest.mark.parametrize("shift, passes", [(0, True), (1, False)])
def test_stack_rows_must_share_their_centre_in_x(tmp_path, shift, passes):
    outcomes = layout(tmp_path, "check_stack", [GroupDrawing("n_stack", STACK, row_shift={1: shift})])
    outcome = outcomes[("n_stack", "centroid")]
    assert outcome.passed == passes, outcome.failures
    assert all(outcome.passed for outcome in outcomes.values() if outcome.check != "centroid")
    if not passes:
        assert "rows of set 0 and set 1 are centred at x" in " ".join(outcome.failures)


@pytest.mark.parametrize("first, second, moved, end, dummy, neighbour", [
    (1, 2, -(PITCH + BREAK + DIFFUSION) / 2, "first", "MD3", "M6"),
    (7, 8, -(PITCH + BREAK + DIFFUSION) / 2, "last", "MD4", "M5")])
def test_swapped_cascode_fingers_fail_the_centroid(tmp_path, first, second, moved, end, dummy, neighbour):
    # the swapped fingers keep their nets, which adds diffusion breaks and puts a cascode beside the other's dummy.
    # in both swaps one M5 finger moves a pitch, a break and a diffusion right, and one M6 finger as far left
    row = list(STACK[1])
    row[first], row[second] = row[second], row[first]
    outcomes = layout(tmp_path, "check_stack", [GroupDrawing("n_stack", [STACK[0], row])])
    found = outcomes[("n_stack", "centroid")].failures
    assert found[0].startswith("set 1: M5 at") and f"differ by ({float(moved):.1f}, 0.0)" in found[0]
    assert not [failure for failure in found if failure.startswith("set 0")]
    assert "rows of set 0 and set 1 are centred at x" in found[-1]
    assert (f"row 1: the {end} finger, dummy {dummy}, shares no diffusion with its neighbour {neighbour}"
            in failures(outcomes, "dummies", "n_stack"))
    assert outcomes[("n_stack", "fingers")].passed


# pattern of the 1:5:5 netlists, with A, B and C the members of set 0 in order
RATIO_ORDER = "CBCCBBCCBBAABBCCBBCCBC"
LONG = 2000


def alternating(order, gate, source, drains):
    """Fingers with the source left on every other one, so that two like neighbours share their drain."""
    return [(gate, source, drains[ord(letter) - ord("A")]) if index % 2 == 0
            else (gate, drains[ord(letter) - ord("A")], source) for index, letter in enumerate(order)]


MIRROR = [("VSS", "VSS", "VSS")] + alternating(RATIO_ORDER, "NB", "VSS", ("NB", "O1", "O2")) + [("VSS", "VSS", "VSS")]


def mirror(rows):
    return [GroupDrawing("n_bias", rows, row_length={0: LONG})]


def test_clean_mirror_passes_every_check(tmp_path):
    outcomes = layout(tmp_path, "check_mirror", mirror([MIRROR]))
    assert all(outcome.passed for outcome in outcomes.values()), [o.failures for o in outcomes.values()]
    assert outcomes[("n_bias", "centroid")].note == "at (29.7000, 1.0000) um"


def test_mirror_centroid_against_hand_calculation(tmp_path):
    # MN0 on gates 11 and 12 counting the dummy, past the one break of the left half
    hand = DIFFUSION + LONG / 2 + (LONG + DIFFUSION) * (11 + 12) / 2 + BREAK + DIFFUSION
    assert hand == 29700
    found = drawn_centroids(tmp_path, "check_mirror", mirror([MIRROR]), ("MN0", "MN1", "MN2"))
    assert set(found.values()) == {(Fraction(hand), Fraction(1000))}


P_STACK = [
    [("VDD", "VDD", "VDD")] + alternating(RATIO_ORDER, "PB", "VDD", ("PB", "A", "B")) + [("VDD", "VDD", "VDD")],
    [("VDD", "C", "C"), ("PC", "C", "A"), ("PC", "B", "OUT"), ("PC", "OUT", "B"), ("PC", "A", "C"),
     ("PC", "OUT", "B"), ("PC", "A", "C"), ("PC", "C", "A"), ("PC", "B", "OUT"), ("VDD", "OUT", "OUT")],
]


def p_stack(rows):
    return [GroupDrawing("p_stack", rows, model="sg13_hv_pmos", ring="VDD", row_length={0: LONG, 1: 700})]


def test_clean_p_stack_passes_every_check(tmp_path):
    outcomes = layout(tmp_path, "check_p_stack", p_stack(P_STACK))
    assert all(outcome.passed for outcome in outcomes.values()), [o.failures for o in outcomes.values()]
    lengths = {(finger.centre[1], finger.length) for finger in extract(tmp_path / "check_p_stack.gds",
                                                                        "check_p_stack").fingers}
    assert lengths == {(1000, 2.0), (5000, 0.7)}


def test_flipped_m10_finger_fails_orientation(tmp_path):
    row = list(P_STACK[0])
    assert row[13] == ("PB", "VDD", "A")
    row[13] = ("PB", "A", "VDD")
    outcomes = layout(tmp_path, "check_p_stack", p_stack([row, P_STACK[1]]))
    found = failures(outcomes, "fingers", "p_stack")
    assert "set 0: orientation classes differ" in found
    assert "MP0 vertical source left 1, vertical source right 1" in found
    assert "M10 vertical source left 0.8, vertical source right 1.2" in found


@pytest.mark.parametrize("longer", [(1,), (1, 4, 6, 7)], ids=["one M7 finger", "every M7 finger"])
def test_cascode_at_another_length_fails(tmp_path, longer):
    row = [finger + (0, 800) if index in longer else finger for index, finger in enumerate(P_STACK[1])]
    outcomes = layout(tmp_path, "check_p_stack", p_stack([P_STACK[0], row]))
    assert ("M7: fingers drawn 0.8 by 2 um, against 0.7 by 2 um in the schematic | set 1: fingers of more than one "
            "length or width (0.7 by 2 um, 0.8 by 2 um)") == failures(outcomes, "fingers", "p_stack")


@pytest.mark.parametrize("length, passes", [(700, True), (705, False), (695, False)])
def test_cascodes_drawn_alike_at_another_length_than_the_schematic_fail(tmp_path, length, passes):
    rows = [P_STACK[0], [finger + (0, length) for finger in P_STACK[1]]]
    outcome = layout(tmp_path, "check_p_stack", p_stack(rows))[("p_stack", "fingers")]
    assert outcome.passed == passes
    if not passes:
        assert f"M7: fingers drawn {length / 1000:g} by 2 um, against 0.7 by 2 um in the schematic" in outcome.failures
        assert f"M8: fingers drawn {length / 1000:g} by 2 um" in " | ".join(outcome.failures)


def test_schematic_checker_refuses_cascodes_of_two_lengths(tmp_path):
    text = (CASES / "check_p_stack.spice").read_text().replace("XM7 C PC A VDD sg13_hv_pmos w=8u l=0.7u",
                                                                "XM7 C PC A VDD sg13_hv_pmos w=8u l=0.8u")
    assert "group p_stack: set 1 (M7,M8) has more than one length (M7 0.8 um, M8 0.7 um)" in schematic(text, tmp_path)


def finger_at(x, device):
    terminal = Terminal(("S",), (x - 10, 0, x, 10))
    return Placed(Finger("case_bias", "sg13_hv_nmos", (x, 0, x + 1, 10), ("IN",), (terminal, terminal), 1.0, 1.0),
                  "bias", (device,), False)


@pytest.mark.parametrize("places", [
    {"MA": [0], "MB": [0, 1, 1], "MC": [0, 1, 1, 1, 2]},
    {"MA": [0, 1, 1, 1, 2], "MB": [0, 1, 1], "MC": [0]},
])
def test_three_member_set_compares_every_pair(places):
    # centroids at 0, 0.67 and 1 database unit, so every two members differ and the first and last by a whole unit
    group = intent.Group("bias", "mirror", (intent.MatchedSet((("MA", 1), ("MB", 1), ("MC", 1))),), ("ABC",),
                         (), "VSS")
    cell = intent.Cell("case", ())
    placed = [finger_at(x, device) for device, spots in places.items() for x in spots]
    outcome = check_centroid(cell, group, placed, 0.001)
    assert [failure.split(" at ")[0] + " and " + failure.split(" and ")[1].split(" at ")[0]
            for failure in outcome.failures] == ["set 0: MA and MB", "set 0: MA and MC", "set 0: MB and MC"]
    assert "differ by (1.0, 0.0)" in outcome.failures[1] or "differ by (-1.0, 0.0)" in outcome.failures[1]


def test_missing_gds_fails(tmp_path):
    (outcome,) = check_layout(CASES / "check_pair.spice", tmp_path / "absent.gds")
    assert not outcome.passed and "absent.gds: does not exist" in outcome.failures[0]


def test_unreadable_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + b"not a stream file" * 8)
    (outcome,) = check_layout(CASES / "check_pair.spice", garbled)
    assert not outcome.passed and "garbled.gds: can't be read as GDS" in outcome.failures[0]


def test_unlabelled_net_fails(tmp_path):
    outcomes = layout(tmp_path, "check_pair", pair([ABBA], unlabelled=("S",)))
    assert "touches a net that no label names" in failures(outcomes, "layout", "")


def test_cell_with_no_device_fails(tmp_path):
    outcomes = layout(tmp_path, "check_pair", pair([[]]))
    assert "no MOS device found in cell check_pair" in failures(outcomes, "layout", "")


def test_wrong_top_cell_fails(tmp_path):
    gds = draw(tmp_path / "check_pair.gds", "other", pair([ABBA]))
    (outcome,) = check_layout(CASES / "check_pair.spice", gds)
    assert "has no cell check_pair (top cells: other)" in outcome.failures[0]


def schematic(text, tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return " | ".join(failure for outcome in check_schematic(path) for failure in outcome.failures)


def test_clean_netlists_pass_the_schematic_checker():
    for name in ("check_pair", "check_ends_s", "check_stack", "check_cascodes", "check_mirror", "check_p_stack"):
        outcomes = check_schematic(CASES / f"{name}.spice")
        assert all(outcome.passed for outcome in outcomes), (name, [outcome.failures for outcome in outcomes])


def test_device_in_two_groups_fails_the_schematic_checker():
    (outcome,) = check_schematic(CASES / "check_two_groups.spice")
    assert "device M10 is in group p_sources and in group p_stack" in outcome.failures[0]


@pytest.mark.parametrize("device, change, reason", [
    ("M2", ("l=0.5u", "l=0.6u"), "set 0 (M1,M2) has more than one length (M1 0.5 um, M2 0.6 um)"),
    ("M1", ("l=0.5u", "l=0.6u"), "set 0 (M1,M2) has more than one length (M1 0.6 um, M2 0.5 um)"),
    ("M2", ("w=4u", "w=3.2u"), "has more than one finger width (M1 2 um, M2 1.6 um)"),
    ("M2", ("sg13_hv_nmos", "sg13_lv_nmos"), "has more than one model"),
    ("M2", ("ng=2", "ng=3"), "finger counts out of the stated ratio (M1 2 for ratio 1, M2 3 for ratio 1)"),
    ("M1", ("ng=2", "ng=3"), "finger counts out of the stated ratio (M1 3 for ratio 1, M2 2 for ratio 1)"),
    ("MD2", ("A VSS A VSS", "A INN A VSS"), "dummy MD2 has its gate on INN"),
    ("M1", ("A INP S VSS", "A INP S GND"), "M1 has its bulk on GND, not on the ring net VSS"),
])
def test_schematic_checker_refuses_unlike_sets(tmp_path, device, change, reason):
    lines = (CASES / "check_pair.spice").read_text().splitlines()
    text = "\n".join(line.replace(*change) if line.startswith(f"X{device} ") else line for line in lines)
    assert reason in schematic(text, tmp_path)


def test_ratio_of_one_to_five_passes_and_one_to_four_fails(tmp_path):
    text = (".subckt mirror IN O1 O2 VSS\n"
            "* pieplace:match group=bias primitive=mirror set=MA:1,MB:5,MC:5 pattern=BCBCBACBCBC dummies=MD1,MD2 "
            "ring=VSS\n"
            "XMA IN IN VSS VSS sg13_hv_nmos w=2u l=2u ng=2\nXMB O1 IN VSS VSS sg13_hv_nmos w=10u l=2u ng=10\n"
            "XMC O2 IN VSS VSS sg13_hv_nmos w=10u l=2u ng=10\n"
            "XMD1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=2u ng=1\nXMD2 VSS VSS VSS VSS sg13_hv_nmos w=1u l=2u ng=1\n.ends\n")
    assert schematic(text, tmp_path) == ""
    assert "MC 8 for ratio 5" in schematic(text.replace("w=10u l=2u ng=10\n.ends", "w=8u l=2u ng=8\n.ends")
                                           .replace("XMC O2 IN VSS VSS sg13_hv_nmos w=10u l=2u ng=10",
                                                    "XMC O2 IN VSS VSS sg13_hv_nmos w=8u l=2u ng=8"), tmp_path)
    # BCACB holds B and C twice to A once, so 2, 10 and 10 fingers fill it 2, 5 and 5 times
    assert "the fingers of set 0 do not fill its pattern equally" in schematic(text.replace("BCBCBACBCBC", "BCACB"),
                                                                                tmp_path)


def test_loose_device_and_missing_members_fail_the_schematic_checker(tmp_path):
    text = (CASES / "check_pair.spice").read_text().replace("XMD2 A VSS A VSS", "XMX2 A VSS A VSS")
    found = schematic(text, tmp_path)
    assert "MD2 named on the match line but not in the cell" in found
    assert "MX2 belong to no matched group" in found


def test_too_few_dummies_fail_the_schematic_checker(tmp_path):
    text = (CASES / "check_pair.spice").read_text().replace("dummies=MD1,MD2", "dummies=MD1")
    text = text.replace("XMD2 A VSS A VSS sg13_hv_nmos w=2u l=0.5u ng=1\n", "")
    assert "1 dummies declared for 1 pattern rows" in schematic(text, tmp_path)


def test_missing_and_garbled_netlists_fail(tmp_path):
    (outcome,) = check_schematic(tmp_path / "absent.spice")
    assert "absent.spice: can't be read" in outcome.failures[0]
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no cell here\nXM1 A B C D sg13_hv_nmos w=1u l=1u\n")
    (outcome,) = check_layout(garbled, tmp_path / "absent.gds")
    assert "a device outside the cell's .subckt" in outcome.failures[0]


def test_command_line_exit_status(tmp_path, capsys):
    draw(tmp_path / "check_ends_s.gds", "check_ends_s", pair([ABBA_ALIKE]))
    arguments = ["--spice", str(CASES), "--gds", str(tmp_path), "check_ends_s"]
    assert main(arguments) == 0
    assert "every check passed" in capsys.readouterr().out
    draw(tmp_path / "check_ends_s.gds", "check_ends_s", pair([ABBA_ALIKE], ring_gap=True))
    assert main(arguments) == 1
    printed = capsys.readouterr().out
    assert "check_ends_s input_pair ring: FAIL the substrate tie does not close a loop" in printed
    assert "1 checks failed" in printed


def imported_modules(path, module):
    """Every module a file imports, with relative imports resolved against its own dotted name."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                package = ".".join(module.split(".")[:-node.level])
                base = f"{package}.{base}" if base else package
            found.update([base] + [f"{base}.{alias.name}" for alias in node.names])
    return found


LAYERS = {"kit": ("pieplace.sizing", "pieplace.layout", "pieplace.check"),
          "sizing": ("pieplace.layout", "pieplace.check"),
          "layout": ("pieplace.sizing", "pieplace.check"),
          "check": ("pieplace.sizing", "pieplace.layout")}


@pytest.mark.parametrize("path", [path for part in LAYERS for path in sorted((ROOT / "pieplace").glob(f"{part}*.py"))
                                  + sorted((ROOT / "pieplace" / part).glob("*.py"))],
                         ids=lambda path: path.relative_to(ROOT / "pieplace").as_posix())
def test_kit_sizing_layout_and_check_import_none_of_the_others(path):
    module = ".".join(path.relative_to(ROOT).with_suffix("").parts)
    part = module.split(".")[1]
    assert not [name for name in imported_modules(path, module) if name.startswith(LAYERS[part])]


@pytest.mark.parametrize("line", ["from ..layout.row import STRAP", "from .. import layout",
                                  "import pieplace.layout.row"])
def test_import_reader_sees_a_writer_import(tmp_path, line):
    probe = tmp_path / "probe.py"
    probe.write_text(line + "\n")
    assert any(name.startswith("pieplace.layout") for name in imported_modules(probe, "pieplace.check.probe"))


@pytest.mark.parametrize("text, reason", [
    (None, "can't be read"),
    ("<layer-properties><properties><name>Activ.drawing", "is not valid XML"),
    ("<layer-properties></layer-properties>", "names no layer"),
    ("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source></properties></layer-properties>",
     "has no layer GatPoly.drawing"),
])
def test_unusable_kit_layer_map_fails(tmp_path, monkeypatch, text, reason):
    gds = draw(tmp_path / "check_pair.gds", "check_pair", pair([ABBA]))
    layers = tmp_path / "kit" / "ihp-sg13g2" / kit.LAYER_FILE
    layers.parent.mkdir(parents=True)
    if text is not None:
        layers.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    (outcome,) = check_layout(CASES / "check_pair.spice", gds)
    assert "the kit's layer map can't serve" in outcome.failures[0] and reason in outcome.failures[0]

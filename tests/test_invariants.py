from pathlib import Path

import pytest

from pieplace import intent, sizing
from pieplace.check.extract import extract
from pieplace.check.layout import check_layout
from pieplace.check.schematic import check_schematic

ROOT = Path(__file__).resolve().parents[1]
CELLS = list(sizing.load(ROOT / "cells" / "primitives.yaml").cells)


@pytest.fixture(scope="module")
def checked():
    """Both checkers on every built cell, once; a cell that was not built fails every test."""
    results = {}
    for cell in CELLS:
        spice, gds = ROOT / "build" / "spice" / f"{cell}.spice", ROOT / "build" / "gds" / f"{cell}.gds"
        results[cell] = check_schematic(spice) + check_layout(spice, gds)
    return results


def failures(outcomes, *checks):
    found = [line for outcome in outcomes if outcome.check in checks + ("layout",) for line in outcome.lines()
             if ": FAIL " in line]
    ran = {outcome.check for outcome in outcomes}
    missing = [check for check in checks if check not in ran]
    return found + [f"{check} did not run" for check in missing]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_groups_and_sets(checked, cell):
    assert failures(checked[cell], "schematic") == []


@pytest.mark.parametrize("cell", CELLS)
def test_common_centroid(checked, cell):
    assert failures(checked[cell], "centroid") == []


@pytest.mark.parametrize("cell", CELLS)
def test_dummies_and_ring(checked, cell):
    assert failures(checked[cell], "dummies", "ring") == []


@pytest.mark.parametrize("cell", CELLS)
def test_equal_fingers_equal_orientation(checked, cell):
    assert failures(checked[cell], "fingers") == []


@pytest.mark.parametrize("cell", CELLS)
def test_same_groups_at_both_ends(checked, cell):
    assert failures(checked[cell], "groups") == []


@pytest.mark.parametrize("cell", CELLS)
def test_partners_carry_equal_drawn_junction_area(cell):
    rendered = intent.read_cell(ROOT / "build" / "spice" / f"{cell}.spice")
    found = extract(ROOT / "build" / "gds" / f"{cell}.gds", cell)
    areas = {names[0]: area * found.dbu ** 2 for names, area in found.junctions.items() if len(names) == 1}
    for group in rendered.groups:
        for matched in group.sets:
            for first, second in ((a, b) for a, one in matched.members for b, two in matched.members
                                  if a < b and one == two):
                for terminal in ("drain", "source"):
                    nets = [getattr(rendered.devices[name], terminal) for name in (first, second)]
                    if nets[0] != nets[1]:
                        assert areas[nets[0]] == pytest.approx(areas[nets[1]], rel=0.01), (first, second, terminal)


def test_pair_nmos_fold_nodes_against_hand_count():
    # a row of three ABBABAAB: on A the piece that the end dummy shares (its outer piece is on VSS), then per
    # repeat an end piece at the middle break and a shared piece, and an end piece after each of the two breaks
    # between repeats
    width = sizing.load(ROOT / "cells" / "primitives.yaml").cells["pair_nmos"].groups[0].sets[0].finger_width
    shared, end = 0.38 * width, 0.34 * width
    row = shared + 3 * (end + shared) + 2 * end
    found = extract(ROOT / "build" / "gds" / "pair_nmos.gds", "pair_nmos")
    areas = {names: area * found.dbu ** 2 for names, area in found.junctions.items()}
    assert areas[("A",)] == pytest.approx(2 * row) and areas[("B",)] == pytest.approx(2 * row)

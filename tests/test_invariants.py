from pathlib import Path

import pytest

from pieplace import sizing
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

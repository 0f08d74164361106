from pathlib import Path

import pytest

from pieplace.analysis import pair

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = {"n_stack": ("nmos", "m6", "m4"), "p_stack": ("pmos", "m8", "m11")}
WINDOW = 1.2


def bench(cell):
    return ROOT / "benches" / f"{cell}_rout.sp"


def probes(cell):
    kind, cascode, source = CELLS[cell]
    device = f"nsg13_hv_{kind}"
    return (f"let cascode_gm = @n.x1.x{cascode}.{device}[gm]",
            f"let cascode_gmb = @n.x1.x{cascode}.{device}[gmb]",
            f"let cascode_gds = @n.x1.x{cascode}.{device}[gds]",
            f"let source_gds = @n.x1.x{source}.{device}[gds]",
            "print cascode_gm cascode_gmb cascode_gds source_gds")


def within(simulated, hand):
    return 1 / WINDOW <= simulated / hand <= WINDOW


@pytest.fixture(scope="module", params=list(CELLS))
def rendered(request, tmp_path_factory):
    """The bench at tt on the rendered schematic from make views. A cell that was not built fails here."""
    cell = request.param
    values = pair.simulate(bench(cell), ROOT / "build" / "spice" / f"{cell}.spice", tmp_path_factory.mktemp(cell),
                           "rout_mohm", probes(cell))
    # the cascode's source moves against its bulk, so gmb adds to gm. Without it the hand value reads 20 to 27% low.
    gain = (values["cascode_gm"] + values["cascode_gmb"]) / values["cascode_gds"]
    return values["rout_mohm"], 1e-6 * gain / values["source_gds"]


def test_rout_meets_the_hand_estimate(rendered):
    simulated, hand = rendered
    assert within(simulated, hand)


def test_window_rejects_a_factor_of_two(rendered):
    simulated, hand = rendered
    assert not within(simulated, hand / 2)
    assert not within(simulated, 2 * hand)


@pytest.mark.parametrize("simulated, hand, inside", [(1.19, 1, True), (1, 1.19, True), (1.21, 1, False), (1, 1.21, False)])
def test_window_edges(simulated, hand, inside):
    assert within(simulated, hand) == inside


@pytest.mark.parametrize("cell", list(CELLS))
def test_garbled_netlist_fails(tmp_path, cell):
    with pytest.raises(pair.BenchError):
        pair.simulate(bench(cell), CASES / f"{cell}_garbled.spice", tmp_path, "rout_mohm")


@pytest.mark.parametrize("cell", list(CELLS))
def test_missing_netlist_fails(tmp_path, cell):
    with pytest.raises(pair.BenchError, match="_absent.spice: the cell netlist can't be read"):
        pair.simulate(bench(cell), CASES / f"{cell}_absent.spice", tmp_path, "rout_mohm")

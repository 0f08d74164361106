import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pieplace.analysis import pair

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SEEDS = range(1, 201)
LENGTH = 2.0
BENCHES = ("n_stack_mismatch", "p_stack_mismatch")

# the matched device of each mirror, its kit name, drawn width and current at the bias
SOURCES = {"n_stack": ("m3", "hv_nmos", 40.0, 125e-6), "p_stack": ("m10", "hv_pmos", 100.0, 250e-6)}


def bench(name):
    return ROOT / "benches" / f"{name}.sp"


def rendered(cell):
    return ROOT / "build" / "spice" / f"{cell}.spice"


def probes(cell):
    device, kind = SOURCES[cell][:2]
    model = f"@n.x1.x{device}.nsg13_{kind}"
    return (f"let source_gm = {model}[gm]", f"let source_id = {model}[ids]", "print source_gm source_id")


def mismatch(cell, netlist, folder, probes=(), seed=None):
    return pair.simulate(bench(f"{cell}_mismatch"), netlist, folder, "mismatch_pct", probes, seed)


@pytest.fixture(scope="module", params=list(SOURCES))
def nominal(request, tmp_path_factory):
    """The mismatch bench at tt on the rendered schematic from make views. A cell that was not built fails here."""
    cell = request.param
    return cell, mismatch(cell, rendered(cell), tmp_path_factory.mktemp(cell), probes(cell))


def test_rendered_mirror_reads_zero_at_the_bias(nominal):
    cell, values = nominal
    assert abs(values["mismatch_pct"]) < 1e-3
    assert abs(values["source_id"]) == pytest.approx(SOURCES[cell][3], rel=0.02)


# one gate voltage, so the currents split as the widths
@pytest.mark.parametrize("cell, case, hand", [
    ("n_stack", "m3_wide", 100 * (40 / 44 - 1)),
    ("n_stack", "m4_wide", 100 * (44 / 40 - 1)),
    ("p_stack", "m10_wide", 200 * (110 - 100) / (110 + 100)),
    ("p_stack", "m11_wide", 200 * (100 - 110) / (100 + 110)),
])
def test_width_skew_follows_the_width_ratio(tmp_path, cell, case, hand):
    simulated = mismatch(cell, CASES / f"{cell}_{case}.spice", tmp_path)["mismatch_pct"]
    assert (simulated > 0) == (hand > 0)
    assert simulated == pytest.approx(hand, rel=0.1)


def test_hand_sigma_against_samples(nominal, tmp_path):
    cell, values = nominal
    _, kind, width, _ = SOURCES[cell]
    hand = pair.current_sigma_pct(width, LENGTH, values["source_gm"] / abs(values["source_id"]), kind)

    # every run is a single-threaded ngspice, so four of them share the machine
    def sample(seed):
        return mismatch(cell, rendered(cell), tmp_path / str(seed), seed=seed)["mismatch_pct"]

    with ThreadPoolExecutor(max_workers=4) as pool:
        samples = list(pool.map(sample, SEEDS))
    assert statistics.stdev(samples) == pytest.approx(hand, rel=0.2)


@pytest.mark.parametrize("name", BENCHES)
def test_garbled_netlist_fails(tmp_path, name):
    cell = name.rsplit("_", 1)[0]
    with pytest.raises(pair.BenchError):
        pair.simulate(bench(name), CASES / f"{cell}_garbled.spice", tmp_path, "mismatch_pct")


@pytest.mark.parametrize("name", BENCHES)
def test_missing_netlist_fails(tmp_path, name):
    cell = name.rsplit("_", 1)[0]
    with pytest.raises(pair.BenchError, match="_absent.spice: the cell netlist can't be read"):
        pair.simulate(bench(name), CASES / f"{cell}_absent.spice", tmp_path, "mismatch_pct")

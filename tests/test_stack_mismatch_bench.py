import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from pieplace.analysis import pair

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SEEDS = range(1, 201)
LENGTH = 2.0
RATIO = 5
FIGURES = {"n_stack_mismatch": "mismatch_pct", "p_stack_mismatch": "mismatch_pct", "p_stack_ratio": "ratio_error_pct"}
RATIO_FIGURES = ("m10_error_pct", "m11_error_pct", "ratio_error_pct")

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


def ratio_error(case, folder):
    return pair.simulate(bench("p_stack_ratio"), CASES / f"p_stack_{case}.spice", folder, "ratio_error_pct")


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
    kit = pair.kit_mismatch(kind)
    area = width * LENGTH
    threshold = values["source_gm"] / abs(values["source_id"]) * kit["delvto"] / math.sqrt(area)
    beta = math.hypot(kit["factuo"] / math.sqrt(area), kit["dl"] * 1e6 / LENGTH, kit["dw"] * 1e6 / width)
    hand = 100 * math.sqrt(2) * math.hypot(threshold, beta)

    # every run is a single-threaded ngspice, so four of them share the machine
    def sample(seed):
        return mismatch(cell, rendered(cell), tmp_path / str(seed), seed=seed)["mismatch_pct"]

    with ThreadPoolExecutor(max_workers=4) as pool:
        samples = list(pool.map(sample, SEEDS))
    assert statistics.stdev(samples) == pytest.approx(hand, rel=0.2)


def test_rendered_ratio_reads_zero(tmp_path):
    values = pair.simulate(bench("p_stack_ratio"), rendered("p_stack"), tmp_path, "ratio_error_pct")
    assert all(abs(values[figure]) < 0.05 for figure in RATIO_FIGURES)


# widths against the nominal 100 um of M10 and M11
@pytest.mark.parametrize("case, width_m10, width_m11", [
    ("m10_high", 110.0, 105.0),
    ("m11_high", 105.0, 110.0),
    ("m11_low", 105.0, 90.0),
])
def test_larger_ratio_error_is_picked_with_its_sign(tmp_path, case, width_m10, width_m11):
    hand = {"m10_error_pct": 100 * (width_m10 / (RATIO * 20) - 1), "m11_error_pct": 100 * (width_m11 / (RATIO * 20) - 1)}
    worst = max(hand.values(), key=abs)
    values = ratio_error(case, tmp_path)

    for figure, expected in hand.items():
        assert values[figure] == pytest.approx(expected, rel=0.1)
    assert (values["ratio_error_pct"] > 0) == (worst > 0)
    assert values["ratio_error_pct"] == pytest.approx(worst, rel=0.1)


@pytest.mark.parametrize("name", list(FIGURES))
def test_garbled_netlist_fails(tmp_path, name):
    cell = name.rsplit("_", 1)[0]
    with pytest.raises(pair.BenchError):
        pair.simulate(bench(name), CASES / f"{cell}_garbled.spice", tmp_path, FIGURES[name])


@pytest.mark.parametrize("name", list(FIGURES))
def test_missing_netlist_fails(tmp_path, name):
    cell = name.rsplit("_", 1)[0]
    with pytest.raises(pair.BenchError, match="_absent.spice: the cell netlist can't be read"):
        pair.simulate(bench(name), CASES / f"{cell}_absent.spice", tmp_path, FIGURES[name])
